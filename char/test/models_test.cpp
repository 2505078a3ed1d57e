#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

#include "ixtrak/char/models.hpp"
#include "ixtrak/geom/error.hpp"

namespace {

using namespace ixtrak::characteriser;
using ixtrak::geom::Error;

const std::string source = IXTRAK_SOURCE_DIR;
const std::string cases = source + "/tests/cases/char/";
const std::string made_up = cases + "kit/library.spice";

Corner corner(const std::string& process)
{
    return {process + "_025C_1v80", process, 1.8, 25};
}

std::string kit_library()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        throw Error("PDK_ROOT is not set");
    return std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

std::string failure(const std::string& library, const Corner& wanted, const std::map<std::string, std::string>& devices)
{
    try {
        model_file(library, wanted, devices);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

bool holds(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

TEST(ModelFile, TakesTheNamedSubcircuitsAndThoseTheyCall)
{
    const auto text = model_file(made_up, corner("tt"), {{"sky130_fd_pr__nfet_01v8", "a.spice"}});
    EXPECT_TRUE(holds(text, ".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1\n")) << text;
    EXPECT_TRUE(holds(text, "+ nf = 1\n.ends sky130_fd_pr__nfet_01v8\n")) << text;
    EXPECT_TRUE(holds(text, ".subckt case_nfet_core d g s b\n")) << text;
    EXPECT_FALSE(holds(text, "case_unused")) << text;
    EXPECT_FALSE(holds(text, "sky130_fd_pr__pfet_01v8")) << text;
    EXPECT_TRUE(holds(text, "* subcircuits: case_nfet_core sky130_fd_pr__nfet_01v8\n")) << text;
    // in the order of the kit's file
    EXPECT_LT(text.find(".subckt sky130_fd_pr__nfet_01v8"), text.find(".subckt case_nfet_core"));
}

TEST(ModelFile, KeepsTheSectionsParametersAndItsParameterFiles)
{
    const auto text = model_file(made_up, corner("tt"),
                                 {{"sky130_fd_pr__pfet_01v8", "a.spice"}, {"sky130_fd_pr__nfet_01v8", "b.spice"}});
    EXPECT_TRUE(holds(text, ".param mc_switch=0\n.param corner_factor=1\n+ process_factor=1\n")) << text;
    EXPECT_TRUE(holds(text, ".param case_vth_shift = 0.01\n")) << text;
    EXPECT_TRUE(holds(text, ".option scale=1.0u\n")) << text;
    EXPECT_TRUE(holds(text, "* left out: continuous/models_bjt.spice\n")) << text;
    EXPECT_FALSE(holds(text, "case_npn")) << text;
    EXPECT_LT(text.find("case_vth_shift"), text.find("case_tox"));
    EXPECT_LT(text.find("case_tox"), text.find(".subckt"));
}

TEST(ModelFile, SectionMissingUnreadOrOpenFails)
{
    const std::map<std::string, std::string> devices{{"sky130_fd_pr__nfet_01v8", "a.spice"}};
    EXPECT_TRUE(holds(failure(made_up, corner("nokit"), devices), "has no section nokit for corner nokit_025C_1v80"));
    EXPECT_TRUE(holds(failure(made_up, corner("odd"), devices), "library.spice:18: the characteriser does not read"));
    EXPECT_TRUE(holds(failure(made_up, corner("open"), devices), "section open has no .endl"));
    EXPECT_TRUE(holds(failure(cases + "kit/absent.spice", corner("tt"), devices), "absent.spice: cannot open"));
}

TEST(ModelFile, DeviceThatTheFetFileLacksFails)
{
    const auto message = failure(made_up, corner("tt"),
                                 {{"sky130_fd_pr__nfet_01v8", "a.spice"}, {"sky130_fd_pr__nfet_nokit", "b.spice"}});
    EXPECT_TRUE(holds(message, "the model file of corner tt_025C_1v80 does not define")) << message;
    EXPECT_TRUE(holds(message, "sky130_fd_pr__nfet_nokit, named by b.spice")) << message;
    EXPECT_FALSE(holds(message, "sky130_fd_pr__nfet_01v8,")) << message;
}

TEST(ModelFile, KitSectionOfTheTypicalCorner)
{
    const auto text = model_file(kit_library(), corner("tt"),
                                 {{"sky130_fd_pr__nfet_01v8", "a.spice"}, {"sky130_fd_pr__pfet_01v8_hvt", "a.spice"}});
    EXPECT_TRUE(holds(text, "* subcircuits: sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt\n"));
    EXPECT_TRUE(holds(text, ".subckt  sky130_fd_pr__nfet_01v8 "));
    EXPECT_TRUE(holds(text, ".ends sky130_fd_pr__pfet_01v8_hvt\n"));
    EXPECT_FALSE(holds(text, ".subckt  sky130_fd_pr__nfet_01v8_lvt"));
    EXPECT_FALSE(holds(text, ".subckt  sky130_fd_pr__pfet_01v8 "));
    EXPECT_TRUE(holds(text, ".param MC_MM_SWITCH=0\n"));
    EXPECT_TRUE(holds(text, "* continuous/parameters_fet_tt.spice\n"));
    EXPECT_TRUE(holds(text, ".option scale=1.0u"));
    EXPECT_TRUE(holds(text, "continuous/models_bjt.spice"));
    EXPECT_TRUE(holds(text, "corners/tt.spice"));
}

TEST(NetlistDevices, NamesOnlyTheKitsDevices)
{
    const std::set<std::string> fets{"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"};
    EXPECT_EQ(netlist_devices(cases + "cell_1.spice"), fets);
    EXPECT_EQ(netlist_devices(cases + "cell_local.spice"), fets);
    EXPECT_EQ(netlist_devices(cases + "cell_nokit.spice"),
              (std::set<std::string>{"sky130_fd_pr__nfet_nokit", "sky130_fd_pr__pfet_01v8"}));
}

TEST(NetlistDevices, UnreadLineOrMissingNetlistFails)
{
    try {
        netlist_devices(cases + "cell_diode.spice");
        FAIL() << "a diode line passed";
    } catch (const Error& error) {
        EXPECT_TRUE(holds(error.what(), "cell_diode.spice:5: the characteriser does not read this line"))
            << error.what();
    }
    EXPECT_THROW(netlist_devices(cases + "absent.spice"), Error);
}

}  // namespace
