#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace ixtrak::characteriser {

// the Liberty tolerance: a point is off when it misses by more than both
constexpr double interpolation_share = 0.05;
constexpr double interpolation_floor_ns = 0.002;

// one delay or transition simulated between the table's slews, beside the table's reading there
struct MiddlePoint {
    std::string cell;
    std::string corner;
    std::string arc;    // A->Y
    std::string table;  // cell_rise, cell_fall, rise_transition or fall_transition
    double slew_ns = 0;
    double load_pf = 0;
    double simulated_ns = 0;
    double interpolated_ns = 0;

    double difference_ns() const { return interpolated_ns - simulated_ns; }
    // the smaller of |difference| over 2 ps and over 5 % of the simulated value; past 1 is off
    double of_tolerance() const;
    bool off() const;
};

// bilinear interpolation of a [slew][load] table; throws outside the index
double interpolate(const std::vector<double>& slews, const std::vector<double>& loads,
                   const std::vector<std::vector<double>>& table, double slew, double load);

// the point nearest to being off (the first of equals); throws on an empty list
std::size_t worst_point(const std::vector<MiddlePoint>& points);

// the worst point per cell, corner and table, as committed in reports/
std::string interpolation_report(const std::vector<MiddlePoint>& points, const std::string& config_path);

}  // namespace ixtrak::characteriser
