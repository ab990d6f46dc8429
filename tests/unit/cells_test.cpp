// Cell and row template tests
#include "cells/library.hpp"
#include "cells/row.hpp"

#include <gtest/gtest.h>

using namespace gb;
namespace L = gb::sky130::layer;

namespace {

Region grown(const Region& region, Coord by) {
    Region copy = region;
    copy.bloat(by, by, by, by);
    return copy;
}

Region meet(const Region& a, const Region& b) {
    Region result;
    result = a & b;
    return result;
}

const Region& layerOf(const std::map<LayerKey, Region>& layers, LayerKey key) {
    static const Region empty;
    auto it = layers.find(key);
    return it == layers.end() ? empty : it->second;
}

// A row of cells, each placed R0 or flipped about its own centre line
std::map<LayerKey, Region> rowOf(const std::vector<std::shared_ptr<Cell>>& parts,
                                 Orientation orientation, Coord base) {
    Cell row;
    row.name = "row";
    Coord x = 0;
    for (const auto& part : parts) {
        row.place(part, Transform(orientation, x, base));
        x += right(part->boundary);
    }
    return flatten(row);
}

}  // namespace

TEST(Library, UnknownCellIsRefused) {
    EXPECT_THROW(cells::build("nokit__inv_1"), std::invalid_argument);
    EXPECT_THROW(cells::isRowCell("nokit__inv_1"), std::invalid_argument);
}

TEST(Library, OnlyTheArrayIsNoRowCell) {
    for (const std::string& name : cells::cellNames())
        EXPECT_EQ(cells::isRowCell(name), name != "gbhv__abut_array") << name;
}

TEST(Library, RowCellsSitOnTheSite) {
    for (const std::string& name : cells::cellNames()) {
        if (!cells::isRowCell(name)) continue;
        SCOPED_TRACE(name);
        auto cell = cells::build(name);
        EXPECT_EQ(left(cell->boundary), 0);
        EXPECT_EQ(bottom(cell->boundary), 0);
        EXPECT_EQ(top(cell->boundary), cells::row::height);
        EXPECT_EQ(right(cell->boundary) % cells::row::site, 0);
    }
}

TEST(Library, EveryVertexOnTheGrid) {
    for (const std::string& name : cells::cellNames()) {
        SCOPED_TRACE(name);
        for (const auto& [key, region] : flatten(*cells::build(name)))
            for (const Polygon& polygon : polygons(region))
                for (auto it = polygon.begin(); it != polygon.end(); ++it) {
                    EXPECT_TRUE(onGrid(gtl::x(*it)));
                    EXPECT_TRUE(onGrid(gtl::y(*it)));
                }
    }
}

TEST(Inverter, GateAreaIsDrawnSizing) {
    auto inv = cells::inv1();
    const Region gates = meet(*inv->find(L::poly), *inv->find(L::diff));
    // 0.75 x 0.5 plus 1.5 x 0.5 um
    EXPECT_EQ((long long)gtl::area(gates), 375000LL + 750000LL);
    EXPECT_EQ(polygons(gates).size(), 2u);
}

TEST(Inverter, AreaMeetsThreeSites) {
    auto inv = cells::inv1();
    EXPECT_EQ(right(inv->boundary), 3 * cells::row::site);
}

TEST(Inverter, FingersShareOneDiffusionPerStage) {
    auto inv = cells::inv4();
    const Region gates = meet(*inv->find(L::poly), *inv->find(L::diff));
    EXPECT_EQ(polygons(gates).size(), 8u);
    EXPECT_EQ((long long)gtl::area(gates), 4 * (375000LL + 750000LL));
    EXPECT_EQ(polygons(*inv->find(L::diff)).size(), 2u);
    EXPECT_EQ(right(inv->boundary), 8 * cells::row::site);
}

TEST(Inverter, EachStageRecordsItsDevices) {
    auto buffer = cells::inverterChain("gbhv__test", {{3, 700, 1450}, {8, 750, 1500}}, "X");
    ASSERT_EQ(buffer->devices.size(), 4u);
    EXPECT_EQ(buffer->devices[0].name, "MN1");
    EXPECT_EQ(buffer->devices[0].kind, sky130::device::nfet);
    EXPECT_EQ(buffer->devices[0].width, 700);
    EXPECT_EQ(buffer->devices[0].fingers, 3);
    EXPECT_EQ(buffer->devices[1].name, "MP1");
    EXPECT_EQ(buffer->devices[1].width, 1450);
    EXPECT_EQ(buffer->devices[3].name, "MP2");
    EXPECT_EQ(buffer->devices[3].fingers, 8);
    EXPECT_EQ(polygons(*buffer->find(L::diff)).size(), 4u);
}

TEST(Inverter, StageTextIsRead) {
    const cells::Stage stage = cells::parseStage("8:750:1325");
    EXPECT_EQ(stage.fingers, 8);
    EXPECT_EQ(stage.nWidth, 750);
    EXPECT_EQ(stage.pWidth, 1325);
}

TEST(Inverter, GarbledStageTextIsRefused) {
    for (const char* text : {"", "8", "8:750", "8:750:1325:1", "8:750:1325x", "8-750-1325",
                             "0:750:1325", "8:0:1325", "8:750:-5", "8:752:1325", "8:750:1327",
                             "a:750:1325"})
        EXPECT_THROW(cells::parseStage(text), std::invalid_argument) << text;
}

TEST(Inverter, ChainRefusesDevicesOutsideTheirZones) {
    EXPECT_THROW(cells::inverterChain("gbhv__test", {}, "Y"), std::invalid_argument);
    EXPECT_NO_THROW(cells::inverterChain("gbhv__test", {{1, 750, 1500}}, "Y"));
    EXPECT_THROW(cells::inverterChain("gbhv__test", {{1, 755, 1500}}, "Y"), std::logic_error);
    EXPECT_THROW(cells::inverterChain("gbhv__test", {{1, 750, 1505}}, "Y"), std::logic_error);
    EXPECT_THROW(cells::inverterChain("gbhv__test", {{1, 285, 1500}}, "Y"), std::invalid_argument);
}

// An access point at a track crossing: an mcon on an li1 pin, or a via with its widest
// met1 enclosure on every side on a met1 pin
Rect accessAt(const std::string& layer, Coord x, Coord y) {
    if (layer == "li1") return cells::mconAt(x, y);
    const Coord half = sky130::rule::via / 2 + sky130::rule::met1OverViaEnd;
    return box(x - half, y - half, x + half, y + half);
}

TEST(Inverter, OutputPinCoversTwoAccessPoints) {
    for (const std::string name :
         {"gbhv__inv_1", "gbhv__inv_4", "gbhv__clkbuf_8", "gbhv__clkbuf_16"}) {
        SCOPED_TRACE(name);
        auto cell = cells::build(name);
        const Port* output = cell->findPort(name.rfind("gbhv__clkbuf", 0) == 0 ? "X" : "Y");
        ASSERT_NE(output, nullptr);
        int points = 0;
        for (int column = 0; column * cells::row::site < right(cell->boundary); ++column)
            for (int track = 0; track < 11; ++track) {
                const Rect access =
                    accessAt(output->layer, cells::trackX(column), cells::trackY(track));
                for (const Rect& shape : output->shapes)
                    if (gtl::contains(shape, access)) {
                        ++points;
                        break;
                    }
            }
        EXPECT_GE(points, 2);
    }
}

TEST(RowTemplate, HvntmEnclosesEveryNDiffusion) {
    for (const char* name :
         {"gbhv__inv_1", "gbhv__inv_4", "gbhv__clkbuf_8", "gbhv__clkbuf_16", "gbhv__fill_1"}) {
        SCOPED_TRACE(name);
        auto cell = cells::build(name);
        const Region nDiff = meet(layerOf(cell->layers, L::diff), layerOf(cell->layers, L::nsdm));
        const Region missing = grown(nDiff, sky130::rule::hvntmOverNDiff) -
                               layerOf(cell->layers, L::hvntm);
        EXPECT_TRUE(missing.empty());
    }
}

TEST(RowTemplate, TapKeepsClearOfNeighbourBands) {
    const auto row = rowOf({cells::inv1(), cells::tap2(), cells::fill1()}, Orientation::R0, 0);
    const Region pTap = meet(layerOf(row, L::tap), layerOf(row, L::psdm));
    ASSERT_FALSE(pTap.empty());
    EXPECT_TRUE(meet(grown(pTap, sky130::rule::hvntmToPTap), layerOf(row, L::hvntm)).empty());
}

TEST(RowTemplate, DiffusionKeepsOffSideEdges) {
    for (const std::string& name : cells::cellNames()) {
        if (!cells::isRowCell(name)) continue;
        SCOPED_TRACE(name);
        auto cell = cells::build(name);
        Region active = layerOf(cell->layers, L::diff) | layerOf(cell->layers, L::tap);
        Rect inner = box(cells::row::diffKeepout, -1000,
                         right(cell->boundary) - cells::row::diffKeepout, 5000);
        Region outside = active;
        Region keep;
        keep.insert(inner);
        outside -= keep;
        EXPECT_TRUE(outside.empty());
    }
}

TEST(Array, RowsAreEqualAndTiled) {
    auto array = cells::abutmentArray();
    const auto flat = flatten(*array);
    const Region& boundaries = layerOf(flat, L::prBoundary);
    // every placed boundary tiles the array exactly once
    EXPECT_EQ((long long)gtl::area(boundaries),
              (long long)(right(array->boundary)) * top(array->boundary));
    EXPECT_EQ(rectangles(boundaries).size(), 1u);
}
