// Geometry tests
#include "geometry/geometry.hpp"

#include <gtest/gtest.h>

#include <set>

using namespace gb;

namespace {

Region regionOf(const Rect& r) {
    Region region;
    region.insert(r);
    return region;
}

long long areaOf(const Region& region) { return (long long)gtl::area(region); }

}  // namespace

TEST(Booleans, AndOrNotXor) {
    const Region a = regionOf(box(0, 0, 1000, 1000));
    const Region b = regionOf(box(500, 500, 1500, 1500));
    EXPECT_EQ(areaOf(a & b), 250000);
    EXPECT_EQ(areaOf(a | b), 1750000);
    EXPECT_EQ(areaOf(a - b), 750000);
    EXPECT_EQ(areaOf(b - a), 750000);
    EXPECT_EQ(areaOf(a ^ b), 1500000);
}

TEST(Booleans, AbuttingShapesMerge) {
    Region both = regionOf(box(0, 0, 480, 100)) | regionOf(box(480, 0, 960, 100));
    EXPECT_EQ(polygons(both).size(), 1u);
    EXPECT_EQ(rectangles(both).size(), 1u);
}

TEST(Booleans, HoleIsCutIntoPolygonsWithoutHoles) {
    Region ring = regionOf(box(0, 0, 1000, 1000)) - regionOf(box(300, 300, 700, 700));
    long long total = 0;
    for (const Polygon& polygon : polygons(ring)) total += (long long)gtl::area(polygon);
    EXPECT_EQ(total, 1000000 - 160000);
}

TEST(Orientations, EightDistinctMatrices) {
    std::set<std::vector<int>> seen;
    for (Orientation o : allOrientations()) {
        const Transform t(o, 0, 0);
        const auto& m = t.matrix();
        seen.insert({m(0, 0), m(0, 1), m(1, 0), m(1, 1)});
    }
    EXPECT_EQ(seen.size(), 8u);
}

TEST(Orientations, KnownImages) {
    const Point p(100, 200);
    auto image = [&](Orientation o) { return Transform(o, 0, 0).apply(p); };
    EXPECT_EQ(image(Orientation::R90), Point(-200, 100));
    EXPECT_EQ(image(Orientation::R180), Point(-100, -200));
    EXPECT_EQ(image(Orientation::R270), Point(200, -100));
    EXPECT_EQ(image(Orientation::MX), Point(100, -200));
    EXPECT_EQ(image(Orientation::MY), Point(-100, 200));
    EXPECT_EQ(image(Orientation::MXR90), Point(200, 100));
    EXPECT_EQ(image(Orientation::MYR90), Point(-200, -100));
}

TEST(Orientations, EachHasAnInverse) {
    const Point p(35, -1270);
    for (Orientation o : allOrientations()) {
        SCOPED_TRACE(orientationName(o));
        const Transform t(o, 480, -4070);
        EXPECT_EQ(t.inverse().apply(t.apply(p)), p);
        EXPECT_EQ(t.apply(t.inverse().apply(p)), p);
        EXPECT_EQ(t.then(t.inverse()), Transform());
        EXPECT_EQ(t.inverse().orientation(),
                  Transform(o, 0, 0).inverse().orientation());
    }
}

TEST(Orientations, GdsReflectionThenRotation) {
    // GDS reflects about x first and then rotates by the angle
    for (Orientation o : allOrientations()) {
        SCOPED_TRACE(orientationName(o));
        const Transform t(o, 0, 0);
        const Orientation rotation = t.angle() == 0    ? Orientation::R0
                                     : t.angle() == 90  ? Orientation::R90
                                     : t.angle() == 180 ? Orientation::R180
                                                        : Orientation::R270;
        Transform rebuilt = t.mirrored() ? Transform(Orientation::MX, 0, 0)
                                               .then(Transform(rotation, 0, 0))
                                         : Transform(rotation, 0, 0);
        EXPECT_EQ(rebuilt, t);
    }
}

TEST(Grid, VertexOneNanometreOffIsRejected) {
    EXPECT_NO_THROW(box(0, 0, 1000, 1000));
    EXPECT_THROW(box(0, 0, 1001, 1000), GridError);
    EXPECT_THROW(box(-1, 0, 1000, 1000), GridError);
    Cell cell;
    cell.name = "offgrid";
    EXPECT_THROW(cell.add(LayerKey{66, 20}, Rect(0, 0, 1000, 1004)), GridError);
    EXPECT_THROW(Transform(Orientation::R0, 3, 0), GridError);
    try {
        box(0, 0, 1001, 1000);
    } catch (const GridError& error) {
        EXPECT_NE(std::string(error.what()).find("off the 5 nm grid"), std::string::npos)
            << error.what();
    }
}

TEST(Grid, EmptyBoxIsRejected) {
    EXPECT_THROW(box(0, 0, 0, 1000), std::invalid_argument);
    EXPECT_THROW(box(0, 1000, 500, 500), std::invalid_argument);
}

TEST(Hierarchy, FlattenAppliesPlacement) {
    auto leaf = std::make_shared<Cell>();
    leaf->name = "leaf";
    leaf->add(LayerKey{66, 20}, box(0, 0, 100, 200));
    Cell parent;
    parent.name = "parent";
    parent.place(leaf, Transform(Orientation::MY, 1000, 0));
    const auto flat = flatten(parent);
    const auto pieces = rectangles(flat.at(LayerKey{66, 20}));
    ASSERT_EQ(pieces.size(), 1u);
    EXPECT_EQ(pieces[0], Rect(900, 0, 1000, 200));
    EXPECT_EQ(hierarchy(parent).size(), 2u);
    EXPECT_EQ(hierarchy(parent).back(), &parent);
}
