#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "ixtrak/cellgen/cdl.hpp"
#include "ixtrak/cellgen/checks.hpp"
#include "ixtrak/cellgen/layout.hpp"
#include "ixtrak/cellgen/table.hpp"
#include "ixtrak/geom/error.hpp"
#include "ixtrak/geom/layer_map.hpp"
#include "kit_library.hpp"

namespace {

using namespace ixtrak::cellgen;
using ixtrak::geom::Error;
using ixtrak::geom::Rect;

using namespace ixtrak::cellgen::testing;

TEST(Layout, EveryCellKeepsTheTemplate)
{
    const auto table = read_table(table_path);
    for (const auto& entry : table.cells) {
        const auto view = draw(table, entry.name);
        const auto problems = pin_problems(table, kit_rules(), view);
        EXPECT_TRUE(problems.empty()) << entry.name << ": " << problems.front();
        EXPECT_TRUE(implant_problems(table, kit_rules(), view).empty()) << entry.name;
    }
}

TEST(Layout, InverterPinsAndSize)
{
    const auto table = read_table(table_path);
    auto view = draw(table, "ixtrak_15t__inv_4");
    EXPECT_EQ(view.width, 1440);
    const auto& input = pin_named(view, "A").rects.at(0);
    EXPECT_EQ(input.x0, 155);
    EXPECT_EQ(input.y0, 1950);
    EXPECT_EQ(input.y1, 2860);
    EXPECT_EQ(view.pins.front().name, "A");
    EXPECT_EQ(view.pins.back().name, "Y");
}

TEST(PinCheck, JustOffTheVerticalTrack)
{
    const auto table = read_table(table_path);
    auto view = draw(table, "ixtrak_15t__inv_4");
    auto& rect = pin_named(view, "A").rects.at(0);
    rect = Rect::make(rect.x0 + 5, rect.y0, rect.x1 + 5, rect.y1);
    EXPECT_EQ(pin_problems(table, kit_rules(), view).size(), 1u);
}

TEST(PinCheck, JustOffTheHorizontalTrack)
{
    const auto table = read_table(table_path);
    auto view = draw(table, "ixtrak_15t__inv_4");
    auto& rect = pin_named(view, "Y").rects.at(0);
    rect = Rect::make(rect.x0, rect.y0 - 5, rect.x1, rect.y1 - 5);
    EXPECT_EQ(pin_problems(table, kit_rules(), view).size(), 1u);
}

TEST(PinCheck, EvenTrackCountAndShortInput)
{
    const auto table = read_table(table_path);
    auto view = draw(table, "ixtrak_15t__inv_4");
    auto& output = pin_named(view, "Y").rects.at(0);
    output = Rect::make(output.x0, output.y0, output.x1, output.y1 - 370);
    ASSERT_EQ(pin_problems(table, kit_rules(), view).size(), 1u);
    EXPECT_NE(pin_problems(table, kit_rules(), view).front().find("even"), std::string::npos);

    output = Rect::make(output.x0, output.y0, output.x1, output.y1 + 370);
    auto& input = pin_named(view, "A").rects.at(0);
    input = Rect::make(input.x0, input.y0, input.x1, input.y0 + 170);
    ASSERT_EQ(pin_problems(table, kit_rules(), view).size(), 1u);
    EXPECT_NE(pin_problems(table, kit_rules(), view).front().find("fewer than three"), std::string::npos);
}

TEST(PinCheck, HalfPitchInY)
{
    const auto table = read_table(table_path);
    auto view = draw(table, "ixtrak_15t__inv_4");
    auto& input = pin_named(view, "A").rects.at(0);
    input = Rect::make(input.x0, input.y0 + 185, input.x1, input.y1 + 185);
    EXPECT_EQ(pin_problems(table, kit_rules(), view).size(), 1u);
}

TEST(ImplantCheck, PolyContactJustInsideAndOutsideTheSpacing)
{
    const auto table = read_table(table_path);
    auto view = draw(table, "ixtrak_15t__inv_4");
    const auto& psdm = table.layer("psdm");
    const Coord contact_top = table.shape.poly_contact_bottom + kit_rules().at("licon.1");

    ixtrak::geom::Cell near(view.layout.name());
    for (const auto& layer : view.layout.layers())
        for (const auto& rect : view.layout.rects(layer))
            near.add(layer, layer == psdm && rect.y0 == table.shape.well_edge
                                ? Rect::make(rect.x0, contact_top + 105, rect.x1, rect.y1)
                                : rect);
    view.layout = near;
    EXPECT_FALSE(implant_problems(table, kit_rules(), view).empty());

    ixtrak::geom::Cell far(view.layout.name());
    for (const auto& layer : view.layout.layers())
        for (const auto& rect : view.layout.rects(layer))
            far.add(layer, layer == psdm && rect.y0 == contact_top + 105
                               ? Rect::make(rect.x0, contact_top + 110, rect.x1, rect.y1)
                               : rect);
    view.layout = far;
    EXPECT_TRUE(implant_problems(table, kit_rules(), view).empty());
}

TEST(ImplantCheck, MissingPsdmFails)
{
    const auto table = read_table(table_path);
    auto view = draw(table, "ixtrak_15t__inv_4");
    ixtrak::geom::Cell stripped(view.layout.name());
    for (const auto& layer : view.layout.layers())
        if (layer != table.layer("psdm"))
            for (const auto& rect : view.layout.rects(layer))
                stripped.add(layer, rect);
    view.layout = stripped;
    EXPECT_EQ(implant_problems(table, kit_rules(), view).size(), 1u);
}

TEST(PinCheck, PinWithoutRectangleFails)
{
    const auto table = read_table(table_path);
    auto view = draw(table, "ixtrak_15t__inv_4");
    pin_named(view, "Y").rects.clear();
    EXPECT_EQ(pin_problems(table, kit_rules(), view).size(), 1u);
}

TEST(Table, GarbledLineNamesTheLine)
{
    const auto folder = std::filesystem::temp_directory_path() / "ixtrak_table_garbled";
    std::filesystem::create_directories(folder);
    const auto path = (folder / "garbled.toml").string();
    std::ofstream(path) << "[library]\nname = \"x\"\nsite = = 3\n";
    try {
        read_table(path);
        FAIL() << "garbled table accepted";
    } catch (const Error& error) {
        const std::string message = error.what();
        EXPECT_EQ(message.rfind(path + ":3: ", 0), 0u) << message;
    }
    std::filesystem::remove_all(folder);
}

TEST(Table, UnknownLayerNamesTheTableLine)
{
    std::ifstream in(table_path);
    std::stringstream text;
    text << in.rdbuf();
    std::string body = text.str();
    const std::string from = "met1_label = \"met1.label\"";
    const auto at = body.find(from);
    ASSERT_NE(at, std::string::npos);
    const auto line = std::count(body.begin(), body.begin() + static_cast<long>(at), '\n') + 1;
    body.replace(at, from.size(), "met1_label = \"met9.label\"");

    const auto folder = std::filesystem::temp_directory_path() / "ixtrak_table_test";
    std::filesystem::create_directories(folder);
    const auto path = (folder / "bad_layer.toml").string();
    std::ofstream(path) << body;

    const auto table = read_table(path);
    const auto map = ixtrak::geom::LayerMap::load(table.layer_properties);
    try {
        check_layers(table, map);
        FAIL() << "unknown layer accepted";
    } catch (const Error& error) {
        const std::string message = error.what();
        EXPECT_EQ(message.rfind(path + ":" + std::to_string(line) + ": layer 'met9.label'", 0), 0u) << message;
    }
    std::filesystem::remove_all(folder);
}

std::string table_error(const std::string& from, const std::string& to)
{
    return edited_table_error(from, to, [](const std::string& path) { load_rules(read_table(path)); });
}

TEST(Table, GarbledRuleSourceFails)
{
    const std::string poly7 = R"("poly.7" = "magic_tech")";
    EXPECT_NE(table_error(poly7, R"("poly.7" = 250)").find("rules.poly.7"), std::string::npos);
    EXPECT_NE(table_error(poly7, R"("poly.7" = { file = "magic_tech", value = "250" })").find("unknown key value"),
              std::string::npos);
    EXPECT_NE(table_error(poly7, R"("poly.7" = { name = "poly.7" })").find("names no kit file"), std::string::npos);
    EXPECT_NE(table_error(poly7, R"("poly.7" = "nokit_tech")").find("nokit_tech"), std::string::npos);
}

TEST(Table, RuleAbsentFromTheKitFileFails)
{
    const std::string alias = R"("m1.4" = { file = "magic_tech", name = "met1.4" })";
    EXPECT_NE(table_error(alias, R"("m1.4" = "magic_tech")").find("m1.4"), std::string::npos);
    EXPECT_NE(table_error(alias, R"("m1.4" = "klayout_drc")").find("no value"), std::string::npos);
}

TEST(Fill, WidthInSites)
{
    const auto table = read_table(table_path);
    for (const auto& [name, sites] : std::vector<std::pair<std::string, int>>{
             {"ixtrak_15t__fill_1", 1}, {"ixtrak_15t__fill_2", 2}, {"ixtrak_15t__fill_4", 4}, {"ixtrak_15t__fill_8", 8}}) {
        const auto view = draw(table, name);
        EXPECT_EQ(view.width, sites * 480) << name;
        EXPECT_EQ(view.lef_class, "CORE SPACER");
    }
}

TEST(Table, FillSitesAreChecked)
{
    const std::string fill = "kit = \"sky130_fd_sc_hd__fill_2\"\nsites = 2";
    EXPECT_EQ(table_error(fill, "kit = \"sky130_fd_sc_hd__fill_2\"\nsites = 1"), "no error");
    EXPECT_NE(table_error(fill, "kit = \"sky130_fd_sc_hd__fill_2\"\nsites = 0").find("at least 1"),
              std::string::npos);
    EXPECT_NE(table_error(fill, "kit = \"sky130_fd_sc_hd__fill_2\"\nsites = \"two\"").find("whole number"),
              std::string::npos);
    EXPECT_NE(table_error(fill, "kit = \"sky130_fd_sc_hd__fill_2\"").find("fill cell ixtrak_15t__fill_2 needs sites"),
              std::string::npos);
    EXPECT_NE(table_error("kit = \"sky130_fd_sc_hd__inv_4\"", "kit = \"sky130_fd_sc_hd__inv_4\"\nsites = 3")
                  .find("only a fill or decap cell"),
              std::string::npos);
}

TEST(Table, MissingKeyFails)
{
    const auto folder = std::filesystem::temp_directory_path() / "ixtrak_table_missing";
    std::filesystem::create_directories(folder);
    const auto path = (folder / "short.toml").string();
    std::ofstream(path) << "[library]\nname = \"x\"\n";
    EXPECT_THROW(read_table(path), Error);
    std::filesystem::remove_all(folder);
}

}  // namespace
