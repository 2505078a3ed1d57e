#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "ixtrak/char/characterise.hpp"
#include "ixtrak/char/interpolation.hpp"
#include "ixtrak/geom/error.hpp"

namespace {

using namespace ixtrak::characteriser;
using ixtrak::geom::Error;

const std::string cases = std::string(IXTRAK_SOURCE_DIR) + "/tests/cases/char/";

MiddlePoint point(double simulated_ps, double interpolated_ps, const std::string& table = "cell_fall")
{
    MiddlePoint middle;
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

TEST(Interpolation, ReportGivesTheWorstOfEachTable)
{
    const auto text = single_spaced(interpolation_report(
        {point(100, 101), point(100, 97, "cell_rise"), point(50, 48), point(100, 100.5, "cell_rise")}, "case.toml"));
    EXPECT_NE(text.find("written by ixtrak_char from case.toml"), std::string::npos);
    EXPECT_NE(text.find("case__inv_1 tt_025C_1v80 cell_fall A->Y 0.0500 0.01000 50.00 48.00 -2.00 -4.00 0.800"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("case__inv_1 tt_025C_1v80 cell_rise A->Y 0.0500 0.01000 100.00 97.00 -3.00 -3.00 0.600"),
              std::string::npos)
        << text;
    EXPECT_EQ(text.find("101.00"), std::string::npos);
    EXPECT_THROW(interpolation_report({}, "case.toml"), Error);
}

TEST(PointRecords, CompleteLog)
{
    EXPECT_NO_THROW(point_records(cases + "points_complete.log", 3));
}

TEST(PointRecords, MissingRecordFails)
{
    try {
        point_records(cases + "points_missing.log", 3);
        FAIL() << "a missing record passed";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("holds 2 of 3 points"), std::string::npos) << error.what();
    }
}

TEST(PointRecords, GarbledOrSwappedRecordFails)
{
    EXPECT_THROW(point_records(cases + "points_garbled.log", 3), Error);
    EXPECT_THROW(point_records(cases + "points_swapped.log", 3), Error);
    EXPECT_THROW(point_records(cases + "absent.log", 3), Error);
}

}  // namespace
