#include "ixtrak/geom/units.hpp"

#include <cmath>
#include <sstream>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::geom {

namespace {

constexpr double max_snap_um = 1e9;
constexpr Coord pm_per_nm = 1000;

Coord round_to_step(Coord value, Coord step)
{
    Coord quotient = value / step;
    const Coord remainder = value % step;
    if (2 * remainder >= step) {
        ++quotient;
    } else if (2 * remainder <= -step) {
        --quotient;
    }
    return quotient * step;
}

}  // namespace

Coord snap_um(double um)
{
    if (!std::isfinite(um) || std::fabs(um) > max_snap_um) {
        std::ostringstream text;
        text << "cannot snap " << um << " um to the " << grid_nm << " nm grid";
        throw Error(text.str());
    }

    // 2.0075 * 1000 comes out as 2007.4999999999998 in binary, which would round a
    // decimal tie the wrong way, so the value goes to whole picometres first and the
    // tie is decided in integers.
    const Coord pm = std::llround(um * 1e6);
    return round_to_step(pm, grid_nm * pm_per_nm) / pm_per_nm;
}

Coord snap_nm(Coord nm)
{
    return round_to_step(nm, grid_nm);
}

std::string format_um(Coord nm)
{
    const bool negative = nm < 0;
    const auto magnitude = negative ? 0 - static_cast<std::uint64_t>(nm)
                                    : static_cast<std::uint64_t>(nm);

    std::string text = std::to_string(magnitude / 1000);
    const std::uint64_t fraction = magnitude % 1000;
    if (fraction != 0) {
        std::string digits = std::to_string(fraction + 1000).substr(1);
        digits.erase(digits.find_last_not_of('0') + 1);
        text += '.' + digits;
    }
    return negative ? '-' + text : text;
}

}  // namespace ixtrak::geom
