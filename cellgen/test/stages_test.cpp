#include <gtest/gtest.h>

#include <algorithm>
#include <string>
#include <vector>

#include "ixtrak/cellgen/cdl.hpp"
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

const Table& table()
{
    return kit_table();
}

CellView draw(const std::string& name)
{
    return ixtrak::cellgen::testing::draw(table(), name);
}

// an inverting stage on gate IN driving OUT, widths in nm
std::vector<Device> stage(const std::string& in, const std::string& out, Coord nwidth, Coord pwidth, int fingers)
{
    return {{"MN" + out, out, in, "VGND", "VNB", nfet, nwidth, 150, fingers, 1},
            {"MP" + out, out, in, "VPWR", "VPB", pfet, pwidth, 150, fingers, 2}};
}

Subckt cell(const std::vector<std::vector<Device>>& stages, std::vector<std::string> ports = {"A", "VGND", "VNB",
                                                                                                "VPB", "VPWR", "X"})
{
    Subckt subckt{"test.cdl", 1, "test_cell", std::move(ports), {}};
    for (const auto& devices : stages)
        subckt.devices.insert(subckt.devices.end(), devices.begin(), devices.end());
    return subckt;
}

std::string logic_error(const Subckt& schematic, const std::string& kind = "logic", const Table& with = table())
{
    try {
        draw_cell(with, kit_rules(), schematic, kind, 1);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

bool holds(const std::vector<Rect>& rects, const Rect& rect)
{
    return std::find(rects.begin(), rects.end(), rect) != rects.end();
}

TEST(Stages, BufferColumnsAndOutputPin)
{
    auto view = draw("ixtrak_15t__buf_8");
    EXPECT_EQ(view.width, 7 * 480);
    ASSERT_EQ(view.logic.size(), 1u);
    EXPECT_EQ(view.logic[0].expression, "A");

    // the last drain column runs the full height; the other drain reaches both buses
    const auto& output = pin_named(view, "X").rects;
    ASSERT_EQ(output.size(), 5u);
    EXPECT_EQ(output[0], Rect::make(2555, 470, 2725, 5080));
    EXPECT_TRUE(holds(output, Rect::make(1595, 470, 1765, 2120)));
    EXPECT_TRUE(holds(output, Rect::make(1595, 2690, 1765, 5080)));
    EXPECT_TRUE(holds(output, Rect::make(1595, 1950, 2725, 2120)));
    EXPECT_TRUE(holds(output, Rect::make(1595, 2690, 2725, 2860)));

    // the link from the first stage's drain to the last gate contact before the strap
    EXPECT_TRUE(holds(view.li_obstructions, Rect::make(635, 2310, 2325, 2480)));
    EXPECT_TRUE(pin_problems(table(), kit_rules(), view).empty());
}

TEST(Stages, AntennaAreasByHand)
{
    // gate: (1.95 + 3.0) x 0.15; drain: two columns of 0.33 between gates, 1.3 of nfet and 2.0 of pfet
    auto view = draw("ixtrak_15t__buf_8");
    EXPECT_EQ(pin_named(view, "A").gate_area, 742500);
    EXPECT_EQ(pin_named(view, "X").diff_area, 2178000);
    const auto schematic = read_cdl(table().schematic_path("ixtrak_15t__buf_8"));
    const auto lef = cell_lef(table(), schematic, view);
    EXPECT_NE(lef.find("ANTENNAGATEAREA 0.7425 ;"), std::string::npos);
    EXPECT_NE(lef.find("ANTENNADIFFAREA 2.178 ;"), std::string::npos);

    // tie_1: each output drives the other device's 0.55 x 0.15 gate, and its drain runs
    // 0.29 from the gate to the diffusion's inner end
    auto tie = draw("ixtrak_15t__tie_1");
    EXPECT_EQ(pin_named(tie, "HI").gate_area, 82500);
    EXPECT_EQ(pin_named(tie, "LO").diff_area, 290 * 550);
    EXPECT_EQ(pin_named(tie, "HI").diff_area, 290 * 550);
}

TEST(Stages, ClockBufferWidth)
{
    auto view = draw("ixtrak_15t__clkbuf_16");
    EXPECT_EQ(view.width, 11 * 480);
    EXPECT_EQ(pin_named(view, "X").rects.size(), 2u + 3u * 2u + 1u);
}

// diffusion rectangles that reach into column x, left to right
std::vector<Rect> diffusions_at(const CellView& view, Coord x, bool n)
{
    std::vector<Rect> found;
    for (const Rect& rect : view.layout.rects(table().layer("diff")))
        if (rect.x0 <= x && rect.x1 >= x && (rect.y0 < 2590) == n)
            found.push_back(rect);
    std::sort(found.begin(), found.end(), [](const Rect& a, const Rect& b) { return a.x0 < b.x0; });
    return found;
}

std::vector<Rect> contacts_at(const CellView& view, Coord x)
{
    std::vector<Rect> found;
    for (const Rect& licon : view.layout.rects(table().layer("licon")))
        if (licon.x0 + licon.x1 == 2 * x && licon.y0 != 2310)
            found.push_back(licon);
    return found;
}

TEST(SharedColumn, WiderStageAfter)
{
    // buf_8: the output stage's 1.3 nfet and 2.0 pfet fingers share column 2 (x = 1.2) with the
    // first stage's 0.975 and 1.5; each wider diffusion steps 0.25 before its first gate
    // (x = 1.365) and so 0.08 after the first stage's last gate (x = 1.035)
    auto view = draw("ixtrak_15t__buf_8");
    for (const bool n : {true, false}) {
        SCOPED_TRACE(n ? "nfet" : "pfet");
        const auto diffusions = diffusions_at(view, 1200, n);
        ASSERT_EQ(diffusions.size(), 2u);
        EXPECT_EQ(diffusions[0].x1, 1325);
        EXPECT_EQ(diffusions[1].x0, 1115);
        EXPECT_EQ(diffusions[0].height(), n ? 975 : 1500);
        EXPECT_EQ(diffusions[1].height(), n ? 1300 : 2000);
    }

    // contacts drawn once, each within the narrower diffusion by licon.5c
    const auto contacts = contacts_at(view, 1200);
    ASSERT_FALSE(contacts.empty());
    for (const Rect& licon : contacts)
        EXPECT_TRUE(licon.y1 <= 235 + 975 - 60 || licon.y0 >= 5315 - 1500 + 60) << licon.y0;
    for (std::size_t i = 0; i < contacts.size(); ++i)
        for (std::size_t j = i + 1; j < contacts.size(); ++j)
            EXPECT_NE(contacts[i], contacts[j]);
}

TEST(SharedColumn, WiderStageBefore)
{
    // first stage 1.8 and 2.5 fingers, output stage 1.0 and 1.3: the steps lie after x = 1.2
    const auto view = draw_cell(table(), kit_rules(),
                                cell({stage("A", "N1", 3600, 5000, 2), stage("N1", "X", 4000, 5200, 4)}), "logic", 1);
    EXPECT_EQ(view.width, 7 * 480);
    for (const bool n : {true, false}) {
        SCOPED_TRACE(n ? "nfet" : "pfet");
        const auto diffusions = diffusions_at(view, 1200, n);
        ASSERT_EQ(diffusions.size(), 2u);
        EXPECT_EQ(diffusions[0].x1, 1285);
        EXPECT_EQ(diffusions[1].x0, 1075);
        EXPECT_GT(diffusions[0].height(), diffusions[1].height());
    }
    for (const Rect& licon : contacts_at(view, 1200))
        EXPECT_TRUE(licon.y1 <= 235 + 1000 - 60 || licon.y0 >= 5315 - 1300 + 60) << licon.y0;
    EXPECT_TRUE(pin_problems(table(), kit_rules(), view).empty());
}

TEST(SharedColumn, EqualWidthsMergeIntoOneRectangle)
{
    // clkbuf_16's stages both have 0.72 nfet and 2.0 pfet fingers
    auto view = draw("ixtrak_15t__clkbuf_16");
    for (const bool n : {true, false}) {
        const auto diffusions = diffusions_at(view, 1200, n);
        ASSERT_EQ(diffusions.size(), 2u);
        EXPECT_EQ(diffusions[0].x1, 1325);
        EXPECT_EQ(diffusions[1].x0, 1075);
        EXPECT_EQ(diffusions[0].y0, diffusions[1].y0);
        EXPECT_EQ(diffusions[0].y1, diffusions[1].y1);
    }

    // the shared column has no gate contact; the output stage's contacts start two columns on
    std::vector<Coord> gate_contacts;
    for (const Rect& licon : view.layout.rects(table().layer("licon")))
        if (licon.y0 == 2310)
            gate_contacts.push_back((licon.x0 + licon.x1) / 2);
    std::sort(gate_contacts.begin(), gate_contacts.end());
    EXPECT_EQ(gate_contacts, (std::vector<Coord>{240, 2160, 3120, 4080}));
}

TEST(SharedColumn, StepTooNearTheNarrowerPolyIsRefused)
{
    // at L = 0.16 a step 0.25 before the wider gate lies 0.07 from the narrower poly
    Table longer = table();
    longer.shape.gate_length = 160;
    auto unequal = cell({stage("A", "N1", 1950, 3000, 2), stage("N1", "X", 5200, 8000, 4)});
    for (auto& device : unequal.devices)
        device.length = 160;
    const auto refused = logic_error(unequal, "logic", longer);
    EXPECT_NE(refused.find("lies 0.07 from the narrower stage's poly, below 0.075 (poly.4)"), std::string::npos)
        << refused;

    // with equal widths there is no step to refuse
    auto equal = cell({stage("A", "N1", 2600, 4000, 2), stage("N1", "X", 5200, 8000, 4)});
    for (auto& device : equal.devices)
        device.length = 160;
    EXPECT_EQ(logic_error(equal, "logic", longer), "no error");
}

TEST(SharedColumn, TwoFingerLaterStageKeepsItsColumn)
{
    // buf_4 and a chain of two-finger stages take a column between stages; a four-finger
    // stage after them shares
    EXPECT_EQ(draw("ixtrak_15t__buf_4").width, 6 * 480);
    const auto chain = draw_cell(
        table(), kit_rules(),
        cell({stage("A", "N1", 1200, 1500, 2), stage("N1", "N2", 1200, 1500, 2), stage("N2", "X", 5200, 8000, 4)}),
        "logic", 1);
    EXPECT_EQ(chain.width, (3 + 3 + 4) * 480);
    EXPECT_TRUE(diffusions_at(chain, 240 + 3 * 480, true).size() == 1u);
    EXPECT_TRUE(diffusions_at(chain, 240 + 2 * 480, true).size() == 1u);
    EXPECT_TRUE(diffusions_at(chain, 240 + 5 * 480, true).size() == 2u);
}

TEST(Stages, InverterChainAlternatesSense)
{
    const auto one = draw_cell(table(), kit_rules(), cell({stage("A", "X", 1200, 1500, 2)}), "logic", 1);
    EXPECT_EQ(one.logic[0].expression, "~A");
    const auto three = draw_cell(
        table(), kit_rules(),
        cell({stage("N1", "N2", 1200, 1500, 2), stage("A", "N1", 1200, 1500, 2), stage("N2", "X", 1200, 1500, 2)}),
        "logic", 1);
    EXPECT_EQ(three.logic[0].expression, "~A");
    EXPECT_EQ(three.width, 9 * 480);
}

TEST(Stages, FingerCountAtTheBandLimits)
{
    // a p finger holds at most 2.545 and an n finger 1.885
    EXPECT_EQ(logic_error(cell({stage("A", "X", 1200, 5090, 2)})), "no error");
    EXPECT_NE(logic_error(cell({stage("A", "X", 1200, 5100, 2)})).find("folds to 4 fingers"), std::string::npos);
    EXPECT_EQ(logic_error(cell({stage("A", "X", 3770, 4000, 2)})), "no error");
    EXPECT_NE(logic_error(cell({stage("A", "X", 3780, 4000, 2)})).find("folds to 4 fingers"), std::string::npos);
    EXPECT_NE(logic_error(cell({stage("A", "X", 1200, 1500, 1)})).find("nf=1"), std::string::npos);
}

TEST(Stages, WideInputStagesAreContactedAlongTheBand)
{
    for (const auto& [name, fingers] : std::vector<std::pair<std::string, int>>{
             {"ixtrak_15t__inv_8", 4}, {"ixtrak_15t__clkinv_8", 6}, {"ixtrak_15t__inv_16", 8}}) {
        SCOPED_TRACE(name);
        auto view = draw(name);
        EXPECT_EQ(view.width, (fingers + 1) * 480);

        // the pin in column 0 on tracks 5 to 7, and li1 along the gate contacts to the last
        // source column before the strap
        const auto& input = pin_named(view, "A");
        ASSERT_EQ(input.rects.size(), 1u);
        EXPECT_EQ(input.rects[0], Rect::make(155, 1950, 325, 2860));
        ASSERT_EQ(input.extensions.size(), 1u);
        EXPECT_EQ(input.extensions[0], Rect::make(155, 2310, 240 + (fingers - 2) * 480 + 165, 2480));

        std::vector<Coord> contacts;
        for (const Rect& licon : view.layout.rects(table().layer("licon")))
            if (licon.y0 == 2310)
                contacts.push_back((licon.x0 + licon.x1) / 2);
        std::sort(contacts.begin(), contacts.end());
        std::vector<Coord> columns;
        for (int j = 0; j < fingers - 1; j += 2)
            columns.push_back(240 + j * 480);
        EXPECT_EQ(contacts, columns);

        EXPECT_TRUE(pin_problems(table(), kit_rules(), view).empty());
        EXPECT_TRUE(extension_problems(kit_rules(), view).empty());
    }
}

TEST(Stages, GateContactReachAtTheTableLimit)
{
    // inv_16's last finger lies 0.56 of poly from the contact two columns before it
    Table narrow = table();
    narrow.shape.gate_contact_reach = 560;
    const auto schematic = read_cdl(table().schematic_path("ixtrak_15t__inv_16"));
    EXPECT_EQ(logic_error(schematic, "logic", narrow), "no error");
    narrow.shape.gate_contact_reach = 555;
    const auto refused = logic_error(schematic, "logic", narrow);
    EXPECT_NE(refused.find("finger 7 lies 0.56 of poly from a gate contact, past 0.555"), std::string::npos)
        << refused;
}

TEST(Stages, BusesWidenToTheSourceLi1)
{
    // buf_8: source contacts of 1.3 fingers up to 1.31, li1 to 1.39, bus from 1.56; pfet
    // contacts from 3.38, li1 from 3.30, bus to 3.13. clkbuf_16: 0.72 fingers, li1 to 0.93
    auto buffer = draw("ixtrak_15t__buf_8");
    EXPECT_EQ(pin_named(buffer, "X").extensions,
              (std::vector<Rect>{Rect::make(1595, 1560, 2725, 1950), Rect::make(1595, 2860, 2725, 3130)}));
    auto clock = draw("ixtrak_15t__clkbuf_16");
    EXPECT_EQ(pin_named(clock, "X").extensions,
              (std::vector<Rect>{Rect::make(1595, 1100, 4645, 1950), Rect::make(1595, 2860, 4645, 3130)}));

    const auto schematic = read_cdl(table().schematic_path("ixtrak_15t__buf_8"));
    EXPECT_NE(cell_lef(table(), schematic, buffer).find("RECT 1.595 1.56 2.725 1.95 ;"), std::string::npos);

    // clkinv_8's fingers of 0.715 keep li1 to 0.925, so its widening's centre is off the grid
    // and the label is snapped down
    auto inverter = draw("ixtrak_15t__clkinv_8");
    const auto& widening = pin_named(inverter, "Y").extensions.at(0);
    EXPECT_EQ(widening, Rect::make(635, 1095, 2725, 1950));
    bool snapped = false;
    for (const auto& label : inverter.layout.labels(table().layer("li_label"))) {
        EXPECT_EQ(label.x % 5, 0);
        EXPECT_EQ(label.y % 5, 0);
        snapped = snapped || (label.x == 1680 && label.y == 1520);
    }
    EXPECT_TRUE(snapped);
}

TEST(ExtensionCheck, WideningJustInsideAndPastTheSpacing)
{
    auto view = draw("ixtrak_15t__inv_8");
    auto& widening = pin_named(view, "Y").extensions.at(0);
    ASSERT_EQ(widening.y1, 1950);
    EXPECT_TRUE(extension_problems(kit_rules(), view).empty());

    widening.y0 -= 5;
    const auto problems = extension_problems(kit_rules(), view);
    ASSERT_FALSE(problems.empty());
    EXPECT_NE(problems.front().find("0.165 from li1"), std::string::npos) << problems.front();
}

TEST(ExtensionCheck, WideningOffItsStripAndDetachedInputStrip)
{
    auto view = draw("ixtrak_15t__inv_8");
    auto& output = pin_named(view, "Y");
    const Rect bus = Rect::make(635, 1950, 1765, 2120);
    const auto strip = std::find(output.rects.begin(), output.rects.end(), bus);
    ASSERT_NE(strip, output.rects.end());

    // the bus's strip stops one column short of the widening
    *strip = Rect::make(bus.x0, bus.y0, bus.x1 - 480, bus.y1);
    auto problems = extension_problems(kit_rules(), view);
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_NE(problems.front().find("lies against no strip"), std::string::npos);
    *strip = bus;

    auto& gate = pin_named(view, "A").extensions.at(0);
    gate.x0 += 480;
    problems = extension_problems(kit_rules(), view);
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_NE(problems.front().find("joins none"), std::string::npos);
}

TEST(Stages, ChainFaultsAreNamed)
{
    const std::vector<std::string> ports{"A", "B", "VGND", "VNB", "VPB", "VPWR", "X"};
    EXPECT_NE(logic_error(cell({stage("A", "N1", 1200, 1500, 2), stage("B", "X", 1200, 1500, 2)}, ports))
                  .find("exactly one stage"),
              std::string::npos);
    EXPECT_NE(logic_error(cell({stage("A", "N1", 1200, 1500, 2), stage("N1", "N2", 1200, 1500, 2),
                                stage("N2", "N1", 1200, 1500, 2)}))
                  .find("loop"),
              std::string::npos);
    EXPECT_NE(logic_error(cell({stage("A", "X", 1200, 1500, 2), stage("N5", "N6", 1200, 1500, 2)}))
                  .find("off the chain"),
              std::string::npos);
    EXPECT_NE(logic_error(cell({stage("A", "N1", 1200, 1500, 2)})).find("neither a port"), std::string::npos);

    auto doubled = cell({stage("A", "X", 1200, 1500, 2)});
    doubled.devices.push_back(doubled.devices.front());
    EXPECT_NE(logic_error(doubled).find("a second device"), std::string::npos);

    auto split = cell({stage("A", "X", 1200, 1500, 2)});
    split.devices[1].drain = "Y";
    EXPECT_NE(logic_error(split).find("share a drain"), std::string::npos);

    auto lone = cell({stage("A", "X", 1200, 1500, 2)});
    lone.devices.pop_back();
    EXPECT_NE(logic_error(lone).find("one nfet and one pfet"), std::string::npos);
}

TEST(Tie, OutputsAndSize)
{
    auto view = draw("ixtrak_15t__tie_1");
    EXPECT_EQ(view.width, 3 * 480);
    EXPECT_EQ(pin_named(view, "HI").rects.size(), 3u);
    EXPECT_EQ(pin_named(view, "LO").rects.size(), 3u);
    EXPECT_EQ(pin_named(view, "HI").direction, "OUTPUT");
    ASSERT_EQ(view.logic.size(), 2u);
    EXPECT_EQ(view.logic[0].output, "HI");
    EXPECT_EQ(view.logic[0].expression, "1'b1");
    EXPECT_EQ(view.logic[1].output, "LO");
    EXPECT_EQ(view.logic[1].expression, "1'b0");
    EXPECT_TRUE(pin_problems(table(), kit_rules(), view).empty());
}

TEST(Tie, GateOnARailIsRefused)
{
    const std::vector<std::string> ports{"HI", "LO", "VGND", "VNB", "VPB", "VPWR"};
    Subckt tie{"test.cdl", 1, "test_tie", ports, {}};
    tie.devices = {{"MN0", "LO", "HI", "VGND", "VNB", nfet, 550, 150, 1, 1},
                   {"MP0", "HI", "LO", "VPWR", "VPB", pfet, 550, 150, 1, 2}};
    EXPECT_EQ(logic_error(tie, "tie"), "no error");
    tie.devices[0].gate = "VPWR";
    EXPECT_NE(logic_error(tie, "tie").find("the other's drain"), std::string::npos);
    tie.devices[0].gate = "HI";
    tie.devices[1].fingers = 2;
    EXPECT_NE(logic_error(tie, "tie").find("one finger"), std::string::npos);
}

TEST(PinCheck, HorizontalRectangleOnAndOffTrack)
{
    auto view = draw("ixtrak_15t__buf_8");
    auto& rects = pin_named(view, "X").rects;
    const auto bus = std::find(rects.begin(), rects.end(), Rect::make(1595, 1950, 2725, 2120));
    ASSERT_NE(bus, rects.end());
    const Rect original = *bus;

    *bus = Rect::make(original.x0, original.y0 + 5, original.x1, original.y1 + 5);
    ASSERT_EQ(pin_problems(table(), kit_rules(), view).size(), 1u);
    EXPECT_NE(pin_problems(table(), kit_rules(), view).front().find("off the horizontal tracks"), std::string::npos);

    *bus = Rect::make(original.x0, original.y0, original.x1 + 5, original.y1);
    ASSERT_EQ(pin_problems(table(), kit_rules(), view).size(), 1u);
    EXPECT_NE(pin_problems(table(), kit_rules(), view).front().find("past a vertical track"), std::string::npos);

    *bus = original;
    EXPECT_TRUE(pin_problems(table(), kit_rules(), view).empty());
    auto& input = pin_named(view, "A").rects;
    input.push_back(original);
    ASSERT_EQ(pin_problems(table(), kit_rules(), view).size(), 1u);
    EXPECT_NE(pin_problems(table(), kit_rules(), view).front().find("input runs along"), std::string::npos);
}

}  // namespace
