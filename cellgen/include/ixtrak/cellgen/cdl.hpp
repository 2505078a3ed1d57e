#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "ixtrak/geom/units.hpp"

namespace ixtrak::cellgen {

struct Device {
    std::string name;
    std::string drain;
    std::string gate;
    std::string source;
    std::string body;
    std::string model;
    geom::Coord width;
    geom::Coord length;
    int fingers;
    std::size_t line;
};

struct Subckt {
    std::string path;
    std::size_t line;
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
};

// one .SUBCKT per file; widths and lengths in um, W is the total over nf fingers
Subckt read_cdl(const std::string& path);

}  // namespace ixtrak::cellgen
