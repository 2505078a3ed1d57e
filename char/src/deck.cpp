#include "ixtrak/char/deck.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "ixtrak/char/function.hpp"
#include "ixtrak/geom/error.hpp"

namespace ixtrak::characteriser {

namespace {

using geom::Error;

constexpr double start_s = 0.1e-9;
constexpr double settle_base_s = 1e-9;
// settling time per farad of load and unit of drive: 25 time constants of a 10 kohm unit pull-up
constexpr double settle_s_per_farad = 2.5e5;
constexpr double charge_slew_ns = 1.5;
// steps of the longest window, as a ceiling on ngspice's time step
constexpr double steps_per_window = 400;

std::string lower(std::string text)
{
    for (char& character : text)
        character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return text;
}

std::string number(double value)
{
    std::ostringstream out;
    out << std::setprecision(10) << value;
    return out.str();
}

double slew_ramp(double slew_ns)
{
    // the index is the 20 to 80 % time of a straight ramp
    return slew_ns * 1e-9 / 0.6;
}

std::string supplies(const Config& config, const Corner& corner)
{
    std::ostringstream out;
    out << "v" << node(config.power) << " " << node(config.power) << " 0 " << number(corner.vdd) << "\n"
        << "v" << node(config.nwell_body) << " " << node(config.nwell_body) << " 0 " << number(corner.vdd) << "\n"
        << "v" << node(config.ground) << " " << node(config.ground) << " 0 0\n"
        << "v" << node(config.pwell_body) << " " << node(config.pwell_body) << " 0 0\n";
    return out.str();
}

std::string header(const Config& config, const Cell& cell, const Corner& corner, const std::string& what)
{
    std::ostringstream out;
    out << "* " << cell.name << " " << what << ", " << corner.name << "\n"
        << ".lib \"" << config.models << "\" " << corner.process << "\n"
        << ".include \"" << cell.netlist << "\"\n"
        << ".temp " << number(corner.temp) << "\n"
        << supplies(config, corner);
    return out.str();
}

std::string instance(const Cell& cell, const std::vector<std::string>& ports)
{
    std::string line = "xdut";
    for (const auto& port : ports)
        line += " " + node(port);
    return line + " " + cell.name + "\n";
}

std::string source_name(const std::string& pin)
{
    return "vin_" + node(pin);
}

std::string level_source(const std::string& pin, double level)
{
    const std::string value = number(level);
    return source_name(pin) + " " + node(pin) + " 0 pulse(" + value + " " + value + " 0 1n 1n 1 2)\n";
}

std::string vector_lines(const std::string& name, const std::vector<double>& values)
{
    std::ostringstream out;
    out << "let " << name << " = vector(" << values.size() << ")\n";
    for (std::size_t i = 0; i < values.size(); ++i)
        out << "let " << name << "[" << i << "] = " << number(values[i]) << "\n";
    return out.str();
}

std::string control_start()
{
    return ".control\nset wr_singlescale\nset wr_vecnames\nset noaskquit\n";
}

// one rise and fall of the input at the ramp and half period set before it, written out and logged
std::string transient(const Config& config, const Arc& arc, const std::string& indent, const std::string& load,
                      const std::string& file, const std::string& record)
{
    std::ostringstream out;
    out << indent << "let width = half - ramp\n"
        << indent << "let period = 4 * half\n"
        << indent << "let stop = start + 2 * half\n"
        << indent << "let ceiling = half / " << number(steps_per_window) << "\n"
        << indent << "alter cload = " << load << "\n"
        << indent << "alter @" << source_name(arc.input)
        << "[pulse] = [ 0 $&vdd $&start $&ramp $&ramp $&width $&period ]\n"
        << indent << "tran 1p $&stop 0 $&ceiling\n"
        << indent << "wrdata " << file << " v(" << node(arc.input) << ") v(" << node(arc.output) << ") i(v"
        << node(config.power) << ") i(v" << node(config.nwell_body) << ")\n"
        << indent << "echo ixtrak " << record << "\n"
        << indent << "destroy all\n";
    return out.str();
}

}  // namespace

std::string node(const std::string& pin)
{
    return lower(pin);
}

std::string spiceinit()
{
    return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n";
}

namespace {

Window window_of(const Cell& cell, double slew_ns, std::size_t load)
{
    Window window;
    window.start = start_s;
    window.ramp = slew_ramp(slew_ns);
    const double settle = settle_base_s + settle_s_per_farad * cell.loads_pf.at(load) * 1e-12 / cell.drive;
    window.half = window.ramp + settle;
    return window;
}

}  // namespace

Window point_window(const Config& config, const Cell& cell, std::size_t slew, std::size_t load)
{
    return window_of(cell, config.slews_ns.at(slew), load);
}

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

Window middle_window(const Config& config, const Cell& cell, std::size_t slew)
{
    return window_of(cell, middle_slew_ns(config, slew), middle_load(cell));
}

Window charge_window(const Cell& cell)
{
    if (cell.loads_pf.empty() || cell.drive < 1)
        throw Error(cell.name + " has no load table to measure its inputs with");
    Window window;
    window.start = start_s;
    window.ramp = slew_ramp(charge_slew_ns);
    window.half = window.ramp + settle_base_s + settle_s_per_farad * cell.loads_pf.front() * 1e-12 / cell.drive;
    return window;
}

std::vector<std::string> netlist_ports(const std::string& netlist, const std::string& cell)
{
    std::ifstream file(netlist);
    if (!file)
        throw Error::in_file(netlist, "cannot open the netlist");
    std::string line;
    std::vector<std::string> ports;
    bool inside = false;
    std::size_t number_of_line = 0;
    while (std::getline(file, line)) {
        ++number_of_line;
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (inside) {
            if (first != "+")
                return ports;
        } else {
            std::string name;
            if (lower(first) != ".subckt" || !(words >> name) || name != cell)
                continue;
            inside = true;
        }
        std::string port;
        while (words >> port) {
            if (port.find('=') != std::string::npos)
                throw Error::at_line(netlist, number_of_line, "the subcircuit has parameters");
            ports.push_back(port);
        }
    }
    if (!inside)
        throw Error::in_file(netlist, "no subcircuit " + cell);
    return ports;
}

std::vector<std::map<std::string, bool>> input_states(const Cell& cell)
{
    std::vector<std::map<std::string, bool>> states;
    const std::size_t count = cell.inputs.size();
    for (std::size_t code = 0; code < (std::size_t{1} << count); ++code) {
        std::map<std::string, bool> state;
        for (std::size_t i = 0; i < count; ++i)
            state[cell.inputs[i]] = (code >> (count - 1 - i)) & 1;
        states.push_back(state);
    }
    return states;
}

std::string arc_deck(const Config& config, const Cell& cell, const Corner& corner, const Arc& arc,
                     const std::vector<std::string>& ports)
{
    std::ostringstream out;
    out << header(config, cell, corner, arc.input + " to " + arc.output)
        << source_name(arc.input) << " " << node(arc.input) << " 0 pulse(0 " << number(corner.vdd)
        << " 0 1n 1n 1n 1)\n";
    for (const auto& [pin, level] : arc.side)
        out << level_source(pin, level ? corner.vdd : 0);
    out << "cload " << node(arc.output) << " 0 1f\n"
        << instance(cell, ports);

    std::vector<double> ramps;
    std::vector<double> settles;
    const std::size_t loads = cell.loads_pf.size();
    for (std::size_t i = 0; i < config.slews_ns.size(); ++i)
        ramps.push_back(point_window(config, cell, i, 0).ramp);
    for (std::size_t j = 0; j < loads; ++j) {
        const auto window = point_window(config, cell, 0, j);
        settles.push_back(window.half - window.ramp);
    }
    std::vector<double> farads;
    for (double load : cell.loads_pf)
        farads.push_back(load * 1e-12);

    out << control_start() << vector_lines("ramps", ramps) << vector_lines("settles", settles)
        << vector_lines("loads", farads)
        << "let vdd = " << number(corner.vdd) << "\n"
        << "let start = " << number(start_s) << "\n"
        << "let i = 0\n"
        << "while i < " << ramps.size() << "\n"
        << "  let j = 0\n"
        << "  while j < " << loads << "\n"
        << "    let ramp = ramps[i]\n"
        << "    let half = ramps[i] + settles[j]\n"
        << transient(config, arc, "    ", "loads[j]", "point_{$&i}_{$&j}.txt", "point $&i $&j")
        << "    let j = j + 1\n"
        << "  end\n"
        << "  let i = i + 1\n"
        << "end\n";

    // between the table's slews at the middle load, for the interpolation check
    if (config.check_interpolation) {
        std::vector<double> middle_ramps;
        for (std::size_t k = 0; k + 1 < config.slews_ns.size(); ++k)
            middle_ramps.push_back(middle_window(config, cell, k).ramp);
        const auto window = middle_window(config, cell, 0);
        out << vector_lines("middle_ramps", middle_ramps)
            << "let middle_settle = " << number(window.half - window.ramp) << "\n"
            << "let middle_load = " << number(cell.loads_pf.at(middle_load(cell)) * 1e-12) << "\n"
            << "let k = 0\n"
            << "while k < " << middle_ramps.size() << "\n"
            << "  let ramp = middle_ramps[k]\n"
            << "  let half = ramp + middle_settle\n"
            << transient(config, arc, "  ", "middle_load", "middle_{$&k}.txt", "middle $&k")
            << "  let k = k + 1\n"
            << "end\n";
    }
    out << ".endc\n.end\n";
    return out.str();
}

std::string static_deck(const Config& config, const Cell& cell, const Corner& corner,
                        const std::vector<std::string>& ports)
{
    std::ostringstream out;
    out << header(config, cell, corner, "leakage and input charge");
    for (const auto& pin : cell.inputs)
        out << level_source(pin, 0);
    if (!cell.loads_pf.empty())
        for (const auto& pin : cell.outputs)
            out << "cload_" << node(pin) << " " << node(pin) << " 0 " << number(cell.loads_pf.front() * 1e-12) << "\n";
    out << instance(cell, ports) << control_start() << "let vdd = " << number(corner.vdd) << "\n";

    const auto states = input_states(cell);
    for (std::size_t k = 0; k < states.size(); ++k) {
        for (const auto& [pin, level] : states[k]) {
            const std::string value = level ? "$&vdd" : "0";
            out << "alter @" << source_name(pin) << "[pulse] = [ " << value << " " << value << " 0 1n 1n 1 2 ]\n";
        }
        out << "op\n"
            << "let power = -(i(v" << node(config.power) << ") + i(v" << node(config.nwell_body) << ")) * vdd\n"
            << "echo ixtrak leakage " << k << " $&power\n"
            << "destroy all\n";
    }

    for (std::size_t k = 0; k < cell.inputs.size(); ++k) {
        const auto window = charge_window(cell);
        const auto& pin = cell.inputs[k];
        std::map<std::string, bool> side;
        for (const auto& output : cell.outputs) {
            const auto function = Function::parse(cell.functions.at(output));
            const auto pins = function.inputs();
            if (std::find(pins.begin(), pins.end(), pin) == pins.end())
                continue;
            const auto states_of_pin = side_states(function, pin);
            if (!states_of_pin.empty()) {
                side = states_of_pin.front();
                break;
            }
        }
        for (const auto& other : cell.inputs) {
            if (other == pin)
                continue;
            const std::string value = side.count(other) && side.at(other) ? "$&vdd" : "0";
            out << "alter @" << source_name(other) << "[pulse] = [ " << value << " " << value << " 0 1n 1n 1 2 ]\n";
        }
        out << "alter @" << source_name(pin) << "[pulse] = [ 0 $&vdd " << number(window.start) << " "
            << number(window.ramp) << " " << number(window.ramp) << " " << number(window.half - window.ramp) << " "
            << number(4 * window.half) << " ]\n"
            << "tran 1p " << number(window.stop()) << " 0 " << number(window.half / steps_per_window) << "\n"
            << "wrdata charge_" << k << ".txt v(" << node(pin) << ") i(" << source_name(pin) << ")\n"
            << "echo ixtrak charge " << k << "\n"
            << "destroy all\n";
    }
    out << ".endc\n.end\n";
    return out.str();
}

}  // namespace ixtrak::characteriser
