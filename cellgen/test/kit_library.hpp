#pragma once

#include <stdexcept>
#include <string>

#include "ixtrak/cellgen/cdl.hpp"
#include "ixtrak/cellgen/layout.hpp"
#include "ixtrak/cellgen/table.hpp"

// the library table and the kit's rules, read once for every test
namespace ixtrak::cellgen::testing {

inline const std::string table_path = std::string(IXTRAK_SOURCE_DIR) + "/cells/ixtrak_15t.toml";

inline const Table& kit_table()
{
    static const Table table = read_table(table_path);
    return table;
}

inline const geom::RuleSet& kit_rules()
{
    static const geom::RuleSet rules = load_rules(kit_table());
    return rules;
}

inline CellView draw(const Table& table, const std::string& name)
{
    const auto& entry = table.cell(name);
    return draw_cell(table, kit_rules(), read_cdl(table.schematic_path(name)), entry.kind, entry.rows);
}

inline Pin& pin_named(CellView& view, const std::string& name)
{
    for (auto& pin : view.pins)
        if (pin.name == name)
            return pin;
    throw std::runtime_error("no pin " + name);
}

}  // namespace ixtrak::cellgen::testing
