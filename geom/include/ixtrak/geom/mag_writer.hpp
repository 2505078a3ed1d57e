#pragma once

#include <string>
#include <utility>
#include <vector>

#include "ixtrak/geom/shapes.hpp"

namespace ixtrak::geom {

struct MagPort {
    std::string name;
    std::string use;        // signal, power or ground
    std::string direction;  // input, output or bidirectional
};

// .mag text for Magic's sky130A technology. The cell holds the kit's drawn layers
// (diff.drawing, poly.drawing, ...); Magic's device and contact types are derived from
// them, and implants, npc and areaid.standardc go out as mask hints. Ports are numbered
// in the given order, and properties are written as string properties after the mask
// hints. Throws Error for a shape that Magic's types cannot express.
std::string mag_text(const Cell& cell, const std::vector<MagPort>& ports,
                     const std::vector<std::pair<std::string, std::string>>& properties = {});

}  // namespace ixtrak::geom
