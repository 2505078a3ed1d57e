#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "ixtrak/char/config.hpp"
#include "ixtrak/char/deck.hpp"
#include "ixtrak/char/function.hpp"
#include "ixtrak/char/interpolation.hpp"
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
    std::vector<MiddlePoint> middle_points;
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
// interpolated between table loads or extrapolated from the last two
double max_capacitance(const std::vector<double>& loads, const std::vector<double>& rise_transition,
                       const std::vector<double>& fall_transition, double limit);

// the number of middle records of an arc's log, checked to run 0, 1, ... INTERVALS - 1 in order
std::size_t middle_records(const std::string& log, std::size_t intervals);

// every cell of the configuration at every corner; throws naming each failed run, after all have run
std::vector<CornerFigures> characterise(const Config& config, const std::string& work, int jobs);

// the path of an executable named on PATH, or the name itself when it holds a slash; throws if absent
std::string find_program(const std::string& name);

}  // namespace ixtrak::characteriser
