#include "ixtrak/char/characterise.hpp"

#include <atomic>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>

#include <unistd.h>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::characteriser {

namespace fs = std::filesystem;

namespace {

using geom::Error;

constexpr double settled_share = 0.01;

struct Job {
    const Cell* cell = nullptr;
    const Corner* corner = nullptr;
    std::string label;
    std::string folder;
    std::string deck;
    bool is_static = false;
    Arc arc;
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

void run_job(Job& job, const Config& config, const std::string& ngspice)
{
    const fs::path folder = job.folder;
    const fs::path log = folder / "run.log";
    const std::string command = "cd " + shell_quoted(job.folder) + " && OMP_NUM_THREADS=1 " + shell_quoted(ngspice) +
                                " -b deck.sp > run.log 2>&1";
    const int status = std::system(command.c_str());
    if (status != 0)
        throw Error::in_file(log.string(), "ngspice stopped with status " + std::to_string(status));
    check_log(log.string());
    const double vdd = job.corner->vdd;
    const Cell& cell = *job.cell;

    if (job.is_static) {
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
        return;
    }

    const auto records = log_records(log.string(), "point");
    const std::size_t loads = cell.loads_pf.size();
    if (records.size() != config.slews_ns.size() * loads)
        throw Error::in_file(log.string(), "holds " + std::to_string(records.size()) + " of " +
                                               std::to_string(config.slews_ns.size() * loads) + " points");
    for (std::size_t i = 0; i < config.slews_ns.size(); ++i)
        for (std::size_t j = 0; j < loads; ++j) {
            const auto& record = records[i * loads + j];
            if (record.size() != 2 || record[0] != static_cast<double>(i) || record[1] != static_cast<double>(j))
                throw Error::in_file(log.string(), "point records are out of order at slew " + std::to_string(i) +
                                                       ", load " + std::to_string(j));
            const auto path = folder / ("point_" + std::to_string(i) + "_" + std::to_string(j) + ".txt");
            const auto trace = read_wrdata(path.string());
            try {
                job.points.push_back(measure_point(trace, job.arc.input, job.arc.output, config.power,
                                                   config.nwell_body, job.arc.output_rises_with_input,
                                                   point_window(config, cell, i, j), vdd,
                                                   cell.loads_pf[j] * 1e-12));
            } catch (const Error& error) {
                throw Error::in_file(path.string(), error.what());
            }
        }

    if (!config.check_interpolation)
        return;
    const std::size_t intervals = middle_records(log.string(), config.slews_ns.size() - 1);
    for (std::size_t k = 0; k < intervals; ++k) {
        const auto path = folder / ("middle_" + std::to_string(k) + ".txt");
        const auto trace = read_wrdata(path.string());
        try {
            job.middles.push_back(measure_point(trace, job.arc.input, job.arc.output, config.power,
                                                config.nwell_body, job.arc.output_rises_with_input,
                                                middle_window(config, cell, k), vdd,
                                                cell.loads_pf[middle_load(cell)] * 1e-12));
        } catch (const Error& error) {
            throw Error::in_file(path.string(), error.what());
        }
    }
}

std::vector<Job> plan_jobs(const Config& config, const std::string& work)
{
    std::vector<Job> jobs;
    for (const auto& corner : config.corners)
        for (const auto& cell : config.cells) {
            if (cell.kind != "logic" && cell.kind != "tie")
                continue;
            const auto ports = netlist_ports(cell.netlist, cell.name);
            const std::string base = work + "/" + config.name + "/" + corner.name + "/" + cell.name + "/";

            Job fixed;
            fixed.cell = &cell;
            fixed.corner = &corner;
            fixed.label = "static";
            fixed.folder = base + fixed.label;
            fixed.is_static = true;
            fixed.deck = static_deck(config, cell, corner, ports);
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
                        job.deck = arc_deck(config, cell, corner, job.arc, ports);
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

std::size_t middle_records(const std::string& log, std::size_t intervals)
{
    const auto records = log_records(log, "middle");
    if (records.size() != intervals)
        throw Error::in_file(log, "holds " + std::to_string(records.size()) + " of " + std::to_string(intervals) +
                                      " points between the slews");
    for (std::size_t k = 0; k < intervals; ++k)
        if (records[k].size() != 1 || records[k][0] != static_cast<double>(k))
            throw Error::in_file(log, "points between the slews are out of order at interval " + std::to_string(k));
    return intervals;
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

        const double stop = std::min(end, time.back());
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

    auto planned = plan_jobs(config, work);
    for (auto& job : planned) {
        fs::remove_all(job.folder);
        fs::create_directories(job.folder);
        write_file(fs::path(job.folder) / "deck.sp", job.deck);
        write_file(fs::path(job.folder) / ".spiceinit", spiceinit());
    }

    std::atomic<std::size_t> next{0};
    auto worker = [&]() {
        for (std::size_t k = next++; k < planned.size(); k = next++) {
            try {
                run_job(planned[k], config, ngspice);
            } catch (const std::exception& error) {
                planned[k].error = error.what();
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
