#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <regex>
#include <sstream>
#include <string>

#include <unistd.h>

#include "ixtrak/char/characterise.hpp"
#include "ixtrak/char/config.hpp"
#include "ixtrak/char/deck.hpp"
#include "ixtrak/geom/error.hpp"

namespace {

namespace fs = std::filesystem;
using namespace ixtrak::characteriser;
using ixtrak::geom::Error;

const std::string source = IXTRAK_SOURCE_DIR;
const std::string cases = source + "/tests/cases/char/";

fs::path scratch(const std::string& name)
{
    const auto folder = fs::temp_directory_path() / ("ixtrak_char_test_" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

const std::string kit = cases + "kit/library.spice";

// a library of one inverter around a stand-in netlist
std::string write_config(const fs::path& folder, const std::string& models, const std::string& ngspice,
                         const std::string& netlist = "cell_1.spice", const std::string& corners = "corners.toml")
{
    const auto path = folder / "char.toml";
    std::ofstream file(path);
    file << "[library]\n"
         << "name = \"case\"\n"
         << "netlist = \"" << cases << netlist << "\"\n"
         << "corners = \"" << cases << corners << "\"\n"
         << "models = \"" << models << "\"\n"
         << "ngspice = \"" << ngspice << "\"\n"
         << "[tables]\n"
         << "slews_ns = [0.01, 0.1]\n"
         << "loads_pf_per_drive = [0.001, 0.01]\n"
         << "max_transition_ns = 1.5\n"
         << "specify_point = [0, 0]\n"
         << "[[cell]]\n"
         << "name = \"case__inv_1\"\n"
         << "kind = \"logic\"\n"
         << "area = 1.0\n"
         << "functions = { Y = \"!A\" }\n";
    return path.string();
}

std::string failure(const std::string& config_path, const fs::path& work)
{
    try {
        characterise(read_config(config_path), work.string(), 2);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

double liberty_max_capacitance(const std::string& path, const std::string& cell, const std::string& pin)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    const std::string body = text.str();
    const auto at_cell = body.find("cell (\"" + cell + "\")");
    const auto at_pin = body.find("pin (\"" + pin + "\")", at_cell);
    const auto at_figure = body.find("max_capacitance : ", at_pin);
    if (at_cell == std::string::npos || at_pin == std::string::npos || at_figure == std::string::npos)
        return std::numeric_limits<double>::quiet_NaN();
    return std::stod(body.substr(at_figure + 18));
}

// one entry of a table of a cell's output pin, read from a Liberty file
double liberty_entry(const std::string& path, const std::string& cell, const std::string& table, std::size_t slew,
                     std::size_t load)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    const std::string body = text.str();
    const auto at_cell = body.find("cell (\"" + cell + "\")");
    const auto at_table = body.find(table + " (", at_cell);
    const auto at_values = body.find("values(", at_table);
    if (at_cell == std::string::npos || at_table == std::string::npos || at_values == std::string::npos)
        return std::numeric_limits<double>::quiet_NaN();
    std::size_t open = at_values;
    for (std::size_t row = 0; row <= slew; ++row) {
        open = body.find('"', open + 1);
        if (row < slew)
            open = body.find('"', open + 1);
    }
    std::istringstream row(body.substr(open + 1, body.find('"', open + 1) - open - 1));
    std::string entry;
    for (std::size_t column = 0; column <= load; ++column)
        std::getline(row, entry, ',');
    return std::stod(entry);
}

std::string config_failure(const std::string& text)
{
    // one folder a process, as ctest -j runs the tests that share this helper at once
    const auto folder = scratch("config_" + std::to_string(::getpid()));
    const auto path = folder / "char.toml";
    std::ofstream(path) << text;
    try {
        read_config(path.string());
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

TEST(Config, ReadsTheInverter)
{
    const auto folder = scratch("read");
    const auto config = read_config(write_config(folder, kit, "ngspice"));
    ASSERT_EQ(config.cells.size(), 1u);
    EXPECT_EQ(config.cells[0].drive, 1);
    EXPECT_EQ(config.cells[0].inputs, std::vector<std::string>{"A"});
    EXPECT_EQ(config.cells[0].loads_pf, (std::vector<double>{0.001, 0.01}));
    EXPECT_EQ(config.corners.at(0).name, "tt_025C_1v80");
    EXPECT_EQ(netlist_ports(config.cells[0].netlist, "case__inv_1"),
              (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
}

TEST(Config, GarbledTablesFail)
{
    const auto folder = scratch("garbled_tables");
    std::ifstream file(write_config(folder, kit, "ngspice"));
    std::stringstream text;
    text << file.rdbuf();
    std::string falling = text.str();
    falling.replace(falling.find("[0.01, 0.1]"), 11, "[0.1, 0.01]");
    EXPECT_NE(config_failure(falling).find("slews_ns must be positive and rising"), std::string::npos);
    std::string garbled = text.str();
    garbled.replace(garbled.find("1.5\n"), 3, "\"1.5 ns\"");
    EXPECT_NE(config_failure(garbled).find("max_transition_ns must be a number"), std::string::npos);
    EXPECT_NE(config_failure("[library\n").find("char.toml:1"), std::string::npos);
}

// the text of write_config's library with LINE added to [tables]
std::string config_with(const std::string& line)
{
    std::ifstream file(write_config(scratch("config_with_" + std::to_string(::getpid())), kit, "ngspice"));
    std::stringstream text;
    text << file.rdbuf();
    std::string changed = text.str();
    changed.replace(changed.find("[[cell]]"), 0, line.empty() ? "" : line + "\n");
    return changed;
}

// two slews and two loads: a limit of 2 holds them, 1 does not
TEST(Config, IndexLimitJustPastTheStartFails)
{
    EXPECT_EQ(config_failure(config_with("")), "");
    EXPECT_EQ(config_failure(config_with("index_limit = 2")), "");
    EXPECT_NE(config_failure(config_with("index_limit = 1")).find("index_limit must be a whole number of 2 or more"),
              std::string::npos);
    EXPECT_NE(config_failure(config_with("index_limit = \"twelve\"")).find("index_limit must be a whole number"),
              std::string::npos);
    std::string three = config_with("index_limit = 2");
    three.replace(three.find("[0.01, 0.1]"), 11, "[0.01, 0.1, 1.0]");
    EXPECT_NE(config_failure(three).find("an index starts past index_limit"), std::string::npos);
}

TEST(Config, CoverMaxCapacitanceIsTrueOrFalse)
{
    const auto path = scratch("cover") / "char.toml";
    std::ofstream(path) << config_with("");
    EXPECT_FALSE(read_config(path.string()).cover_max_capacitance);
    std::ofstream(path) << config_with("cover_max_capacitance = true");
    EXPECT_TRUE(read_config(path.string()).cover_max_capacitance);
    EXPECT_NE(config_failure(config_with("cover_max_capacitance = \"yes\""))
                  .find("cover_max_capacitance must be true or false"),
              std::string::npos);
    EXPECT_NE(config_failure(config_with("check_interpolation = 1")).find("check_interpolation must be true or false"),
              std::string::npos);
}

TEST(Runs, MissingPendingListStops)
{
    const auto folder = scratch("pending");
    const auto path = write_config(folder, kit, "ngspice");
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    std::string changed = text.str();
    changed.replace(changed.find("[tables]"), 0, "pending = \"" + (folder / "absent_pending").string() + "\"\n");
    std::ofstream(path) << changed;
    EXPECT_NE(failure(path, folder).find("cannot open the pending list"), std::string::npos);
}

TEST(Config, MissingNetlistSubcircuitFails)
{
    EXPECT_THROW(netlist_ports(cases + "cell_1.spice", "case__inv_2"), Error);
    EXPECT_THROW(netlist_ports(cases + "absent.spice", "case__inv_1"), Error);
}

TEST(Config, TableCellsTakeTheAreaOfEveryRow)
{
    const auto folder = scratch("rows");
    const auto path = folder / "char.toml";
    std::ofstream(path) << "[library]\nname = \"rows\"\n"
                        << "cells = \"" << source << "/cells/ixtrak_15t.toml\"\n"
                        << "netlist = \"{cell}.spice\"\n"
                        << "corners = \"" << cases << "corners.toml\"\n"
                        << "models = \"" << kit << "\"\n"
                        << "[tables]\nslews_ns = [0.01, 0.1]\nloads_pf_per_drive = [0.001, 0.01]\n"
                        << "max_transition_ns = 1.5\nspecify_point = [0, 0]\n";
    const auto config = read_config(path.string());
    const auto cell = [&](const std::string& name) {
        for (const auto& entry : config.cells)
            if (entry.name == name)
                return entry;
        throw Error("no cell " + name);
    };
    EXPECT_NEAR(cell("ixtrak_15t__inv_16").area, 4.32 * 5.55, 1e-9);
    EXPECT_NEAR(cell("ixtrak_15t__inv_32").area, 4.32 * 11.1, 1e-9);
    EXPECT_EQ(cell("ixtrak_15t__inv_32").loads_pf, (std::vector<double>{0.032, 0.32}));
}

TEST(Config, DriveComesFromTheName)
{
    EXPECT_EQ(drive_of("ixtrak_15t__clkbuf_16"), 16);
    EXPECT_THROW(drive_of("ixtrak_15t__clkbuf"), Error);
    EXPECT_THROW(drive_of("ixtrak_15t__inv_0"), Error);
}

TEST(MaxCapacitance, InterpolatesTheSlowerEdge)
{
    EXPECT_DOUBLE_EQ(max_capacitance({1, 2, 3}, {0.5, 1.0, 2.0}, {0.4, 0.8, 1.2}, 1.5), 2.5);
}

TEST(MaxCapacitance, SlowerEdgeInEitherOrder)
{
    EXPECT_DOUBLE_EQ(max_capacitance({1, 2, 3}, {0.4, 0.8, 1.2}, {0.5, 1.0, 2.0}, 1.5), 2.5);
}

// the limit's load lies at 4 by the last two loads, past the last
TEST(MaxCapacitance, HeldAtTheLastLoad)
{
    EXPECT_DOUBLE_EQ(transition_limit_load({1, 2, 3}, {0.5, 1.0, 2.0}, {0.4, 0.8, 1.2}, 3.0), 4.0);
    EXPECT_DOUBLE_EQ(max_capacitance({1, 2, 3}, {0.5, 1.0, 2.0}, {0.4, 0.8, 1.2}, 3.0), 3.0);
}

TEST(MaxCapacitance, JustInsideAndJustPastTheLastLoad)
{
    EXPECT_DOUBLE_EQ(max_capacitance({1, 2, 3}, {0.5, 1.0, 2.0}, {0.4, 0.8, 1.2}, 1.999), 2.999);
    EXPECT_DOUBLE_EQ(max_capacitance({1, 2, 3}, {0.5, 1.0, 2.0}, {0.4, 0.8, 1.2}, 2.001), 3.0);
}

TEST(MaxCapacitance, LimitAtTheSmallestLoad)
{
    EXPECT_NEAR(max_capacitance({1, 2}, {1.4999, 2.0}, {0.1, 0.2}, 1.5), 1 + 0.0001 / 0.5001, 1e-9);
    EXPECT_THROW(max_capacitance({1, 2}, {1.5001, 2.0}, {0.1, 0.2}, 1.5), Error);
}

TEST(MaxCapacitance, GarbledTablesFail)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(max_capacitance({1, 2}, {0.5, nan}, {0.4, 0.8}, 1.5), Error);
    EXPECT_THROW(max_capacitance({1, 2}, {0.5}, {0.4, 0.8}, 1.5), Error);
    EXPECT_THROW(max_capacitance({1, 2}, {0.5, 0.5}, {0.4, 0.4}, 1.5), Error);
}

// The pull-up of inv_4 is 4.0 um of pfet_01v8, which gives 0.741 mA at |Vgs| = |Vds| = 1.8 V
// at tt, 25 C (one dc operating point of the kit's models). Its effective resistance is
// 0.75 x 1.8 V / 0.741 mA = 1.82 kohm, and an RC output passes 20 to 80 % in ln 4 x RC, so
// 1.5 ns is reached at 1.5 ns / (1.386 x 1.82 kohm) = 0.594 pF.
TEST(MaxCapacitance, Inv4AgainstTheHandFigure)
{
    const double figure = liberty_max_capacitance(source + "/lib/ixtrak_15t__tt_025C_1v80.lib",
                                                  "ixtrak_15t__inv_4", "Y");
    EXPECT_NEAR(figure, 0.594, 0.594 * 0.25);
}

// At the largest load, 0.5631 pF, the supply gives the load C V^2 = 0.5631 x 1.8^2 = 1.82 pJ
// while the output rises and nothing of it while it falls. rise_power less that, and fall_power,
// hold only the cell's own charge and crossing current, well under a tenth of it. Taking the
// load's energy off the wrong edge would put 1.82 pJ in one and -1.82 pJ in the other.
TEST(Leakage, CurrentJustBelowTheToleranceReadsZeroInEitherSign)
{
    const double tolerance_w = 1e-12 * 1.8;
    EXPECT_EQ(resolved_leakage(0.999 * tolerance_w, 1.8, 1e-12), 0.0);
    EXPECT_EQ(resolved_leakage(-0.999 * tolerance_w, 1.8, 1e-12), 0.0);
    EXPECT_DOUBLE_EQ(resolved_leakage(1.001 * tolerance_w, 1.8, 1e-12), 1.001 * tolerance_w);
    EXPECT_DOUBLE_EQ(resolved_leakage(-1.001 * tolerance_w, 1.8, 1e-12), -1.001 * tolerance_w);
    EXPECT_DOUBLE_EQ(resolved_leakage(6.3e-9, 1.6, 1e-12), 6.3e-9);
}

TEST(Leakage, FigureThatIsNotANumberFails)
{
    EXPECT_THROW(resolved_leakage(std::nan(""), 1.8, 1e-12), Error);
    EXPECT_THROW(resolved_leakage(INFINITY, 1.8, 1e-12), Error);
}

TEST(Energy, Inv4LoadEnergyOnTheRisingEdge)
{
    const std::string lib = source + "/lib/ixtrak_15t__tt_025C_1v80.lib";
    const double load_energy = 0.5630592 * 1.8 * 1.8;
    EXPECT_NEAR(liberty_entry(lib, "ixtrak_15t__inv_4", "rise_power", 0, 6), 0.0, 0.1 * load_energy);
    EXPECT_NEAR(liberty_entry(lib, "ixtrak_15t__inv_4", "fall_power", 0, 6), 0.0, 0.1 * load_energy);
}

// An inverter's point with the next input edge beginning 1 fs before the window's end, as a
// deck's six-digit pulse times can make it. Times in ns: the input rises from 0 to 0.1 and the
// output falls from 0.1 to 0.2 while the supply draws a triangle of 1 mA over 0.1 ns, then the
// input falls from 1.1 and the output rises from 1.2 to 1.3 under a triangle of 2 mA. The
// leakage is 1 uA. Energies: 0.5 x 0.1 ns x 0.999 mA x 1 V = 49.95 fJ falling; rising,
// 0.5 x 0.1 ns x 1.999 mA less C V^2 = 50 fJ, 49.95 fJ, and the 0.05 fJ of the spike at 1.1.
TEST(MeasurePoint, SettledCurrentIsReadBeforeTheNextEdge)
{
    const std::vector<std::array<double, 4>> samples{
        {0.0, 0, 1, 1e-6},      {0.1, 1, 1, 1e-6},           {0.15, 1, 0.5, 1e-3},   {0.2, 1, 0, 1e-6},
        {1.099999, 1, 0, 1e-6}, {1.1, 0.99999, 0, 1e-3},     {1.1001, 0.999, 0, 1e-6},
        {1.2, 0, 0, 1e-6},      {1.25, 0, 0.5, 2e-3},        {1.3, 0, 1, 1e-6},     {2.3, 0, 1, 1e-6}};
    Trace trace;
    trace.names = {"v(a)", "v(y)", "i(vvpwr)", "i(vvpb)"};
    trace.columns.assign(4, {});
    for (const auto& [t, in, out, current] : samples) {
        trace.time.push_back(t * 1e-9);
        trace.columns[0].push_back(in);
        trace.columns[1].push_back(out);
        trace.columns[2].push_back(-current);
        trace.columns[3].push_back(0);
    }
    Window window;
    window.start = 0;
    window.ramp = 0.1e-9;
    window.half = 1.1e-9;
    const auto figures = measure_point(trace, "A", "Y", "VPWR", "VPB", false, window, 1.0, 50e-15);
    EXPECT_NEAR(figures.fall.delay, 0.1e-9, 1e-15);
    EXPECT_NEAR(figures.fall.transition, 0.06e-9, 1e-15);
    EXPECT_NEAR(figures.fall.energy, 49.95e-15, 0.01e-15);
    EXPECT_NEAR(figures.rise.delay, 0.1e-9, 1e-15);
    EXPECT_NEAR(figures.rise.energy, 50.0e-15, 0.02e-15);
}

PointFigures figures(double delay_ps, double transition_ps, double rise_fj, double fall_fj)
{
    PointFigures point;
    point.rise = {delay_ps * 1e-12, transition_ps * 1e-12, rise_fj * 1e-15};
    point.fall = {delay_ps * 1e-12, transition_ps * 1e-12, fall_fj * 1e-15};
    return point;
}

// a reference of 100 ps and 10 ps, 100 fJ on each edge and no load: 200 fJ per cycle
TEST(Convergence, DelayAndTransitionJustPastTheBoundInEitherDirection)
{
    const auto reference = figures(100, 10, 100, 100);
    EXPECT_EQ(convergence_misses(figures(100.49, 10.49, 100, 100), reference, 0, 1.8), "");
    EXPECT_EQ(convergence_misses(figures(99.51, 9.51, 100, 100), reference, 0, 1.8), "");
    for (double delay : {100.51, 99.49})
        EXPECT_NE(convergence_misses(figures(delay, 10, 100, 100), reference, 0, 1.8).find("rise delay"),
                  std::string::npos);
    for (double transition : {10.51, 9.49})
        EXPECT_NE(convergence_misses(figures(100, transition, 100, 100), reference, 0, 1.8).find("fall transition"),
                  std::string::npos);
}

TEST(Convergence, LargeDelayPassesOnTheShareAlone)
{
    const auto reference = figures(1000, 1000, 100, 100);
    EXPECT_EQ(convergence_misses(figures(1004.9, 995.1, 100, 100), reference, 0, 1.8), "");
    EXPECT_NE(convergence_misses(figures(1005.1, 1000, 100, 100), reference, 0, 1.8), "");
    EXPECT_NE(convergence_misses(figures(994.9, 1000, 100, 100), reference, 0, 1.8), "");
}

TEST(Convergence, EnergyJustPastOnePercentOfTheCycle)
{
    const auto reference = figures(100, 10, 100, 100);
    EXPECT_EQ(convergence_misses(figures(100, 10, 101.9, 98.1), reference, 0, 1.8), "");
    for (double energy : {102.1, 97.9})
        EXPECT_NE(convergence_misses(figures(100, 10, energy, 100), reference, 0, 1.8).find("rise energy"),
                  std::string::npos);
    // the load's C V^2 joins the cycle: 10 fF at 1 V adds 10 fJ, so 2.1 fJ passes
    EXPECT_EQ(convergence_misses(figures(100, 10, 102.09, 100), reference, 10e-15, 1.0), "");
    EXPECT_NE(convergence_misses(figures(100, 10, 102.11, 100), reference, 10e-15, 1.0), "");
}

TEST(Convergence, FigureThatIsNotANumberMisses)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_NE(convergence_misses(figures(nan, 10, 100, 100), figures(100, 10, 100, 100), 0, 1.8), "");
    EXPECT_NE(convergence_misses(figures(100, 10, 100, 100), figures(100, 10, nan, 100), 0, 1.8), "");
}

TEST(Runs, MissingModelsStop)
{
    const auto folder = scratch("models");
    const auto message = failure(write_config(folder, (folder / "absent_models.spice").string(), "ngspice"), folder);
    EXPECT_NE(message.find("absent_models.spice: the device models are missing"), std::string::npos) << message;
}

std::string kit_library()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        throw Error("PDK_ROOT is not set");
    return std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

TEST(Runs, CornerWithoutKitSectionStops)
{
    const auto folder = scratch("nokit_corner");
    const auto message = failure(
        write_config(folder, kit_library(), cases + "ngspice_silent.sh", "cell_1.spice", "corners_nokit.toml"), folder);
    EXPECT_NE(message.find("has no section nokit for corner nokit_025C_1v80"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(folder / "case")) << "a deck ran";
}

TEST(Runs, UndefinedDeviceStopsNamingDeviceAndNetlist)
{
    const auto folder = scratch("nokit_device");
    const auto message =
        failure(write_config(folder, kit_library(), cases + "ngspice_silent.sh", "cell_nokit.spice"), folder);
    EXPECT_NE(message.find("sky130_fd_pr__nfet_nokit, named by " + cases + "cell_nokit.spice"), std::string::npos)
        << message;
    EXPECT_EQ(message.find("sky130_fd_pr__pfet_01v8,"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(folder / "case")) << "a deck ran";
}

TEST(Runs, MissingNgspiceStops)
{
    const auto folder = scratch("ngspice");
    const auto message = failure(write_config(folder, kit, "ngspice_absent"), folder);
    EXPECT_EQ(message, "ngspice_absent is not on PATH");
}

TEST(Runs, LogWithoutMeasurementsFailsNamingTheArc)
{
    const auto folder = scratch("silent");
    const auto message = failure(write_config(folder, kit, cases + "ngspice_silent.sh"), folder);
    EXPECT_NE(message.find("no Liberty file is written"), std::string::npos) << message;
    EXPECT_NE(message.find("case__inv_1 A_Y at tt_025C_1v80"), std::string::npos) << message;
    EXPECT_NE(message.find("holds 0 of 4 points"), std::string::npos) << message;
    EXPECT_NE(message.find("case__inv_1 static at tt_025C_1v80"), std::string::npos) << message;
}

TEST(Runs, GarbledNumberFailsNamingTheLine)
{
    const auto folder = scratch("garbled");
    const auto message = failure(write_config(folder, kit, cases + "ngspice_garbled.sh"), folder);
    EXPECT_NE(message.find("case__inv_1 static at tt_025C_1v80"), std::string::npos) << message;
    EXPECT_NE(message.find("run.log:1:"), std::string::npos) << message;
}

}  // namespace
