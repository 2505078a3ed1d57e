#pragma once

#include <string>

#include "ixtrak/char/characterise.hpp"
#include "ixtrak/char/config.hpp"

namespace ixtrak::characteriser {

std::string liberty(const Config& config, const Corner& corner, const CornerFigures& figures);

// the cell's model with a specify block whose delays are the typical corner's tables at the stated point
std::string verilog(const Config& config, const Cell& cell, const Corner& corner, const CellFigures& figures);

}  // namespace ixtrak::characteriser
