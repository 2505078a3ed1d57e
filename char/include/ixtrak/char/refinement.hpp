#pragma once

#include <array>
#include <cstddef>
#include <functional>
#include <string>
#include <vector>

#include "ixtrak/char/deck.hpp"
#include "ixtrak/char/interpolation.hpp"

namespace ixtrak::characteriser {

// the delay and transition tables of an arc, in this order
constexpr std::size_t timing_table_count = 4;
extern const std::array<const char*, timing_table_count> timing_tables;
using TimingValues = std::array<double, timing_table_count>;  // ns

struct Index {
    std::vector<double> slews_ns;
    std::vector<double> loads_pf;
};

// seven significant digits, as the Liberty file prints an index
double index_value(double value);

// the centre of the table cell between slews SLEW and SLEW + 1 and loads LOAD and LOAD + 1: the
// middle of the slew interval and the geometric middle of the load interval
TablePoint centre(const Index& index, std::size_t slew, std::size_t load);

enum class Direction { slew, load };

// The readings at a cell's centre of interpolation in one direction only: in slew between the
// simulations on the cell's two slews at the centre load, and in load between those on its two
// loads at the centre slew.
double slew_only_reading(double at_lower_slew, double at_upper_slew);
double load_only_reading(const Index& index, std::size_t load, double centre_load_pf, double at_lower_load,
                         double at_upper_load);

// the direction whose single-direction reading errs more from the simulated centre; a tie goes to slew
Direction refine_direction(double simulated, double slew_reading, double load_reading);

// the delays and transitions of each arc (outer) at each point (inner)
using Sampler = std::function<std::vector<std::vector<TimingValues>>(const std::vector<TablePoint>&)>;

struct RefineSettings {
    std::string cell;
    std::string corner;
    std::vector<std::string> arcs;  // A->Y
    bool check = true;              // without the check, the grid alone is simulated
    std::size_t limit = 12;         // slews or loads at most
};

struct Refined {
    Index index;
    std::vector<CentrePoint> centres;  // of the final index: by arc, table, slew interval, load interval
    std::size_t simulated = 0;         // points asked of the sampler
    std::size_t rounds = 0;            // calls of the sampler
};

// Simulates the grid and every centre, then, while centres fail, the middles of each failing
// cell's edges, and adds the middle of its slew or load interval in the direction that errs more,
// until every centre passes or no failing centre's direction has room below the limit. The
// failing centres of the end stand in the result. The start's points stay in every index.
Refined refine(const Index& start, const RefineSettings& settings, const Sampler& sample);

}  // namespace ixtrak::characteriser
