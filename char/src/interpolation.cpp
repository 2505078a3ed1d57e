#include "ixtrak/char/interpolation.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <limits>
#include <map>
#include <sstream>
#include <tuple>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::characteriser {

namespace {

using geom::Error;

// the interval [i, i + 1] of a rising index that holds value
std::size_t interval(const std::vector<double>& index, double value, const std::string& what)
{
    if (index.size() < 2 || !std::isfinite(value) || value < index.front() || value > index.back())
        throw Error(what + " " + std::to_string(value) + " lies outside the table's index");
    std::size_t i = 0;
    while (i + 2 < index.size() && value > index[i + 1])
        ++i;
    return i;
}

std::string fixed(double value, int decimals)
{
    std::ostringstream out;
    out << std::fixed << std::setprecision(decimals) << value;
    return out.str();
}

}  // namespace

double CentrePoint::of_tolerance() const
{
    if (!std::isfinite(simulated_ns) || !std::isfinite(interpolated_ns))
        throw Error(cell + " " + arc + " " + table + " at " + corner + ": a figure is not a number");
    const double difference = std::fabs(difference_ns());
    const double share = std::fabs(simulated_ns) * interpolation_share;
    const double by_floor = difference / interpolation_floor_ns;
    const double by_share = share > 0 ? difference / share : std::numeric_limits<double>::infinity();
    return std::min(by_floor, by_share);
}

bool CentrePoint::off() const
{
    return of_tolerance() > 1;
}

double interpolate(const std::vector<double>& slews, const std::vector<double>& loads,
                   const std::vector<std::vector<double>>& table, double slew, double load)
{
    if (table.size() != slews.size())
        throw Error("the table has " + std::to_string(table.size()) + " rows for " + std::to_string(slews.size()) +
                    " slews");
    for (const auto& row : table)
        if (row.size() != loads.size())
            throw Error("a table row does not hold one entry per load");
    const std::size_t i = interval(slews, slew, "slew");
    const std::size_t j = interval(loads, load, "load");
    const double u = (slew - slews[i]) / (slews[i + 1] - slews[i]);
    const double v = (load - loads[j]) / (loads[j + 1] - loads[j]);
    return (1 - u) * (1 - v) * table[i][j] + (1 - u) * v * table[i][j + 1] + u * (1 - v) * table[i + 1][j] +
           u * v * table[i + 1][j + 1];
}

std::size_t worst_point(const std::vector<CentrePoint>& points)
{
    if (points.empty())
        throw Error("no centre of a table cell was simulated");
    std::size_t worst = 0;
    for (std::size_t k = 1; k < points.size(); ++k)
        if (points[k].of_tolerance() > points[worst].of_tolerance())
            worst = k;
    return worst;
}

std::string point_text(double slew_ns, double load_pf)
{
    return fixed(slew_ns, 4) + " ns and " + fixed(load_pf, 5) + " pF";
}

std::string interpolation_report(const std::vector<IndexSummary>& indexes, const std::vector<CentrePoint>& points,
                                 const std::string& config_path)
{
    if (indexes.empty())
        throw Error("no cell's index was checked");

    // groups in order of first appearance
    std::vector<std::tuple<std::string, std::string, std::string>> keys;
    std::map<std::tuple<std::string, std::string, std::string>, std::vector<CentrePoint>> groups;
    for (const auto& point : points) {
        const auto key = std::make_tuple(point.cell, point.corner, point.table);
        if (!groups.count(key))
            keys.push_back(key);
        groups[key].push_back(point);
    }
    for (const auto& index : indexes)
        if (index.centres == 0)
            throw Error(index.cell + " at " + index.corner + ": no centre was checked");
    if (keys.empty())
        throw Error("no centre of a table cell was simulated");

    std::ostringstream out;
    out << "# centre check of the Liberty tables\n"
        << "# written by ixtrak_char from " << config_path << "\n"
        << "# every arc simulated at the centre of each cell of its tables (the middle of the slew interval\n"
        << "# and the geometric middle of the load interval) against the bilinear interpolation of the\n"
        << "# table; a centre that fails adds the middle of its slew or load interval to the cell's index\n"
        << "# tolerance: the smaller of |difference| / 2 ps and |difference| / 5 % of the simulated value;\n"
        << "# a centre past 1 stops the characteriser unless signoff/pending lists it (status listed)\n\n";
    out << std::left << std::setw(24) << "cell" << std::setw(14) << "corner" << std::right << std::setw(7)
        << "slews" << std::setw(7) << "loads" << std::setw(9) << "centres" << std::setw(11) << "simulated"
        << "\n";
    for (const auto& index : indexes)
        out << std::left << std::setw(24) << index.cell << std::setw(14) << index.corner << std::right
            << std::setw(7) << index.slews << std::setw(7) << index.loads << std::setw(9) << index.centres
            << std::setw(11) << index.simulated << "\n";

    out << "\n" << std::left << std::setw(24) << "cell" << std::setw(14) << "corner" << std::setw(17) << "table"
        << std::setw(7) << "arc" << std::right << std::setw(9) << "slew_ns" << std::setw(10) << "load_pf"
        << std::setw(11) << "sim_ps" << std::setw(11) << "table_ps" << std::setw(9) << "diff_ps" << std::setw(9)
        << "diff_%" << std::setw(11) << "tolerance" << std::setw(8) << "status" << "\n";
    const auto row = [&out](const CentrePoint& point) {
        const double percent = 100 * point.difference_ns() / point.simulated_ns;
        const char* status = !point.off() ? "pass" : point.listed ? "listed" : "off";
        out << std::left << std::setw(24) << point.cell << std::setw(14) << point.corner << std::setw(17)
            << point.table << std::setw(7) << point.arc << std::right << std::setw(9) << fixed(point.slew_ns, 4)
            << std::setw(10) << fixed(point.load_pf, 5) << std::setw(11) << fixed(point.simulated_ns * 1e3, 2)
            << std::setw(11) << fixed(point.interpolated_ns * 1e3, 2) << std::setw(9)
            << fixed(point.difference_ns() * 1e3, 2) << std::setw(9) << fixed(percent, 2) << std::setw(11)
            << fixed(point.of_tolerance(), 3) << std::setw(8) << status << "\n";
    };
    // the worst centre of each table, then any other that is off
    for (const auto& key : keys) {
        const auto& group = groups.at(key);
        const std::size_t worst = worst_point(group);
        row(group[worst]);
        for (std::size_t k = 0; k < group.size(); ++k)
            if (k != worst && group[k].off())
                row(group[k]);
    }
    return out.str();
}

}  // namespace ixtrak::characteriser
