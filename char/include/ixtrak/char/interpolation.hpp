#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace ixtrak::characteriser {

// the Liberty tolerance: a point is off when it misses by more than both
constexpr double interpolation_share = 0.05;
constexpr double interpolation_floor_ns = 0.002;

// one delay or transition simulated at the centre of a table cell, beside the table's reading there
struct CentrePoint {
    std::string cell;
    std::string corner;
    std::string arc;    // A->Y
    std::string table;  // cell_rise, cell_fall, rise_transition or fall_transition
    double slew_ns = 0;
    double load_pf = 0;
    double simulated_ns = 0;
    double interpolated_ns = 0;
    bool listed = false;  // a miss that signoff/pending lists

    double difference_ns() const { return interpolated_ns - simulated_ns; }
    // the smaller of |difference| over 2 ps and over 5 % of the simulated value; past 1 is off
    double of_tolerance() const;
    bool off() const;
};

// the final index of one cell at one corner and the work of its check
struct IndexSummary {
    std::string cell;
    std::string corner;
    std::size_t slews = 0;
    std::size_t loads = 0;
    std::size_t centres = 0;    // of the final index, every arc
    std::size_t simulated = 0;  // points simulated over every round, arc and side state
};

// bilinear interpolation of a [slew][load] table; throws outside the index
double interpolate(const std::vector<double>& slews, const std::vector<double>& loads,
                   const std::vector<std::vector<double>>& table, double slew, double load);

// the point nearest to being off (the first of equals); throws on an empty list
std::size_t worst_point(const std::vector<CentrePoint>& points);

// how a point is named in the report, and in a row of signoff/pending that lists it
std::string point_text(double slew_ns, double load_pf);

// the index of each cell and corner, then the worst centre per cell, corner and table, as committed
// in reports/
std::string interpolation_report(const std::vector<IndexSummary>& indexes, const std::vector<CentrePoint>& points,
                                 const std::string& config_path);

}  // namespace ixtrak::characteriser
