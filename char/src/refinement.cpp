#include "ixtrak/char/refinement.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>
#include <utility>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::characteriser {

namespace {

using geom::Error;
using Key = std::pair<double, double>;
using Grid = std::vector<std::vector<double>>;

// a covering load lies this much past the extrapolated load of the limit, so that a transition
// that bends below its extrapolation still reaches the limit inside the index
constexpr double cover_margin = 1.1;

Key key_of(const TablePoint& point)
{
    return {point.slew_ns, point.load_pf};
}

void check_index(const std::vector<double>& values, const std::string& what, std::size_t limit)
{
    if (values.size() < 2)
        throw Error("the " + what + " index needs two points or more");
    if (values.size() > limit)
        throw Error("the " + what + " index starts with " + std::to_string(values.size()) +
                    " points, past the limit of " + std::to_string(limit));
    for (std::size_t k = 0; k < values.size(); ++k)
        if (!std::isfinite(values[k]) || !(values[k] > 0) || (k > 0 && !(values[k] > values[k - 1])))
            throw Error("the " + what + " index must be positive and rising");
}

// a failing table cell, by its worst failing centre
struct Failing {
    std::size_t slew = 0;
    std::size_t load = 0;
    std::size_t arc = 0;
    std::size_t table = 0;
    double tolerance = 0;
};

// the middle of an interval, between its ends once rounded
double split(const std::vector<double>& index, std::size_t interval, bool geometric)
{
    const double low = index.at(interval);
    const double high = index.at(interval + 1);
    const double middle = index_value(geometric ? std::sqrt(low * high) : 0.5 * (low + high));
    if (!(middle > low && middle < high))
        throw Error("the interval from " + std::to_string(low) + " to " + std::to_string(high) +
                    " is too narrow to split");
    return middle;
}

}  // namespace

const std::array<const char*, timing_table_count> timing_tables = {"cell_rise", "cell_fall", "rise_transition",
                                                                   "fall_transition"};

double index_value(double value)
{
    if (!std::isfinite(value) || !(value > 0))
        throw Error("an index value must be positive");
    std::ostringstream out;
    out.precision(7);
    out << value;
    return std::strtod(out.str().c_str(), nullptr);
}

TablePoint centre(const Index& index, std::size_t slew, std::size_t load)
{
    if (slew + 1 >= index.slews_ns.size() || load + 1 >= index.loads_pf.size())
        throw Error("no table cell " + std::to_string(slew) + ", " + std::to_string(load) + " in the index");
    const double low = index.loads_pf[load];
    const double high = index.loads_pf[load + 1];
    return {index_value(0.5 * (index.slews_ns[slew] + index.slews_ns[slew + 1])), index_value(std::sqrt(low * high))};
}

double slew_only_reading(double at_lower_slew, double at_upper_slew)
{
    // the centre slew is the arithmetic middle
    return 0.5 * (at_lower_slew + at_upper_slew);
}

double load_only_reading(const Index& index, std::size_t load, double centre_load_pf, double at_lower_load,
                         double at_upper_load)
{
    if (load + 1 >= index.loads_pf.size())
        throw Error("no load interval " + std::to_string(load) + " in the index");
    const double low = index.loads_pf[load];
    const double high = index.loads_pf[load + 1];
    if (!(centre_load_pf >= low && centre_load_pf <= high))
        throw Error("the centre load lies outside its interval");
    const double share = (centre_load_pf - low) / (high - low);
    return (1 - share) * at_lower_load + share * at_upper_load;
}

Direction refine_direction(double simulated, double slew_reading, double load_reading)
{
    if (!std::isfinite(simulated) || !std::isfinite(slew_reading) || !std::isfinite(load_reading))
        throw Error("a reading at a failing centre is not a number");
    return std::fabs(load_reading - simulated) > std::fabs(slew_reading - simulated) ? Direction::load
                                                                                     : Direction::slew;
}

double transition_limit_load(const std::vector<double>& loads, const std::vector<double>& rise_transition,
                             const std::vector<double>& fall_transition, double limit)
{
    if (loads.size() < 2 || rise_transition.size() != loads.size() || fall_transition.size() != loads.size())
        throw Error("max_capacitance needs two loads or more, with a transition at each");
    std::vector<double> slower(loads.size());
    for (std::size_t j = 0; j < loads.size(); ++j) {
        if (!std::isfinite(rise_transition[j]) || !std::isfinite(fall_transition[j]))
            throw Error("max_capacitance: a transition is not a number");
        slower[j] = std::max(rise_transition[j], fall_transition[j]);
    }
    if (slower.front() >= limit)
        throw Error("the output transition exceeds its limit at the smallest load");
    std::size_t upper = 1;
    while (upper + 1 < loads.size() && slower[upper] < limit)
        ++upper;
    const double slope = (slower[upper] - slower[upper - 1]) / (loads[upper] - loads[upper - 1]);
    if (!(slope > 0))
        throw Error("max_capacitance: the transition does not grow with the load");
    return loads[upper - 1] + (limit - slower[upper - 1]) / slope;
}

double covering_load(const std::vector<std::string>& arcs, const std::vector<double>& loads,
                     const std::vector<std::vector<double>>& rise_transition,
                     const std::vector<std::vector<double>>& fall_transition, double limit)
{
    if (arcs.empty() || rise_transition.size() != arcs.size() || fall_transition.size() != arcs.size())
        throw Error("the covering load needs the transitions of every arc");
    std::map<std::string, double> by_output;
    for (std::size_t arc = 0; arc < arcs.size(); ++arc) {
        const auto arrow = arcs[arc].find("->");
        if (arrow == std::string::npos || arrow == 0 || arrow + 2 == arcs[arc].size())
            throw Error("the arc " + arcs[arc] + " is not named IN->OUT");
        const std::string output = arcs[arc].substr(arrow + 2);
        const double load = transition_limit_load(loads, rise_transition[arc], fall_transition[arc], limit);
        if (!by_output.count(output) || load < by_output[output])
            by_output[output] = load;
    }
    double cover = 0;
    for (const auto& [output, load] : by_output)
        if (load > loads.back())
            cover = std::max(cover, index_value(cover_margin * load));
    return cover > loads.back() ? cover : 0;
}

Refined refine(const Index& start, const RefineSettings& settings, const Sampler& sample)
{
    check_index(start.slews_ns, "slew", settings.limit);
    check_index(start.loads_pf, "load", settings.limit);
    if (settings.arcs.empty())
        throw Error(settings.cell + ": no arc to characterise");

    Refined result;
    result.index = start;
    std::map<Key, std::vector<TimingValues>> seen;  // by arc

    const auto simulate = [&](const std::vector<TablePoint>& wanted) {
        std::vector<TablePoint> missing;
        std::set<Key> queued;
        for (const auto& point : wanted)
            if (!seen.count(key_of(point)) && queued.insert(key_of(point)).second)
                missing.push_back(point);
        if (missing.empty())
            return;
        const auto values = sample(missing);
        ++result.rounds;
        if (values.size() != settings.arcs.size())
            throw Error(settings.cell + " at " + settings.corner + ": the simulation returned " +
                        std::to_string(values.size()) + " arcs of " + std::to_string(settings.arcs.size()));
        for (const auto& arc : values)
            if (arc.size() != missing.size())
                throw Error(settings.cell + " at " + settings.corner + ": the simulation returned " +
                            std::to_string(arc.size()) + " points of " + std::to_string(missing.size()));
        for (std::size_t k = 0; k < missing.size(); ++k) {
            auto& entry = seen[key_of(missing[k])];
            for (const auto& arc : values) {
                for (double value : arc[k])
                    if (!std::isfinite(value))
                        throw Error(settings.cell + " at " + settings.corner + ": a simulated figure is not a number");
                entry.push_back(arc[k]);
            }
        }
        result.simulated += missing.size();
    };
    const auto value = [&](const TablePoint& point, std::size_t arc, std::size_t table) {
        return seen.at(key_of(point)).at(arc)[table];
    };

    while (true) {
        const auto& slews = result.index.slews_ns;
        const auto& loads = result.index.loads_pf;

        // grid, slew by slew, then the centres
        std::vector<TablePoint> wanted;
        for (double slew : slews)
            for (double load : loads)
                wanted.push_back({slew, load});
        if (settings.check)
            for (std::size_t i = 0; i + 1 < slews.size(); ++i)
                for (std::size_t j = 0; j + 1 < loads.size(); ++j)
                    wanted.push_back(centre(result.index, i, j));
        simulate(wanted);
        result.centres.clear();

        // every centre against its table
        std::map<std::pair<std::size_t, std::size_t>, Failing> failing;
        std::vector<std::pair<std::size_t, std::size_t>> order;
        for (std::size_t arc = 0; settings.check && arc < settings.arcs.size(); ++arc)
            for (std::size_t table = 0; table < timing_table_count; ++table) {
                Grid grid(slews.size(), std::vector<double>(loads.size()));
                for (std::size_t i = 0; i < slews.size(); ++i)
                    for (std::size_t j = 0; j < loads.size(); ++j)
                        grid[i][j] = value({slews[i], loads[j]}, arc, table);
                for (std::size_t i = 0; i + 1 < slews.size(); ++i)
                    for (std::size_t j = 0; j + 1 < loads.size(); ++j) {
                        const auto point = centre(result.index, i, j);
                        CentrePoint checked;
                        checked.cell = settings.cell;
                        checked.corner = settings.corner;
                        checked.arc = settings.arcs[arc];
                        checked.table = timing_tables[table];
                        checked.slew_ns = point.slew_ns;
                        checked.load_pf = point.load_pf;
                        checked.simulated_ns = value(point, arc, table);
                        checked.interpolated_ns = interpolate(slews, loads, grid, point.slew_ns, point.load_pf);
                        result.centres.push_back(checked);
                        if (!checked.off())
                            continue;
                        const std::pair<std::size_t, std::size_t> cell{i, j};
                        const double tolerance = checked.of_tolerance();
                        if (!failing.count(cell))
                            order.push_back(cell);
                        if (!failing.count(cell) || tolerance > failing[cell].tolerance)
                            failing[cell] = {i, j, arc, table, tolerance};
                    }
            }
        // the loads that hold max_capacitance, where the limit lies past the last
        double cover = 0;
        if (settings.max_transition_ns > 0 && loads.size() < settings.limit) {
            std::vector<std::vector<double>> rises(settings.arcs.size());
            std::vector<std::vector<double>> falls(settings.arcs.size());
            for (std::size_t arc = 0; arc < settings.arcs.size(); ++arc)
                for (double load : loads) {
                    rises[arc].push_back(value({slews.front(), load}, arc, 2));
                    falls[arc].push_back(value({slews.front(), load}, arc, 3));
                }
            cover = covering_load(settings.arcs, loads, rises, falls, settings.max_transition_ns);
        }
        if (cover == 0 && (failing.empty() || (slews.size() >= settings.limit && loads.size() >= settings.limit)))
            return result;

        // worst first, then by slew and load interval
        std::vector<Failing> cells;
        for (const auto& cell : order)
            cells.push_back(failing.at(cell));
        std::stable_sort(cells.begin(), cells.end(),
                         [](const Failing& a, const Failing& b) { return a.tolerance > b.tolerance; });

        // the middles of each failing cell's edges
        std::vector<TablePoint> edges;
        for (const auto& cell : cells) {
            const auto middle = centre(result.index, cell.slew, cell.load);
            edges.push_back({slews[cell.slew], middle.load_pf});
            edges.push_back({slews[cell.slew + 1], middle.load_pf});
            edges.push_back({middle.slew_ns, loads[cell.load]});
            edges.push_back({middle.slew_ns, loads[cell.load + 1]});
        }
        simulate(edges);

        std::vector<std::size_t> slew_splits;
        std::vector<std::size_t> load_splits;
        for (const auto& cell : cells) {
            const auto middle = centre(result.index, cell.slew, cell.load);
            const auto at = [&](double slew, double load) { return value({slew, load}, cell.arc, cell.table); };
            const double simulated = at(middle.slew_ns, middle.load_pf);
            const double by_slew =
                slew_only_reading(at(slews[cell.slew], middle.load_pf), at(slews[cell.slew + 1], middle.load_pf));
            const double by_load = load_only_reading(result.index, cell.load, middle.load_pf,
                                                     at(middle.slew_ns, loads[cell.load]),
                                                     at(middle.slew_ns, loads[cell.load + 1]));
            auto& splits = refine_direction(simulated, by_slew, by_load) == Direction::slew ? slew_splits : load_splits;
            const std::size_t interval = &splits == &slew_splits ? cell.slew : cell.load;
            if (std::find(splits.begin(), splits.end(), interval) == splits.end())
                splits.push_back(interval);
        }
        // the worst first while there is room
        slew_splits.resize(std::min(slew_splits.size(), settings.limit - slews.size()));
        load_splits.resize(std::min(load_splits.size(), settings.limit - loads.size()));
        // the centres first
        if (loads.size() + load_splits.size() >= settings.limit)
            cover = 0;
        if (slew_splits.empty() && load_splits.empty() && cover == 0)
            return result;

        Index next = result.index;
        for (std::size_t interval : slew_splits)
            next.slews_ns.push_back(split(slews, interval, false));
        for (std::size_t interval : load_splits)
            next.loads_pf.push_back(split(loads, interval, true));
        if (cover > 0)
            next.loads_pf.push_back(cover);
        std::sort(next.slews_ns.begin(), next.slews_ns.end());
        std::sort(next.loads_pf.begin(), next.loads_pf.end());
        result.index = next;
    }
}

}  // namespace ixtrak::characteriser
