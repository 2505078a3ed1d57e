#pragma once

#include <cstdint>
#include <string>

namespace ixtrak::geom {

using Coord = std::int64_t;

constexpr Coord grid_nm = 5;

Coord snap_um(double um);
Coord snap_nm(Coord nm);
std::string format_um(Coord nm);

}  // namespace ixtrak::geom
