#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "ixtrak/char/characterise.hpp"
#include "ixtrak/char/deck.hpp"
#include "ixtrak/char/interpolation.hpp"
#include "ixtrak/geom/error.hpp"

namespace {

using namespace ixtrak::characteriser;
using ixtrak::geom::Error;

const std::string cases = std::string(IXTRAK_SOURCE_DIR) + "/tests/cases/char/";

CentrePoint point(double simulated_ps, double interpolated_ps, const std::string& table = "cell_fall")
{
    CentrePoint middle;
    middle.cell = "case__inv_1";
    middle.corner = "tt_025C_1v80";
    middle.arc = "A->Y";
    middle.table = table;
    middle.slew_ns = 0.05;
    middle.load_pf = 0.01;
    middle.simulated_ns = simulated_ps * 1e-3;
    middle.interpolated_ns = interpolated_ps * 1e-3;
    return middle;
}

TEST(Interpolation, BilinearByHand)
{
    const std::vector<double> slews{0.1, 0.3};
    const std::vector<double> loads{0.01, 0.05};
    const std::vector<std::vector<double>> table{{1.0, 2.0}, {3.0, 6.0}};
    EXPECT_DOUBLE_EQ(interpolate(slews, loads, table, 0.2, 0.01), 2.0);
    EXPECT_DOUBLE_EQ(interpolate(slews, loads, table, 0.1, 0.03), 1.5);
    EXPECT_DOUBLE_EQ(interpolate(slews, loads, table, 0.2, 0.03), 3.0);
    EXPECT_DOUBLE_EQ(interpolate(slews, loads, table, 0.3, 0.05), 6.0);
}

TEST(Interpolation, OutsideTheIndexFails)
{
    const std::vector<double> slews{0.1, 0.3};
    const std::vector<double> loads{0.01, 0.05};
    const std::vector<std::vector<double>> table{{1.0, 2.0}, {3.0, 6.0}};
    EXPECT_THROW(interpolate(slews, loads, table, 0.31, 0.03), Error);
    EXPECT_THROW(interpolate(slews, loads, table, 0.2, 0.009), Error);
    EXPECT_THROW(interpolate(slews, loads, {{1.0, 2.0}}, 0.2, 0.03), Error);
    EXPECT_THROW(interpolate(slews, loads, {{1.0}, {3.0}}, 0.2, 0.03), Error);
}

// at 100 ps the 5 % bound (5 ps) is the larger, at 20 ps the 2 ps bound is
TEST(Interpolation, FivePercentBound)
{
    EXPECT_FALSE(point(100, 104.99).off());
    EXPECT_TRUE(point(100, 105.01).off());
    EXPECT_FALSE(point(100, 95.01).off());
    EXPECT_TRUE(point(100, 94.99).off());
}

TEST(Interpolation, TwoPicosecondBound)
{
    EXPECT_FALSE(point(20, 21.99).off());
    EXPECT_TRUE(point(20, 22.01).off());
    EXPECT_FALSE(point(20, 18.01).off());
    EXPECT_TRUE(point(20, 17.99).off());
}

TEST(Interpolation, ShareOfTheTolerance)
{
    EXPECT_NEAR(point(100, 102.5).of_tolerance(), 0.5, 1e-9);
    EXPECT_NEAR(point(20, 21.0).of_tolerance(), 0.5, 1e-9);
}

TEST(Interpolation, GarbledFigureFails)
{
    EXPECT_THROW(point(std::numeric_limits<double>::quiet_NaN(), 20).off(), Error);
    EXPECT_THROW(point(20, std::numeric_limits<double>::infinity()).off(), Error);
}

TEST(Interpolation, WorstFirstAndWorstLast)
{
    EXPECT_EQ(worst_point({point(100, 104), point(100, 101), point(20, 20.5)}), 0u);
    EXPECT_EQ(worst_point({point(100, 101), point(20, 20.5), point(100, 96)}), 2u);
    EXPECT_THROW(worst_point({}), Error);
}

std::string single_spaced(const std::string& text)
{
    std::string result;
    for (char character : text)
        if (character != ' ' || (!result.empty() && result.back() != ' '))
            result += character;
    return result;
}

IndexSummary summary(std::size_t slews, std::size_t loads)
{
    return {"case__inv_1", "tt_025C_1v80", slews, loads, (slews - 1) * (loads - 1), slews * loads + 7};
}

TEST(Interpolation, ReportGivesTheIndexAndTheWorstOfEachTable)
{
    const auto text = single_spaced(interpolation_report(
        {summary(9, 11)},
        {point(100, 101), point(100, 97, "cell_rise"), point(50, 48), point(100, 100.5, "cell_rise")}, "case.toml"));
    EXPECT_NE(text.find("written by ixtrak_char from case.toml"), std::string::npos);
    EXPECT_NE(text.find("case__inv_1 tt_025C_1v80 9 11 80 106\n"), std::string::npos) << text;
    EXPECT_NE(text.find("case__inv_1 tt_025C_1v80 cell_fall A->Y 0.0500 0.01000 50.00 48.00 -2.00 -4.00 0.800 pass"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("case__inv_1 tt_025C_1v80 cell_rise A->Y 0.0500 0.01000 100.00 97.00 -3.00 -3.00 0.600 pass"),
              std::string::npos)
        << text;
    EXPECT_EQ(text.find("101.00"), std::string::npos);
}

TEST(Interpolation, ReportMarksEveryListedMiss)
{
    auto worse = point(100, 90);
    worse.listed = true;
    auto listed = point(100, 93, "cell_fall");
    listed.listed = true;
    listed.load_pf = 0.02;
    const auto text = single_spaced(
        interpolation_report({summary(12, 12)}, {point(100, 101), listed, worse, point(100, 96)}, "case.toml"));
    EXPECT_NE(text.find("cell_fall A->Y 0.0500 0.01000 100.00 90.00 -10.00 -10.00 2.000 listed"), std::string::npos)
        << text;
    EXPECT_NE(text.find("cell_fall A->Y 0.0500 0.02000 100.00 93.00 -7.00 -7.00 1.400 listed"), std::string::npos)
        << text;
    EXPECT_EQ(text.find("96.00"), std::string::npos) << text;
}

TEST(Interpolation, ReportWithoutIndexOrCentreFails)
{
    EXPECT_THROW(interpolation_report({}, {point(100, 101)}, "case.toml"), Error);
    EXPECT_THROW(interpolation_report({summary(9, 7)}, {}, "case.toml"), Error);
    auto empty = summary(9, 7);
    empty.centres = 0;
    EXPECT_THROW(interpolation_report({empty}, {point(100, 101)}, "case.toml"), Error);
}

TEST(Interpolation, PointText)
{
    EXPECT_EQ(point_text(0.8193714, 0.0972653), "0.8194 ns and 0.09727 pF");
}

// two slews by two loads, then the centre
const std::vector<TablePoint> logged{{0.1, 0.01}, {0.1, 0.04}, {0.3, 0.01}, {0.3, 0.04}, {0.2, 0.02}};

TEST(PointRecords, CompleteLog)
{
    EXPECT_NO_THROW(point_records(cases + "centres_complete.log", logged));
}

TEST(PointRecords, MissingCentreFails)
{
    try {
        point_records(cases + "centres_missing.log", logged);
        FAIL() << "a missing record passed";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("holds 4 of 5 points"), std::string::npos) << error.what();
    }
}

TEST(PointRecords, GarbledOrSwappedCentreFails)
{
    EXPECT_THROW(point_records(cases + "centres_garbled.log", logged), Error);
    EXPECT_THROW(point_records(cases + "centres_swapped.log", logged), Error);
    EXPECT_THROW(point_records(cases + "centres_short_record.log", logged), Error);
    EXPECT_THROW(point_records(cases + "absent.log", logged), Error);
}

TEST(PointRecords, RecordOfAnotherPointFails)
{
    try {
        point_records(cases + "centres_other_point.log", logged);
        FAIL() << "a record of another point passed";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("at point 4 (0.2000 ns and 0.02000 pF)"), std::string::npos)
            << error.what();
    }
}

}  // namespace
