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

// the load at which the slower of the two transitions reaches LIMIT, interpolated between loads
// or extrapolated from the last two
double transition_limit_load(const std::vector<double>& loads, const std::vector<double>& rise_transition,
                             const std::vector<double>& fall_transition, double limit);

// the load to add past the last so that the index holds every output's limit load: a tenth past
// the greatest that lies past the last, kept to seven digits, or 0 where none does. ARCS are
// named IN->OUT, and an output's limit load is the least of its arcs'.
double covering_load(const std::vector<std::string>& arcs, const std::vector<double>& loads,
                     const std::vector<std::vector<double>>& rise_transition,
                     const std::vector<std::vector<double>>& fall_transition, double limit);

// the delays and transitions of each arc (outer) at each point (inner)
using Sampler = std::function<std::vector<std::vector<TimingValues>>(const std::vector<TablePoint>&)>;

struct RefineSettings {
    std::string cell;
    std::string corner;
    std::vector<std::string> arcs;  // A->Y
    bool check = true;              // without the check, the grid alone is simulated
    std::size_t limit = 12;         // slews or loads at most
    // above 0, loads are added past the last until the slower transition at the fastest slew of
    // every output reaches this within the index
    double max_transition_ns = 0;
};

struct Refined {
    Index index;
    std::vector<CentrePoint> centres;  // of the final index: by arc, table, slew interval, load interval
    std::size_t simulated = 0;         // points asked of the sampler
    std::size_t rounds = 0;            // calls of the sampler
};

// Simulates the grid and every centre, then, while centres fail, the middles of each failing
// cell's edges, and adds the middle of its slew or load interval in the direction that errs more,
// until every centre passes or no failing centre's direction has room below the limit. With a
// max_transition_ns, each round with room left also adds the covering load. The failing centres
// of the end stand in the result. The start's points stay in every index.
Refined refine(const Index& start, const RefineSettings& settings, const Sampler& sample);

}  // namespace ixtrak::characteriser
