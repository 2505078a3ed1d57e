#include <gtest/gtest.h>

#include <algorithm>
#include <string>
#include <vector>

#include "ixtrak/cellgen/cdl.hpp"
#include "ixtrak/cellgen/layout.hpp"
#include "ixtrak/cellgen/table.hpp"
#include "ixtrak/geom/error.hpp"
#include "kit_library.hpp"

namespace {

using namespace ixtrak::cellgen;
using ixtrak::geom::Error;
using ixtrak::geom::Rect;

using namespace ixtrak::cellgen::testing;

const std::string name = "ixtrak_15t__decap_8";

// the decap's schematic with sizes in nm
Subckt decap(Coord nwidth, Coord pwidth, Coord length)
{
    return {"test.cdl", 1, name, {"VGND", "VNB", "VPB", "VPWR"},
            {{"MN0", "VGND", "VPWR", "VGND", "VNB", nfet, nwidth, length, 1, 2},
             {"MP0", "VPWR", "VGND", "VPWR", "VPB", pfet, pwidth, length, 1, 3}}};
}

std::string decap_error(const Subckt& schematic)
{
    try {
        draw_cell(kit_table(), kit_rules(), schematic, "decap", 1);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

bool overlaps(const Rect& a, const Rect& b)
{
    return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
}

TEST(Decap, DrawnFromTheLibrarySchematic)
{
    const auto view = draw(kit_table(), name);
    EXPECT_EQ(view.width, 8 * 480);
    EXPECT_EQ(view.lef_class, "CORE");
    EXPECT_TRUE(view.logic.empty());
    for (const auto& pin : view.pins)
        EXPECT_NE(pin.lef_layer, "li1") << pin.name;

    // every li1 shape is an obstruction
    auto drawn = on_layer(view, "li");
    auto obstructions = view.li_obstructions;
    const auto order = [](const Rect& a, const Rect& b) {
        return std::tie(a.x0, a.y0, a.x1, a.y1) < std::tie(b.x0, b.y0, b.x1, b.y1);
    };
    std::sort(drawn.begin(), drawn.end(), order);
    std::sort(obstructions.begin(), obstructions.end(), order);
    EXPECT_EQ(drawn, obstructions);
    EXPECT_EQ(drawn.size(), 6u);

    // diffusions: the nfet band below the middle band, the pfet band above it
    const auto diffusions = on_layer(view, "diff");
    ASSERT_EQ(diffusions.size(), 2u);
    const auto& n = diffusions[0].y0 < diffusions[1].y0 ? diffusions[0] : diffusions[1];
    const auto& p = diffusions[0].y0 < diffusions[1].y0 ? diffusions[1] : diffusions[0];
    EXPECT_EQ(n.y0, 235);
    EXPECT_EQ(n.y1, 1975);
    EXPECT_EQ(p.y0, 2770);
    EXPECT_EQ(p.y1, 5315);

    // one gate of L 3.04 over each diffusion
    for (const auto& diffusion : {n, p}) {
        int gates = 0;
        for (const auto& poly : on_layer(view, "poly"))
            if (overlaps(poly, diffusion) && poly.y0 <= diffusion.y0 && poly.y1 >= diffusion.y1) {
                EXPECT_EQ(poly.width(), 3040);
                ++gates;
            }
        EXPECT_EQ(gates, 1);
    }

    // two gate contacts in the middle band, offset in x
    std::vector<Rect> tabs;
    for (const auto& licon : on_layer(view, "licon"))
        if (licon.y0 > n.y1 && licon.y1 < p.y0)
            tabs.push_back(licon);
    ASSERT_EQ(tabs.size(), 2u);
    EXPECT_NE(tabs[0].x0, tabs[1].x0);
    EXPECT_GE(std::max(tabs[0].x0, tabs[1].x0) - std::min(tabs[0].x1, tabs[1].x1), 210);
}

TEST(Decap, NfetJustPastItsBandIsRefused)
{
    EXPECT_EQ(decap_error(decap(1740, 2545, 3040)), "no error");
    EXPECT_NE(decap_error(decap(1745, 2545, 3040)).find("poly.2"), std::string::npos);
}

TEST(Decap, PfetJustPastItsBandIsRefused)
{
    EXPECT_NE(decap_error(decap(1740, 2550, 3040)).find("poly.2"), std::string::npos);
}

TEST(Decap, GateJustTooLongForTheColumnsIsRefused)
{
    EXPECT_NE(decap_error(decap(1740, 2545, 3050)).find("licon.11"), std::string::npos);
}

TEST(Decap, ShortGateLeavesNoRoomForTheTabs)
{
    EXPECT_NE(decap_error(decap(1740, 2545, 500)).find("past the end of its gate"), std::string::npos);
}

TEST(Decap, WrongSchematicsAreRefused)
{
    auto swapped = decap(1740, 2545, 3040);
    swapped.devices[0].gate = "VGND";
    EXPECT_NE(decap_error(swapped).find("must have gate VPWR"), std::string::npos);

    auto body = decap(1740, 2545, 3040);
    body.devices[1].body = "VPWR";
    EXPECT_NE(decap_error(body).find("body VPB"), std::string::npos);

    auto folded = decap(1740, 2545, 3040);
    folded.devices[0].fingers = 2;
    EXPECT_NE(decap_error(folded).find("one finger"), std::string::npos);

    auto two = decap(1740, 2545, 3040);
    two.devices[1] = two.devices[0];
    EXPECT_NE(decap_error(two).find("one nfet and one pfet"), std::string::npos);

    auto alone = decap(1740, 2545, 3040);
    alone.devices.pop_back();
    EXPECT_NE(decap_error(alone).find("one nfet and one pfet"), std::string::npos);

    auto other = decap(1740, 2545, 3040);
    other.devices[1].model = "nokit_pfet";
    EXPECT_NE(decap_error(other).find("not drawn by cellgen"), std::string::npos);
}

}  // namespace
