#include <gtest/gtest.h>

#include <algorithm>
#include <string>
#include <tuple>
#include <vector>

#include "ixtrak/cellgen/checks.hpp"
#include "ixtrak/cellgen/layout.hpp"
#include "ixtrak/cellgen/table.hpp"
#include "ixtrak/cellgen/views.hpp"
#include "ixtrak/geom/error.hpp"
#include "kit_library.hpp"

namespace {

using namespace ixtrak::cellgen;
using ixtrak::geom::Error;
using ixtrak::geom::Rect;

using namespace ixtrak::cellgen::testing;

const std::string name = "ixtrak_15t__inv_32";
constexpr Coord middle = 5550;
constexpr Coord height = 11100;

std::vector<Rect> sorted(std::vector<Rect> rects)
{
    std::sort(rects.begin(), rects.end(), [](const Rect& a, const Rect& b) {
        return std::tie(a.y0, a.x0, a.y1, a.x1) < std::tie(b.y0, b.x0, b.y1, b.x1);
    });
    return rects;
}

Rect mirrored(const Rect& rect)
{
    return Rect::make(rect.x0, 2 * middle - rect.y1, rect.x1, 2 * middle - rect.y0);
}

int track_of(Coord y)
{
    const auto& t = kit_table().shape;
    return static_cast<int>((y - t.track_offset) / t.track_pitch);
}

std::string table_error(const std::string& from, const std::string& to)
{
    return edited_table_error(from, to, [](const std::string& path) { read_table(path); });
}

TEST(DoubleHeight, SiteSizeAndRails)
{
    const auto view = draw(kit_table(), name);
    EXPECT_EQ(view.width, 9 * 480);
    EXPECT_EQ(view.rows, 2);
    EXPECT_EQ(view.site, "ixtrak_15t_double");

    // ground on both outer rails, power in the middle
    const auto rails = sorted(on_layer(view, "met1"));
    ASSERT_EQ(rails.size(), 3u);
    EXPECT_EQ(rails[0], Rect::make(0, -370, 4320, 370));
    EXPECT_EQ(rails[1], Rect::make(0, 5180, 4320, 5920));
    EXPECT_EQ(rails[2], Rect::make(0, 10730, 4320, 11470));
    auto copy = view;
    EXPECT_EQ(sorted(pin_named(copy, "VGND").rects), (std::vector<Rect>{rails[0], rails[2]}));
    EXPECT_EQ(pin_named(copy, "VPWR").rects, std::vector<Rect>{rails[1]});
}

TEST(DoubleHeight, WellAndImplantsMirrorAboutTheMiddle)
{
    const auto view = draw(kit_table(), name);
    EXPECT_EQ(on_layer(view, "nwell"), std::vector<Rect>{Rect::make(-190, 2590, 4510, 8510)});
    EXPECT_EQ(on_layer(view, "psdm"), std::vector<Rect>{Rect::make(0, 2590, 4320, 8510)});
    const auto nsdm = sorted(on_layer(view, "nsdm"));
    ASSERT_EQ(nsdm.size(), 2u);
    EXPECT_EQ(nsdm[1], mirrored(nsdm[0]));
    EXPECT_EQ(nsdm[0].y1, 2590);

    // every device shape of the upper row is the mirror of one of the lower row
    for (const char* role : {"diff", "licon", "li", "mcon", "npc"}) {
        const auto shapes = sorted(on_layer(view, role));
        std::vector<Rect> flipped;
        for (const Rect& rect : shapes)
            flipped.push_back(mirrored(rect));
        EXPECT_EQ(sorted(flipped), shapes) << role;
    }
}

TEST(DoubleHeight, PolyColumnsRunThroughBothRows)
{
    const auto view = draw(kit_table(), name);
    const auto polys = on_layer(view, "poly");

    // each gate that starts 0.105 above the bottom edge is covered without a gap to 0.105 below the top
    int columns = 0;
    for (const Rect& gate : polys) {
        if (gate.y0 != 105)
            continue;
        ++columns;
        Coord reached = gate.y1;
        for (bool grew = true; grew;) {
            grew = false;
            for (const Rect& poly : polys)
                if (poly.x0 <= gate.x0 && gate.x1 <= poly.x1 && poly.y0 <= reached && poly.y1 > reached) {
                    reached = poly.y1;
                    grew = true;
                }
        }
        EXPECT_EQ(reached, height - 105) << "gate at x = " << gate.x0;
    }
    EXPECT_EQ(columns, 8);
    for (const Rect& poly : polys)
        EXPECT_LE(poly.y1, height - 105);
}

TEST(DoubleHeight, PinsOnMirroredTracksInBothRows)
{
    auto view = draw(kit_table(), name);
    EXPECT_TRUE(pin_problems(kit_table(), kit_rules(), view).empty());
    EXPECT_TRUE(extension_problems(kit_rules(), view).empty());
    const auto input = sorted(pin_named(view, "A").rects);
    ASSERT_EQ(input.size(), 2u);
    EXPECT_EQ(track_of(input[0].y0 + 85), 5);
    EXPECT_EQ(track_of(input[0].y1 - 85), 7);
    EXPECT_EQ(track_of(input[1].y0 + 85), 29 - 7);
    EXPECT_EQ(track_of(input[1].y1 - 85), 29 - 5);

    // the output's strips lie in pairs mirrored about the middle, and each drain column goes on
    // under the middle rail
    const auto& output = pin_named(view, "Y");
    std::vector<Rect> flipped;
    for (const Rect& rect : output.rects)
        flipped.push_back(mirrored(rect));
    EXPECT_EQ(sorted(flipped), sorted(output.rects));
    int through = 0;
    for (const Rect& rect : output.extensions)
        through += rect.y0 < middle && rect.y1 > middle;
    EXPECT_EQ(through, 4);
    for (const Rect& rect : output.rects)
        EXPECT_TRUE(rect.y1 < middle - 370 || rect.y0 > middle + 370);
}

TEST(DoubleHeight, MiddleRailContactsOnlyTheSources)
{
    const auto view = draw(kit_table(), name);
    const auto& t = kit_table().shape;
    int contacts = 0;
    for (const Rect& mcon : on_layer(view, "mcon")) {
        if (mcon.y1 < middle - 370 || mcon.y0 > middle + 370)
            continue;
        ++contacts;
        const Coord x = (mcon.x0 + mcon.x1) / 2;
        const int column = static_cast<int>((x - t.column_offset + t.site_width / 2) / t.site_width);
        EXPECT_EQ(column % 2, 0) << "mcon at x = " << x;
    }
    EXPECT_EQ(contacts, 2 * 5);
}

TEST(DoubleHeight, AntennaAreasAreTwiceTheInv16s)
{
    auto view = draw(kit_table(), name);
    auto single = draw(kit_table(), "ixtrak_15t__inv_16");
    EXPECT_EQ(pin_named(view, "A").gate_area, 2 * pin_named(single, "A").gate_area);
    EXPECT_EQ(pin_named(view, "Y").diff_area, 2 * pin_named(single, "Y").diff_area);
}

TEST(DoubleHeight, LefNamesTheDoubleSite)
{
    const auto view = draw(kit_table(), name);
    const auto lef = cell_lef(kit_table(), read_cdl(kit_table().schematic_path(name)), view);
    EXPECT_NE(lef.find("SIZE 4.32 BY 11.1 ;"), std::string::npos);
    EXPECT_NE(lef.find("SITE ixtrak_15t_double ;"), std::string::npos);
    const auto sites = site_lef(kit_table());
    EXPECT_NE(sites.find("SITE ixtrak_15t\n"), std::string::npos);
    EXPECT_NE(sites.find("SITE ixtrak_15t_double\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE 0.48 BY 11.1 ;"),
              std::string::npos);
}

TEST(DoubleHeight, DevicesThatDoNotSplitInTwoAreRefused)
{
    auto schematic = read_cdl(kit_table().schematic_path(name));
    schematic.devices[0].fingers = 15;
    try {
        draw_cell(kit_table(), kit_rules(), schematic, "logic", 2);
        FAIL() << "an odd finger count was drawn";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("nf must be even"), std::string::npos) << error.what();
    }
    schematic = read_cdl(kit_table().schematic_path(name));
    schematic.devices[1].width = 32005;
    EXPECT_THROW(draw_cell(kit_table(), kit_rules(), schematic, "logic", 2), Error);
}

TEST(DoubleHeight, TableRowsAreChecked)
{
    const std::string rows = "rows = 2";
    EXPECT_EQ(table_error(rows, "rows = 1"), "no error");
    EXPECT_NE(table_error(rows, "rows = 3").find("rows must be 1 or 2"), std::string::npos);
    EXPECT_NE(table_error(rows, "rows = \"two\"").find("rows must be 1 or 2"), std::string::npos);
    EXPECT_NE(table_error("sites = 8\n\n[[cell]]\nname = \"ixtrak_15t__tap_1\"", "sites = 8\nrows = 2\n\n[[cell]]\nname = \"ixtrak_15t__tap_1\"")
                  .find("only a logic cell spans two rows"),
              std::string::npos);
    EXPECT_NE(table_error("double_site = \"ixtrak_15t_double\"", "").find("names no double_site"), std::string::npos);
}

}  // namespace
