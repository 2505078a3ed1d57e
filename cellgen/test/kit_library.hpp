#pragma once

#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

#include "ixtrak/cellgen/cdl.hpp"
#include "ixtrak/cellgen/layout.hpp"
#include "ixtrak/cellgen/table.hpp"
#include "ixtrak/geom/error.hpp"

// the library table and the kit's rules, read once for every test
namespace ixtrak::cellgen::testing {

inline const std::string table_path = std::string(IXTRAK_SOURCE_DIR) + "/cells/ixtrak_15t.toml";
inline const std::string nfet = "sky130_fd_pr__nfet_01v8";
inline const std::string pfet = "sky130_fd_pr__pfet_01v8";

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

inline std::vector<geom::Rect> on_layer(const CellView& view, const std::string& role)
{
    return view.layout.rects(kit_table().layer(role));
}

inline Pin& pin_named(CellView& view, const std::string& name)
{
    for (auto& pin : view.pins)
        if (pin.name == name)
            return pin;
    throw std::runtime_error("no pin " + name);
}

// the library table with FROM replaced by TO, written to a folder of this process (ctest -j
// runs tests at once) and given to READ; the error that READ throws, or "no error"
inline std::string edited_table_error(const std::string& from, const std::string& to,
                                      const std::function<void(const std::string&)>& read)
{
    std::ifstream in(table_path);
    std::stringstream text;
    text << in.rdbuf();
    std::string body = text.str();
    const auto at = body.find(from);
    if (at == std::string::npos)
        return "no '" + from + "' in the table";
    body.replace(at, from.size(), to);

    const auto folder = std::filesystem::temp_directory_path() / ("ixtrak_table_" + std::to_string(::getpid()));
    std::filesystem::create_directories(folder);
    const auto path = (folder / "table.toml").string();
    std::ofstream(path) << body;
    std::string message = "no error";
    try {
        read(path);
    } catch (const geom::Error& error) {
        message = error.what();
    }
    std::filesystem::remove_all(folder);
    return message;
}

}  // namespace ixtrak::cellgen::testing
