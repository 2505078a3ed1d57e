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

class Cell {
public:
    explicit Cell(std::string name);

    const std::string& name() const;

    void add(const std::string& layer, const Rect& rect);
    void add(const std::string& layer, const Label& label);

    // layers in order of first use; rects and labels in order of addition
    const std::vector<std::string>& layers() const;
    const std::vector<Rect>& rects(const std::string& layer) const;
    const std::vector<Label>& labels(const std::string& layer) const;

private:
    struct LayerShapes {
        std::vector<Rect> rects;
        std::vector<Label> labels;
    };

    LayerShapes& shapes_on(const std::string& layer);

    std::string name_;
    std::vector<std::string> layers_;
    std::map<std::string, LayerShapes> shapes_;
};

}  // namespace ixtrak::geom
