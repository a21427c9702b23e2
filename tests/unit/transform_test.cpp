// Transform tests
#include <stdexcept>
#include <vector>

#include <gtest/gtest.h>

#include "geometry/geometry.hpp"

namespace ilkeep::geometry {
namespace {

const std::vector<Orientation> all_orientations = {
    Orientation::N, Orientation::W, Orientation::S, Orientation::E,
    Orientation::FN, Orientation::FW, Orientation::FS, Orientation::FE,
};

struct OrientedPoint {
    Orientation orientation;
    Point expected;
};

// Reflect about the x axis, (x, y) -> (x, -y), then rotate counter-clockwise.
const std::vector<OrientedPoint> image_of_one_two = {
    {Orientation::N, {1, 2}},
    {Orientation::W, {-2, 1}},
    {Orientation::S, {-1, -2}},
    {Orientation::E, {2, -1}},
    {Orientation::FS, {1, -2}},
    {Orientation::FE, {2, 1}},
    {Orientation::FN, {-1, 2}},
    {Orientation::FW, {-2, -1}},
};

TEST(Transform, EachOrientationMovesOneTwo)
{
    for (const auto& entry : image_of_one_two) {
        Transform transform{entry.orientation, {0, 0}};
        Point image = transform.apply(Point{1, 2});
        EXPECT_EQ(image.x, entry.expected.x) << orientation_name(entry.orientation);
        EXPECT_EQ(image.y, entry.expected.y) << orientation_name(entry.orientation);
    }
}

TEST(Transform, OffsetAddsAfterRotation)
{
    Transform transform{Orientation::W, {100, 50}};
    Point image = transform.apply(Point{1, 2});
    EXPECT_EQ(image.x, 98);
    EXPECT_EQ(image.y, 51);
}

TEST(Transform, RectangleStaysOrdered)
{
    Transform transform{Orientation::S, {0, 0}};
    EXPECT_EQ(transform.apply(Rect{10, 20, 30, 60}), Rect({-30, -60, -10, -20}));
}

TEST(Transform, ThenMatchesApplyingBothInSequence)
{
    const std::vector<Point> probes = {{0, 0}, {1, 2}, {-7, 3}, {250, -40}};
    for (Orientation inner_orientation : all_orientations) {
        for (Orientation outer_orientation : all_orientations) {
            Transform inner{inner_orientation, {30, -70}};
            Transform outer{outer_orientation, {-500, 1100}};
            Transform combined = inner.then(outer);
            for (Point probe : probes) {
                Point sequence = outer.apply(inner.apply(probe));
                Point once = combined.apply(probe);
                EXPECT_TRUE(once == sequence)
                    << orientation_name(inner_orientation) << " then " << orientation_name(outer_orientation) << " at ("
                    << probe.x << ", " << probe.y << ") gives (" << once.x << ", " << once.y << "), not (" << sequence.x
                    << ", " << sequence.y << ")";
            }
        }
    }
}

TEST(Transform, NamesRoundTrip)
{
    for (Orientation orientation : all_orientations)
        EXPECT_EQ(orientation_from_name(orientation_name(orientation)), orientation);
}

TEST(Transform, UnknownOrientationNameThrows)
{
    EXPECT_THROW(orientation_from_name("R90"), std::invalid_argument);
    EXPECT_THROW(orientation_from_name("n"), std::invalid_argument);
    EXPECT_THROW(orientation_from_name(""), std::invalid_argument);
}

TEST(Transform, FromPartsMatchesGdsiiStrans)
{
    EXPECT_EQ(Transform::from_parts(true, 180, {}).orientation, Orientation::FN);
    EXPECT_EQ(Transform::from_parts(false, -90, {}).orientation, Orientation::E);
    EXPECT_EQ(Transform::from_parts(true, 450, {}).orientation, Orientation::FE);
    EXPECT_THROW(Transform::from_parts(false, 45, {}), std::invalid_argument);
}

TEST(Transform, FlattenedPlacesInstanceShapes)
{
    Layer metal{8, 0, "Metal1"};
    Cell child("child");
    child.add(metal, {0, 0, 10, 20}, "A");
    Cell parent("parent");
    parent.add_instance(child, {Orientation::FN, {100, 0}});
    auto shapes = parent.flattened();
    ASSERT_EQ(shapes.size(), 1u);
    EXPECT_EQ(shapes.front().rect, Rect({90, 0, 100, 20}));
    EXPECT_EQ(shapes.front().net, "A");
}

}  // namespace
}  // namespace ilkeep::geometry
