// Geometry tests
#include <stdexcept>

#include <gtest/gtest.h>

#include "geometry/geometry.hpp"

namespace ilkeep::geometry {
namespace {

TEST(Rect, ContainsItselfAndInnerRectangles)
{
    Rect outer{0, 0, 100, 50};
    EXPECT_TRUE(outer.contains(outer));
    EXPECT_TRUE(outer.contains({10, 10, 90, 40}));
    EXPECT_FALSE(outer.contains({10, 10, 110, 40}));
    EXPECT_FALSE(Rect({10, 10, 90, 40}).contains(outer));
}

TEST(Rect, TouchingEdgesDoNotOverlap)
{
    Rect left{0, 0, 100, 50};
    EXPECT_FALSE(left.overlaps({100, 0, 200, 50}));
    EXPECT_FALSE(left.overlaps({0, 50, 100, 80}));
    EXPECT_FALSE(left.overlaps({100, 50, 200, 80}));
    EXPECT_TRUE(left.overlaps({99, 49, 200, 80}));
    EXPECT_TRUE(Rect({99, 49, 200, 80}).overlaps(left));
}

TEST(Rect, UnitedSpansBothInEitherOrder)
{
    Rect low_left{0, -20, 30, 10};
    Rect high_right{10, 5, 70, 40};
    Rect expected{0, -20, 70, 40};
    EXPECT_EQ(low_left.united(high_right), expected);
    EXPECT_EQ(high_right.united(low_left), expected);
}

TEST(Rect, ExpandedGrowsEachSide)
{
    EXPECT_EQ(Rect({10, 20, 30, 40}).expanded(5, 7), Rect({5, 13, 35, 47}));
    EXPECT_EQ(Rect({10, 20, 30, 40}).expanded(-5, 0), Rect({15, 20, 25, 40}));
}

TEST(Rect, MovedKeepsSize)
{
    EXPECT_EQ(Rect({10, 20, 30, 40}).moved(-15, 100), Rect({-5, 120, 15, 140}));
}

TEST(Rect, CentredSplitsEvenSizes)
{
    EXPECT_EQ(Rect::centred({100, 200}, 40, 60), Rect({80, 170, 120, 230}));
}

TEST(Rect, CentredRefusesOddSize)
{
    EXPECT_THROW(Rect::centred({0, 0}, 41, 60), std::invalid_argument);
    EXPECT_THROW(Rect::centred({0, 0}, 40, 61), std::invalid_argument);
}

TEST(Units, FromUmTakesWholeNanometres)
{
    EXPECT_EQ(from_um(0.005), 5);
    EXPECT_EQ(from_um(2.94), 2940);
    EXPECT_EQ(from_um(-0.15), -150);
    EXPECT_EQ(from_um(0.0), 0);
}

TEST(Units, FromUmRefusesFractionOfNanometre)
{
    EXPECT_THROW(from_um(1.0005), std::invalid_argument);
}

TEST(Units, FromUmOnGridTakesGridMultiplesAndRefusesOneNanometrePast)
{
    EXPECT_EQ(from_um_on_grid(0.645, 5), 645);
    EXPECT_THROW(from_um_on_grid(0.646, 5), std::invalid_argument);
    EXPECT_THROW(from_um_on_grid(0.6455, 5), std::invalid_argument);
}

TEST(Units, RoundUpStopsAtExactMultiples)
{
    EXPECT_EQ(round_up(960, 480), 960);
    EXPECT_EQ(round_up(961, 480), 1440);
    EXPECT_EQ(round_up(959, 480), 960);
}

TEST(Units, UmTextDropsTrailingZeros)
{
    EXPECT_EQ(um_text(1440), "1.44");
    EXPECT_EQ(um_text(-150), "-0.15");
    EXPECT_EQ(um_text(0), "0");
    EXPECT_EQ(um_text(5), "0.005");
    EXPECT_EQ(um_text(2000), "2");
    EXPECT_EQ(um_text(10000), "10");
}

TEST(Cell, BoundingBoxTakesExtremesInEitherOrder)
{
    Layer metal{8, 0, "Metal1"};
    Cell first("first");
    first.add(metal, {0, -20, 30, 10});
    first.add(metal, {10, 5, 70, 40});
    Cell second("second");
    second.add(metal, {10, 5, 70, 40});
    second.add(metal, {0, -20, 30, 10});
    EXPECT_EQ(first.bounding_box(), Rect({0, -20, 70, 40}));
    EXPECT_EQ(second.bounding_box(), Rect({0, -20, 70, 40}));
}

TEST(Cell, RefusesEmptyRectangle)
{
    Cell cell("empty");
    EXPECT_THROW(cell.add({8, 0, "Metal1"}, {10, 10, 10, 20}), std::invalid_argument);
}

}  // namespace
}  // namespace ilkeep::geometry
