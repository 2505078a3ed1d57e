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

namespace {

using namespace ixtrak;

struct Views {
    std::string name;
    cellgen::CellView view;
    std::string lef;
    std::string verilog;
};

int run(const std::vector<std::string>& arguments)
{
    if (arguments.size() < 2) {
        std::cerr << "usage: ixtrak_cellgen TABLE OUTDIR [CELL ...]\n";
        return 2;
    }
    const auto table = cellgen::read_table(arguments[0]);
    const std::string out = arguments[1];
    const auto map = geom::LayerMap::load(table.layer_properties);
    cellgen::check_layers(table, map);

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
        auto view = cellgen::draw_cell(table, schematic, entry.kind);
        auto problems = cellgen::pin_problems(table, view);
        const auto implants = cellgen::implant_problems(table, view);
        problems.insert(problems.end(), implants.begin(), implants.end());
        if (!problems.empty()) {
            std::string message = "the drawn cell breaks the template:";
            for (const auto& problem : problems)
                message += "\n  " + problem;
            throw geom::Error::at_line(schematic.path, schematic.line, message);
        }
        cells.push_back({name, view, cellgen::cell_lef(table, schematic, view), cellgen::cell_verilog(schematic, view)});
    }

    for (const auto* folder : {"gds", "lef", "verilog"})
        std::filesystem::create_directories(std::filesystem::path(out) / folder);
    for (const auto& cell : cells) {
        geom::write_gds({&cell.view.layout}, map, table.library, out + "/gds/" + cell.name + ".gds");
        cellgen::write_text(out + "/lef/" + cell.name + ".lef", cell.lef);
        cellgen::write_text(out + "/verilog/" + cell.name + ".v", cell.verilog);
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
