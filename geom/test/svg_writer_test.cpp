#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <string>
#include <vector>

#include "case_files.hpp"
#include "ixtrak/geom/error.hpp"
#include "ixtrak/geom/svg_writer.hpp"

namespace ixtrak::geom {
namespace {

using test::case_file;
using test::expect_starts_with;

std::string kit_file()
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (pdk_root == nullptr)
        throw Error("PDK_ROOT is not set; the kit layer file cannot be found");
    return std::string(pdk_root) + "/sky130A/libs.tech/klayout/tech/sky130A.lyp";
}

std::string load_error(const std::string& path)
{
    try {
        LayerStyles::load(path);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

std::string svg_error(const Cell& cell, const LayerStyles& styles)
{
    try {
        svg_text(cell, styles);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

Cell inverter_slice()
{
    Cell cell("slice");
    cell.add("prBoundary.boundary", Rect::make(0, 0, 480, 5550));
    cell.add("diff.drawing", Rect::make(135, 235, 345, 2120));
    cell.add("poly.drawing", Rect::make(165, 150, 315, 5400));
    cell.add("li1.drawing", Polygon::make({{85, 0}, {395, 0}, {395, 900}, {255, 900}, {255, 400}, {85, 400}}));
    cell.add("met1.drawing", Rect::make(0, -240, 480, 240));
    cell.add("met1.label", Label{"VGND", 240, 0});
    cell.add("li1.label", Label{"A&B", 170, 2775});
    return cell;
}

TEST(SvgWriter, KitMet1Style)
{
    const LayerStyles styles = LayerStyles::load(kit_file());

    const LayerStyle& met1 = styles.at("met1.drawing");
    EXPECT_EQ(met1.fill_color, "#0000ff");
    EXPECT_EQ(met1.frame_color, "#0000ff");
    EXPECT_EQ(met1.dither_pattern, "C7");

    // the custom pattern of order 8, "slash" in KLayout
    const std::vector<std::string> slash = {"...*...*...*...*", "..*...*...*...*.", ".*...*...*...*..",
                                            "*...*...*...*..."};
    const auto rows = styles.stipple("met1.drawing");
    ASSERT_EQ(rows.size(), 16u);
    for (std::size_t row = 0; row < rows.size(); ++row)
        EXPECT_EQ(rows[row], slash[row % 4]) << "row " << row;

    EXPECT_EQ(styles.stipple("mcon.drawing"), std::vector<std::string>(16, std::string(16, '*')));
    EXPECT_EQ(styles.stipple("npc.drawing"), std::vector<std::string>(16, std::string(16, '.')));
}

TEST(SvgWriter, KitOrderIsDrawingOrder)
{
    const LayerStyles styles = LayerStyles::load(kit_file());
    const auto& order = styles.order();
    const auto place = [&](const std::string& name) {
        return std::find(order.begin(), order.end(), name) - order.begin();
    };

    for (const char* name : {"diff.drawing", "poly.drawing", "li1.drawing", "met1.drawing"})
        ASSERT_TRUE(styles.contains(name)) << name;
    EXPECT_EQ(order.front(), "prBoundary.boundary");
    EXPECT_LT(place("diff.drawing"), place("poly.drawing"));
    EXPECT_LT(place("poly.drawing"), place("li1.drawing"));
    EXPECT_LT(place("li1.drawing"), place("met1.drawing"));
    EXPECT_FALSE(styles.contains("boundary"));
}

TEST(SvgWriter, RectangleScaledAndFlipped)
{
    const LayerStyles styles = LayerStyles::load(case_file("dither_patterns.lyp"));
    Cell cell("two");
    cell.add("mcon.drawing", Rect::make(0, 0, 480, 5550));
    cell.add("poly.drawing", Rect::make(105, 1235, 375, 1600));

    SvgOptions options;
    options.margin = 0;
    const std::string text = svg_text(cell, styles, options);

    // 100 px per um, top edge at y = 5.55 um
    expect_starts_with(text, "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"48.00\" height=\"555.00\"");
    EXPECT_NE(text.find("<rect x=\"10.50\" y=\"395.00\" width=\"27.00\" height=\"36.50\"/>"), std::string::npos)
        << text;

    options.margin = 5;
    options.pixels_per_um = 250;
    EXPECT_NE(svg_text(cell, styles, options).find("<rect x=\"27.50\" y=\"988.75\" width=\"67.50\" height=\"91.25\"/>"),
              std::string::npos);
}

TEST(SvgWriter, TwoWritesEqual)
{
    const Cell cell = inverter_slice();
    SvgOptions options;
    options.outline_only = {"prBoundary.boundary"};

    const std::string first = svg_text(cell, LayerStyles::load(kit_file()), options);
    const std::string second = svg_text(cell, LayerStyles::load(kit_file()), options);
    EXPECT_EQ(first, second);

    EXPECT_NE(first.find("<g id=\"prBoundary.boundary\" fill=\"none\" stroke=\"#ccccd9\""), std::string::npos);
    EXPECT_NE(first.find("<g id=\"met1.drawing\" fill=\"url(#stipple.met1.drawing)\" stroke=\"#0000ff\""),
              std::string::npos);
    EXPECT_NE(first.find(">A&amp;B</text>"), std::string::npos);
    EXPECT_EQ(first.find("e+"), std::string::npos);
}

TEST(SvgWriter, LabelOverAnEarlierLabelMovesALineOutwards)
{
    const LayerStyles styles = LayerStyles::load(kit_file());
    Cell cell("rails");
    cell.add("met1.drawing", Rect::make(0, 0, 480, 5550));
    cell.add("li1.label", Label{"VPB", 240, 5000});
    cell.add("met1.label", Label{"VPWR", 240, 5000});
    cell.add("li1.label", Label{"VNB", 240, 500});
    cell.add("met1.label", Label{"VGND", 240, 520});
    cell.add("met1.label", Label{"Y", 240, 2775});

    // 14 px text with a 3 px halo takes 20 px lines, the baseline 4.90 px below the point;
    // VGND starts 2 px from VNB, so one line down still covers it
    const std::string text = svg_text(cell, styles);
    EXPECT_NE(text.find("<text x=\"49.00\" y=\"84.90\">VPB</text>"), std::string::npos) << text;
    EXPECT_NE(text.find("<text x=\"49.00\" y=\"64.90\">VPWR</text>"), std::string::npos);
    EXPECT_NE(text.find("<text x=\"49.00\" y=\"534.90\">VNB</text>"), std::string::npos);
    EXPECT_NE(text.find("<text x=\"49.00\" y=\"572.90\">VGND</text>"), std::string::npos);
    EXPECT_NE(text.find("<text x=\"49.00\" y=\"307.40\">Y</text>"), std::string::npos);
}

TEST(SvgWriter, UnknownLayerFails)
{
    const LayerStyles styles = LayerStyles::load(case_file("dither_patterns.lyp"));
    Cell cell("stray");
    cell.add("poly.drawing", Rect::make(0, 0, 150, 500));
    cell.add("tap.drawing", Rect::make(0, 0, 500, 500));

    const std::string message = svg_error(cell, styles);
    EXPECT_NE(message.find("layer 'tap.drawing' is not in"), std::string::npos) << message;
}

TEST(SvgWriter, BuiltInPatternPastI1Fails)
{
    const LayerStyles styles = LayerStyles::load(case_file("dither_patterns.lyp"));
    EXPECT_EQ(styles.stipple("mcon.drawing"), std::vector<std::string>{"*"});
    EXPECT_EQ(styles.stipple("li1.drawing"), std::vector<std::string>{"."});

    Cell known("known");
    known.add("mcon.drawing", Rect::make(0, 0, 170, 170));
    known.add("li1.drawing", Rect::make(0, 0, 170, 170));
    const std::string text = svg_text(known, styles);
    EXPECT_NE(text.find("<g id=\"mcon.drawing\" fill=\"#ccccd9\""), std::string::npos);
    EXPECT_NE(text.find("<g id=\"li1.drawing\" fill=\"none\""), std::string::npos);

    Cell unknown("unknown");
    unknown.add("met1.drawing", Rect::make(0, 0, 170, 170));
    const std::string message = svg_error(unknown, styles);
    EXPECT_NE(message.find("layer 'met1.drawing'"), std::string::npos) << message;
    EXPECT_NE(message.find("I2"), std::string::npos) << message;

    // outline-only layers need no fill
    SvgOptions options;
    options.outline_only = {"met1.drawing"};
    EXPECT_NO_THROW(svg_text(unknown, styles, options));
}

TEST(SvgWriter, CustomPatternPastLastOrderFails)
{
    // the file's custom-line-style of order 2 is no dither pattern
    const LayerStyles styles = LayerStyles::load(case_file("dither_patterns.lyp"));
    EXPECT_EQ(styles.stipple("poly.drawing"), (std::vector<std::string>{"*...", "..*."}));

    Cell cell("diffusion");
    cell.add("diff.drawing", Rect::make(0, 0, 500, 500));
    const std::string message = svg_error(cell, styles);
    EXPECT_NE(message.find("layer 'diff.drawing' has dither pattern C1"), std::string::npos) << message;
}

TEST(SvgWriter, StippleRowPast32BitsFailsAtItsLine)
{
    const std::string path = case_file("wide_stipple.lyp");
    expect_starts_with(load_error(path), path + ":18: ");
}

TEST(SvgWriter, MissingFileFails)
{
    const std::string path = case_file("no_such_file.lyp");
    expect_starts_with(load_error(path), path + ": cannot open");
}

}  // namespace
}  // namespace ixtrak::geom
