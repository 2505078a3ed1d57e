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

TEST(Cell, EmptyNameFails)
{
    EXPECT_THROW(Cell(""), Error);
}

}  // namespace
}  // namespace ixtrak::geom
