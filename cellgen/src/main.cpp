#include <cctype>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "ixtrak/cellgen/cdl.hpp"
#include "ixtrak/cellgen/checks.hpp"
#include "ixtrak/cellgen/layout.hpp"
#include "ixtrak/cellgen/table.hpp"
#include "ixtrak/cellgen/views.hpp"
#include "ixtrak/geom/error.hpp"
#include "ixtrak/geom/gds_writer.hpp"
#include "ixtrak/geom/layer_map.hpp"
#include "ixtrak/geom/mag_writer.hpp"
#include "ixtrak/geom/rules.hpp"
#include "ixtrak/geom/svg_writer.hpp"

namespace {

using namespace ixtrak;

struct Views {
    std::string name;
    cellgen::CellView view;
    std::string lef;
    std::string mag;
    std::string svg;
};

std::string lower(std::string text)
{
    for (char& character : text)
        character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return text;
}

std::vector<geom::MagPort> mag_ports(const cellgen::CellView& view)
{
    std::vector<geom::MagPort> ports;
    for (const auto& pin : view.pins) {
        const std::string direction = pin.direction == "INOUT" ? "bidirectional" : lower(pin.direction);
        ports.push_back({pin.name, lower(pin.use), direction});
    }
    return ports;
}

// the kit's layer map and the rule set, one line each, for the comparison with other sources
int print_kit(const std::string& table_path)
{
    const auto table = cellgen::read_table(table_path);
    const auto map = geom::LayerMap::load(table.layer_properties);
    const auto rules = cellgen::load_rules(table);
    for (const auto& name : map.names()) {
        const auto& numbers = map.at(name);
        std::cout << "layer " << name << " " << numbers.layer << "/" << numbers.datatype << "\n";
    }
    for (const auto& name : rules.names())
        std::cout << "rule " << name << " " << rules.at(name) << " " << rules.entry(name).where << "\n";
    return 0;
}

int run(const std::vector<std::string>& arguments)
{
    if (arguments.size() == 2 && arguments[0] == "--kit")
        return print_kit(arguments[1]);
    if (arguments.size() < 2 || arguments[0].rfind("--", 0) == 0) {
        std::cerr << "usage: ixtrak_cellgen TABLE OUTDIR [CELL ...]\n"
                  << "       ixtrak_cellgen --kit TABLE\n";
        return 2;
    }
    const auto table = cellgen::read_table(arguments[0]);
    const std::string out = arguments[1];
    const auto map = geom::LayerMap::load(table.layer_properties);
    cellgen::check_layers(table, map);
    const auto rules = cellgen::load_rules(table);
    const auto styles = geom::LayerStyles::load(table.layer_properties);

    // the boundary and standard-cell marker would cover the whole cell with their stipple
    geom::SvgOptions picture;
    picture.outline_only = {table.layer("boundary"), table.layer("standard_cell")};

    std::vector<std::string> names(arguments.begin() + 2, arguments.end());
    if (names.empty())
        for (const auto& entry : table.cells)
            names.push_back(entry.name);

    // every view is made before any file is written
    std::vector<Views> cells;
    for (const auto& name : names) {
        const auto& entry = table.cell(name);
        const auto schematic = cellgen::read_cdl(table.schematic_path(name));
        if (schematic.name != name)
            throw geom::Error::at_line(schematic.path, schematic.line, "the subcircuit is not named " + name);
        auto view = cellgen::draw_cell(table, rules, schematic, entry.kind, entry.rows);
        auto problems = cellgen::pin_problems(table, rules, view);
        const auto extensions = cellgen::extension_problems(rules, view);
        problems.insert(problems.end(), extensions.begin(), extensions.end());
        const auto implants = cellgen::implant_problems(table, rules, view);
        problems.insert(problems.end(), implants.begin(), implants.end());
        if (!problems.empty()) {
            std::string message = "the drawn cell breaks the template:";
            for (const auto& problem : problems)
                message += "\n  " + problem;
            throw geom::Error::at_line(schematic.path, schematic.line, message);
        }
        const std::vector<std::pair<std::string, std::string>> properties = {
            {"LEFclass", view.lef_class}, {"LEFsite", view.site}, {"LEFsymmetry", "X Y"}};
        const auto mag = geom::mag_text(view.layout, mag_ports(view), properties);
        const auto svg = geom::svg_text(view.layout, styles, picture);
        cells.push_back({name, view, cellgen::cell_lef(table, schematic, view), mag, svg});
    }

    for (const auto* folder : {"gds", "mag", "lef", "doc/datasheets"})
        std::filesystem::create_directories(std::filesystem::path(out) / folder);
    for (const auto& cell : cells) {
        geom::write_gds({&cell.view.layout}, map, table.library, out + "/gds/" + cell.name + ".gds");
        cellgen::write_text(out + "/mag/" + cell.name + ".mag", cell.mag);
        cellgen::write_text(out + "/lef/" + cell.name + ".lef", cell.lef);
        cellgen::write_text(out + "/doc/datasheets/" + cell.name + ".svg", cell.svg);
    }
    cellgen::write_text(out + "/lef/" + table.site + ".site.lef", cellgen::site_lef(table));
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(std::vector<std::string>(argv + 1, argv + argc));
    } catch (const std::exception& error) {
        std::cerr << "cellgen: " << error.what() << "\n";
        return 1;
    }
}
