#pragma once

#include <map>
#include <string>
#include <vector>

#include "ixtrak/char/config.hpp"

namespace ixtrak::characteriser {

// one timing arc in one side state; the input rises first, then falls
struct Arc {
    std::string input;
    std::string output;
    std::map<std::string, bool> side;
    bool output_rises_with_input = true;
};

// a point of an arc's table, or between its entries
struct TablePoint {
    double slew_ns = 0;
    double load_pf = 0;
};

// where a deck takes its device models from: a section of the kit's library, or with no
// section the written model file of its corner
struct Models {
    std::string path;
    std::string section;
};

// the times of one table point's transient, in seconds
struct Window {
    double start = 0;  // the input's first edge begins
    double ramp = 0;   // 0 to 100 % of the straight ramp
    double half = 0;   // from one input edge to the next
    double stop() const { return start + 2 * half; }
};

// the window of one point: the ramp of its slew and a settling time that grows with its load
Window point_window(const Cell& cell, double slew_ns, double load_pf);

// the window of the slow ramp that measures an input's charge
Window charge_window(const Cell& cell);

// the ports of the subcircuit in the netlist, in order
std::vector<std::string> netlist_ports(const std::string& netlist, const std::string& cell);

// one transient per point, each written to point_K.txt and logged as "ixtrak point K SLEW LOAD"
std::string arc_deck(const Config& config, const Cell& cell, const Corner& corner, const Arc& arc,
                     const std::vector<std::string>& ports, const Models& models,
                     const std::vector<TablePoint>& points);

// leakage in every input state, then the charge of each input over a slow ramp both ways
std::string static_deck(const Config& config, const Cell& cell, const Corner& corner,
                        const std::vector<std::string>& ports, const Models& models);

// input states of a cell, counted up in binary with the first input as the most significant bit
std::vector<std::map<std::string, bool>> input_states(const Cell& cell);

std::string spiceinit();

std::string node(const std::string& pin);

}  // namespace ixtrak::characteriser
