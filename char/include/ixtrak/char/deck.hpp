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

// the times of one table point's transient, in seconds
struct Window {
    double start = 0;  // the input's first edge begins
    double ramp = 0;   // 0 to 100 % of the straight ramp
    double half = 0;   // from one input edge to the next
    double stop() const { return start + 2 * half; }
};

Window point_window(const Config& config, const Cell& cell, std::size_t slew, std::size_t load);

// the window of a point between the table's slews: the middle of slew interval SLEW (between
// index entries SLEW and SLEW + 1) at the middle load of the index
Window middle_window(const Config& config, const Cell& cell, std::size_t slew);
double middle_slew_ns(const Config& config, std::size_t slew);
std::size_t middle_load(const Cell& cell);

// the window of the slow ramp that measures an input's charge
Window charge_window(const Cell& cell);

// the ports of the subcircuit in the netlist, in order
std::vector<std::string> netlist_ports(const std::string& netlist, const std::string& cell);

std::string arc_deck(const Config& config, const Cell& cell, const Corner& corner, const Arc& arc,
                     const std::vector<std::string>& ports);

// leakage in every input state, then the charge of each input over a slow ramp both ways
std::string static_deck(const Config& config, const Cell& cell, const Corner& corner,
                        const std::vector<std::string>& ports);

// input states of a cell, counted up in binary with the first input as the most significant bit
std::vector<std::map<std::string, bool>> input_states(const Cell& cell);

std::string spiceinit();

std::string node(const std::string& pin);

}  // namespace ixtrak::characteriser
