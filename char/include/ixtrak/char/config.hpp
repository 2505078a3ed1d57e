#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace ixtrak::characteriser {

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
};

// the transient's step control: ngspice's tolerances and a ceiling on its time step, a share
// of the half period
struct Steps {
    double ceiling_share = 1.0 / 20;
    double reltol = 1e-5;
    double trtol = 0.3;
    double abstol = 1e-12;
    double vntol = 1e-6;
    double chgtol = 1e-14;

    // every tolerance and the ceiling divided by FACTOR
    Steps tighter(double factor) const
    {
        return {ceiling_share / factor, reltol / factor, trtol / factor,
                abstol / factor, vntol / factor, chgtol / factor};
    }
};

struct PortPin {
    std::string name;
    std::string direction;  // input, output or inout
};

struct Cell {
    std::string name;
    std::string kind;  // logic, tie, tap, fill or decap
    std::string source;
    std::vector<PortPin> pins;                    // in the order of the cell's views
    std::map<std::string, std::string> functions;  // output pin to function text
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    double area = 0;
    int drive = 0;
    std::vector<double> loads_pf;
    std::string netlist;

    // cells with devices, which are simulated; taps and fillers are not
    bool simulated() const { return kind == "logic" || kind == "tie" || kind == "decap"; }
};

struct Config {
    std::string path;
    std::string name;
    std::string models;
    std::string ngspice = "ngspice";
    std::string power = "VPWR";
    std::string ground = "VGND";
    std::string nwell_body = "VPB";
    std::string pwell_body = "VNB";
    std::vector<Corner> corners;
    std::vector<double> slews_ns;
    double max_transition_ns = 0;
    std::size_t specify_slew = 0;
    std::size_t specify_load = 0;
    bool check_interpolation = false;
    bool cover_max_capacitance = false;  // loads are added past the start until the index holds max_capacitance
    std::size_t index_limit = 12;  // slews or loads of a refined index at most
    std::string pending;           // the list whose interpolation:CELL rows may hold a cell's misses
    bool verilog = false;
    Steps steps;
    std::vector<Cell> cells;

    const Corner& corner(const std::string& name) const;
    bool supply(const std::string& pin) const;
};

// the characteriser's table of a library; paths in it are relative to the working folder
Config read_config(const std::string& path);

// the number after the last underscore of a cell name: inv_4 has drive 4
int drive_of(const std::string& cell);

}  // namespace ixtrak::characteriser
