#pragma once

#include <string>

#include "ixtrak/cellgen/cdl.hpp"
#include "ixtrak/cellgen/layout.hpp"
#include "ixtrak/cellgen/table.hpp"

namespace ixtrak::cellgen {

std::string site_lef(const Table& table);
std::string cell_lef(const Table& table, const Subckt& schematic, const CellView& view);

// PATH is replaced whole through PATH.tmp
void write_text(const std::string& path, const std::string& text);

}  // namespace ixtrak::cellgen
