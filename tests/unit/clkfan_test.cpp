// Clock fan-out macro tests
#include "macro/clkfan.hpp"
#include "cells/library.hpp"
#include "cells/row.hpp"
#include "tech/sky130.hpp"
#include "writers/writers.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using namespace gb;
namespace L = sky130::layer;
using cells::row::height;
using cells::row::site;

namespace {

constexpr Coord kHalo = 2300;

// Build each view once per run, because the larger macros take a while to draw
const macro::Clkfan& built(int outputs, bool cut = false) {
    static std::map<std::pair<int, bool>, macro::Clkfan> views;
    auto found = views.find({outputs, cut});
    if (found == views.end())
        found = views.emplace(std::pair{outputs, cut}, macro::clkfan(outputs, cut)).first;
    return found->second;
}

// A layer of a flattened cell; a missing layer is an error
const Region& layerOf(const std::map<LayerKey, Region>& layers, LayerKey key) {
    auto found = layers.find(key);
    if (found == layers.end())
        throw std::runtime_error("no shapes on layer " + std::to_string(key.layer) + "/" +
                                 std::to_string(key.datatype));
    return found->second;
}

bool covers(const Region& region, const Rect& shape) {
    Region rest;
    rest.insert(shape);
    rest -= region;
    return rest.empty();
}

bool overlaps(const Region& region, const Rect& shape) {
    Region common;
    common.insert(shape);
    common &= region;
    return !common.empty();
}

// Distance from the n-well's extents to the boundary on each side, in nm
struct Margins {
    Coord left = 0;
    Coord right = 0;
    Coord bottom = 0;
    Coord top = 0;
    Coord least() const { return std::min({left, right, bottom, top}); }
};

Margins wellMargins(const Cell& cell) {
    const auto layers = flatten(cell);
    Rect well;
    if (!gtl::extents(well, layerOf(layers, L::nwell)))
        throw std::runtime_error(cell.name + " has no n-well");
    return {gb::left(well) - gb::left(cell.boundary), gb::right(cell.boundary) - gb::right(well),
            gb::bottom(well) - gb::bottom(cell.boundary), gb::top(cell.boundary) - gb::top(well)};
}

std::string describe(const Margins& margins) {
    return "left " + formatMicrons(margins.left) + ", right " + formatMicrons(margins.right) +
           ", bottom " + formatMicrons(margins.bottom) + ", top " + formatMicrons(margins.top) +
           " um";
}

// A bare cell of 10 um square with one n-well rectangle
Cell wellCell(Coord x0, Coord y0, Coord x1, Coord y1) {
    Cell cell;
    cell.name = "well_probe";
    cell.boundary = box(0, 0, 10000, 10000);
    cell.add(L::nwell, box(x0, y0, x1, y1));
    return cell;
}

// Lines of a LEF text whose first word is the given keyword
std::vector<std::string> linesStarting(const std::string& text, const std::string& keyword) {
    std::vector<std::string> found;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string word;
        if (words >> word && word == keyword) found.push_back(line);
    }
    return found;
}

// Faults of a block abstract: its class, a site, the quiet supply as a pin, no obstructions
std::vector<std::string> blockFaults(const std::string& lef) {
    std::vector<std::string> faults;
    const auto classes = linesStarting(lef, "CLASS");
    if (classes.size() != 1 || classes.front() != "  CLASS BLOCK ;")
        faults.push_back("not exactly one CLASS BLOCK line");
    if (!linesStarting(lef, "SITE").empty()) faults.push_back("has a SITE line");
    const auto pins = linesStarting(lef, "PIN");
    if (pins.empty()) faults.push_back("has no pins");
    for (const std::string& line : pins) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        if (name == "VPWRQ") faults.push_back("names pin VPWRQ");
    }
    if (linesStarting(lef, "OBS").size() != 1) faults.push_back("not exactly one OBS");
    return faults;
}

void report(const std::vector<std::string>& faults) {
    for (const std::string& fault : faults) std::cout << "  caught: " << fault << "\n";
}

// Compare each tile's centre-line met2 with tile::centreX plus the tile's x, and the
// finals' input mcons at one height with each other about that x
void checkTiles(const macro::Clkfan& fan) {
    const Cell& cell = *fan.cell;
    const auto layers = flatten(cell);
    const Region& met2 = layerOf(layers, L::met2);
    const Region& mcon = layerOf(layers, L::mcon);
    const Point access(cells::trackX(0), cells::trackY(4));

    int tiles = 0;
    std::set<Coord> centres;
    std::set<std::pair<Coord, Coord>> lines;
    std::set<std::pair<Coord, Coord>> pairs;
    for (const Instance& tileUse : cell.instances) {
        const std::string& name = tileUse.cell->name;
        if (name.size() < 5 || name.compare(name.size() - 5, 5, "_tile") != 0) continue;
        ++tiles;
        const Coord tileX = tileUse.transform.dx();
        const Coord tileY = tileUse.transform.dy();
        const Coord centre = tileX + macro::tile::centreX;
        SCOPED_TRACE(name + " at y " + formatMicrons(tileY));

        // The centre line's met2 at the tile's mid height: the piece that holds the line's x
        // must be centred on it
        const Coord middle = tileY + macro::kTilePitch / 2;
        Region band;
        band.insert(Rect(tileX, middle - kGrid, tileX + macro::tile::width, middle + kGrid));
        band &= met2;
        Coord lineLeft = 0;
        Coord lineRight = 0;
        for (const Rect& piece : rectangles(band))
            if (left(piece) <= centre && right(piece) >= centre) {
                lineLeft = left(piece);
                lineRight = right(piece);
            }
        EXPECT_EQ(lineLeft + lineRight, 2 * centre);

        // The four finals' A access points, from each placed clkbuf_16: each must hold an
        // mcon, and the two at one height must sum to twice the centre line's x
        std::map<Coord, std::vector<Coord>> inputs;
        for (const Instance& driver : tileUse.cell->instances) {
            if (driver.cell->name != "gbhv__clkbuf_16") continue;
            const Port* a = driver.cell->findPort("A");
            ASSERT_NE(a, nullptr);
            ASSERT_FALSE(a->shapes.empty());
            EXPECT_TRUE(gtl::contains(a->shapes.front(), access));
            const Point point = driver.transform.then(tileUse.transform).apply(access);
            EXPECT_TRUE(covers(mcon, cells::mconAt(gtl::x(point), gtl::y(point))))
                << "no mcon at (" << gtl::x(point) << ", " << gtl::y(point) << ")";
            inputs[gtl::y(point)].push_back(gtl::x(point));
        }
        ASSERT_EQ(inputs.size(), 2u);
        for (const auto& [y, xs] : inputs) {
            ASSERT_EQ(xs.size(), 2u) << "at y " << y;
            EXPECT_EQ(xs[0] + xs[1], 2 * centre) << "at y " << y;
            EXPECT_NE(xs[0], xs[1]);
        }
        lines.insert({lineLeft, lineRight});
        for (const auto& [y, xs] : inputs)
            pairs.insert({std::min(xs[0], xs[1]), std::max(xs[0], xs[1])});
        centres.insert(centre);
    }
    EXPECT_EQ(tiles, int(fan.plan.tiles.size()));

    // print each distinct figure once
    std::cout << cell.name << ": " << tiles << " tiles, centre x";
    for (Coord centre : centres) std::cout << " " << formatMicrons(centre);
    std::cout << ", line";
    for (const auto& [from, to] : lines)
        std::cout << " " << formatMicrons(from) << "-" << formatMicrons(to);
    std::cout << ", inputs";
    for (const auto& [from, to] : pairs)
        std::cout << " " << formatMicrons(from) << "/" << formatMicrons(to);
    std::cout << " um\n";
}

}  // namespace

// Equal wires

TEST(ClkfanWires, OutputsAndTrunksAreEqual) {
    for (int outputs : {16, 64, 128}) {
        SCOPED_TRACE(outputs);
        const macro::Clkfan* fan = nullptr;
        ASSERT_NO_THROW(fan = &built(outputs));
        ASSERT_EQ(int(fan->outputs.size()), outputs);
        ASSERT_EQ(fan->trunk.size(), fan->plan.tiles.size());
        ASSERT_FALSE(fan->trunk.empty());
        const Coord wire = fan->outputs.front().length();
        const Coord trunk = fan->trunk.front();
        std::cout << outputs << " outputs: " << fan->outputs.size() << " wires of "
                  << formatMicrons(wire) << " um, " << fan->trunk.size() << " trunks of "
                  << formatMicrons(trunk) << " um\n";
        EXPECT_GT(wire, 0);
        EXPECT_GT(trunk, 0);
        for (const macro::OutputWire& output : fan->outputs)
            EXPECT_EQ(output.length(), wire) << output.pin;
        for (size_t tile = 0; tile < fan->trunk.size(); ++tile)
            EXPECT_EQ(fan->trunk[tile], trunk) << "tile " << tile;
    }
    EXPECT_EQ(built(16).trunk.size(), 4u);
}

// A via2 left alone on a run's end has only its met3 pad, under the kit's least met3 area
TEST(ClkfanWires, NoMet3PieceUnderTheLeastArea) {
    constexpr long long leastArea = 240000;  // 0.24 um2 (met3.6), in nm2
    for (int outputs : {16, 64, 128}) {
        SCOPED_TRACE(outputs);
        const auto layers = flatten(*built(outputs).cell);
        long long smallest = -1;
        int pieces = 0;
        for (const Polygon& piece : polygons(layerOf(layers, L::met3))) {
            const long long area = gtl::area(piece);
            if (smallest < 0 || area < smallest) smallest = area;
            ++pieces;
            EXPECT_GE(area, leastArea) << "met3 piece at " << formatMicrons(gtl::x(*piece.begin()))
                                       << ", " << formatMicrons(gtl::y(*piece.begin()));
        }
        std::cout << outputs << " outputs: " << pieces << " met3 pieces, the smallest "
                  << double(smallest) / 1e6 << " um2\n";
    }
}

TEST(ClkfanWires, OutputPiecesLieOnTheirLayers) {
    const macro::Clkfan& fan = built(16);
    const Cell& cell = *fan.cell;
    const auto layers = flatten(cell);
    int pieces = 0;
    for (const macro::OutputWire& output : fan.outputs) {
        SCOPED_TRACE(output.pin);
        ASSERT_FALSE(output.pieces.empty());
        for (size_t index = 0; index < output.pieces.size(); ++index) {
            const macro::WirePiece& piece = output.pieces[index];
            const Region& metal = layerOf(layers, sky130::pinLayers(piece.layer).drawing);

            // Grow the centre line by one grid step across it, not along it, because the
            // last piece ends exactly on the boundary
            const bool across = gtl::x(piece.from) == gtl::x(piece.to);
            const Coord growX = across ? kGrid : 0;
            const Coord growY = across ? 0 : kGrid;
            const Rect line(std::min(gtl::x(piece.from), gtl::x(piece.to)) - growX,
                            std::min(gtl::y(piece.from), gtl::y(piece.to)) - growY,
                            std::max(gtl::x(piece.from), gtl::x(piece.to)) + growX,
                            std::max(gtl::y(piece.from), gtl::y(piece.to)) + growY);
            EXPECT_TRUE(covers(metal, line)) << "piece " << index << " on " << piece.layer;
            if (index + 1 < output.pieces.size()) {
                EXPECT_EQ(piece.to, output.pieces[index + 1].from) << "piece " << index;
            }
            ++pieces;
        }

        // the last piece ends at the boundary, inside the output's pin
        const Point end = output.pieces.back().to;
        EXPECT_EQ(gtl::x(end), right(cell.boundary));
        const Port* pin = cell.findPort(output.pin);
        ASSERT_NE(pin, nullptr);
        ASSERT_FALSE(pin->shapes.empty());
        EXPECT_TRUE(gtl::contains(pin->shapes.front(), end));
    }
    std::cout << "16 outputs: " << pieces << " pieces on their layers\n";
}

// Ports

TEST(ClkfanPorts, OrderLayersAndEdges) {
    const Cell& cell = *built(16).cell;
    std::vector<std::string> expected = {"CLK"};
    for (int output = 0; output < 16; ++output)
        expected.push_back("CLKOUT[" + std::to_string(output) + "]");
    expected.push_back("VPWR");
    expected.push_back("VGND");
    std::vector<std::string> names;
    for (const Port& port : cell.ports) names.push_back(port.name);
    std::cout << cell.name << ": " << names.size() << " ports, " << names.front() << " to "
              << names.back() << "\n";
    EXPECT_EQ(names, expected);

    for (const Port& port : cell.ports) {
        if (port.name != "CLK" && port.name.rfind("CLKOUT[", 0) != 0) continue;
        SCOPED_TRACE(port.name);
        EXPECT_EQ(port.layer, "met3");
        ASSERT_FALSE(port.shapes.empty());
        for (const Rect& shape : port.shapes) {
            if (port.name == "CLK") {
                EXPECT_EQ(left(shape), left(cell.boundary));
            } else {
                EXPECT_EQ(right(shape), right(cell.boundary));
            }
        }
    }
}

TEST(ClkfanPorts, QuietSupplyIsALabelExceptInTheCutView) {
    const Cell& cell = *built(16).cell;
    const Cell& cutView = *built(16, true).cell;
    EXPECT_EQ(cell.findPort("VPWRQ"), nullptr);
    const bool labelled = std::any_of(cell.labels.begin(), cell.labels.end(),
                                      [](const NetLabel& label) { return label.name == "VPWRQ"; });
    EXPECT_TRUE(labelled);
    EXPECT_NE(cutView.findPort("VPWRQ"), nullptr);
    std::cout << cell.name << ": VPWRQ " << (labelled ? "label" : "missing") << "; "
              << cutView.name << ": VPWRQ " << (cutView.findPort("VPWRQ") ? "port" : "missing")
              << "\n";
}

// Halo

TEST(ClkfanHalo, WellClearsTheBoundary) {
    for (int outputs : {16, 64}) {
        SCOPED_TRACE(outputs);
        const Margins margins = wellMargins(*built(outputs).cell);
        std::cout << macro::clkfanName(outputs) << " n-well margins: " << describe(margins) << "\n";
        EXPECT_GE(margins.least(), kHalo) << describe(margins);
    }
}

TEST(ClkfanHalo, MarginsCatchAPlantedWell) {
    // exactly at the limit, and one grid step past it on each side
    EXPECT_EQ(wellMargins(wellCell(2300, 2300, 7700, 7700)).least(), 2300);
    EXPECT_EQ(wellMargins(wellCell(2295, 2400, 7600, 7600)).least(), 2295);
    EXPECT_EQ(wellMargins(wellCell(2400, 2400, 7705, 7600)).least(), 2295);
    EXPECT_EQ(wellMargins(wellCell(2400, 2295, 7600, 7600)).least(), 2295);
    EXPECT_EQ(wellMargins(wellCell(2400, 2400, 7600, 7705)).least(), 2295);

    // the smaller of two unequal sides, in both orders
    EXPECT_EQ(wellMargins(wellCell(2500, 3000, 7000, 7000)).least(), 2500);
    EXPECT_EQ(wellMargins(wellCell(3000, 3000, 7500, 7000)).least(), 2500);

    // a well past the boundary, and none at all
    const Margins outside = wellMargins(wellCell(-100, 2400, 7600, 7600));
    std::cout << "  planted: " << describe(outside) << "\n";
    EXPECT_LT(outside.least(), kHalo);
    Cell bare;
    bare.name = "bare";
    bare.boundary = box(0, 0, 10000, 10000);
    EXPECT_THROW(wellMargins(bare), std::runtime_error);
}

// Helpers

TEST(ClkfanHelpers, CoverAndOverlapAreExact) {
    Region square;
    square.insert(box(0, 0, 1000, 1000));
    EXPECT_TRUE(covers(square, box(0, 0, 1000, 1000)));
    EXPECT_FALSE(covers(square, box(0, 0, 1005, 1000)));
    EXPECT_FALSE(covers(square, box(-5, 0, 1000, 1000)));
    EXPECT_FALSE(covers(Region(), box(0, 0, 5, 5)));
    EXPECT_TRUE(overlaps(square, box(995, 0, 1005, 5)));
    EXPECT_FALSE(overlaps(square, box(1000, 0, 1005, 5)));
    EXPECT_THROW(layerOf({}, L::met3), std::runtime_error);
    std::cout << "  1 um square: covers itself, not one grid step more; a touching box does "
                 "not overlap\n";
}

// Resistors

TEST(ClkfanResistors, FourMetal3Resistors) {
    const Cell& cell = *built(16).cell;
    int resistors = 0;
    for (const Device& device : cell.devices) {
        if (device.kind != sky130::device::met3Resistor) continue;
        SCOPED_TRACE(device.name);
        ++resistors;
        EXPECT_EQ(device.type, DeviceType::Resistor);
        EXPECT_EQ(device.width, 500);
        EXPECT_EQ(device.length, 600);
    }
    EXPECT_EQ(resistors, 4);

    // The joints run along x, so a marker's x extent is its length, and met3 must continue
    // past both of its ends
    const auto layers = flatten(cell);
    const std::vector<Rect> markers = rectangles(layerOf(layers, L::met3Res));
    const Region& met3 = layerOf(layers, L::met3);
    std::cout << cell.name << ": " << resistors << " resistors, " << markers.size()
              << " markers\n";
    ASSERT_EQ(markers.size(), 4u);
    for (const Rect& marker : markers) {
        const Coord along = right(marker) - left(marker);
        const Coord across = top(marker) - bottom(marker);
        std::cout << "  marker at (" << formatMicrons(left(marker)) << ", "
                  << formatMicrons(bottom(marker)) << "): " << formatMicrons(across) << " by "
                  << formatMicrons(along) << " um\n";
        EXPECT_EQ(across, 500);
        EXPECT_EQ(along, 600);
        EXPECT_TRUE(covers(met3, marker));
        EXPECT_TRUE(covers(met3, box(left(marker) - kGrid, bottom(marker), left(marker),
                                     top(marker))));
        EXPECT_TRUE(covers(met3, box(right(marker), bottom(marker), right(marker) + kGrid,
                                     top(marker))));
    }

    // the cut view: no marker, and a gap in met3 where each one was
    const auto cutLayers = flatten(*built(16, true).cell);
    auto cutMarkers = cutLayers.find(L::met3Res);
    EXPECT_TRUE(cutMarkers == cutLayers.end() || cutMarkers->second.empty());
    const Region& cutMet3 = layerOf(cutLayers, L::met3);
    for (const Rect& marker : markers) EXPECT_FALSE(overlaps(cutMet3, marker));
}

// Input diode

void collectDevices(const Cell& cell, std::vector<Device>& devices) {
    devices.insert(devices.end(), cell.devices.begin(), cell.devices.end());
    for (const auto& instance : cell.instances) collectDevices(*instance.cell, devices);
}

TEST(ClkfanDiode, OneDiodeUnderItsMarkersOnClk) {
    const Cell& cell = *built(16).cell;
    std::vector<Device> devices;
    collectDevices(cell, devices);
    std::vector<Device> diodes;
    for (const Device& device : devices)
        if (device.type == DeviceType::Diode) diodes.push_back(device);
    ASSERT_EQ(diodes.size(), 1u);
    EXPECT_EQ(diodes[0].kind, sky130::device::nDiode);

    // the marker is one rectangle of the recorded area and perimeter, all of it diffusion
    const auto layers = flatten(cell);
    const std::vector<Rect> markers = rectangles(layerOf(layers, L::diodeMarker));
    ASSERT_EQ(markers.size(), 1u);
    const Rect& marker = markers[0];
    const Coord w = right(marker) - left(marker);
    const Coord h = top(marker) - bottom(marker);
    std::cout << "diode " << formatMicrons(w) << " x " << formatMicrons(h) << " um at ("
              << formatMicrons(left(marker)) << ", " << formatMicrons(bottom(marker)) << ")\n";
    EXPECT_EQ((long long)w * h, diodes[0].area);
    EXPECT_EQ(2 * (w + h), diodes[0].perimeter);
    EXPECT_TRUE(covers(layerOf(layers, L::diff), marker));

    // N+ and thick oxide over it, hvntm round it, and no n-well within difftap.9
    EXPECT_TRUE(covers(layerOf(layers, L::nsdm), marker));
    EXPECT_TRUE(covers(layerOf(layers, L::hvi), marker));
    const Coord hvntm = sky130::rule::hvntmOverNDiff;
    EXPECT_TRUE(covers(layerOf(layers, L::hvntm), box(left(marker) - hvntm, bottom(marker) - hvntm,
                                                      right(marker) + hvntm, top(marker) + hvntm)));
    const Coord space = sky130::rule::mvNDiffToNwell;
    EXPECT_FALSE(overlaps(layerOf(layers, L::nwell),
                          box(left(marker) - space + kGrid, bottom(marker) - space + kGrid,
                              right(marker) + space - kGrid, top(marker) + space - kGrid)));

    // a via2 above the diode lands on CLK's met3 wire, which reaches the pin
    const Port* clk = cell.findPort("CLK");
    ASSERT_NE(clk, nullptr);
    const Rect& pin = clk->shapes.at(0);
    const Coord clkY = (bottom(pin) + top(pin)) / 2;
    bool landed = false;
    for (const Rect& cut : rectangles(layerOf(layers, L::via2)))
        if (left(cut) >= left(marker) && right(cut) <= right(marker) &&
            bottom(cut) < clkY && top(cut) > clkY)
            landed = covers(layerOf(layers, L::met3), box(0, bottom(cut), right(cut), top(cut)));
    EXPECT_TRUE(landed);
}

// LEF

TEST(ClkfanLef, BlockAbstract) {
    const std::string lef = writers::lefMacro(*built(16).cell, "gbhv");
    std::cout << "LEF: " << linesStarting(lef, "CLASS").size() << " CLASS, "
              << linesStarting(lef, "SITE").size() << " SITE, " << linesStarting(lef, "PIN").size()
              << " PIN, " << linesStarting(lef, "OBS").size() << " OBS\n";
    EXPECT_EQ(blockFaults(lef), std::vector<std::string>{});
    EXPECT_EQ(linesStarting(lef, "PIN").size(), 19u);
}

TEST(ClkfanLef, FaultsAreCaught) {
    const std::string cutLef = writers::lefMacro(*built(16, true).cell, "gbhv");
    report(blockFaults(cutLef));
    EXPECT_EQ(blockFaults(cutLef), std::vector<std::string>{"names pin VPWRQ"});

    // a row cell, the block without its obstructions, and no text at all
    const std::string rowLef = writers::lefMacro(*cells::clkbuf8(), "gbhv");
    EXPECT_EQ(blockFaults(rowLef),
              (std::vector<std::string>{"not exactly one CLASS BLOCK line", "has a SITE line"}));
    std::string bare = writers::lefMacro(*built(16).cell, "gbhv");
    bare = bare.substr(0, bare.find("  OBS\n"));
    EXPECT_EQ(blockFaults(bare), std::vector<std::string>{"not exactly one OBS"});
    EXPECT_EQ(blockFaults("").size(), 3u);
}

// Halo test cell

TEST(ClkfanHaloCell, MacroWithRowsRoundIt) {
    const macro::Clkfan& fan = built(16);
    const auto halo = macro::haloTest(fan);
    EXPECT_EQ(halo->name, macro::haloName(16));
    const Instance* inner = nullptr;
    int uses = 0;
    for (const Instance& instance : halo->instances)
        if (instance.cell == fan.cell) {
            inner = &instance;
            ++uses;
        }
    ASSERT_EQ(uses, 1);
    EXPECT_EQ(inner->transform.orientation(), Orientation::R0);

    // compare the placed macro's boundary with the halo cell's
    const Rect placed = inner->transform.apply(fan.cell->boundary);
    const Coord leftSide = left(placed) - left(halo->boundary);
    const Coord rightSide = right(halo->boundary) - right(placed);
    const Coord below = bottom(placed) - bottom(halo->boundary);
    const Coord above = top(halo->boundary) - top(placed);
    std::cout << halo->name << ": sides " << formatMicrons(leftSide) << " and "
              << formatMicrons(rightSide) << " um, ends " << formatMicrons(below) << " and "
              << formatMicrons(above) << " um\n";
    EXPECT_EQ(leftSide, 5 * site);
    EXPECT_EQ(rightSide, 5 * site);
    EXPECT_EQ(below, height);
    EXPECT_EQ(above, height);
}

// Tile symmetry

TEST(ClkfanTiles, CentreLineAndInputsAreSymmetric) {
    for (int outputs : {16, 64}) {
        SCOPED_TRACE(outputs);
        checkTiles(built(outputs));
    }
}
