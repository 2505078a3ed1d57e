#pragma once

#include <string>
#include <vector>

namespace ixtrak::characteriser {

enum class Edge { rise, fall };

struct Trace {
    std::string path;
    std::vector<std::string> names;  // after the time column, as in the header
    std::vector<double> time;
    std::vector<std::vector<double>> columns;  // columns[k][sample]
    const std::vector<double>& column(const std::string& name) const;
};

// an ngspice wrdata file written with wr_singlescale and wr_vecnames
Trace read_wrdata(const std::string& path);

// first crossing of level at or after from, interpolated between samples
double crossing(const std::vector<double>& time, const std::vector<double>& value,
                double level, Edge edge, double from);

// trapezoidal, with both ends interpolated
double integral(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t);

// the numbers after "ixtrak TAG" on each such line of an ngspice log
std::vector<std::vector<double>> log_records(const std::string& path, const std::string& tag);

// throws on the first line of the log that reports an ngspice error
void check_log(const std::string& path);

}  // namespace ixtrak::characteriser
