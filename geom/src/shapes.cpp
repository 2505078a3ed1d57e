#include "ixtrak/geom/shapes.hpp"

#include <algorithm>
#include <utility>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::geom {

namespace {

bool on_grid(Coord value)
{
    return value % grid_nm == 0;
}

std::string rect_text(const Rect& rect)
{
    return "(" + format_um(rect.x0) + ", " + format_um(rect.y0) + ")-(" + format_um(rect.x1) + ", "
           + format_um(rect.y1) + ") um";
}

std::string point_text(const Point& point)
{
    return "(" + format_um(point.x) + ", " + format_um(point.y) + ") um";
}

bool in_line(const Point& first, const Point& middle, const Point& last)
{
    return (first.x == middle.x && middle.x == last.x)
           || (first.y == middle.y && middle.y == last.y);
}

// drops repeated points, points on a straight run and spikes
std::vector<Point> corners_of(const std::vector<Point>& points)
{
    std::vector<Point> kept;
    for (const Point& point : points) {
        kept.push_back(point);
        while (kept.size() >= 3
               && in_line(kept[kept.size() - 3], kept[kept.size() - 2], kept.back())) {
            kept.erase(kept.end() - 2);
        }
    }

    // wrap around the closing edge
    bool changed = true;
    while (changed && kept.size() >= 3) {
        changed = false;
        if (in_line(kept[kept.size() - 2], kept.back(), kept.front())) {
            kept.pop_back();
            changed = true;
        } else if (in_line(kept.back(), kept.front(), kept[1])) {
            kept.erase(kept.begin());
            changed = true;
        }
    }
    return kept;
}

// the shoelace sum is taken in 128 bits from the first corner, where no product or sum
// of coordinates inside max_polygon_coordinate can overflow
__extension__ typedef __int128 WideArea;

WideArea twice_signed_area(const std::vector<Point>& corners)
{
    WideArea sum = 0;
    const Point& origin = corners.front();
    for (std::size_t index = 0; index < corners.size(); ++index) {
        const Point& from = corners[index];
        const Point& to = corners[(index + 1) % corners.size()];
        sum += static_cast<WideArea>(from.x - origin.x) * (to.y - origin.y)
               - static_cast<WideArea>(to.x - origin.x) * (from.y - origin.y);
    }
    return sum;
}

}  // namespace

Rect Rect::make(Coord x0, Coord y0, Coord x1, Coord y1)
{
    const Rect rect{std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1)};

    for (const Coord value : {rect.x0, rect.y0, rect.x1, rect.y1}) {
        if (!on_grid(value)) {
            throw Error("rect " + rect_text(rect) + ": " + std::to_string(value) + " nm is off the "
                        + std::to_string(grid_nm) + " nm grid");
        }
    }
    if (rect.width() == 0 || rect.height() == 0) {
        throw Error("rect " + rect_text(rect) + " has no area");
    }
    return rect;
}

bool operator==(const Rect& left, const Rect& right)
{
    return left.x0 == right.x0 && left.y0 == right.y0 && left.x1 == right.x1 && left.y1 == right.y1;
}

bool operator!=(const Rect& left, const Rect& right)
{
    return !(left == right);
}

bool operator==(const Point& left, const Point& right)
{
    return left.x == right.x && left.y == right.y;
}

bool operator!=(const Point& left, const Point& right)
{
    return !(left == right);
}

Polygon Polygon::make(std::vector<Point> points)
{
    for (const Point& point : points) {
        if (point.x < -max_polygon_coordinate || point.x > max_polygon_coordinate
            || point.y < -max_polygon_coordinate || point.y > max_polygon_coordinate) {
            throw Error("polygon point " + point_text(point) + " lies outside +-"
                        + format_um(max_polygon_coordinate) + " um");
        }
        if (!on_grid(point.x) || !on_grid(point.y)) {
            throw Error("polygon point " + point_text(point) + " is off the "
                        + std::to_string(grid_nm) + " nm grid");
        }
    }

    if (points.size() >= 2 && points.front() == points.back()) {
        points.pop_back();
    }
    for (std::size_t index = 0; index < points.size(); ++index) {
        const Point& from = points[index];
        const Point& to = points[(index + 1) % points.size()];
        if (from.x != to.x && from.y != to.y) {
            throw Error("polygon edge " + point_text(from) + "-" + point_text(to)
                        + " is neither horizontal nor vertical");
        }
    }

    std::vector<Point> corners = corners_of(points);
    if (corners.size() < 4) {
        throw Error("polygon of " + std::to_string(points.size()) + " points has "
                    + std::to_string(corners.size()) + " corners, fewer than four");
    }
    if (twice_signed_area(corners) == 0) {
        throw Error("polygon from " + point_text(corners.front()) + " encloses no area");
    }
    return Polygon{std::move(corners)};
}

bool operator==(const Polygon& left, const Polygon& right)
{
    return left.points == right.points;
}

bool operator!=(const Polygon& left, const Polygon& right)
{
    return !(left == right);
}

bool operator==(const Label& left, const Label& right)
{
    return left.text == right.text && left.x == right.x && left.y == right.y;
}

bool operator!=(const Label& left, const Label& right)
{
    return !(left == right);
}

Cell::Cell(std::string name) : name_(std::move(name))
{
    if (name_.empty()) {
        throw Error("cell name is empty");
    }
}

const std::string& Cell::name() const
{
    return name_;
}

void Cell::add(const std::string& layer, const Rect& rect)
{
    // aggregate-built rects skip the factory, so they are checked again here
    const Rect checked = [&] {
        try {
            return Rect::make(rect.x0, rect.y0, rect.x1, rect.y1);
        } catch (const Error& error) {
            throw Error("cell '" + name_ + "' layer '" + layer + "': " + error.what());
        }
    }();
    shapes_on(layer).rects.push_back(checked);
}

void Cell::add(const std::string& layer, const Label& label)
{
    if (label.text.empty()) {
        throw Error("cell '" + name_ + "' layer '" + layer + "': label text is empty");
    }
    if (!on_grid(label.x) || !on_grid(label.y)) {
        throw Error("cell '" + name_ + "' layer '" + layer + "': label '" + label.text + "' at ("
                    + std::to_string(label.x) + ", " + std::to_string(label.y) + ") nm is off the "
                    + std::to_string(grid_nm) + " nm grid");
    }
    shapes_on(layer).labels.push_back(label);
}

void Cell::add(const std::string& layer, const Polygon& polygon)
{
    // aggregate-built polygons skip the factory, so they are checked again here
    Polygon checked = [&] {
        try {
            return Polygon::make(polygon.points);
        } catch (const Error& error) {
            throw Error("cell '" + name_ + "' layer '" + layer + "': " + error.what());
        }
    }();
    shapes_on(layer).polygons.push_back(std::move(checked));
}

const std::vector<std::string>& Cell::layers() const
{
    return layers_;
}

const std::vector<Rect>& Cell::rects(const std::string& layer) const
{
    static const std::vector<Rect> none;
    const auto found = shapes_.find(layer);
    return found == shapes_.end() ? none : found->second.rects;
}

const std::vector<Label>& Cell::labels(const std::string& layer) const
{
    static const std::vector<Label> none;
    const auto found = shapes_.find(layer);
    return found == shapes_.end() ? none : found->second.labels;
}

const std::vector<Polygon>& Cell::polygons(const std::string& layer) const
{
    static const std::vector<Polygon> none;
    const auto found = shapes_.find(layer);
    return found == shapes_.end() ? none : found->second.polygons;
}

Cell::LayerShapes& Cell::shapes_on(const std::string& layer)
{
    if (layer.empty()) {
        throw Error("cell '" + name_ + "': layer name is empty");
    }
    const auto [found, inserted] = shapes_.try_emplace(layer);
    if (inserted) {
        layers_.push_back(layer);
    }
    return found->second;
}

}  // namespace ixtrak::geom
