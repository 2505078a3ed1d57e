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

std::string header(const Config& config, const Cell& cell, const Corner& corner, const Models& models,
                   const std::string& what)
{
    const Steps& steps = config.steps;
    std::ostringstream out;
    out << "* " << cell.name << " " << what << ", " << corner.name << "\n";
    if (models.section.empty())
        out << ".include \"" << models.path << "\"\n";
    else
        out << ".lib \"" << models.path << "\" " << models.section << "\n";
    out << ".include \"" << cell.netlist << "\"\n"
        << ".temp " << number(corner.temp) << "\n"
        << ".options reltol=" << number(steps.reltol) << " trtol=" << number(steps.trtol)
        << " abstol=" << number(steps.abstol) << " vntol=" << number(steps.vntol)
        << " chgtol=" << number(steps.chgtol) << " klu\n"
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
        << indent << "let ceiling = half * " << number(config.steps.ceiling_share) << "\n"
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

Window point_window(const Cell& cell, double slew_ns, double load_pf)
{
    if (cell.drive < 1)
        throw Error(cell.name + " has no drive to settle its load with");
    Window window;
    window.start = start_s;
    window.ramp = slew_ramp(slew_ns);
    window.half = window.ramp + settle_base_s + settle_s_per_farad * load_pf * 1e-12 / cell.drive;
    return window;
}

Window charge_window(const Cell& cell)
{
    if (cell.loads_pf.empty() || cell.drive < 1)
        throw Error(cell.name + " has no load table to measure its inputs with");
    return point_window(cell, charge_slew_ns, cell.loads_pf.front());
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
                     const std::vector<std::string>& ports, const Models& models,
                     const std::vector<TablePoint>& points)
{
    if (points.empty())
        throw Error(cell.name + ": an arc deck needs a point");
    std::ostringstream out;
    out << header(config, cell, corner, models, arc.input + " to " + arc.output)
        << source_name(arc.input) << " " << node(arc.input) << " 0 pulse(0 " << number(corner.vdd)
        << " 0 1n 1n 1n 1)\n";
    for (const auto& [pin, level] : arc.side)
        out << level_source(pin, level ? corner.vdd : 0);
    out << "cload " << node(arc.output) << " 0 1f\n"
        << instance(cell, ports);

    std::vector<double> slews;
    std::vector<double> picofarads;
    std::vector<double> ramps;
    std::vector<double> halves;
    std::vector<double> farads;
    for (const auto& point : points) {
        const auto window = point_window(cell, point.slew_ns, point.load_pf);
        slews.push_back(point.slew_ns);
        picofarads.push_back(point.load_pf);
        ramps.push_back(window.ramp);
        halves.push_back(window.half);
        farads.push_back(point.load_pf * 1e-12);
    }
    out << control_start() << vector_lines("slews", slews) << vector_lines("picofarads", picofarads)
        << vector_lines("ramps", ramps) << vector_lines("halves", halves) << vector_lines("loads", farads)
        << "let vdd = " << number(corner.vdd) << "\n"
        << "let start = " << number(start_s) << "\n"
        << "let k = 0\n"
        << "while k < " << points.size() << "\n"
        << "  let ramp = ramps[k]\n"
        << "  let half = halves[k]\n"
        << "  let slew = slews[k]\n"
        << "  let picofarad = picofarads[k]\n"
        << transient(config, arc, "  ", "loads[k]", "point_{$&k}.txt", "point $&k $&slew $&picofarad")
        << "  let k = k + 1\n"
        << "end\n"
        << ".endc\n.end\n";
    return out.str();
}

std::string static_deck(const Config& config, const Cell& cell, const Corner& corner,
                        const std::vector<std::string>& ports, const Models& models)
{
    std::ostringstream out;
    out << header(config, cell, corner, models, "leakage and input charge");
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
            << "tran 1p " << number(window.stop()) << " 0 " << number(window.half * config.steps.ceiling_share) << "\n"
            << "wrdata charge_" << k << ".txt v(" << node(pin) << ") i(" << source_name(pin) << ")\n"
            << "echo ixtrak charge " << k << "\n"
            << "destroy all\n";
    }
    out << ".endc\n.end\n";
    return out.str();
}

}  // namespace ixtrak::characteriser
