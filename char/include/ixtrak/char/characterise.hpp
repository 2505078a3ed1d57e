#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "ixtrak/char/config.hpp"
#include "ixtrak/char/deck.hpp"
#include "ixtrak/char/function.hpp"
#include "ixtrak/char/interpolation.hpp"
#include "ixtrak/char/refinement.hpp"
#include "ixtrak/char/waveform.hpp"

namespace ixtrak::characteriser {

using Grid = std::vector<std::vector<double>>;  // [slew][load]

// one output edge at one table point, in seconds and joules
struct EdgeFigures {
    double delay = 0;
    double transition = 0;
    double energy = 0;
};

struct PointFigures {
    EdgeFigures rise;  // of the output
    EdgeFigures fall;
};

struct TimingArc {
    std::string input;
    std::string output;
    Sense sense = Sense::positive_unate;
    Grid cell_rise;  // ns
    Grid cell_fall;
    Grid rise_transition;
    Grid fall_transition;
    Grid rise_energy;  // pJ
    Grid fall_energy;
};

struct Leakage {
    std::map<std::string, bool> state;
    double power_nw = 0;
};

struct CellFigures {
    std::string cell;
    std::vector<Leakage> leakage;
    std::map<std::string, double> rise_capacitance;  // pF
    std::map<std::string, double> fall_capacitance;
    std::vector<TimingArc> arcs;
    std::map<std::string, double> max_capacitance;  // pF
    Index index;                                     // of every table of the cell
    std::vector<CentrePoint> centres;
    IndexSummary summary;
};

struct CornerFigures {
    std::string corner;
    std::vector<CellFigures> cells;
};

// the figures of one transient of an arc deck: delays from the 50 % crossings, transitions
// from 20 to 80 %, energy from the supplies less the settled current and, on a rising output,
// the load's C V^2
PointFigures measure_point(const Trace& trace, const std::string& input, const std::string& output,
                           const std::string& power, const std::string& nwell_body, bool output_rises_with_input,
                           const Window& window, double vdd, double load_farad);

// charge over swing of one slow ramp each way, in farads: {rising input, falling input}
std::pair<double, double> measure_charge(const Trace& trace, const std::string& input, const Window& window,
                                         double vdd);

// the load at which the slower output transition at the fastest input slew reaches the limit,
// interpolated between table loads, and the last load where the limit lies past it
double max_capacitance(const std::vector<double>& loads, const std::vector<double>& rise_transition,
                       const std::vector<double>& fall_transition, double limit);

// checks that an arc's log holds the records "point K SLEW LOAD" of POINTS, in order
void point_records(const std::string& log, const std::vector<TablePoint>& points);

// the figures of the arc deck run in FOLDER, from its log and its point files
std::vector<PointFigures> read_arc_run(const Config& config, const Cell& cell, const Corner& corner, const Arc& arc,
                                       const std::vector<TablePoint>& points, const std::string& folder);

// writes the deck of one arc's points into FOLDER, runs NGSPICE there and measures each point
std::vector<PointFigures> run_arc(const Config& config, const Cell& cell, const Corner& corner, const Arc& arc,
                                  const Models& models, const std::vector<TablePoint>& points,
                                  const std::string& folder, const std::string& ngspice);

// the devices that the netlists of the configuration's characterised cells name, each with
// the first netlist that names it
std::map<std::string, std::string> config_devices(const Config& config);

// the model file of each corner, written to WORK/models/CORNER.spice
std::map<std::string, Models> write_model_files(const Config& config, const std::string& work);

// the bounds of the convergence check: delays and transitions within 0.5 % or 0.5 ps, energies
// within 1 % of the point's energy per cycle
constexpr double convergence_timing_share = 0.005;
constexpr double convergence_timing_floor_s = 0.5e-12;
constexpr double convergence_energy_share = 0.01;

// what of one point's figures, run with the production steps, misses those of a run with
// tighter steps; empty when all agree. The energy per cycle is the supply's energy over both
// output edges of the reference, the table figures with the load's C V^2 on the rising edge.
std::string convergence_misses(const PointFigures& production, const PointFigures& reference, double load_farad,
                               double vdd);

// Leakage power in watts as written to Liberty. A supply current below the operating point's
// current tolerance (ABSTOL, in amperes) is not resolved, so its power reads as zero and its
// sign, which is noise, is dropped. Throws on a figure that is not a number.
double resolved_leakage(double power_w, double vdd, double abstol);

// the rows interpolation:CELL of a pending list, cell to reason; throws on a missing list
std::map<std::string, std::string> interpolation_rows(const std::string& pending);

// Marks each failing centre that a row of ROWS names by its cell and point as listed, and throws
// naming every other failing centre with its cell, arc, corner and point.
void mark_listed(std::vector<CornerFigures>& corners, const std::map<std::string, std::string>& rows,
                 std::size_t limit);

// every cell of the configuration; throws naming each failed run, after all have run
std::vector<CornerFigures> characterise(const Config& config, const std::string& work, int jobs);

// the path of an executable named on PATH, or the name itself when it holds a slash; throws if absent
std::string find_program(const std::string& name);

}  // namespace ixtrak::characteriser
