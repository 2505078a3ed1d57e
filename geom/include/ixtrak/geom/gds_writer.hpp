#pragma once

#include <string>
#include <vector>

#include "ixtrak/geom/layer_map.hpp"
#include "ixtrak/geom/shapes.hpp"

namespace ixtrak::geom {

// 1 database unit = 1 nm; PATH is replaced whole through PATH.tmp
void write_gds(const std::vector<const Cell*>& cells, const LayerMap& map,
               const std::string& library_name, const std::string& path);

}  // namespace ixtrak::geom
