#include <gtest/gtest.h>

#include <limits>

#include "ixtrak/geom/error.hpp"
#include "ixtrak/geom/units.hpp"

namespace ixtrak::geom {
namespace {

TEST(Snapping, JustPastHalfStepRoundsToNearest)
{
    EXPECT_EQ(snap_um(0.00251), 5);
    EXPECT_EQ(snap_um(0.00249), 0);
    EXPECT_EQ(snap_um(-0.00251), -5);
    EXPECT_EQ(snap_um(-0.00249), 0);
    EXPECT_EQ(snap_um(1.00751), 1010);
    EXPECT_EQ(snap_um(1.00749), 1005);
}

TEST(Snapping, GridValuesStay)
{
    EXPECT_EQ(snap_um(0.0), 0);
    EXPECT_EQ(snap_um(0.005), 5);
    EXPECT_EQ(snap_um(1.44), 1440);
    EXPECT_EQ(snap_um(-0.37), -370);
    EXPECT_EQ(snap_um(5.55), 5550);
    EXPECT_EQ(snap_um(2.72), 2720);
}

TEST(Snapping, NanometreValues)
{
    EXPECT_EQ(snap_nm(0), 0);
    EXPECT_EQ(snap_nm(2), 0);
    EXPECT_EQ(snap_nm(3), 5);
    EXPECT_EQ(snap_nm(-2), 0);
    EXPECT_EQ(snap_nm(-3), -5);
    EXPECT_EQ(snap_nm(1442), 1440);
    EXPECT_EQ(snap_nm(1443), 1445);
    EXPECT_EQ(snap_nm(470), 470);
}

TEST(Snapping, NonFiniteValueFails)
{
    EXPECT_THROW(snap_um(std::numeric_limits<double>::quiet_NaN()), Error);
    EXPECT_THROW(snap_um(std::numeric_limits<double>::infinity()), Error);
}

TEST(FormatUm, PrintsOnlyNeededDigits)
{
    EXPECT_EQ(format_um(1440), "1.44");
    EXPECT_EQ(format_um(-370), "-0.37");
    EXPECT_EQ(format_um(5550), "5.55");
    EXPECT_EQ(format_um(0), "0");
    EXPECT_EQ(format_um(5), "0.005");
    EXPECT_EQ(format_um(-5), "-0.005");
    EXPECT_EQ(format_um(2000), "2");
    EXPECT_EQ(format_um(-3000), "-3");
    EXPECT_EQ(format_um(460), "0.46");
    EXPECT_EQ(format_um(1005), "1.005");
    EXPECT_EQ(format_um(123456789), "123456.789");
}

TEST(FormatUm, ExtremeValues)
{
    EXPECT_EQ(format_um(std::numeric_limits<Coord>::max()), "9223372036854775.807");
    EXPECT_EQ(format_um(std::numeric_limits<Coord>::min()), "-9223372036854775.808");
}

}  // namespace
}  // namespace ixtrak::geom
