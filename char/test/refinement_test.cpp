#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "ixtrak/char/characterise.hpp"
#include "ixtrak/char/refinement.hpp"
#include "ixtrak/geom/error.hpp"

namespace {

using namespace ixtrak::characteriser;
using ixtrak::geom::Error;

using Surface = std::function<double(double slew_ns, double load_pf)>;

// every table of every arc reads the same surface, in ns
struct Counted {
    Surface surface;
    std::size_t arcs = 1;
    std::vector<TablePoint> asked;

    Sampler sampler()
    {
        return [this](const std::vector<TablePoint>& points) {
            asked.insert(asked.end(), points.begin(), points.end());
            std::vector<std::vector<TimingValues>> values(arcs);
            for (auto& arc : values)
                for (const auto& point : points) {
                    const double value = surface(point.slew_ns, point.load_pf);
                    arc.push_back({value, value, value, value});
                }
            return values;
        };
    }
};

RefineSettings settings(std::size_t limit = 12, std::size_t arcs = 1)
{
    RefineSettings result;
    result.cell = "case__inv_1";
    result.corner = "tt_025C_1v80";
    result.limit = limit;
    for (std::size_t k = 0; k < arcs; ++k)
        result.arcs.push_back(std::string(1, static_cast<char>('A' + k)) + "->Y");
    return result;
}

const Index kit{{0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5},
                {0.0005, 0.001612751, 0.005201932, 0.01677884, 0.0541202, 0.1745649, 0.5630592}};

bool holds(const std::vector<double>& index, const std::vector<double>& values)
{
    return std::all_of(values.begin(), values.end(),
                       [&](double value) { return std::find(index.begin(), index.end(), value) != index.end(); });
}

std::size_t failing(const Refined& refined)
{
    return static_cast<std::size_t>(
        std::count_if(refined.centres.begin(), refined.centres.end(), [](const CentrePoint& p) { return p.off(); }));
}

// slews 0.1 and 0.3 ns, loads 0.01 and 0.04 pF: the centre is at (0.1 + 0.3) / 2 = 0.2 ns and
// sqrt(0.01 * 0.04) = 0.02 pF, a third of the way along the load interval. In slew alone the
// centre reads (1 + 3) / 2 = 2 from 1 and 3 at its load; in load alone it reads
// 1 + (4 - 1) / 3 = 2 from 1 and 4 at its slew.
TEST(Refinement, CentreByHandInBothDirections)
{
    const Index index{{0.1, 0.3}, {0.01, 0.04}};
    const auto point = centre(index, 0, 0);
    EXPECT_DOUBLE_EQ(point.slew_ns, 0.2);
    EXPECT_DOUBLE_EQ(point.load_pf, 0.02);
    EXPECT_DOUBLE_EQ(slew_only_reading(1.0, 3.0), 2.0);
    EXPECT_DOUBLE_EQ(load_only_reading(index, 0, point.load_pf, 1.0, 4.0), 2.0);
    EXPECT_DOUBLE_EQ(load_only_reading(index, 0, point.load_pf, 4.0, 1.0), 3.0);
    EXPECT_THROW(centre(index, 1, 0), Error);
    EXPECT_THROW(centre(index, 0, 1), Error);
    EXPECT_THROW(load_only_reading(index, 0, 0.05, 1.0, 4.0), Error);
}

// the kit's loads step by 3.2, so the centre load is the square root of 3.2 above the lower one
TEST(Refinement, CentreOfAKitInterval)
{
    const auto point = centre(kit, 4, 4);
    EXPECT_NEAR(point.slew_ns, (0.2823108 + 0.6507428) / 2, 1e-7);
    EXPECT_NEAR(point.load_pf, std::sqrt(0.0541202 * 0.1745649), 1e-8);
    EXPECT_EQ(point.slew_ns, index_value(point.slew_ns));
}

TEST(Refinement, DirectionOfTheLargerError)
{
    // slew errs 3, load 1; then the other way round
    EXPECT_EQ(refine_direction(10.0, 13.0, 11.0), Direction::slew);
    EXPECT_EQ(refine_direction(10.0, 11.0, 13.0), Direction::load);
    // errors of either sign
    EXPECT_EQ(refine_direction(10.0, 7.0, 11.0), Direction::slew);
    EXPECT_EQ(refine_direction(10.0, 11.0, 7.0), Direction::load);
    EXPECT_EQ(refine_direction(10.0, 12.0, 8.0), Direction::slew);
    EXPECT_THROW(refine_direction(std::numeric_limits<double>::quiet_NaN(), 1.0, 1.0), Error);
    EXPECT_THROW(refine_direction(1.0, 1.0, std::numeric_limits<double>::infinity()), Error);
}

TEST(Refinement, PlaneNeedsNoRefinement)
{
    Counted simulation{[](double slew, double load) { return 0.05 + 0.3 * slew + 2.0 * load; }};
    const auto refined = refine(kit, settings(), simulation.sampler());
    EXPECT_EQ(refined.index.slews_ns, kit.slews_ns);
    EXPECT_EQ(refined.index.loads_pf, kit.loads_pf);
    EXPECT_EQ(refined.centres.size(), 6u * 6u * 4u);
    EXPECT_EQ(refined.simulated, 49u + 36u);
    EXPECT_EQ(refined.rounds, 1u);
    EXPECT_EQ(failing(refined), 0u);
}

// a saturating curve bends between the kit's loads and is straight in slew
TEST(Refinement, CurvedInLoadAddsLoads)
{
    Counted simulation{[](double, double load) { return load / (load + 0.01); }};
    const auto refined = refine(kit, settings(), simulation.sampler());
    EXPECT_EQ(refined.index.slews_ns, kit.slews_ns);
    EXPECT_GT(refined.index.loads_pf.size(), kit.loads_pf.size());
    EXPECT_LE(refined.index.loads_pf.size(), 12u);
    EXPECT_TRUE(holds(refined.index.loads_pf, kit.loads_pf));
    EXPECT_EQ(failing(refined), 0u);
}

// a square of the slew bends between the kit's slews and is straight in load
TEST(Refinement, CurvedInSlewAddsSlews)
{
    Counted simulation{[](double slew, double) { return 0.02 + 0.4 * slew * slew; }};
    const auto refined = refine(kit, settings(), simulation.sampler());
    EXPECT_EQ(refined.index.loads_pf, kit.loads_pf);
    EXPECT_GT(refined.index.slews_ns.size(), kit.slews_ns.size());
    EXPECT_TRUE(holds(refined.index.slews_ns, kit.slews_ns));
    EXPECT_EQ(failing(refined), 0u);
}

// each point is simulated once: a new column and the centres beside it, never the known points again
TEST(Refinement, EachPointSimulatedOnce)
{
    Counted simulation{[](double, double load) { return load / (load + 0.01); }};
    const auto refined = refine(kit, settings(), simulation.sampler());
    std::set<std::pair<double, double>> distinct;
    for (const auto& point : simulation.asked)
        distinct.insert({point.slew_ns, point.load_pf});
    EXPECT_EQ(distinct.size(), simulation.asked.size());
    EXPECT_EQ(refined.simulated, simulation.asked.size());
    EXPECT_GT(refined.rounds, 2u);
}

TEST(Refinement, TwoRunsAreEqual)
{
    Counted first{[](double slew, double load) { return 0.02 + 0.4 * slew * slew + load / (load + 0.01); }};
    Counted second{first.surface};
    const auto a = refine(kit, settings(), first.sampler());
    const auto b = refine(kit, settings(), second.sampler());
    EXPECT_EQ(a.index.slews_ns, b.index.slews_ns);
    EXPECT_EQ(a.index.loads_pf, b.index.loads_pf);
    ASSERT_EQ(first.asked.size(), second.asked.size());
    for (std::size_t k = 0; k < first.asked.size(); ++k) {
        EXPECT_EQ(first.asked[k].slew_ns, second.asked[k].slew_ns);
        EXPECT_EQ(first.asked[k].load_pf, second.asked[k].load_pf);
    }
}

// A centre 4.9 % off on a large value (past 2 ps, inside 5 %) leaves the index alone, and one
// 5.1 % off adds a slew. The surface is flat at 1 ns but for a bump of the centre's share at the
// centre of the first cell.
TEST(Refinement, JustInsideAndJustPastTheTolerance)
{
    const Index index{{0.1, 0.3}, {0.01, 0.04}};
    for (const auto& [bump, refines] : {std::pair{0.049, false}, std::pair{0.051, true}}) {
        const auto middle = centre(index, 0, 0);
        Counted simulation{[&, bump = bump](double slew, double load) {
            return slew == middle.slew_ns && load == middle.load_pf ? 1.0 / (1.0 - bump) : 1.0;
        }};
        const auto refined = refine(index, settings(), simulation.sampler());
        EXPECT_EQ(refined.index.slews_ns.size() + refined.index.loads_pf.size() > 4, refines) << bump;
    }
}

// a step across the loads is no straighter for any number of loads, so the index stops at 12
TEST(Refinement, StepStopsAtTheLimit)
{
    Counted simulation{[](double, double load) { return load < 0.0137 ? 0.1 : 0.2; }};
    const auto refined = refine(kit, settings(), simulation.sampler());
    EXPECT_EQ(refined.index.slews_ns, kit.slews_ns);
    EXPECT_EQ(refined.index.loads_pf.size(), 12u);
    EXPECT_GT(failing(refined), 0u);

    // with room for one load only
    Counted narrow{simulation.surface};
    const auto eight = refine(kit, settings(8), narrow.sampler());
    EXPECT_EQ(eight.index.loads_pf.size(), 8u);
    EXPECT_GT(failing(eight), 0u);
}

TEST(Refinement, StepInSlewStopsAtTheLimit)
{
    Counted simulation{[](double slew, double) { return slew < 0.4 ? 0.1 : 0.2; }};
    const auto refined = refine(kit, settings(), simulation.sampler());
    EXPECT_EQ(refined.index.slews_ns.size(), 12u);
    EXPECT_EQ(refined.index.loads_pf, kit.loads_pf);
    EXPECT_GT(failing(refined), 0u);
}

// the centres are checked on every arc; a failure on the second arc alone refines the index
TEST(Refinement, EveryArcIsChecked)
{
    std::size_t call = 0;
    const Sampler sample = [&](const std::vector<TablePoint>& points) {
        ++call;
        std::vector<std::vector<TimingValues>> values(2);
        for (const auto& point : points) {
            const double flat = 0.1;
            const double curved = point.load_pf / (point.load_pf + 0.01);
            values[0].push_back({flat, flat, flat, flat});
            values[1].push_back({flat, flat, flat, curved});
        }
        return values;
    };
    const auto refined = refine(kit, settings(12, 2), sample);
    EXPECT_GT(refined.index.loads_pf.size(), kit.loads_pf.size());
    EXPECT_EQ(failing(refined), 0u);
    EXPECT_GT(call, 1u);
}

TEST(Refinement, WithoutTheCheckOnlyTheGrid)
{
    Counted simulation{[](double, double load) { return load / (load + 0.01); }};
    auto plain = settings();
    plain.check = false;
    const auto refined = refine(kit, plain, simulation.sampler());
    EXPECT_EQ(refined.simulated, 49u);
    EXPECT_TRUE(refined.centres.empty());
    EXPECT_EQ(refined.index.loads_pf, kit.loads_pf);
}

RefineSettings covering(double max_transition_ns, std::size_t limit = 12)
{
    auto result = settings(limit);
    result.max_transition_ns = max_transition_ns;
    return result;
}

// on a plane the transition at 0.01 ns is 0.053 + 2 load, which reaches 1.5 ns at 0.7235 pF, past
// the kit's last load; the load a tenth past it, its column and its centres take one more round
TEST(Refinement, CoverAddsTheLoadOfTheLimit)
{
    Counted simulation{[](double slew, double load) { return 0.05 + 0.3 * slew + 2.0 * load; }};
    const auto refined = refine(kit, covering(1.5), simulation.sampler());
    EXPECT_EQ(refined.index.slews_ns, kit.slews_ns);
    auto loads = kit.loads_pf;
    loads.push_back(0.79585);
    EXPECT_EQ(refined.index.loads_pf, loads);
    EXPECT_EQ(refined.simulated, 49u + 36u + 7u + 6u);
    EXPECT_EQ(refined.rounds, 2u);
    EXPECT_EQ(failing(refined), 0u);
}

// the plane's transition at the last load, 0.5630592 pF, is 1.1791184 ns
TEST(Refinement, CoverJustInsideAndJustPastTheLastLoad)
{
    const Surface plane = [](double slew, double load) { return 0.05 + 0.3 * slew + 2.0 * load; };
    Counted inside{plane};
    EXPECT_EQ(refine(kit, covering(1.179), inside.sampler()).index.loads_pf, kit.loads_pf);
    Counted past{plane};
    const auto refined = refine(kit, covering(1.1792), past.sampler());
    ASSERT_EQ(refined.index.loads_pf.size(), 8u);
    EXPECT_DOUBLE_EQ(refined.index.loads_pf.back(), 0.61941);
}

// a transition that saturates: an extrapolation from the last two loads falls short of the load of
// the limit, 0.9 pF, so the loads grow over rounds until the last one holds it
TEST(Refinement, CoverOfASaturatingTransitionTakesRounds)
{
    Counted simulation{[](double, double load) { return 1.6 * load / (load + 0.3); }};
    const auto refined = refine(kit, covering(1.2), simulation.sampler());
    const auto& loads = refined.index.loads_pf;
    EXPECT_TRUE(holds(loads, kit.loads_pf));
    EXPECT_LE(loads.size(), 12u);
    EXPECT_GE(1.6 * loads.back() / (loads.back() + 0.3), 1.2);
    EXPECT_GT(loads.back(), 0.9);
    EXPECT_LT(loads[loads.size() - 2], 0.9);
    EXPECT_EQ(failing(refined), 0u);
}

// with no room the loads stay, and max_capacitance is held at the last
TEST(Refinement, CoverWithoutRoomHoldsMaxCapacitanceAtTheLastLoad)
{
    Counted simulation{[](double slew, double load) { return 0.05 + 0.3 * slew + 2.0 * load; }};
    const auto refined = refine(kit, covering(1.5, 7), simulation.sampler());
    EXPECT_EQ(refined.index.loads_pf, kit.loads_pf);
    std::vector<double> transitions;
    for (double load : kit.loads_pf)
        transitions.push_back(0.053 + 2.0 * load);
    EXPECT_DOUBLE_EQ(transition_limit_load(kit.loads_pf, transitions, transitions, 1.5), 0.7235);
    EXPECT_DOUBLE_EQ(max_capacitance(kit.loads_pf, transitions, transitions, 1.5), 0.5630592);
}

TEST(Refinement, CoverWithoutTheCheck)
{
    Counted simulation{[](double slew, double load) { return 0.05 + 0.3 * slew + 2.0 * load; }};
    auto plain = covering(1.5);
    plain.check = false;
    const auto refined = refine(kit, plain, simulation.sampler());
    EXPECT_EQ(refined.simulated, 49u + 7u);
    EXPECT_TRUE(refined.centres.empty());
    EXPECT_EQ(refined.index.loads_pf.back(), 0.79585);
}

// loads 1 and 2 pF and a limit of 1.5 ns: a steep transition reaches it at 3 pF and a gentle one at 5 pF,
// each taken a tenth past
const std::vector<double> two_loads{1, 2};
const std::vector<double> steep{0.5, 1.0};
const std::vector<double> gentle{0.5, 0.75};

TEST(CoveringLoad, TheGreatestOverOutputsInEitherOrder)
{
    EXPECT_DOUBLE_EQ(covering_load({"A->Y", "A->Z"}, two_loads, {steep, gentle}, {steep, gentle}, 1.5), 5.5);
    EXPECT_DOUBLE_EQ(covering_load({"A->Z", "A->Y"}, two_loads, {gentle, steep}, {gentle, steep}, 1.5), 5.5);
}

TEST(CoveringLoad, TheLeastOverTheArcsOfOneOutputInEitherOrder)
{
    EXPECT_DOUBLE_EQ(covering_load({"A->Y", "B->Y"}, two_loads, {steep, gentle}, {steep, gentle}, 1.5), 3.3);
    EXPECT_DOUBLE_EQ(covering_load({"A->Y", "B->Y"}, two_loads, {gentle, steep}, {gentle, steep}, 1.5), 3.3);
}

// the slower edge, rise or fall: a slope of 0.7 from 1.2 ns at 2 pF
TEST(CoveringLoad, TheSlowerEdgeInEitherOrder)
{
    const std::vector<double> rise{0.5, 1.0};
    const std::vector<double> fall{0.5, 1.2};
    EXPECT_DOUBLE_EQ(covering_load({"A->Y"}, two_loads, {rise}, {fall}, 1.5), index_value(1.1 * (2 + 0.3 / 0.7)));
    EXPECT_DOUBLE_EQ(covering_load({"A->Y"}, two_loads, {fall}, {rise}, 1.5), index_value(1.1 * (2 + 0.3 / 0.7)));
}

TEST(CoveringLoad, NoneWhereTheLimitLiesInside)
{
    EXPECT_EQ(covering_load({"A->Y"}, two_loads, {steep}, {steep}, 0.9), 0.0);
    EXPECT_EQ(covering_load({"A->Y"}, two_loads, {steep}, {steep}, 1.0), 0.0);
}

TEST(CoveringLoad, GarbledArcsFail)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(covering_load({"AY"}, two_loads, {steep}, {steep}, 1.5), Error);
    EXPECT_THROW(covering_load({"A->"}, two_loads, {steep}, {steep}, 1.5), Error);
    EXPECT_THROW(covering_load({"A->Y", "A->Z"}, two_loads, {steep}, {steep}, 1.5), Error);
    EXPECT_THROW(covering_load({}, two_loads, {}, {}, 1.5), Error);
    EXPECT_THROW(covering_load({"A->Y"}, two_loads, {{0.5, nan}}, {steep}, 1.5), Error);
    EXPECT_THROW(covering_load({"A->Y"}, two_loads, {{1.6, 2.0}}, {steep}, 1.5), Error);
}

TEST(Refinement, GarbledSimulationFails)
{
    const Sampler short_list = [](const std::vector<TablePoint>& points) {
        return std::vector<std::vector<TimingValues>>(1, std::vector<TimingValues>(points.size() - 1));
    };
    EXPECT_THROW(refine(kit, settings(), short_list), Error);
    const Sampler no_arc = [](const std::vector<TablePoint>&) { return std::vector<std::vector<TimingValues>>{}; };
    EXPECT_THROW(refine(kit, settings(), no_arc), Error);
    const Sampler not_a_number = [](const std::vector<TablePoint>& points) {
        const double nan = std::numeric_limits<double>::quiet_NaN();
        return std::vector<std::vector<TimingValues>>(1, std::vector<TimingValues>(points.size(), {nan, 1, 1, 1}));
    };
    EXPECT_THROW(refine(kit, settings(), not_a_number), Error);
}

TEST(Refinement, StartPastTheLimitOrNotRisingFails)
{
    Counted simulation{[](double, double) { return 0.1; }};
    EXPECT_THROW(refine(kit, settings(6), simulation.sampler()), Error);
    EXPECT_THROW(refine({{0.1, 0.1}, {0.01, 0.04}}, settings(), simulation.sampler()), Error);
    EXPECT_THROW(refine({{0.1}, {0.01, 0.04}}, settings(), simulation.sampler()), Error);
    EXPECT_THROW(refine(kit, settings(12, 0), simulation.sampler()), Error);
}

CornerFigures stepped(std::size_t limit)
{
    Counted simulation{[](double, double load) { return load < 0.0137 ? 0.1 : 0.2; }};
    const auto refined = refine(kit, settings(limit), simulation.sampler());
    CellFigures cell;
    cell.cell = "case__inv_1";
    cell.index = refined.index;
    cell.centres = refined.centres;
    return {"tt_025C_1v80", {cell}};
}

std::string failing_point(const CornerFigures& corner)
{
    for (const auto& point : corner.cells.front().centres)
        if (point.off())
            return point_text(point.slew_ns, point.load_pf);
    return "";
}

TEST(Listing, RefinementThatStopsAtTwelveNamesThePoint)
{
    std::vector<CornerFigures> corners{stepped(12)};
    const std::string point = failing_point(corners.front());
    ASSERT_FALSE(point.empty());
    try {
        mark_listed(corners, {}, 12);
        FAIL() << "a miss at the limit passed";
    } catch (const Error& error) {
        const std::string text = error.what();
        EXPECT_NE(text.find("case__inv_1 A->Y cell_rise at tt_025C_1v80, " + point), std::string::npos) << text;
        EXPECT_NE(text.find("on 7 slews by 12 loads"), std::string::npos) << text;
    }
}

TEST(Listing, ListedCellPassesAtTwelve)
{
    std::vector<CornerFigures> corners{stepped(12)};
    std::string reason = "a step in the load;";
    for (const auto& point : corners.front().cells.front().centres)
        if (point.off())
            reason += " " + point.table + " at " + point_text(point.slew_ns, point.load_pf) + ",";
    EXPECT_NO_THROW(mark_listed(corners, {{"case__inv_1", reason}}, 12));
    for (const auto& point : corners.front().cells.front().centres)
        EXPECT_EQ(point.listed, point.off());
}

TEST(Listing, RowOfAnotherPointOrCellFails)
{
    std::vector<CornerFigures> corners{stepped(12)};
    EXPECT_THROW(mark_listed(corners, {{"case__inv_1", "at 0.0100 ns and 0.00050 pF"}}, 12), Error);
    EXPECT_THROW(mark_listed(corners, {{"case__inv_2", "at " + failing_point(corners.front())}}, 12), Error);
}

TEST(Listing, RowUnderWhichNothingFailsFails)
{
    Counted simulation{[](double slew, double load) { return 0.05 + 0.3 * slew + 2.0 * load; }};
    const auto refined = refine(kit, settings(), simulation.sampler());
    CellFigures cell;
    cell.cell = "case__inv_1";
    cell.index = refined.index;
    cell.centres = refined.centres;
    std::vector<CornerFigures> corners{{"tt_025C_1v80", {cell}}};
    EXPECT_NO_THROW(mark_listed(corners, {}, 12));
    EXPECT_THROW(mark_listed(corners, {{"case__inv_1", "at 0.0100 ns and 0.00050 pF"}}, 12), Error);
    // a row of a cell that this run does not characterise is left alone
    EXPECT_NO_THROW(mark_listed(corners, {{"case__inv_2", "at 0.0100 ns and 0.00050 pF"}}, 12));
}

const std::string cases = std::string(IXTRAK_SOURCE_DIR) + "/tests/cases/char/";

TEST(Listing, ReadsTheRowsOfEachCell)
{
    const auto rows = interpolation_rows(cases + "pending_rows");
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_NE(rows.at("case__inv_2").find("0.8194 ns and 0.09727 pF"), std::string::npos);
    EXPECT_NE(rows.at("case__inv_2").find("1.2440 ns and 0.01080 pF"), std::string::npos);
    EXPECT_THROW(interpolation_rows(cases + "absent_pending"), Error);
}

}  // namespace
