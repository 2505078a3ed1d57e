#include "ixtrak/geom/region.hpp"

#include <algorithm>
#include <limits>
#include <type_traits>
#include <utility>

#include <boost/polygon/polygon.hpp>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::geom {

namespace {

namespace bp = boost::polygon;

// boost works on 32-bit coordinates, the unit its coordinate_traits support best; a
// shrink reaches two depths beyond the bounds, so three times max_coordinate must fit
using Unit = int;
using PointSet = bp::polygon_90_set_data<Unit>;
using BoostRect = bp::rectangle_data<Unit>;
using BoostPoint = bp::point_data<Unit>;
using BoostPolygon = bp::polygon_90_data<Unit>;

static_assert(std::is_same_v<bp::coordinate_traits<Unit>::coordinate_type, Unit>);

constexpr Coord max_coordinate = 500'000'000;
static_assert(3 * max_coordinate <= std::numeric_limits<Unit>::max());

enum class Operation { unite, intersect, subtract, exclude };

void check_range(Coord value)
{
    if (value < -max_coordinate || value > max_coordinate) {
        throw Error("region coordinate " + std::to_string(value) + " nm lies outside +-"
                    + std::to_string(max_coordinate) + " nm");
    }
}

Rect checked_rect(const Rect& rect)
{
    const Rect checked = Rect::make(rect.x0, rect.y0, rect.x1, rect.y1);
    for (const Coord value : {checked.x0, checked.y0, checked.x1, checked.y1}) {
        check_range(value);
    }
    return checked;
}

Rect grown(const Rect& rect, Coord amount)
{
    return {rect.x0 - amount, rect.y0 - amount, rect.x1 + amount, rect.y1 + amount};
}

PointSet set_of(const std::vector<Rect>& rects)
{
    PointSet set(bp::HORIZONTAL);
    for (const Rect& rect : rects) {
        set.insert(BoostRect(static_cast<Unit>(rect.x0), static_cast<Unit>(rect.y0),
                             static_cast<Unit>(rect.x1), static_cast<Unit>(rect.y1)));
    }
    return set;
}

std::vector<Rect> rects_of(const PointSet& set)
{
    std::vector<BoostRect> pieces;
    set.get_rectangles(pieces, bp::HORIZONTAL);

    std::vector<Rect> rects;
    rects.reserve(pieces.size());
    for (const BoostRect& piece : pieces) {
        rects.push_back({bp::xl(piece), bp::yl(piece), bp::xh(piece), bp::yh(piece)});
    }
    std::sort(rects.begin(), rects.end(), [](const Rect& left, const Rect& right) {
        return std::make_pair(left.y0, left.x0) < std::make_pair(right.y0, right.x0);
    });
    return rects;
}

std::vector<Rect> combine(const std::vector<Rect>& left, const std::vector<Rect>& right,
                          Operation operation)
{
    using namespace bp::operators;

    const PointSet first = set_of(left);
    const PointSet second = set_of(right);
    PointSet result(bp::HORIZONTAL);
    switch (operation) {
    case Operation::unite:
        result = first | second;
        break;
    case Operation::intersect:
        result = first & second;
        break;
    case Operation::subtract:
        result = first - second;
        break;
    case Operation::exclude:
        result = first ^ second;
        break;
    }
    return rects_of(result);
}

// starts at the lowest, then leftmost corner and runs counter-clockwise
Polygon outline_of(const BoostPolygon& outline)
{
    std::vector<Point> points;
    for (auto corner = outline.begin(); corner != outline.end(); ++corner) {
        points.push_back({bp::x(*corner), bp::y(*corner)});
    }

    const auto lowest = std::min_element(points.begin(), points.end(),
                                         [](const Point& left, const Point& right) {
                                             return std::make_pair(left.y, left.x)
                                                    < std::make_pair(right.y, right.x);
                                         });
    std::rotate(points.begin(), lowest, points.end());

    // counter-clockwise leaves the lowest-left corner along the bottom edge
    if (points.size() > 1 && points[1].y != points[0].y) {
        std::reverse(points.begin() + 1, points.end());
    }
    return Polygon::make(std::move(points));
}

}  // namespace

Region::Region(const Rect& rect) : Region(from_pieces({checked_rect(rect)}))
{
}

Region::Region(const std::vector<Rect>& rects)
{
    std::vector<Rect> pieces;
    pieces.reserve(rects.size());
    for (const Rect& rect : rects) {
        pieces.push_back(checked_rect(rect));
    }
    *this = from_pieces(std::move(pieces));
}

Region::Region(const Polygon& polygon)
{
    const Polygon checked = Polygon::make(polygon.points);

    std::vector<BoostPoint> corners;
    corners.reserve(checked.points.size());
    for (const Point& point : checked.points) {
        check_range(point.x);
        check_range(point.y);
        corners.emplace_back(static_cast<Unit>(point.x), static_cast<Unit>(point.y));
    }

    BoostPolygon outline;
    outline.set(corners.begin(), corners.end());
    PointSet set(bp::HORIZONTAL);
    set.insert(outline);
    *this = from_pieces(rects_of(set));
}

Region Region::operator|(const Region& other) const
{
    return from_pieces(combine(rects_, other.rects_, Operation::unite));
}

Region Region::operator&(const Region& other) const
{
    return from_pieces(combine(rects_, other.rects_, Operation::intersect));
}

Region Region::operator-(const Region& other) const
{
    return from_pieces(combine(rects_, other.rects_, Operation::subtract));
}

Region Region::operator^(const Region& other) const
{
    return from_pieces(combine(rects_, other.rects_, Operation::exclude));
}

Region Region::sized(Coord amount) const
{
    if (amount == 0 || empty()) {
        return *this;
    }
    const Rect box = bounds();

    // grow each piece
    if (amount > 0) {
        if (amount > max_coordinate) {
            throw Error("region cannot grow by " + std::to_string(amount) + " nm");
        }
        const Rect outer = grown(box, amount);
        for (const Coord value : {outer.x0, outer.y0, outer.x1, outer.y1}) {
            check_range(value);
        }

        std::vector<Rect> pieces;
        pieces.reserve(rects_.size());
        for (const Rect& rect : rects_) {
            pieces.push_back(grown(rect, amount));
        }
        return from_pieces(std::move(pieces));
    }

    // a depth of half the narrower bounds side leaves nothing; testing it first keeps
    // -amount from overflowing and the frame below in range
    if (amount < -max_coordinate || -2 * amount >= std::min(box.width(), box.height())) {
        return Region();
    }
    const Coord depth = -amount;

    // remove the grown complement
    std::vector<Rect> outside = combine({grown(box, depth)}, rects_, Operation::subtract);
    for (Rect& rect : outside) {
        rect = grown(rect, depth);
    }
    return from_pieces(combine(rects_, outside, Operation::subtract));
}

bool Region::empty() const
{
    return rects_.empty();
}

std::int64_t Region::area() const
{
    std::int64_t total = 0;
    for (const Rect& rect : rects_) {
        total += rect.width() * rect.height();
    }
    return total;
}

Rect Region::bounds() const
{
    if (rects_.empty()) {
        throw Error("an empty region has no bounds");
    }
    Rect box = rects_.front();
    for (const Rect& rect : rects_) {
        box.x0 = std::min(box.x0, rect.x0);
        box.y0 = std::min(box.y0, rect.y0);
        box.x1 = std::max(box.x1, rect.x1);
        box.y1 = std::max(box.y1, rect.y1);
    }
    return box;
}

const std::vector<Rect>& Region::rectangles() const
{
    return rects_;
}

std::vector<Polygon> Region::polygons() const
{
    // polygon_90_data has no holes, so Boost joins each hole to its outline by a slit
    std::vector<BoostPolygon> outlines;
    set_of(rects_).get_polygons(outlines);

    std::vector<Polygon> result;
    result.reserve(outlines.size());
    for (const BoostPolygon& outline : outlines) {
        result.push_back(outline_of(outline));
    }
    std::sort(result.begin(), result.end(), [](const Polygon& left, const Polygon& right) {
        return std::make_pair(left.points.front().y, left.points.front().x)
               < std::make_pair(right.points.front().y, right.points.front().x);
    });
    return result;
}

Region Region::from_pieces(std::vector<Rect> pieces)
{
    // snapping one piece at a time keeps neighbours that share an edge touching
    std::vector<Rect> snapped;
    snapped.reserve(pieces.size());
    for (const Rect& piece : pieces) {
        const Rect rect{snap_nm(piece.x0), snap_nm(piece.y0), snap_nm(piece.x1), snap_nm(piece.y1)};
        if (rect.x0 < rect.x1 && rect.y0 < rect.y1) {
            snapped.push_back(rect);
        }
    }

    Region region;
    region.rects_ = rects_of(set_of(snapped));
    return region;
}

bool operator==(const Region& left, const Region& right)
{
    return left.rectangles() == right.rectangles();
}

bool operator!=(const Region& left, const Region& right)
{
    return !(left == right);
}

Region layer_region(const Cell& cell, const std::string& layer)
{
    Region region(cell.rects(layer));
    for (const Polygon& polygon : cell.polygons(layer)) {
        region = region | Region(polygon);
    }
    return region;
}

}  // namespace ixtrak::geom
