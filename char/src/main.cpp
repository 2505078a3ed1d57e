#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "ixtrak/cellgen/views.hpp"
#include "ixtrak/char/characterise.hpp"
#include "ixtrak/char/config.hpp"
#include "ixtrak/char/views.hpp"
#include "ixtrak/geom/error.hpp"

namespace {

using namespace ixtrak;

int run(const std::vector<std::string>& arguments)
{
    std::vector<std::string> plain;
    int jobs = 1;
    for (std::size_t i = 0; i < arguments.size(); ++i) {
        if (arguments[i] == "--jobs" && i + 1 < arguments.size()) {
            jobs = std::stoi(arguments[++i]);
            if (jobs < 1)
                throw geom::Error("--jobs must be 1 or more");
        } else {
            plain.push_back(arguments[i]);
        }
    }
    if (plain.size() < 2 || plain[0].rfind("--", 0) == 0 || plain[1].rfind("--", 0) == 0) {
        std::cerr << "usage: ixtrak_char CONFIG OUTDIR [CELL ...] [--jobs N]\n";
        return 2;
    }
    auto config = characteriser::read_config(plain[0]);

    // named cells narrow the library, as while a cell is designed
    if (plain.size() > 2) {
        std::vector<characteriser::Cell> named;
        for (std::size_t i = 2; i < plain.size(); ++i) {
            bool found = false;
            for (const auto& cell : config.cells)
                if (cell.name == plain[i]) {
                    named.push_back(cell);
                    found = true;
                }
            if (!found)
                throw geom::Error::in_file(config.path, "no cell " + plain[i]);
        }
        config.cells = named;
    }
    const std::string out = plain[1];
    const auto figures = characteriser::characterise(config, out + "/char", jobs);

    std::filesystem::create_directories(out + "/lib");
    for (std::size_t k = 0; k < config.corners.size(); ++k) {
        const auto& corner = config.corners[k];
        cellgen::write_text(out + "/lib/" + config.name + "__" + corner.name + ".lib",
                   characteriser::liberty(config, corner, figures[k]));
    }
    if (config.check_interpolation) {
        std::vector<characteriser::IndexSummary> indexes;
        std::vector<characteriser::CentrePoint> points;
        for (const auto& corner : figures)
            for (const auto& cell : corner.cells)
                if (!cell.arcs.empty()) {
                    indexes.push_back(cell.summary);
                    points.insert(points.end(), cell.centres.begin(), cell.centres.end());
                }
        std::filesystem::create_directories(out + "/reports");
        cellgen::write_text(out + "/reports/interpolation.txt",
                            characteriser::interpolation_report(indexes, points, config.path));
    }
    if (!config.verilog)
        return 0;

    std::size_t typical = config.corners.size();
    for (std::size_t k = 0; k < config.corners.size(); ++k)
        if (config.corners[k].process == "tt")
            typical = k;
    if (typical == config.corners.size())
        throw geom::Error::in_file(config.path, "no typical corner for the Verilog delays");
    std::filesystem::create_directories(out + "/verilog");
    for (std::size_t k = 0; k < config.cells.size(); ++k)
        cellgen::write_text(out + "/verilog/" + config.cells[k].name + ".v",
                   characteriser::verilog(config, config.cells[k], config.corners[typical],
                                          figures[typical].cells[k]));
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(std::vector<std::string>(argv + 1, argv + argc));
    } catch (const std::exception& error) {
        std::cerr << "char: " << error.what() << "\n";
        return 1;
    }
}
