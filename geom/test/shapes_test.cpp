#include <gtest/gtest.h>

#include "ixtrak/geom/error.hpp"
#include "ixtrak/geom/shapes.hpp"

namespace ixtrak::geom {
namespace {

TEST(Rect, NormalisesCorners)
{
    const Rect rect = Rect::make(500, 300, -100, 0);

    EXPECT_EQ(rect, (Rect{-100, 0, 500, 300}));
    EXPECT_EQ(rect.width(), 600);
    EXPECT_EQ(rect.height(), 300);
}

TEST(Rect, OffGridCoordinateFails)
{
    EXPECT_THROW(Rect::make(0, 0, 7, 10), Error);
    EXPECT_THROW(Rect::make(0, -3, 10, 10), Error);
    EXPECT_THROW(Rect::make(1, 0, 10, 10), Error);
    EXPECT_THROW(Rect::make(0, 0, 10, 12), Error);
}

TEST(Rect, ZeroAreaFails)
{
    EXPECT_THROW(Rect::make(0, 0, 0, 10), Error);
    EXPECT_THROW(Rect::make(0, 10, 20, 10), Error);
    EXPECT_THROW(Rect::make(5, 5, 5, 5), Error);
}

TEST(Polygon, KeepsCornersOnly)
{
    const Polygon polygon = Polygon::make({{0, 0}, {100, 0}, {200, 0}, {200, 100}, {100, 100},
                                           {100, 200}, {0, 200}, {0, 100}, {0, 0}});

    EXPECT_EQ(polygon.points,
              (std::vector<Point>{{0, 0}, {200, 0}, {200, 100}, {100, 100}, {100, 200}, {0, 200}}));
}

TEST(Polygon, DropsRepeatedPointsAndSpikes)
{
    const Polygon polygon =
        Polygon::make({{0, 0}, {100, 0}, {100, 0}, {100, 100}, {150, 100}, {0, 100}});

    EXPECT_EQ(polygon.points, (std::vector<Point>{{0, 0}, {100, 0}, {100, 100}, {0, 100}}));
}

TEST(Polygon, OffGridFails)
{
    EXPECT_THROW(Polygon::make({{0, 0}, {102, 0}, {102, 100}, {0, 100}}), Error);
    EXPECT_THROW(Polygon::make({{0, 0}, {100, 0}, {100, 100}, {0, 100}, {0, 53}}), Error);
    EXPECT_THROW(Polygon::make({{0, -1}, {100, -1}, {100, 100}, {0, 100}}), Error);
}

TEST(Polygon, DiagonalEdgeFails)
{
    EXPECT_THROW(Polygon::make({{0, 0}, {100, 0}, {100, 100}, {50, 150}, {0, 100}}), Error);
    EXPECT_THROW(Polygon::make({{0, 0}, {100, 0}, {100, 100}, {5, 100}}), Error);
}

TEST(Polygon, FewerThanFourCornersFails)
{
    EXPECT_THROW(Polygon::make({{0, 0}, {100, 0}, {100, 100}}), Error);
    EXPECT_THROW(Polygon::make({{0, 0}, {100, 0}, {200, 0}, {100, 0}}), Error);
    EXPECT_THROW(Polygon::make({{0, 0}, {100, 0}, {100, 100}, {100, 0}}), Error);
    EXPECT_THROW(Polygon::make({}), Error);
}

TEST(Polygon, ZeroAreaFails)
{
    // two lobes wound in opposite directions cancel
    EXPECT_THROW(Polygon::make({{0, 0}, {200, 0}, {200, 100}, {100, 100}, {100, -100}, {0, -100}}),
                 Error);
    EXPECT_NO_THROW(
        Polygon::make({{0, 0}, {200, 0}, {200, 100}, {100, 100}, {100, -200}, {0, -200}}));
}

TEST(Polygon, CoordinateRange)
{
    const Coord edge = max_polygon_coordinate;

    EXPECT_NO_THROW(Polygon::make({{-edge, -edge}, {edge, -edge}, {edge, edge}, {-edge, edge}}));
    EXPECT_THROW(Polygon::make({{0, 0}, {edge + 5, 0}, {edge + 5, 10}, {0, 10}}), Error);
    EXPECT_THROW(Polygon::make({{0, -edge - 5}, {10, -edge - 5}, {10, 0}, {0, 0}}), Error);
}

TEST(Polygon, Equality)
{
    const Polygon square = Polygon::make({{0, 0}, {100, 0}, {100, 100}, {0, 100}});

    EXPECT_EQ(square, Polygon::make({{0, 0}, {100, 0}, {100, 100}, {0, 100}, {0, 0}}));
    EXPECT_NE(square, Polygon::make({{100, 0}, {100, 100}, {0, 100}, {0, 0}}));
    EXPECT_EQ((Point{5, 10}), (Point{5, 10}));
    EXPECT_NE((Point{5, 10}), (Point{10, 5}));
}

TEST(Cell, KeepsInsertionOrder)
{
    Cell cell("inv");
    cell.add("met1.drawing", Rect::make(0, 0, 100, 50));
    cell.add("li1.drawing", Rect::make(0, 0, 20, 20));
    cell.add("met1.drawing", Rect::make(0, 100, 100, 150));
    cell.add("met1.label", Label{"A", 50, 25});

    EXPECT_EQ(cell.name(), "inv");
    EXPECT_EQ(cell.layers(),
              (std::vector<std::string>{"met1.drawing", "li1.drawing", "met1.label"}));
    EXPECT_EQ(cell.rects("met1.drawing"),
              (std::vector<Rect>{{0, 0, 100, 50}, {0, 100, 100, 150}}));
    EXPECT_EQ(cell.labels("met1.label"), (std::vector<Label>{{"A", 50, 25}}));
    EXPECT_TRUE(cell.rects("met1.label").empty());
    EXPECT_TRUE(cell.labels("nwell.drawing").empty());
}

TEST(Cell, ChecksShapesOnAdd)
{
    Cell cell("inv");

    EXPECT_THROW(cell.add("met1.drawing", Rect{0, 0, 7, 10}), Error);
    EXPECT_THROW(cell.add("met1.drawing", Rect{0, 0, 0, 10}), Error);
    EXPECT_THROW(cell.add("met1.label", Label{"A", 3, 0}), Error);
    EXPECT_THROW(cell.add("met1.label", Label{"", 0, 0}), Error);
    EXPECT_THROW(cell.add("", Rect{0, 0, 10, 10}), Error);
    EXPECT_TRUE(cell.layers().empty());

    cell.add("met1.drawing", Rect{10, 10, 0, 0});
    EXPECT_EQ(cell.rects("met1.drawing"), (std::vector<Rect>{{0, 0, 10, 10}}));
}

TEST(Cell, KeepsPolygons)
{
    Cell cell("inv");
    cell.add("poly.drawing", Polygon{{{0, 0}, {100, 0}, {100, 100}, {50, 100}, {0, 100}, {0, 0}}});
    cell.add("met1.drawing", Rect::make(0, 0, 100, 50));
    cell.add("poly.drawing", Polygon::make({{0, 200}, {100, 200}, {100, 300}, {0, 300}}));

    EXPECT_EQ(cell.layers(), (std::vector<std::string>{"poly.drawing", "met1.drawing"}));
    EXPECT_EQ(cell.polygons("poly.drawing"),
              (std::vector<Polygon>{{{{0, 0}, {100, 0}, {100, 100}, {0, 100}}},
                                    {{{0, 200}, {100, 200}, {100, 300}, {0, 300}}}}));
    EXPECT_TRUE(cell.rects("poly.drawing").empty());
    EXPECT_TRUE(cell.polygons("met1.drawing").empty());
    EXPECT_TRUE(cell.polygons("nwell.drawing").empty());
}

TEST(Cell, ChecksPolygonsOnAdd)
{
    Cell cell("inv");

    EXPECT_THROW(cell.add("poly.drawing", Polygon{{{0, 0}, {100, 0}, {100, 100}, {50, 150}}}),
                 Error);
    EXPECT_THROW(cell.add("poly.drawing", Polygon{{{0, 0}, {7, 0}, {7, 100}, {0, 100}}}), Error);
    EXPECT_THROW(cell.add("poly.drawing", Polygon{}), Error);
    EXPECT_THROW(cell.add("", Polygon::make({{0, 0}, {10, 0}, {10, 10}, {0, 10}})), Error);
    EXPECT_TRUE(cell.layers().empty());
}

TEST(Cell, EmptyNameFails)
{
    EXPECT_THROW(Cell(""), Error);
}

}  // namespace
}  // namespace ixtrak::geom
