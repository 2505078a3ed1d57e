#include "ixtrak/char/characterise.hpp"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>

#include <unistd.h>

#include "ixtrak/char/models.hpp"
#include "ixtrak/geom/error.hpp"

namespace ixtrak::characteriser {

namespace fs = std::filesystem;

namespace {

using geom::Error;

constexpr double settled_share = 0.01;
// of the settling time, before the next input edge
constexpr double settled_guard_share = 0.01;

struct Job {
    const Cell* cell = nullptr;
    const Corner* corner = nullptr;
    std::string label;
    std::string folder;
    Models models;
    bool is_static = false;
    Arc arc;
    std::vector<TablePoint> table;
    std::vector<PointFigures> points;
    std::vector<PointFigures> middles;
    std::vector<double> leakage;
    std::vector<std::pair<double, double>> charges;
    std::string error;
};

std::string state_label(const std::map<std::string, bool>& state)
{
    std::string label;
    for (const auto& [pin, level] : state)
        label += "_" + pin + (level ? "1" : "0");
    return label;
}

void write_file(const fs::path& path, const std::string& text)
{
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    file << text;
    if (!file)
        throw Error::in_file(path.string(), "cannot write");
}

std::string shell_quoted(const std::string& text)
{
    std::string result = "'";
    for (char character : text)
        result += character == '\'' ? std::string("'\\''") : std::string(1, character);
    return result + "'";
}

void run_ngspice(const std::string& folder, const std::string& deck, const std::string& ngspice)
{
    fs::remove_all(folder);
    fs::create_directories(folder);
    write_file(fs::path(folder) / "deck.sp", deck);
    write_file(fs::path(folder) / ".spiceinit", spiceinit());
    const fs::path log = fs::path(folder) / "run.log";
    const std::string command = "cd " + shell_quoted(folder) + " && OMP_NUM_THREADS=1 " + shell_quoted(ngspice) +
                                " -b deck.sp > run.log 2>&1";
    const int status = std::system(command.c_str());
    if (status != 0)
        throw Error::in_file(log.string(), "ngspice stopped with status " + std::to_string(status));
    check_log(log.string());
}

void run_job(Job& job, const Config& config, const std::string& ngspice)
{
    const Cell& cell = *job.cell;
    if (!job.is_static) {
        const auto figures = run_arc(config, cell, *job.corner, job.arc, job.models, job.table, job.folder, ngspice);
        const std::size_t grid = config.slews_ns.size() * cell.loads_pf.size();
        job.points.assign(figures.begin(), figures.begin() + grid);
        job.middles.assign(figures.begin() + grid, figures.end());
        return;
    }

    const auto ports = netlist_ports(cell.netlist, cell.name);
    run_ngspice(job.folder, static_deck(config, cell, *job.corner, ports, job.models), ngspice);
    const fs::path folder = job.folder;
    const fs::path log = folder / "run.log";
    const double vdd = job.corner->vdd;
    const auto leakage = log_records(log.string(), "leakage");
    const auto states = input_states(cell);
    if (leakage.size() != states.size())
        throw Error::in_file(log.string(), "holds " + std::to_string(leakage.size()) + " leakage records for " +
                                               std::to_string(states.size()) + " input states");
    for (std::size_t k = 0; k < leakage.size(); ++k) {
        if (leakage[k].size() != 2 || leakage[k][0] != static_cast<double>(k))
            throw Error::in_file(log.string(), "leakage record " + std::to_string(k) + " is out of order");
        job.leakage.push_back(leakage[k][1]);
    }
    const auto charges = log_records(log.string(), "charge");
    if (charges.size() != cell.inputs.size())
        throw Error::in_file(log.string(), "lacks a charge record");
    for (std::size_t k = 0; k < cell.inputs.size(); ++k) {
        const auto window = charge_window(cell);
        const auto trace = read_wrdata((folder / ("charge_" + std::to_string(k) + ".txt")).string());
        job.charges.push_back(measure_charge(trace, cell.inputs[k], window, vdd));
    }
}

// the transistors of a netlist
std::size_t device_count(const std::string& netlist)
{
    std::ifstream file(netlist);
    if (!file)
        throw Error::in_file(netlist, "cannot open the netlist");
    std::size_t count = 0;
    std::string line;
    while (std::getline(file, line))
        if (!line.empty() && (line[0] == 'X' || line[0] == 'x' || line[0] == 'M' || line[0] == 'm'))
            ++count;
    return count;
}

// the table's points, slew by slew, then for the interpolation check the middle of each slew
// interval at the middle load
std::vector<TablePoint> table_points(const Config& config, const Cell& cell)
{
    std::vector<TablePoint> points;
    for (double slew : config.slews_ns)
        for (double load : cell.loads_pf)
            points.push_back({slew, load});
    if (config.check_interpolation)
        for (std::size_t k = 0; k + 1 < config.slews_ns.size(); ++k)
            points.push_back({middle_slew_ns(config, k), cell.loads_pf.at(middle_load(cell))});
    return points;
}

std::vector<Job> plan_jobs(const Config& config, const std::string& work,
                           const std::map<std::string, Models>& models)
{
    std::vector<Job> jobs;
    for (const auto& corner : config.corners)
        for (const auto& cell : config.cells) {
            if (cell.kind != "logic" && cell.kind != "tie")
                continue;
            const std::string base = work + "/" + config.name + "/" + corner.name + "/" + cell.name + "/";

            Job fixed;
            fixed.cell = &cell;
            fixed.corner = &corner;
            fixed.label = "static";
            fixed.folder = base + fixed.label;
            fixed.is_static = true;
            fixed.models = models.at(corner.name);
            jobs.push_back(fixed);

            for (const auto& output : cell.outputs) {
                const auto function = Function::parse(cell.functions.at(output));
                for (const auto& input : function.inputs())
                    for (const auto& side : side_states(function, input)) {
                        Job job;
                        job.cell = &cell;
                        job.corner = &corner;
                        job.arc.input = input;
                        job.arc.output = output;
                        job.arc.side = side;
                        auto low = side;
                        low[input] = false;
                        auto high = side;
                        high[input] = true;
                        job.arc.output_rises_with_input = !function.evaluate(low) && function.evaluate(high);
                        job.label = input + "_" + output + state_label(side);
                        job.folder = base + job.label;
                        job.models = models.at(corner.name);
                        job.table = table_points(config, cell);
                        jobs.push_back(job);
                    }
            }
        }
    return jobs;
}

Grid grid(std::size_t slews, std::size_t loads)
{
    return Grid(slews, std::vector<double>(loads, 0.0));
}

}  // namespace

double middle_slew_ns(const Config& config, std::size_t slew)
{
    return 0.5 * (config.slews_ns.at(slew) + config.slews_ns.at(slew + 1));
}

std::size_t middle_load(const Cell& cell)
{
    if (cell.loads_pf.empty())
        throw Error(cell.name + " has no load table");
    return cell.loads_pf.size() / 2;
}

void point_records(const std::string& log, std::size_t count)
{
    const auto records = log_records(log, "point");
    if (records.size() != count)
        throw Error::in_file(log, "holds " + std::to_string(records.size()) + " of " + std::to_string(count) +
                                      " points");
    for (std::size_t k = 0; k < count; ++k)
        if (records[k].size() != 1 || records[k][0] != static_cast<double>(k))
            throw Error::in_file(log, "point records are out of order at point " + std::to_string(k));
}

std::vector<PointFigures> read_arc_run(const Config& config, const Cell& cell, const Corner& corner, const Arc& arc,
                                       const std::vector<TablePoint>& points, const std::string& folder)
{
    const fs::path log = fs::path(folder) / "run.log";
    point_records(log.string(), points.size());
    std::vector<PointFigures> figures;
    for (std::size_t k = 0; k < points.size(); ++k) {
        const auto path = fs::path(folder) / ("point_" + std::to_string(k) + ".txt");
        const auto trace = read_wrdata(path.string());
        try {
            figures.push_back(measure_point(trace, arc.input, arc.output, config.power, config.nwell_body,
                                            arc.output_rises_with_input,
                                            point_window(cell, points[k].slew_ns, points[k].load_pf), corner.vdd,
                                            points[k].load_pf * 1e-12));
        } catch (const Error& error) {
            throw Error::in_file(path.string(), error.what());
        }
    }
    return figures;
}

std::vector<PointFigures> run_arc(const Config& config, const Cell& cell, const Corner& corner, const Arc& arc,
                                  const Models& models, const std::vector<TablePoint>& points,
                                  const std::string& folder, const std::string& ngspice)
{
    const auto ports = netlist_ports(cell.netlist, cell.name);
    run_ngspice(folder, arc_deck(config, cell, corner, arc, ports, models, points), ngspice);
    return read_arc_run(config, cell, corner, arc, points, folder);
}

std::string convergence_misses(const PointFigures& production, const PointFigures& reference, double load_farad,
                               double vdd)
{
    const double cycle =
        std::fabs(reference.rise.energy + load_farad * vdd * vdd) + std::fabs(reference.fall.energy);
    std::ostringstream misses;
    const std::pair<const char*, std::pair<const EdgeFigures*, const EdgeFigures*>> edges[] = {
        {"rise", {&production.rise, &reference.rise}}, {"fall", {&production.fall, &reference.fall}}};
    for (const auto& [edge, pair] : edges) {
        const auto& [ours, tight] = pair;
        const std::pair<const char*, std::pair<double, double>> timings[] = {
            {"delay", {ours->delay, tight->delay}}, {"transition", {ours->transition, tight->transition}}};
        for (const auto& [name, values] : timings) {
            const double difference = std::fabs(values.first - values.second);
            if (!(difference <= convergence_timing_floor_s ||
                  difference <= convergence_timing_share * std::fabs(values.second)))
                misses << " " << edge << " " << name << " " << values.first * 1e12 << " ps against "
                       << values.second * 1e12 << " ps;";
        }
        const double difference = std::fabs(ours->energy - tight->energy);
        if (!(difference <= convergence_energy_share * cycle))
            misses << " " << edge << " energy " << ours->energy * 1e15 << " fJ against " << tight->energy * 1e15
                   << " fJ of " << cycle * 1e15 << " fJ per cycle;";
    }
    return misses.str();
}

std::map<std::string, std::string> config_devices(const Config& config)
{
    std::map<std::string, std::string> devices;
    for (const auto& cell : config.cells)
        if (cell.kind == "logic" || cell.kind == "tie")
            for (const auto& device : netlist_devices(cell.netlist))
                devices.emplace(device, cell.netlist);
    return devices;
}

std::map<std::string, Models> write_model_files(const Config& config, const std::string& work)
{
    const auto devices = config_devices(config);
    const fs::path folder = fs::path(work) / "models";
    fs::create_directories(folder);
    std::map<std::string, Models> written;
    for (const auto& corner : config.corners) {
        const auto path = fs::absolute(folder / (corner.name + ".spice"));
        write_file(path, model_file(config.models, corner, devices));
        written[corner.name] = {path.string(), ""};
    }
    return written;
}

std::string find_program(const std::string& name)
{
    if (name.find('/') != std::string::npos) {
        if (::access(name.c_str(), X_OK) != 0)
            throw Error(name + " is not an executable program");
        return name;
    }
    const char* path = std::getenv("PATH");
    std::istringstream folders(path ? path : "");
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        const std::string candidate = (folder.empty() ? "." : folder) + "/" + name;
        if (::access(candidate.c_str(), X_OK) == 0 && fs::is_regular_file(candidate))
            return candidate;
    }
    throw Error(name + " is not on PATH");
}

PointFigures measure_point(const Trace& trace, const std::string& input, const std::string& output,
                           const std::string& power, const std::string& nwell_body, bool output_rises_with_input,
                           const Window& window, double vdd, double load_farad)
{
    const auto& time = trace.time;
    const auto& in = trace.column("v(" + node(input) + ")");
    const auto& out = trace.column("v(" + node(output) + ")");
    const auto& supply = trace.column("i(v" + node(power) + ")");
    const auto& well = trace.column("i(v" + node(nwell_body) + ")");
    std::vector<double> current(time.size());
    for (std::size_t k = 0; k < time.size(); ++k)
        current[k] = -(supply[k] + well[k]);

    PointFigures figures;
    for (int edge = 0; edge < 2; ++edge) {
        const bool input_rises = edge == 0;
        const double begin = window.start + edge * window.half;
        const double end = begin + window.half;
        const bool output_rises = input_rises == output_rises_with_input;
        const Edge in_edge = input_rises ? Edge::rise : Edge::fall;
        const Edge out_edge = output_rises ? Edge::rise : Edge::fall;

        // ngspice reads the pulse's times through $& in six digits, so the next input edge can
        // begin a few femtoseconds before END: the settled output and current are read earlier
        const double stop = std::min(end - settled_guard_share * (window.half - window.ramp), time.back());
        const double settled = value_at(time, out, stop);
        if (std::fabs(settled - (output_rises ? vdd : 0.0)) > settled_share * vdd) {
            std::ostringstream message;
            message << "the output has not settled " << (output_rises ? "high" : "low") << " by " << end
                    << " s (" << settled << " V)";
            throw Error(message.str());
        }

        EdgeFigures figure;
        const double in_middle = crossing(time, in, 0.5 * vdd, in_edge, begin);
        figure.delay = crossing(time, out, 0.5 * vdd, out_edge, begin) - in_middle;
        const double low = crossing(time, out, 0.2 * vdd, out_edge, begin);
        const double high = crossing(time, out, 0.8 * vdd, out_edge, begin);
        figure.transition = std::fabs(high - low);

        const double leakage = value_at(time, current, stop);
        figure.energy = vdd * (integral(time, current, begin, stop) - leakage * (stop - begin));
        if (output_rises)
            figure.energy -= load_farad * vdd * vdd;
        (output_rises ? figures.rise : figures.fall) = figure;
    }
    return figures;
}

std::pair<double, double> measure_charge(const Trace& trace, const std::string& input, const Window& window,
                                         double vdd)
{
    const auto& time = trace.time;
    const auto& current = trace.column("i(vin_" + node(input) + ")");
    const double middle = window.start + window.half;
    const double stop = std::min(window.stop(), time.back());
    const double rising = -integral(time, current, window.start, middle);
    const double falling = integral(time, current, middle, stop);
    return {rising / vdd, falling / vdd};
}

double max_capacitance(const std::vector<double>& loads, const std::vector<double>& rise_transition,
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

std::vector<CornerFigures> characterise(const Config& config, const std::string& work, int jobs)
{
    const std::string ngspice = find_program(config.ngspice);
    if (!fs::is_regular_file(config.models))
        throw Error::in_file(config.models, "the device models are missing");
    for (const auto& cell : config.cells)
        if ((cell.kind == "logic" || cell.kind == "tie") && !fs::is_regular_file(cell.netlist))
            throw Error::in_file(cell.netlist, "the extracted netlist of " + cell.name + " is missing");

    auto planned = plan_jobs(config, work, write_model_files(config, work));
    // the costliest first, so that no core waits long on the last job
    std::map<std::string, std::size_t> devices;
    for (const auto& cell : config.cells)
        if (cell.kind == "logic" || cell.kind == "tie")
            devices[cell.name] = device_count(cell.netlist);
    std::vector<std::pair<std::size_t, std::size_t>> order;
    for (std::size_t k = 0; k < planned.size(); ++k) {
        const auto& job = planned[k];
        const std::size_t points = job.is_static ? 1 + job.cell->inputs.size() : job.table.size();
        order.emplace_back(devices.at(job.cell->name) * points, k);
    }
    std::stable_sort(order.begin(), order.end(), [](const auto& a, const auto& b) { return a.first > b.first; });

    std::atomic<std::size_t> next{0};
    auto worker = [&]() {
        for (std::size_t n = next++; n < order.size(); n = next++) {
            auto& job = planned[order[n].second];
            try {
                run_job(job, config, ngspice);
            } catch (const std::exception& error) {
                job.error = error.what();
            }
        }
    };
    std::vector<std::thread> threads;
    for (int k = 0; k < std::max(1, jobs); ++k)
        threads.emplace_back(worker);
    for (auto& thread : threads)
        thread.join();

    std::string failures;
    for (const auto& job : planned)
        if (!job.error.empty())
            failures += "\n  " + job.cell->name + " " + job.label + " at " + job.corner->name + ": " + job.error;
    if (!failures.empty())
        throw Error("characterisation failed, no Liberty file is written:" + failures);

    std::vector<CornerFigures> corners;
    for (const auto& corner : config.corners) {
        CornerFigures figures{corner.name, {}};
        for (const auto& cell : config.cells) {
            CellFigures result;
            result.cell = cell.name;
            if (cell.kind != "logic" && cell.kind != "tie") {
                figures.cells.push_back(result);
                continue;
            }
            const std::size_t slews = config.slews_ns.size();
            const std::size_t loads = cell.loads_pf.size();
            for (const auto& job : planned) {
                if (job.cell != &cell || job.corner->name != corner.name || !job.is_static)
                    continue;
                const auto states = input_states(cell);
                for (std::size_t k = 0; k < states.size(); ++k)
                    result.leakage.push_back({states[k], job.leakage[k] * 1e9});
                for (std::size_t k = 0; k < cell.inputs.size(); ++k) {
                    result.rise_capacitance[cell.inputs[k]] = job.charges[k].first * 1e12;
                    result.fall_capacitance[cell.inputs[k]] = job.charges[k].second * 1e12;
                }
            }
            for (const auto& output : cell.outputs) {
                const auto function = Function::parse(cell.functions.at(output));
                for (const auto& input : function.inputs()) {
                    std::vector<const Job*> states;
                    for (const auto& job : planned)
                        if (job.cell == &cell && job.corner->name == corner.name && !job.is_static &&
                            job.arc.input == input && job.arc.output == output)
                            states.push_back(&job);
                    TimingArc arc;
                    arc.input = input;
                    arc.output = output;
                    arc.sense = sense(function, input);
                    arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = arc.rise_energy =
                        arc.fall_energy = grid(slews, loads);
                    for (std::size_t i = 0; i < slews; ++i)
                        for (std::size_t j = 0; j < loads; ++j) {
                            std::vector<double> rises;
                            std::vector<double> falls;
                            for (const auto* job : states) {
                                rises.push_back(job->points[i * loads + j].rise.delay);
                                falls.push_back(job->points[i * loads + j].fall.delay);
                            }
                            const auto& rise = states[slowest(rises)]->points[i * loads + j].rise;
                            const auto& fall = states[slowest(falls)]->points[i * loads + j].fall;
                            arc.cell_rise[i][j] = rise.delay * 1e9;
                            arc.rise_transition[i][j] = rise.transition * 1e9;
                            arc.rise_energy[i][j] = rise.energy * 1e12;
                            arc.cell_fall[i][j] = fall.delay * 1e9;
                            arc.fall_transition[i][j] = fall.transition * 1e9;
                            arc.fall_energy[i][j] = fall.energy * 1e12;
                        }
                    if (config.check_interpolation) {
                        const std::size_t middle = middle_load(cell);
                        for (std::size_t k = 0; k + 1 < slews; ++k) {
                            std::vector<double> rises;
                            std::vector<double> falls;
                            for (const auto* job : states) {
                                rises.push_back(job->middles.at(k).rise.delay);
                                falls.push_back(job->middles.at(k).fall.delay);
                            }
                            const auto& rise = states[slowest(rises)]->middles[k].rise;
                            const auto& fall = states[slowest(falls)]->middles[k].fall;
                            const std::pair<const char*, std::pair<double, const Grid*>> tables[] = {
                                {"cell_rise", {rise.delay, &arc.cell_rise}},
                                {"cell_fall", {fall.delay, &arc.cell_fall}},
                                {"rise_transition", {rise.transition, &arc.rise_transition}},
                                {"fall_transition", {fall.transition, &arc.fall_transition}}};
                            for (const auto& [name, figure] : tables) {
                                MiddlePoint point;
                                point.cell = cell.name;
                                point.corner = corner.name;
                                point.arc = input + "->" + output;
                                point.table = name;
                                point.slew_ns = middle_slew_ns(config, k);
                                point.load_pf = cell.loads_pf[middle];
                                point.simulated_ns = figure.first * 1e9;
                                point.interpolated_ns = interpolate(config.slews_ns, cell.loads_pf, *figure.second,
                                                                    point.slew_ns, point.load_pf);
                                result.middle_points.push_back(point);
                            }
                        }
                    }
                    const double limit = max_capacitance(cell.loads_pf, arc.rise_transition.front(),
                                                         arc.fall_transition.front(), config.max_transition_ns);
                    if (!result.max_capacitance.count(output) || limit < result.max_capacitance[output])
                        result.max_capacitance[output] = limit;
                    result.arcs.push_back(arc);
                }
            }
            figures.cells.push_back(result);
        }
        corners.push_back(figures);
    }

    std::ostringstream off;
    for (const auto& corner : corners)
        for (const auto& cell : corner.cells)
            for (const auto& point : cell.middle_points)
                if (point.off())
                    off << "\n  " << point.cell << " " << point.arc << " " << point.table << " at " << point.corner
                        << ", slew " << point.slew_ns << " ns, load " << point.load_pf << " pF: ngspice "
                        << point.simulated_ns * 1e3 << " ps, table " << point.interpolated_ns * 1e3 << " ps ("
                        << 100 * point.difference_ns() / point.simulated_ns << " %)";
    if (!off.str().empty())
        throw Error("the tables interpolate past 5 % and 2 ps between slews, no Liberty file is written:" +
                    off.str());
    return corners;
}

}  // namespace ixtrak::characteriser
