#pragma once

#include <map>
#include <set>
#include <string>

#include "ixtrak/char/config.hpp"

namespace ixtrak::characteriser {

// the subcircuits that a netlist's instances name and the netlist does not define itself
std::set<std::string> netlist_devices(const std::string& netlist);

// The model file of one corner, from the section CORNER.process of the kit's combined library:
// the section's parameter lines, the parameter files and models_global.spice that it includes,
// and of models_fet.spice only the subcircuits that DEVICES name (device to the netlist that
// names it) with those that they call. Throws when the library has no such section, when a
// line of the section is not read, and when a device is not defined by the file.
std::string model_file(const std::string& library, const Corner& corner,
                       const std::map<std::string, std::string>& devices);

}  // namespace ixtrak::characteriser
