#pragma once

#include <cstdint>
#include <vector>

#include "ixtrak/geom/shapes.hpp"

namespace ixtrak::geom {

// Manhattan point set on the 0.005 um grid; every result is merged and snapped
class Region {
public:
    Region() = default;
    explicit Region(const Rect& rect);
    explicit Region(const std::vector<Rect>& rects);
    explicit Region(const Polygon& polygon);

    Region operator|(const Region& other) const;
    Region operator&(const Region& other) const;
    Region operator-(const Region& other) const;
    Region operator^(const Region& other) const;

    // each edge moves outward by amount (inward when negative)
    Region sized(Coord amount) const;

    bool empty() const;
    std::int64_t area() const;  // nm2
    Rect bounds() const;        // throws Error when empty

    // disjoint rectangles in horizontal strips, ordered by y0 then x0
    const std::vector<Rect>& rectangles() const;

    // merged outlines, holes joined to their outline, ordered by lowest then leftmost vertex
    std::vector<Polygon> polygons() const;

private:
    static Region from_pieces(std::vector<Rect> pieces);

    std::vector<Rect> rects_;
};

bool operator==(const Region& left, const Region& right);
bool operator!=(const Region& left, const Region& right);

// every rectangle and polygon of one layer
Region layer_region(const Cell& cell, const std::string& layer);

}  // namespace ixtrak::geom
