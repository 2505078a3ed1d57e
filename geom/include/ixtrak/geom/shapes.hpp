#pragma once

#include <map>
#include <string>
#include <vector>

#include "ixtrak/geom/units.hpp"

namespace ixtrak::geom {

struct Rect {
    Coord x0, y0, x1, y1;

    // corners in any order; throws Error when off grid or without area
    static Rect make(Coord x0, Coord y0, Coord x1, Coord y1);

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
};

bool operator==(const Rect& left, const Rect& right);
bool operator!=(const Rect& left, const Rect& right);

struct Label {
    std::string text;
    Coord x, y;
};

bool operator==(const Label& left, const Label& right);
bool operator!=(const Label& left, const Label& right);

struct Point {
    Coord x, y;
};

bool operator==(const Point& left, const Point& right);
bool operator!=(const Point& left, const Point& right);

// bound for an exact 128-bit polygon area
constexpr Coord max_polygon_coordinate = 1'000'000'000'000;

// closed Manhattan outline without the repeated first point
struct Polygon {
    std::vector<Point> points;

    // keeps the corners in the given order and drops a repeated closing point, repeated
    // points and points on a straight run; throws Error when off grid, beyond
    // max_polygon_coordinate, not Manhattan, shorter than four corners or without area
    static Polygon make(std::vector<Point> points);
};

bool operator==(const Polygon& left, const Polygon& right);
bool operator!=(const Polygon& left, const Polygon& right);

class Cell {
public:
    explicit Cell(std::string name);

    const std::string& name() const;

    void add(const std::string& layer, const Rect& rect);
    void add(const std::string& layer, const Label& label);
    void add(const std::string& layer, const Polygon& polygon);

    // layers in order of first use; shapes in order of addition
    const std::vector<std::string>& layers() const;
    const std::vector<Rect>& rects(const std::string& layer) const;
    const std::vector<Label>& labels(const std::string& layer) const;
    const std::vector<Polygon>& polygons(const std::string& layer) const;

private:
    struct LayerShapes {
        std::vector<Rect> rects;
        std::vector<Label> labels;
        std::vector<Polygon> polygons;
    };

    LayerShapes& shapes_on(const std::string& layer);

    std::string name_;
    std::vector<std::string> layers_;
    std::map<std::string, LayerShapes> shapes_;
};

}  // namespace ixtrak::geom
