#include <gtest/gtest.h>

#include <limits>
#include <vector>

#include "ixtrak/geom/error.hpp"
#include "ixtrak/geom/region.hpp"

namespace ixtrak::geom {
namespace {

using Rects = std::vector<Rect>;

// two 200 nm squares overlapping in a 100 nm square
const Region lower(Rect{0, 0, 200, 200});
const Region upper(Rect{100, 100, 300, 300});

// 200 nm bar with a 100 nm arm on its left end
Region l_shape()
{
    return Region(Rects{{0, 0, 200, 100}, {0, 100, 100, 200}});
}

TEST(Region, Union)
{
    const Region both = lower | upper;

    EXPECT_EQ(both.rectangles(),
              (Rects{{0, 0, 200, 100}, {0, 100, 300, 200}, {100, 200, 300, 300}}));
    EXPECT_EQ(both.area(), 70000);
    EXPECT_EQ(upper | lower, both);
}

TEST(Region, UnionMergesTouchingPieces)
{
    const Region row(Rects{{100, 0, 200, 100}, {0, 0, 100, 100}});

    EXPECT_EQ(row.rectangles(), (Rects{{0, 0, 200, 100}}));
}

TEST(Region, Intersection)
{
    const Region common = lower & upper;

    EXPECT_EQ(common.rectangles(), (Rects{{100, 100, 200, 200}}));
    EXPECT_EQ(common.area(), 10000);
    EXPECT_EQ(upper & lower, common);
    EXPECT_TRUE((lower & Region(Rect{300, 0, 400, 100})).empty());
}

TEST(Region, Difference)
{
    const Region lower_only = lower - upper;
    const Region upper_only = upper - lower;

    EXPECT_EQ(lower_only.rectangles(), (Rects{{0, 0, 200, 100}, {0, 100, 100, 200}}));
    EXPECT_EQ(upper_only.rectangles(), (Rects{{200, 100, 300, 200}, {100, 200, 300, 300}}));
    EXPECT_EQ(lower_only.area(), 30000);
    EXPECT_EQ(upper_only.area(), 30000);
    EXPECT_TRUE((lower - lower).empty());
}

TEST(Region, ExclusiveOr)
{
    const Region either = lower ^ upper;

    EXPECT_EQ(either.rectangles(), (Rects{{0, 0, 200, 100},
                                          {0, 100, 100, 200},
                                          {200, 100, 300, 200},
                                          {100, 200, 300, 300}}));
    EXPECT_EQ(either.area(), 60000);
    EXPECT_EQ(upper ^ lower, either);
    EXPECT_EQ(either, (lower - upper) | (upper - lower));
}

TEST(Region, EqualPointSetsGiveEqualRectangles)
{
    const Region columns(Rects{{0, 0, 100, 200}, {100, 0, 200, 100}});
    const Region outline(
        Polygon::make({{0, 0}, {200, 0}, {200, 100}, {100, 100}, {100, 200}, {0, 200}}));

    EXPECT_EQ(columns, l_shape());
    EXPECT_EQ(outline, l_shape());
    EXPECT_NE(columns, lower);
}

TEST(Region, EmptyRegion)
{
    const Region none;

    EXPECT_TRUE(none.empty());
    EXPECT_EQ(none.area(), 0);
    EXPECT_THROW(none.bounds(), Error);
    EXPECT_TRUE(none.polygons().empty());
    EXPECT_TRUE(none.sized(100).empty());
    EXPECT_EQ(lower | none, lower);
    EXPECT_EQ(Region(Rects{}), none);
}

TEST(Region, BoundsTakeEachExtremeFromAnyPiece)
{
    const Region lowest_on_right(Rects{{200, 0, 300, 50}, {0, 100, 100, 200}});
    const Region lowest_on_left(Rects{{0, 0, 100, 50}, {200, 100, 300, 200}});

    EXPECT_EQ(lowest_on_right.bounds(), (Rect{0, 0, 300, 200}));
    EXPECT_EQ(lowest_on_left.bounds(), (Rect{0, 0, 300, 200}));
}

TEST(Region, GarbledInputFails)
{
    EXPECT_THROW(Region(Rect{0, 0, 7, 10}), Error);
    EXPECT_THROW(Region(Rect{0, 0, 0, 10}), Error);
    EXPECT_THROW(Region(Rects{{0, 0, 10, 10}, {0, 0, 10, 12}}), Error);
    EXPECT_THROW(Region(Polygon{{{0, 0}, {100, 0}, {100, 100}, {50, 150}}}), Error);

    EXPECT_EQ(Region(Rect{100, 50, 0, 0}).rectangles(), (Rects{{0, 0, 100, 50}}));
}

TEST(Region, CoordinateRange)
{
    EXPECT_NO_THROW(Region(Rect{-500'000'000, 0, 500'000'000, 10}));
    EXPECT_THROW(Region(Rect{0, 0, 500'000'005, 10}), Error);
    EXPECT_THROW(Region(Rect{-500'000'005, 0, 0, 10}), Error);
    EXPECT_THROW(Region(Polygon::make({{0, 0}, {10, 0}, {10, 500'000'005}, {0, 500'000'005}})),
                 Error);

    const Region edge(Rect{0, 0, 499'999'990, 10});
    EXPECT_EQ(edge.sized(10).bounds(), (Rect{-10, -10, 500'000'000, 20}));
    EXPECT_THROW(edge.sized(15), Error);
    EXPECT_THROW(edge.sized(std::numeric_limits<Coord>::max()), Error);
}

TEST(Region, GrowAndShrinkRectangle)
{
    const Region bar(Rect{0, 0, 100, 50});

    EXPECT_EQ(bar.sized(10).rectangles(), (Rects{{-10, -10, 110, 60}}));
    EXPECT_EQ(bar.sized(-10).rectangles(), (Rects{{10, 10, 90, 40}}));
    EXPECT_EQ(bar.sized(-20).rectangles(), (Rects{{20, 20, 80, 30}}));
    EXPECT_EQ(bar.sized(0), bar);
}

TEST(Region, GrowAndShrinkLShape)
{
    const Region grown = l_shape().sized(10);
    const Region shrunk = l_shape().sized(-10);

    EXPECT_EQ(grown.rectangles(), (Rects{{-10, -10, 210, 110}, {-10, 110, 110, 210}}));
    EXPECT_EQ(grown.area(), 38400);
    EXPECT_EQ(shrunk.rectangles(), (Rects{{10, 10, 190, 90}, {10, 90, 90, 190}}));
    EXPECT_EQ(shrunk.area(), 22400);
}

TEST(Region, ShrinkRemovesThinArm)
{
    const Region flag(Rects{{0, 0, 200, 100}, {0, 100, 20, 300}});

    EXPECT_EQ(flag.sized(-10).rectangles(), (Rects{{10, 10, 190, 90}}));
    EXPECT_EQ(flag.sized(-15).rectangles(), (Rects{{15, 15, 185, 85}}));
    EXPECT_EQ(flag.sized(-5).rectangles(), (Rects{{5, 5, 195, 95}, {5, 95, 15, 295}}));
}

TEST(Region, ShrinkRemovesEverything)
{
    EXPECT_TRUE(Region(Rect{0, 0, 100, 50}).sized(-25).empty());
    EXPECT_FALSE(Region(Rect{0, 0, 100, 50}).sized(-20).empty());
    EXPECT_TRUE(l_shape().sized(-50).empty());
    EXPECT_FALSE(l_shape().sized(-45).empty());
    EXPECT_TRUE(l_shape().sized(std::numeric_limits<Coord>::min()).empty());
}

TEST(Region, SizingSnapsToGrid)
{
    const Region square(Rect{0, 0, 100, 100});

    // 7 nm leaves 2 nm past a grid line, 3 nm leaves 3 nm: both end on the 5 nm line
    EXPECT_EQ(square.sized(7).rectangles(), (Rects{{-5, -5, 105, 105}}));
    EXPECT_EQ(square.sized(3).rectangles(), (Rects{{-5, -5, 105, 105}}));
    EXPECT_EQ(square.sized(2), square);
    EXPECT_EQ(square.sized(-7).rectangles(), (Rects{{5, 5, 95, 95}}));
    EXPECT_EQ(square.sized(-3).rectangles(), (Rects{{5, 5, 95, 95}}));
    EXPECT_EQ(square.sized(-2), square);
}

TEST(Region, SnappingDropsSliversAndMerges)
{
    const Region square(Rect{0, 0, 100, 100});
    EXPECT_TRUE(square.sized(-48).empty());
    EXPECT_EQ(square.sized(-47).rectangles(), (Rects{{45, 45, 55, 55}}));

    const Region pair(Rects{{0, 0, 100, 100}, {110, 0, 200, 100}});
    EXPECT_EQ(pair.sized(3).rectangles(), (Rects{{-5, -5, 205, 105}}));
    EXPECT_EQ(pair.sized(2), pair);
}

TEST(Region, LShapeGivesOnePolygon)
{
    const std::vector<Polygon> outlines = l_shape().polygons();

    ASSERT_EQ(outlines.size(), 1u);
    EXPECT_EQ(outlines[0].points,
              (std::vector<Point>{{0, 0}, {200, 0}, {200, 100}, {100, 100}, {100, 200}, {0, 200}}));
}

TEST(Region, RingGivesOutlineWithJoinedHole)
{
    const Region ring = Region(Rect{0, 0, 300, 300}) - Region(Rect{100, 100, 200, 200});
    const std::vector<Polygon> outlines = ring.polygons();

    ASSERT_EQ(outlines.size(), 1u);
    EXPECT_EQ(outlines[0].points.size(), 10u);
    EXPECT_EQ(outlines[0].points.front(), (Point{0, 0}));
    EXPECT_EQ(Region(outlines[0]), ring);
    EXPECT_EQ(Region(outlines[0]).area(), 80000);
}

TEST(Region, PolygonsOrderedByLowestThenLeftmost)
{
    const Region scattered(Rects{{0, 200, 100, 300}, {300, 0, 400, 100}, {600, 0, 700, 100}});
    const std::vector<Polygon> outlines = scattered.polygons();

    ASSERT_EQ(outlines.size(), 3u);
    EXPECT_EQ(outlines[0].points.front(), (Point{300, 0}));
    EXPECT_EQ(outlines[1].points.front(), (Point{600, 0}));
    EXPECT_EQ(outlines[2].points.front(), (Point{0, 200}));
}

TEST(Region, CornerTouchingPiecesStaySeparate)
{
    const Region diagonal(Rects{{0, 0, 100, 100}, {100, 100, 200, 200}});

    EXPECT_EQ(diagonal.rectangles(), (Rects{{0, 0, 100, 100}, {100, 100, 200, 200}}));
    EXPECT_EQ(diagonal.polygons().size(), 2u);
}

TEST(Region, LayerRegionJoinsRectsAndPolygons)
{
    Cell cell("inv");
    cell.add("met1.drawing", Rect::make(0, 0, 200, 100));
    cell.add("met1.drawing", Polygon::make({{0, 50}, {100, 50}, {100, 200}, {0, 200}}));
    cell.add("li1.drawing", Rect::make(0, 0, 1000, 1000));

    EXPECT_EQ(layer_region(cell, "met1.drawing"), l_shape());
    EXPECT_TRUE(layer_region(cell, "nwell.drawing").empty());
}

}  // namespace
}  // namespace ixtrak::geom
