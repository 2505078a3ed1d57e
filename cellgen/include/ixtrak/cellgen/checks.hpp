#pragma once

#include <string>
#include <vector>

#include "ixtrak/cellgen/layout.hpp"
#include "ixtrak/cellgen/table.hpp"

namespace ixtrak::cellgen {

// li1 pin rectangles: along a vertical track, centred on a crossing and spanning an odd number
// of horizontal tracks (three or more for an input), or along a horizontal track between two
// crossings (outputs only)
std::vector<std::string> pin_problems(const Table& table, const geom::RuleSet& rules, const CellView& view);

// drawn psdm against every licon on poly (licon.9), which Magic checks only against the implant it infers
std::vector<std::string> implant_problems(const Table& table, const geom::RuleSet& rules, const CellView& view);

}  // namespace ixtrak::cellgen
