// ngspice runs on the library's extracted netlists (build/extracted, written by `make`)

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <future>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "ixtrak/char/characterise.hpp"
#include "ixtrak/char/config.hpp"
#include "ixtrak/char/models.hpp"

namespace {

namespace fs = std::filesystem;
using namespace ixtrak::characteriser;

const std::string source = IXTRAK_SOURCE_DIR;

Config library()
{
    fs::current_path(source);
    return read_config("char/ixtrak_15t.toml");
}

const Cell& cell_of(const Config& config, const std::string& name)
{
    for (const auto& cell : config.cells)
        if (cell.name == name)
            return cell;
    throw std::runtime_error("no cell " + name);
}

Arc arc_of(const Cell& cell)
{
    Arc arc;
    arc.input = "A";
    arc.output = cell.outputs.at(0);
    arc.output_rises_with_input = cell.functions.at(arc.output) == "A";
    return arc;
}

// a fast, a middle and a slow corner of the table
std::vector<TablePoint> three_points(const Config& config, const Cell& cell)
{
    return {{config.slews_ns.front(), cell.loads_pf.front()},
            {config.slews_ns.at(config.slews_ns.size() / 2), cell.loads_pf.at(cell.loads_pf.size() / 2)},
            {config.slews_ns.back(), cell.loads_pf.back()}};
}

fs::path scratch(const std::string& name)
{
    const auto folder = fs::temp_directory_path() / ("ixtrak_char_runs_" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

std::string text_of(const fs::path& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// The written model file against the kit's own section: equal wrdata text at three points of
// inv_4 at each locked corner.
TEST(ModelFileRuns, Inv4WaveformsEqualTheKitsSection)
{
    const auto config = library();
    const auto& cell = cell_of(config, "ixtrak_15t__inv_4");
    const auto points = three_points(config, cell);
    const auto folder = scratch("kit_section");
    const std::string ngspice = find_program(config.ngspice);
    std::vector<std::future<std::vector<PointFigures>>> runs;
    for (const auto& corner : config.corners) {
        const auto written = folder / (corner.name + ".spice");
        std::ofstream(written) << model_file(config.models, corner, {{"sky130_fd_pr__nfet_01v8", cell.netlist},
                                                                      {"sky130_fd_pr__pfet_01v8", cell.netlist}});
        const Models kit{config.models, corner.process};
        const Models file{written.string(), ""};
        for (const auto& [label, models] : {std::pair{"kit", kit}, std::pair{"file", file}})
            runs.push_back(std::async(std::launch::async, [&, label = std::string(label), models = models]() {
                return run_arc(config, cell, corner, arc_of(cell), models, points,
                               (folder / corner.name / label).string(), ngspice);
            }));
    }
    for (auto& run : runs)
        EXPECT_EQ(run.get().size(), points.size());
    for (const auto& corner : config.corners)
        for (std::size_t k = 0; k < points.size(); ++k) {
            const std::string name = "point_" + std::to_string(k) + ".txt";
            const auto kit = text_of(folder / corner.name / "kit" / name);
            EXPECT_GT(kit.size(), 1000u) << corner.name << " " << name;
            EXPECT_EQ(kit, text_of(folder / corner.name / "file" / name)) << corner.name << " " << name;
        }
}

// The production steps against ten times tighter tolerances and a ten times finer ceiling,
// at three points each of inv_4 and clkbuf_16 at each locked corner.
TEST(ConvergenceRuns, Inv4AndClkbuf16AgreeWithTenTimesTighterSteps)
{
    const auto config = library();
    auto tight = config;
    tight.steps = config.steps.tighter(10);
    const auto folder = scratch("convergence");
    const auto models = write_model_files(config, folder.string());
    const std::string ngspice = find_program(config.ngspice);
    struct Run {
        std::string cell;
        std::string corner;
        std::future<std::vector<PointFigures>> production;
        std::future<std::vector<PointFigures>> reference;
    };
    std::vector<Run> runs;
    for (const std::string name : {"ixtrak_15t__inv_4", "ixtrak_15t__clkbuf_16"})
        for (const auto& corner : config.corners) {
            const auto& cell = cell_of(config, name);
            const auto base = folder / name / corner.name;
            auto start = [&](const Config& steps, const std::string& label) {
                return std::async(std::launch::async, [&, label, base]() {
                    return run_arc(steps, cell, corner, arc_of(cell), models.at(corner.name),
                                   three_points(config, cell), (base / label).string(), ngspice);
                });
            };
            runs.push_back({name, corner.name, start(config, "production"), start(tight, "reference")});
        }
    std::ostringstream table;
    table << std::setprecision(5);
    for (auto& run : runs) {
        const auto& cell = cell_of(config, run.cell);
        const auto& corner = config.corner(run.corner);
        const auto points = three_points(config, cell);
        const auto production = run.production.get();
        const auto reference = run.reference.get();
        ASSERT_EQ(production.size(), points.size());
        ASSERT_EQ(reference.size(), points.size());
        for (std::size_t k = 0; k < points.size(); ++k) {
            const double load = points[k].load_pf * 1e-12;
            EXPECT_EQ(convergence_misses(production[k], reference[k], load, corner.vdd), "")
                << run.cell << " at " << run.corner << ", point " << k;
            for (const auto& [edge, ours, tight_edge] :
                 {std::tuple{"rise", production[k].rise, reference[k].rise},
                  std::tuple{"fall", production[k].fall, reference[k].fall}})
                table << run.cell << " " << run.corner << " " << points[k].slew_ns << " " << points[k].load_pf << " "
                      << edge << " delay " << (ours.delay - tight_edge.delay) * 1e12 << " ps transition "
                      << (ours.transition - tight_edge.transition) * 1e12 << " ps energy "
                      << (ours.energy - tight_edge.energy) * 1e15 << " fJ\n";
        }
    }
    std::cout << table.str();
}

}  // namespace
