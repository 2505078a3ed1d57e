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

// li1 of a pin beyond its centred strips: an output's widening must lie against one strip over
// its whole length, an input's must join a strip, and every one keeps li.3 from other nets' li1
std::vector<std::string> extension_problems(const geom::RuleSet& rules, const CellView& view);

// drawn psdm against every licon on poly (licon.9), which Magic checks only against the implant it infers
std::vector<std::string> implant_problems(const Table& table, const geom::RuleSet& rules, const CellView& view);

}  // namespace ixtrak::cellgen
