#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <map>
#include <string>

#include <unistd.h>

#include "ixtrak/geom/error.hpp"
#include "ixtrak/geom/mosfet.hpp"

namespace ixtrak::geom {
namespace {

namespace fs = std::filesystem;

// the kit's values for every rule that fold() reads, in um
const std::map<std::string, std::string> kit_values = {
    {"licon.1", "0.17"},  {"licon.2", "0.17"},  {"licon.5a", "0.04"}, {"licon.5c", "0.06"},
    {"licon.8", "0.05"},  {"licon.8a", "0.08"}, {"licon.11", "0.055"}, {"licon.14", "0.19"},
    {"poly.1a", "0.15"},  {"poly.2", "0.21"},   {"poly.4", "0.075"},  {"poly.7", "0.25"},
    {"poly.8", "0.13"},   {"difftap.2", "0.36"}, {"difftap.3", "0.27"},
};

RuleSet rules_with(const std::map<std::string, std::string>& changes, const std::string& without = "")
{
    // one file a process, as ctest -j runs the tests that share this helper at once
    const fs::path path = fs::temp_directory_path() / ("ixtrak_mosfet_rules_" + std::to_string(::getpid()) + ".drc");
    std::map<std::string, std::string> values = kit_values;
    for (const auto& [name, value] : changes)
        values[name] = value;
    std::map<std::string, RuleSource> sources;
    {
        std::ofstream deck(path);
        for (const auto& [name, value] : values) {
            if (name == without)
                continue;
            deck << "x.output(\"" << name << "\", \"" << name << " : test : " << value << "um\")\n";
            sources[name] = RuleSource{"deck", name, "", "", 1};
        }
    }
    auto rules = RuleSet::load({{"deck", KitFile{path.string(), RuleFormat::klayout}}}, sources, "test");
    fs::remove(path);
    return rules;
}

// the nfet of inv_4: two fingers of 1.3 on the 0.48 grid
FoldedMosfet inverter_nfet()
{
    return {2, 2600, 150, 240, 480, 235, 105, {2310, 2480}, {0}, {}, {}};
}

std::string fold_error(const FoldedMosfet& device, const RuleSet& rules)
{
    try {
        fold(device, rules);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

TEST(FoldedMosfet, InverterNfetByHand)
{
    const auto shapes = fold(inverter_nfet(), rules_with({}));

    EXPECT_EQ(shapes.columns, (std::vector<Coord>{260, 720, 1180}));
    EXPECT_EQ(shapes.diffusion, Rect::make(135, 235, 1305, 1535));
    EXPECT_EQ(shapes.gates, (std::vector<Rect>{{405, 105, 555, 2560}, {885, 105, 1035, 2560}}));
    EXPECT_EQ(shapes.strip, Rect::make(105, 2230, 1035, 2560));
    EXPECT_EQ(shapes.gate_contacts, (std::vector<Rect>{{155, 2310, 325, 2480}}));

    // 1.18 of open diffusion holds three contacts, centred
    ASSERT_EQ(shapes.contacts.size(), 3u);
    EXPECT_EQ(shapes.contacts[1],
              (std::vector<Rect>{{635, 460, 805, 630}, {635, 800, 805, 970}, {635, 1140, 805, 1310}}));
}

TEST(FoldedMosfet, PfetGrowsDownFromItsOuterEdge)
{
    FoldedMosfet pfet{2, 4000, 150, 240, 480, 5315, 5445, {2310, 2480}, {}, {}, {}};
    const auto shapes = fold(pfet, rules_with({}));

    EXPECT_EQ(shapes.diffusion, Rect::make(135, 3315, 1305, 5315));
    EXPECT_EQ(shapes.gates.front(), Rect::make(405, 2230, 555, 5445));
    EXPECT_TRUE(shapes.gate_contacts.empty());
}

TEST(FoldedMosfet, EndShiftFollowsTheDiffusionSpacing)
{
    EXPECT_EQ(fold(inverter_nfet(), rules_with({{"difftap.3", "0.28"}})).columns.front(), 265);
    EXPECT_EQ(fold(inverter_nfet(), rules_with({{"difftap.3", "0.22"}})).columns.front(), 240);
}

TEST(FoldedMosfet, EndShiftFromTheStageEdges)
{
    // the diffusion ends 0.125 outside an end column, and must keep 0.135 from the edge
    auto device = inverter_nfet();
    device.edges = Span{-20, 1460};
    EXPECT_EQ(fold(device, rules_with({})).columns.front(), 240);
    EXPECT_EQ(fold(device, rules_with({})).columns.back(), 1200);
    device.edges = Span{-15, 1455};
    EXPECT_EQ(fold(device, rules_with({})).columns.front(), 245);
    EXPECT_EQ(fold(device, rules_with({})).columns.back(), 1195);
    device.edges = Span{-1000, 1440};
    EXPECT_EQ(fold(device, rules_with({})).columns.front(), 240);
    EXPECT_EQ(fold(device, rules_with({})).columns.back(), 1180);
}

TEST(FoldedMosfet, DiffusionPastTheGateAtPolySeven)
{
    // the inverter leaves 0.27 of diffusion past each outer gate
    EXPECT_NO_THROW(fold(inverter_nfet(), rules_with({{"poly.7", "0.27"}})));
    EXPECT_NE(fold_error(inverter_nfet(), rules_with({{"poly.7", "0.275"}})).find("(poly.7)"), std::string::npos);
}

TEST(FoldedMosfet, ContactToGateAtLiconEleven)
{
    EXPECT_NO_THROW(fold(inverter_nfet(), rules_with({{"licon.11", "0.06"}})));
    EXPECT_NE(fold_error(inverter_nfet(), rules_with({{"licon.11", "0.065"}})).find("(licon.11)"),
              std::string::npos);
}

TEST(FoldedMosfet, FingerWidthAndGateLength)
{
    auto device = inverter_nfet();
    device.width = 720;
    EXPECT_NO_THROW(fold(device, rules_with({})));
    device.width = 710;
    EXPECT_NE(fold_error(device, rules_with({})).find("(difftap.2)"), std::string::npos);

    device = inverter_nfet();
    device.length = 140;
    EXPECT_NE(fold_error(device, rules_with({})).find("(poly.1a)"), std::string::npos);
}

TEST(FoldedMosfet, StripAndGateContactKeepFromTheDiffusion)
{
    // fingers of 1.885 fill the n band to 2.12, 0.11 below the strip and 0.19 below its contact
    auto device = inverter_nfet();
    device.width = 3770;
    EXPECT_NO_THROW(fold(device, rules_with({{"poly.4", "0.11"}, {"licon.14", "0.19"}})));
    EXPECT_NE(fold_error(device, rules_with({{"poly.4", "0.115"}})).find("(poly.4)"), std::string::npos);
    EXPECT_NE(fold_error(device, rules_with({{"licon.14", "0.195"}})).find("(licon.14)"), std::string::npos);
}

TEST(FoldedMosfet, EndcapAtPolyEight)
{
    EXPECT_NO_THROW(fold(inverter_nfet(), rules_with({{"poly.8", "0.13"}})));
    EXPECT_NE(fold_error(inverter_nfet(), rules_with({{"poly.8", "0.135"}})).find("(poly.8)"), std::string::npos);
}

TEST(FoldedMosfet, GateContactReach)
{
    // on a 0.55 pitch the second gate's near edge lies 0.825 - L/2 - 0.085 from the contact
    FoldedMosfet device{2, 2600, 150, 275, 550, 235, 105, {2310, 2480}, {0}, {}, {}, 660};
    EXPECT_NE(fold_error(device, rules_with({})).find("finger 1 lies 0.665 of poly from a gate contact, past 0.66"),
              std::string::npos);
    device.length = 160;
    EXPECT_NO_THROW(fold(device, rules_with({})));

    // the nearest contact counts: a second one beside the far gate brings it to 0.08
    device.length = 150;
    device.contacted_columns = {0, 2};
    EXPECT_NO_THROW(fold(device, rules_with({})));
    device.contacted_columns = {2, 0};
    EXPECT_NO_THROW(fold(device, rules_with({})));

    device.contacted_columns = {};
    EXPECT_NE(fold_error(device, rules_with({})).find("no gate contact"), std::string::npos);
}

TEST(FoldedMosfet, AbsentRuleIsNamed)
{
    EXPECT_NE(fold_error(inverter_nfet(), rules_with({}, "licon.11")).find("licon.11"), std::string::npos);
}

TEST(FoldedMosfet, GarbledDeviceFails)
{
    auto device = inverter_nfet();
    device.width = 2605;
    EXPECT_NE(fold_error(device, rules_with({})).find("off the grid"), std::string::npos);

    device = inverter_nfet();
    device.contact_limits = {{0, 400}, {0, 5550}, {0, 5550}};
    EXPECT_NE(fold_error(device, rules_with({})).find("column 0"), std::string::npos);

    device = inverter_nfet();
    device.contact_limits = {{0, 5550}};
    EXPECT_THROW(fold(device, rules_with({})), Error);

    device = inverter_nfet();
    device.contacted_columns.front() = 3;
    EXPECT_THROW(fold(device, rules_with({})), Error);
}

}  // namespace
}  // namespace ixtrak::geom
