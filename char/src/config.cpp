#include "ixtrak/char/config.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>

#include <toml++/toml.hpp>

#include "ixtrak/cellgen/cdl.hpp"
#include "ixtrak/cellgen/layout.hpp"
#include "ixtrak/cellgen/table.hpp"
#include "ixtrak/char/function.hpp"
#include "ixtrak/geom/error.hpp"

namespace ixtrak::characteriser {

namespace {

using geom::Error;

std::size_t line_of(const toml::node& node)
{
    return node.source().begin.line;
}

const toml::node& need(const std::string& path, const toml::table& table, const std::string& key)
{
    const auto* node = table.get(key);
    if (!node)
        throw Error::at_line(path, line_of(table), "key " + key + " is missing");
    return *node;
}

std::string text(const std::string& path, const toml::table& table, const std::string& key)
{
    const auto& node = need(path, table, key);
    if (!node.is_string())
        throw Error::at_line(path, line_of(node), key + " must be a string");
    return node.as_string()->get();
}

double number(const std::string& path, const toml::node& node, const std::string& key)
{
    if (!node.is_floating_point() && !node.is_integer())
        throw Error::at_line(path, line_of(node), key + " must be a number");
    return node.value<double>().value();
}

std::vector<double> numbers(const std::string& path, const toml::table& table, const std::string& key)
{
    const auto& node = need(path, table, key);
    const auto* array = node.as_array();
    if (!array || array->empty())
        throw Error::at_line(path, line_of(node), key + " must be a list of numbers");
    std::vector<double> values;
    for (const auto& item : *array)
        values.push_back(number(path, item, key));
    for (std::size_t i = 0; i < values.size(); ++i)
        if (!(values[i] > 0) || (i > 0 && values[i] <= values[i - 1]))
            throw Error::at_line(path, line_of(node), key + " must be positive and rising");
    return values;
}

// a true or false key, or FALLBACK where the table lacks it
bool flag(const std::string& path, const toml::table& table, const std::string& key, bool fallback)
{
    if (!table.contains(key))
        return fallback;
    const auto& node = need(path, table, key);
    if (!node.is_boolean())
        throw Error::at_line(path, line_of(node), key + " must be true or false");
    return node.value<bool>().value();
}

toml::table parse(const std::string& path)
{
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw Error::at_line(path, error.source().begin.line, std::string(error.description()));
    }
}

std::string with_cell(std::string pattern, const std::string& cell)
{
    const std::string mark = "{cell}";
    for (auto at = pattern.find(mark); at != std::string::npos; at = pattern.find(mark))
        pattern.replace(at, mark.size(), cell);
    return pattern;
}

std::string lower(std::string value)
{
    for (char& character : value)
        character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return value;
}

std::vector<Corner> read_corners(const std::string& path)
{
    const auto root = parse(path);
    const auto* list = root.get_as<toml::array>("corner");
    if (!list || list->empty())
        throw Error::in_file(path, "no [[corner]] is given");
    std::vector<Corner> corners;
    for (const auto& item : *list) {
        const auto* table = item.as_table();
        if (!table)
            throw Error::at_line(path, line_of(item), "[[corner]] must be a table");
        Corner corner;
        corner.name = text(path, *table, "name");
        corner.process = text(path, *table, "process");
        corner.vdd = number(path, need(path, *table, "vdd"), "vdd");
        corner.temp = number(path, need(path, *table, "temp"), "temp");
        corners.push_back(corner);
    }
    return corners;
}

void sort_pins(Cell& cell, const std::string& path, std::size_t line)
{
    for (const auto& [output, function_text] : cell.functions) {
        const auto function = Function::parse(function_text);
        for (const auto& input : function.inputs())
            if (std::find(cell.inputs.begin(), cell.inputs.end(), input) == cell.inputs.end())
                cell.inputs.push_back(input);
        cell.outputs.push_back(output);
    }
    std::sort(cell.inputs.begin(), cell.inputs.end());
    for (const auto& pin : cell.inputs)
        if (cell.functions.count(pin))
            throw Error::at_line(path, line, cell.name + ": pin " + pin + " is both an input and an output");
}

// cells of the generator's table, with pins, function and size taken from the schematic and its drawing
std::vector<Cell> table_cells(const std::string& path, const std::string& table_path)
{
    const auto table = cellgen::read_table(table_path);
    const auto rules = cellgen::load_rules(table);
    std::vector<Cell> cells;
    for (const auto& entry : table.cells) {
        const auto schematic = cellgen::read_cdl(table.schematic_path(entry.name));
        const auto view = cellgen::draw_cell(table, rules, schematic, entry.kind, entry.rows);
        Cell cell;
        cell.name = entry.name;
        cell.kind = entry.kind;
        cell.source = schematic.path;
        for (const auto& pin : view.pins)
            cell.pins.push_back({pin.name, lower(pin.direction)});
        for (const auto& assignment : view.logic)
            cell.functions[assignment.output] = assignment.expression;
        cell.area = static_cast<double>(view.width) * static_cast<double>(view.rows * table.shape.height) * 1e-6;
        sort_pins(cell, path, entry.line);
        cells.push_back(cell);
    }
    return cells;
}

}  // namespace

const Corner& Config::corner(const std::string& wanted) const
{
    for (const auto& item : corners)
        if (item.name == wanted)
            return item;
    throw Error::in_file(path, "no corner " + wanted);
}

bool Config::supply(const std::string& pin) const
{
    return pin == power || pin == ground || pin == nwell_body || pin == pwell_body;
}

int drive_of(const std::string& cell)
{
    const auto at = cell.rfind('_');
    if (at == std::string::npos || at + 1 >= cell.size())
        throw Error("cell " + cell + " has no drive in its name");
    int drive = 0;
    for (std::size_t i = at + 1; i < cell.size(); ++i) {
        if (!std::isdigit(static_cast<unsigned char>(cell[i])))
            throw Error("cell " + cell + " has no drive in its name");
        drive = drive * 10 + (cell[i] - '0');
    }
    if (drive == 0)
        throw Error("cell " + cell + " has drive 0");
    return drive;
}

Config read_config(const std::string& path)
{
    const auto root = parse(path);

    Config config;
    config.path = path;
    const auto* library = root.get_as<toml::table>("library");
    if (!library)
        throw Error::in_file(path, "table [library] is missing");
    config.name = text(path, *library, "name");
    config.models = std::filesystem::absolute(
                        cellgen::expand(path, line_of(need(path, *library, "models")), text(path, *library, "models")))
                        .string();
    const std::string netlist = text(path, *library, "netlist");
    config.corners = read_corners(text(path, *library, "corners"));
    if (library->contains("ngspice"))
        config.ngspice = text(path, *library, "ngspice");
    config.verilog = flag(path, *library, "verilog", false);
    for (auto [key, field] : {std::pair{"power", &config.power}, std::pair{"ground", &config.ground},
                              std::pair{"nwell_body", &config.nwell_body},
                              std::pair{"pwell_body", &config.pwell_body}})
        if (library->contains(key))
            *field = text(path, *library, key);

    const auto* tables = root.get_as<toml::table>("tables");
    if (!tables)
        throw Error::in_file(path, "table [tables] is missing");
    config.slews_ns = numbers(path, *tables, "slews_ns");
    const auto loads_per_drive = numbers(path, *tables, "loads_pf_per_drive");
    config.max_transition_ns = number(path, need(path, *tables, "max_transition_ns"), "max_transition_ns");
    const auto& point = need(path, *tables, "specify_point");
    const auto* pair = point.as_array();
    if (!pair || pair->size() != 2 || !(*pair)[0].is_integer() || !(*pair)[1].is_integer())
        throw Error::at_line(path, line_of(point), "specify_point must be [slew index, load index]");
    config.specify_slew = static_cast<std::size_t>((*pair)[0].value<int64_t>().value());
    config.specify_load = static_cast<std::size_t>((*pair)[1].value<int64_t>().value());
    if (config.specify_slew >= config.slews_ns.size() || config.specify_load >= loads_per_drive.size())
        throw Error::at_line(path, line_of(point), "specify_point lies outside the tables");
    config.check_interpolation = flag(path, *tables, "check_interpolation", false);
    if (config.check_interpolation && config.slews_ns.size() < 2)
        throw Error::at_line(path, line_of(need(path, *tables, "check_interpolation")),
                             "check_interpolation needs two slews or more");
    config.cover_max_capacitance = flag(path, *tables, "cover_max_capacitance", false);
    if (tables->contains("index_limit")) {
        const auto& node = need(path, *tables, "index_limit");
        if (!node.is_integer() || node.value<int64_t>().value() < 2)
            throw Error::at_line(path, line_of(node), "index_limit must be a whole number of 2 or more");
        config.index_limit = static_cast<std::size_t>(node.value<int64_t>().value());
    }
    if (config.slews_ns.size() > config.index_limit || loads_per_drive.size() > config.index_limit)
        throw Error::at_line(path, line_of(*tables), "an index starts past index_limit");
    if (library->contains("pending"))
        config.pending = std::filesystem::absolute(text(path, *library, "pending")).string();

    if (library->contains("cells"))
        config.cells = table_cells(path, text(path, *library, "cells"));
    if (const auto* list = root.get_as<toml::array>("cell")) {
        for (const auto& item : *list) {
            const auto* table = item.as_table();
            if (!table)
                throw Error::at_line(path, line_of(item), "[[cell]] must be a table");
            Cell cell;
            cell.name = text(path, *table, "name");
            cell.kind = text(path, *table, "kind");
            cell.source = path;
            cell.area = number(path, need(path, *table, "area"), "area");
            const auto* functions = table->get_as<toml::table>("functions");
            if (!functions)
                throw Error::at_line(path, line_of(*table), cell.name + ": functions must be a table");
            for (const auto& [output, function] : *functions) {
                if (!function.is_string())
                    throw Error::at_line(path, line_of(function), cell.name + ": a function must be a string");
                cell.functions[std::string(output.str())] = function.as_string()->get();
            }
            sort_pins(cell, path, line_of(*table));
            for (const auto& pin : cell.inputs)
                cell.pins.push_back({pin, "input"});
            for (const auto& pin : cell.outputs)
                cell.pins.push_back({pin, "output"});
            if (table->contains("loads_pf"))
                cell.loads_pf = numbers(path, *table, "loads_pf");
            config.cells.push_back(cell);
        }
    }
    if (config.cells.empty())
        throw Error::in_file(path, "no cell is given");

    for (auto& cell : config.cells) {
        cell.netlist = std::filesystem::absolute(with_cell(netlist, cell.name)).string();
        if (cell.kind != "logic")
            continue;
        cell.drive = drive_of(cell.name);
        if (cell.loads_pf.empty())
            for (double load : loads_per_drive)
                cell.loads_pf.push_back(load * cell.drive);
        if (cell.loads_pf.size() != loads_per_drive.size())
            throw Error::in_file(path, cell.name + ": loads_pf must hold as many loads as loads_pf_per_drive");
        if (cell.inputs.empty() || cell.outputs.empty())
            throw Error::in_file(path, cell.name + ": a logic cell needs an input and an output");
    }
    return config;
}

}  // namespace ixtrak::characteriser
