#include "ixtrak/char/characterise.hpp"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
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

// one side state of a timing arc, with its figures at every point simulated so far
struct SideState {
    Arc arc;
    std::string label;
    std::map<std::pair<double, double>, PointFigures> figures;
};

struct TimingGroup {
    std::string input;
    std::string output;
    std::vector<SideState> states;
};

// a cell at a corner: its static run, or its arcs with the refinement of their index
struct Task {
    const Cell* cell = nullptr;
    const Corner* corner = nullptr;
    std::string folder;
    Models models;
    bool is_static = false;
    std::vector<TimingGroup> groups;
    Refined refined;
    std::string running;  // the side state or deck that runs, named on a failure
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

std::pair<double, double> key_of(const TablePoint& point)
{
    return {point.slew_ns, point.load_pf};
}

// the side state with the slowest rise and the one with the slowest fall at a point
std::pair<const PointFigures*, const PointFigures*> slowest_states(const TimingGroup& group,
                                                                   const std::pair<double, double>& point)
{
    std::vector<double> rises;
    std::vector<double> falls;
    for (const auto& state : group.states) {
        rises.push_back(state.figures.at(point).rise.delay);
        falls.push_back(state.figures.at(point).fall.delay);
    }
    return {&group.states[slowest(rises)].figures.at(point), &group.states[slowest(falls)].figures.at(point)};
}

void run_static(Task& task, const Config& config, const std::string& ngspice)
{
    const Cell& cell = *task.cell;
    const auto ports = netlist_ports(cell.netlist, cell.name);
    run_ngspice(task.folder, static_deck(config, cell, *task.corner, ports, task.models), ngspice);
    const fs::path folder = task.folder;
    const fs::path log = folder / "run.log";
    const double vdd = task.corner->vdd;
    const auto leakage = log_records(log.string(), "leakage");
    const auto states = input_states(cell);
    if (leakage.size() != states.size())
        throw Error::in_file(log.string(), "holds " + std::to_string(leakage.size()) + " leakage records for " +
                                               std::to_string(states.size()) + " input states");
    for (std::size_t k = 0; k < leakage.size(); ++k) {
        if (leakage[k].size() != 2 || leakage[k][0] != static_cast<double>(k))
            throw Error::in_file(log.string(), "leakage record " + std::to_string(k) + " is out of order");
        task.leakage.push_back(leakage[k][1]);
    }
    const auto charges = log_records(log.string(), "charge");
    if (charges.size() != cell.inputs.size())
        throw Error::in_file(log.string(), "lacks a charge record");
    for (std::size_t k = 0; k < cell.inputs.size(); ++k) {
        const auto window = charge_window(cell);
        const auto trace = read_wrdata((folder / ("charge_" + std::to_string(k) + ".txt")).string());
        task.charges.push_back(measure_charge(trace, cell.inputs[k], window, vdd));
    }
}

// each round runs every side state of every arc at the points that the refinement asks for, each
// in a folder of its own
void run_arcs(Task& task, const Config& config, const std::string& ngspice)
{
    const Cell& cell = *task.cell;
    RefineSettings settings;
    settings.cell = cell.name;
    settings.corner = task.corner->name;
    settings.check = config.check_interpolation;
    settings.limit = config.index_limit;
    if (config.cover_max_capacitance)
        settings.max_transition_ns = config.max_transition_ns;
    for (const auto& group : task.groups)
        settings.arcs.push_back(group.input + "->" + group.output);

    std::size_t round = 0;
    const Sampler sample = [&](const std::vector<TablePoint>& points) {
        const std::string suffix = "/round_" + std::to_string(round++);
        std::vector<std::vector<TimingValues>> values;
        for (auto& group : task.groups) {
            for (auto& state : group.states) {
                task.running = state.label;
                const auto figures = run_arc(config, cell, *task.corner, state.arc, task.models, points,
                                             task.folder + "/" + state.label + suffix, ngspice);
                for (std::size_t k = 0; k < points.size(); ++k)
                    state.figures[key_of(points[k])] = figures[k];
            }
            std::vector<TimingValues> readings;
            for (const auto& point : points) {
                const auto [rise, fall] = slowest_states(group, key_of(point));
                readings.push_back({rise->rise.delay * 1e9, fall->fall.delay * 1e9, rise->rise.transition * 1e9,
                                    fall->fall.transition * 1e9});
            }
            values.push_back(readings);
        }
        return values;
    };
    task.refined = refine({config.slews_ns, cell.loads_pf}, settings, sample);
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

std::vector<Task> plan_tasks(const Config& config, const std::string& work,
                             const std::map<std::string, Models>& models)
{
    std::vector<Task> tasks;
    for (const auto& corner : config.corners)
        for (const auto& cell : config.cells) {
            if (!cell.simulated())
                continue;
            const std::string base = work + "/" + config.name + "/" + corner.name + "/" + cell.name;

            Task fixed;
            fixed.cell = &cell;
            fixed.corner = &corner;
            fixed.folder = base + "/static";
            fixed.is_static = true;
            fixed.running = "static";
            fixed.models = models.at(corner.name);
            tasks.push_back(fixed);

            Task arcs;
            arcs.cell = &cell;
            arcs.corner = &corner;
            arcs.folder = base;
            arcs.running = "arcs";
            arcs.models = models.at(corner.name);
            for (const auto& output : cell.outputs) {
                const auto function = Function::parse(cell.functions.at(output));
                for (const auto& input : function.inputs()) {
                    TimingGroup group{input, output, {}};
                    for (const auto& side : side_states(function, input)) {
                        SideState state;
                        state.arc.input = input;
                        state.arc.output = output;
                        state.arc.side = side;
                        auto low = side;
                        low[input] = false;
                        auto high = side;
                        high[input] = true;
                        state.arc.output_rises_with_input = !function.evaluate(low) && function.evaluate(high);
                        state.label = input + "_" + output + state_label(side);
                        group.states.push_back(state);
                    }
                    arcs.groups.push_back(group);
                }
            }
            if (!arcs.groups.empty())
                tasks.push_back(arcs);
        }
    return tasks;
}

Grid grid(std::size_t slews, std::size_t loads)
{
    return Grid(slews, std::vector<double>(loads, 0.0));
}

}  // namespace

void point_records(const std::string& log, const std::vector<TablePoint>& points)
{
    const auto records = log_records(log, "point");
    if (records.size() != points.size())
        throw Error::in_file(log, "holds " + std::to_string(records.size()) + " of " + std::to_string(points.size()) +
                                      " points");
    // ngspice's echo gives six digits
    const auto near = [](double logged, double planned) {
        return std::fabs(logged - planned) <= 1e-5 * std::fabs(planned);
    };
    for (std::size_t k = 0; k < points.size(); ++k)
        if (records[k].size() != 3 || records[k][0] != static_cast<double>(k) ||
            !near(records[k][1], points[k].slew_ns) || !near(records[k][2], points[k].load_pf))
            throw Error::in_file(log, "point records are out of order at point " + std::to_string(k) + " (" +
                                          point_text(points[k].slew_ns, points[k].load_pf) + ")");
}

std::vector<PointFigures> read_arc_run(const Config& config, const Cell& cell, const Corner& corner, const Arc& arc,
                                       const std::vector<TablePoint>& points, const std::string& folder)
{
    const fs::path log = fs::path(folder) / "run.log";
    point_records(log.string(), points);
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
        if (cell.simulated())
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
    return std::min(transition_limit_load(loads, rise_transition, fall_transition, limit), loads.back());
}

std::map<std::string, std::string> interpolation_rows(const std::string& pending)
{
    std::ifstream file(pending);
    if (!file)
        throw Error::in_file(pending, "cannot open the pending list");
    const std::string prefix = "interpolation:";
    std::map<std::string, std::string> rows;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key.rfind(prefix, 0) != 0)
            continue;
        const std::string cell = key.substr(prefix.size());
        // a row with a further key (interpolation:loads:CELL) is not a cell's listing
        if (cell.empty() || cell.find(':') != std::string::npos)
            continue;
        std::string reason;
        std::getline(words, reason);
        rows[cell] += reason;
    }
    return rows;
}

void mark_listed(std::vector<CornerFigures>& corners, const std::map<std::string, std::string>& rows,
                 std::size_t limit)
{
    std::ostringstream off;
    std::set<std::string> used;
    std::set<std::string> characterised;
    for (auto& corner : corners)
        for (auto& cell : corner.cells)
            for (auto& point : cell.centres) {
                characterised.insert(point.cell);
                if (!point.off())
                    continue;
                const std::string named = point_text(point.slew_ns, point.load_pf);
                const auto row = rows.find(point.cell);
                if (row != rows.end() && row->second.find(named) != std::string::npos) {
                    point.listed = true;
                    used.insert(point.cell);
                    continue;
                }
                off << "\n  " << point.cell << " " << point.arc << " " << point.table << " at " << point.corner
                    << ", " << named << ": ngspice " << point.simulated_ns * 1e3 << " ps, table "
                    << point.interpolated_ns * 1e3 << " ps (" << 100 * point.difference_ns() / point.simulated_ns
                    << " %), on " << cell.index.slews_ns.size() << " slews by " << cell.index.loads_pf.size()
                    << " loads";
            }
    for (const auto& [cell, reason] : rows)
        if (characterised.count(cell) && !used.count(cell))
            off << "\n  signoff/pending lists interpolation:" << cell << ", but none of its centres fails there";
    if (!off.str().empty())
        throw Error("a table centre misses by more than 5 % and 2 ps and its index would need more than " +
                    std::to_string(limit) +
                    " slews or loads; no Liberty file is written, and signoff/pending lists none of these as "
                    "interpolation:CELL with its point:" +
                    off.str());
}

double resolved_leakage(double power_w, double vdd, double abstol)
{
    if (!std::isfinite(power_w))
        throw Error("a leakage power that is not a number");
    return std::abs(power_w) < abstol * vdd ? 0.0 : power_w;
}

std::vector<CornerFigures> characterise(const Config& config, const std::string& work, int jobs)
{
    const std::string ngspice = find_program(config.ngspice);
    if (!fs::is_regular_file(config.models))
        throw Error::in_file(config.models, "the device models are missing");
    for (const auto& cell : config.cells)
        if (cell.simulated() && !fs::is_regular_file(cell.netlist))
            throw Error::in_file(cell.netlist, "the extracted netlist of " + cell.name + " is missing");
    // read before the runs, so that a missing list stops at once
    const auto rows = config.pending.empty() ? std::map<std::string, std::string>{}
                                             : interpolation_rows(config.pending);

    auto tasks = plan_tasks(config, work, write_model_files(config, work));
    // the costliest first (devices times the starting points), so that no core waits long on the last
    std::map<std::string, std::size_t> devices;
    for (const auto& cell : config.cells)
        if (cell.simulated())
            devices[cell.name] = device_count(cell.netlist);
    std::vector<std::pair<std::size_t, std::size_t>> order;
    for (std::size_t k = 0; k < tasks.size(); ++k) {
        const auto& task = tasks[k];
        std::size_t points = 1 + task.cell->inputs.size();
        if (!task.is_static) {
            const std::size_t slews = config.slews_ns.size();
            const std::size_t loads = task.cell->loads_pf.size();
            points = slews * loads + (config.check_interpolation ? (slews - 1) * (loads - 1) : 0);
            std::size_t states = 0;
            for (const auto& group : task.groups)
                states += group.states.size();
            points *= states;
        }
        order.emplace_back(devices.at(task.cell->name) * points, k);
    }
    std::stable_sort(order.begin(), order.end(), [](const auto& a, const auto& b) { return a.first > b.first; });

    std::atomic<std::size_t> next{0};
    auto worker = [&]() {
        for (std::size_t n = next++; n < order.size(); n = next++) {
            auto& task = tasks[order[n].second];
            try {
                if (task.is_static)
                    run_static(task, config, ngspice);
                else
                    run_arcs(task, config, ngspice);
            } catch (const std::exception& error) {
                task.error = error.what();
            }
        }
    };
    std::vector<std::thread> threads;
    for (int k = 0; k < std::max(1, jobs); ++k)
        threads.emplace_back(worker);
    for (auto& thread : threads)
        thread.join();

    std::string failures;
    for (const auto& task : tasks)
        if (!task.error.empty())
            failures += "\n  " + task.cell->name + " " + task.running + " at " + task.corner->name + ": " + task.error;
    if (!failures.empty())
        throw Error("characterisation failed, no Liberty file is written:" + failures);

    std::vector<CornerFigures> corners;
    for (const auto& corner : config.corners) {
        CornerFigures figures{corner.name, {}};
        for (const auto& cell : config.cells) {
            CellFigures result;
            result.cell = cell.name;
            if (!cell.simulated()) {
                figures.cells.push_back(result);
                continue;
            }
            for (const auto& task : tasks) {
                if (task.cell != &cell || task.corner->name != corner.name)
                    continue;
                if (task.is_static) {
                    const auto states = input_states(cell);
                    for (std::size_t k = 0; k < states.size(); ++k)
                        result.leakage.push_back(
                            {states[k], resolved_leakage(task.leakage[k], corner.vdd, config.steps.abstol) * 1e9});
                    for (std::size_t k = 0; k < cell.inputs.size(); ++k) {
                        result.rise_capacitance[cell.inputs[k]] = task.charges[k].first * 1e12;
                        result.fall_capacitance[cell.inputs[k]] = task.charges[k].second * 1e12;
                    }
                    continue;
                }

                const auto& index = task.refined.index;
                const std::size_t slews = index.slews_ns.size();
                const std::size_t loads = index.loads_pf.size();
                result.index = index;
                result.centres = task.refined.centres;
                result.summary = {cell.name, corner.name, slews, loads,
                                  task.refined.centres.size() / timing_table_count, 0};
                for (const auto& group : task.groups)
                    for (const auto& state : group.states)
                        result.summary.simulated += state.figures.size();

                for (const auto& group : task.groups) {
                    const auto function = Function::parse(cell.functions.at(group.output));
                    TimingArc arc;
                    arc.input = group.input;
                    arc.output = group.output;
                    arc.sense = sense(function, group.input);
                    arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = arc.rise_energy =
                        arc.fall_energy = grid(slews, loads);
                    for (std::size_t i = 0; i < slews; ++i)
                        for (std::size_t j = 0; j < loads; ++j) {
                            const auto [rise_state, fall_state] =
                                slowest_states(group, {index.slews_ns[i], index.loads_pf[j]});
                            const auto& rise = rise_state->rise;
                            const auto& fall = fall_state->fall;
                            arc.cell_rise[i][j] = rise.delay * 1e9;
                            arc.rise_transition[i][j] = rise.transition * 1e9;
                            arc.rise_energy[i][j] = rise.energy * 1e12;
                            arc.cell_fall[i][j] = fall.delay * 1e9;
                            arc.fall_transition[i][j] = fall.transition * 1e9;
                            arc.fall_energy[i][j] = fall.energy * 1e12;
                        }
                    const double limit = max_capacitance(index.loads_pf, arc.rise_transition.front(),
                                                         arc.fall_transition.front(), config.max_transition_ns);
                    if (!result.max_capacitance.count(group.output) || limit < result.max_capacitance[group.output])
                        result.max_capacitance[group.output] = limit;
                    result.arcs.push_back(arc);
                }
            }
            figures.cells.push_back(result);
        }
        corners.push_back(figures);
    }

    mark_listed(corners, rows, config.index_limit);
    return corners;
}

}  // namespace ixtrak::characteriser
