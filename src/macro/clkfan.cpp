// Clock fan-out macro
#include "macro/clkfan.hpp"

#include "cells/library.hpp"
#include "cells/row.hpp"
#include "tech/sky130.hpp"

#include <algorithm>
#include <cstdlib>
#include <map>
#include <stdexcept>

namespace gb::macro {

namespace L = sky130::layer;
namespace R = sky130::rule;
using cells::row::height;
using cells::row::site;

namespace {

constexpr Coord kPitch = kTilePitch;

// Margins round the rows: at least 2.3 um from the outermost n-well to the boundary on every
// side (the well reaches 0.19 um past a row's ends and 0.3 um past its VPWR edge)
constexpr Coord kHalo = 2300;
constexpr Coord kSideMargin = 6 * site;
constexpr Coord kEndMargin = height;
static_assert(kSideMargin >= kHalo + cells::row::wellSideOver, "side halo");
static_assert(kEndMargin >= kHalo + cells::row::wellTopOver, "end halo");

// Wire widths
constexpr Coord kMet2Wire = 300;
constexpr Coord kMet3Wire = 400;
constexpr Coord kTrunkWire = 400;
constexpr Coord kStrap = 1000;

// Pads round one cut, as half sizes: met1 square, met2 wider than tall so that it holds a
// via2 with its one-direction enclosure, met3 as tall as a met3 wire, which every via2 sits on
constexpr Coord kMet1Pad = 160;
constexpr Coord kMet2PadX = 185;
constexpr Coord kMet2PadY = 160;
constexpr Coord kMet3PadX = 250;
constexpr Coord kMet3PadY = 200;
// Distance between cuts of one via stack; Magic keeps no two contacts on one spot
constexpr Coord kStackStep = 400;

// Trunk columns in the channel left of the rows
constexpr Coord kFirstColumn = 700;
constexpr Coord kColumnPitch = 800;

// Supply straps on met2 over the row ends, tile-local x of their left edges
constexpr Coord kLeftVgnd = 300;
constexpr Coord kLeftVpwr = 1600;
constexpr Coord kLeftVpwrq = 2900;
constexpr Coord kRightVpwr = 39800;
constexpr Coord kRightVgnd = 41100;
// met3 patches that tie the met2 straps to the met4 ones lie this far from their rails
constexpr Coord kPatchOffset = 450;
constexpr Coord kPatchHalf = 250;

// The supply joint: four met3 straps from the VPWR strap to the VPWRQ strap, at these heights
// in the root tile's row 0, each crossed by the kit's metal3 resistor marker
constexpr Coord kJointWidth = 500;
constexpr Coord kJointHeights[] = {800, 1600, 2400, 3200};
constexpr Coord kMarkerFrom = 2450;
constexpr Coord kMarkerTo = 3050;

// Output wiring of row 0 (row 3 is its mirror image about the tile's centre line)
constexpr Coord kSpineY = height - 3145;       // clkbuf_16's output spine, row 0 flipped
constexpr Coord kOutputTrack = kSpineY;        // track a, above the spines
constexpr Coord kLeftReturn = kSpineY + 700;   // track of the left driver's wire to the pin
constexpr Coord kJogOffset = 520;              // jogs at centreX -+ this
// The right driver's jog is longer by twice the offset, which its first run lacks
constexpr Coord kRightReturn = kLeftReturn + 2 * kJogOffset;
constexpr Coord kPinLength = 600;

// clkbuf_16's output spine spans these x in its own frame; clkbuf_8's input and output
// access points likewise
constexpr Coord kFinalSpineLeft = 7900;
constexpr Coord kFinalSpineRight = 19050;
constexpr Coord kBufferSpineTap = 5280;
constexpr Coord kBufferSpineY = 3145;
constexpr Coord kInputX = cells::row::trackX0;
constexpr Coord kInputY = 1665;

enum Level { Li = 0, Met1 = 1, Met2 = 2, Met3 = 3 };

Rect around(Coord x, Coord y, Coord halfX, Coord halfY) {
    return box(x - halfX, y - halfY, x + halfX, y + halfY);
}

Rect cut(LayerKey layer, Coord x, Coord y) {
    const Coord size = layer == L::mcon  ? R::mcon
                       : layer == L::via ? R::via
                       : layer == L::via2 ? R::via2
                                          : R::via3;
    return around(x, y, size / 2, size / 2);
}

// Axis-aligned wire between two points, with square ends half its width past them
void wire(Cell& cell, LayerKey layer, Coord width, Point a, Point b) {
    if (gtl::x(a) != gtl::x(b) && gtl::y(a) != gtl::y(b))
        throw std::logic_error(cell.name + ": a wire must be straight");
    const Coord half = width / 2;
    cell.add(layer, box(std::min(gtl::x(a), gtl::x(b)) - half, std::min(gtl::y(a), gtl::y(b)) - half,
                        std::max(gtl::x(a), gtl::x(b)) + half, std::max(gtl::y(a), gtl::y(b)) + half));
}

// One via between two adjacent levels at a point, with its landing pads
void via(Cell& cell, Level lower, Coord x, Coord y) {
    if (lower == Li) {
        cell.add(L::mcon, cut(L::mcon, x, y));
        cell.add(L::met1, around(x, y, kMet1Pad, kMet1Pad));
    } else if (lower == Met1) {
        cell.add(L::via, cut(L::via, x, y));
        cell.add(L::met1, around(x, y, kMet1Pad, kMet1Pad));
        cell.add(L::met2, around(x, y, kMet2PadX, kMet2PadY));
    } else if (lower == Met2) {
        cell.add(L::via2, cut(L::via2, x, y));
        cell.add(L::met2, around(x, y, kMet2PadX, kMet2PadY));
        cell.add(L::met3, around(x, y, kMet3PadX, kMet3PadY));
    } else {
        throw std::logic_error("no via above met3");
    }
}

// A via stack from a level up to another, its cuts one step apart along y (dy of +-1),
// joined on each metal between; returns the top cut's position
Point stack(Cell& cell, Level from, Level to, Coord x, Coord y, int dy) {
    for (int level = from; level < to; ++level) {
        via(cell, Level(level), x, y);
        if (level + 1 < to) {
            const LayerKey metal = level + 1 == Met1 ? L::met1 : L::met2;
            const Coord half = level + 1 == Met1 ? kMet1Pad : kMet2PadX;
            cell.add(metal, box(x - half, std::min(y, y + dy * kStackStep) - kMet2PadY,
                                x + half, std::max(y, y + dy * kStackStep) + kMet2PadY));
            y += dy * kStackStep;
        }
    }
    return Point(x, y);
}

// A row of cuts of one size across region, centred
void cutRow(Cell& cell, LayerKey layer, Coord size, Coord space, const Rect& region) {
    const Coord span = right(region) - left(region);
    const int count = (span - size) / (size + space) + 1;
    const Coord used = size + (count - 1) * (size + space);
    Coord x = left(region) + (span - used) / 2 / kGrid * kGrid;
    const Coord y = (bottom(region) + top(region) - size) / 2 / kGrid * kGrid;
    for (int i = 0; i < count; ++i, x += size + space) cell.add(layer, box(x, y, x + size, y + size));
}

// The leaf cells, built once, so that every use of a name is one cell
struct Parts {
    std::shared_ptr<const Cell> tap = cells::tap2();
    std::shared_ptr<const Cell> fill = cells::fill1();
    std::shared_ptr<const Cell> buffer = cells::clkbuf8();
    std::shared_ptr<const Cell> final = cells::clkbuf16();
    std::shared_ptr<const Cell> inverter = cells::inv1();
};

const Parts& leafParts() {
    static const Parts parts;
    return parts;
}

// One row of a tile: cells left to right from site 0, each mirrored or not. Even rows are
// flipped, so rows 0 and 1 share VGND, 1 and 2 the middle supply, 2 and 3 VGND.
struct Slot {
    std::shared_ptr<const Cell> cell;
    bool mirrored = false;
};

void placeRow(Cell& tile, int row, const std::vector<Slot>& slots) {
    const bool flipped = row % 2 == 0;
    const Coord base = Coord(row + (flipped ? 1 : 0)) * height;
    Coord x = 0;
    for (const Slot& slot : slots) {
        const Coord width = right(slot.cell->boundary);
        const Orientation orientation = flipped ? (slot.mirrored ? Orientation::R180 : Orientation::MX)
                                                : (slot.mirrored ? Orientation::MY : Orientation::R0);
        tile.place(slot.cell, Transform(orientation, slot.mirrored ? x + width : x, base));
        x += width;
    }
    if (x != tile::width)
        throw std::logic_error(tile.name + " row " + std::to_string(row) + " is " +
                               formatMicrons(x) + " um long");
}

// Fill from site to site, then the given cell
void fillTo(std::vector<Slot>& slots, const Parts& parts, int& at, int site) {
    for (; at < site; ++at) slots.push_back({parts.fill});
}
void put(std::vector<Slot>& slots, const std::shared_ptr<const Cell>& cell, int& at,
         bool mirrored = false) {
    slots.push_back({cell, mirrored});
    at += right(cell->boundary) / site;
}

// A row of the middle supply: taps at both ends and round the buffer slot, the buffer (or
// fill) in it, and optionally a trunk buffer left of it
constexpr int kTrunkSite = 9;
std::vector<Slot> quietRow(const Parts& parts, bool withBuffer, bool withTrunk) {
    std::vector<Slot> slots;
    int at = 0;
    put(slots, parts.tap, at);
    if (withTrunk) {
        fillTo(slots, parts, at, kTrunkSite);
        put(slots, parts.buffer, at);
    }
    fillTo(slots, parts, at, tile::pairSite - 2);
    put(slots, parts.tap, at);
    if (withBuffer) put(slots, parts.buffer, at);
    fillTo(slots, parts, at, tile::sites - tile::pairSite);
    put(slots, parts.tap, at);
    fillTo(slots, parts, at, tile::sites - 2);
    put(slots, parts.tap, at);
    return slots;
}

// A row of the driver supply: two clkbuf_16 mirrored about the centre, or fill
std::vector<Slot> driverRow(const Parts& parts, bool withDrivers) {
    std::vector<Slot> slots;
    int at = 0;
    put(slots, parts.tap, at);
    if (withDrivers) put(slots, parts.final, at, true);
    fillTo(slots, parts, at, tile::sites / 2 - 1);
    put(slots, parts.tap, at);
    if (withDrivers) put(slots, parts.final, at);
    fillTo(slots, parts, at, tile::sites - 2);
    put(slots, parts.tap, at);
    return slots;
}

// Tile-local y of a row-0 height in row 0 or, mirrored, in row 3
Coord mirrorY(Coord y, bool top) { return top ? kPitch - y : y; }

// The tile: pair in rows 1 and 2, four final drivers in rows 0 and 3, the wires from the pair
// to the finals, and each final's wire to the right edge. Returns the output wires, outputs
// numbered bottom left, bottom right, top left, top right.
std::vector<OutputWire> drawTile(Cell& tile, const Parts& parts, Coord pinX, bool withTrunk) {
    placeRow(tile, 0, driverRow(parts, true));
    placeRow(tile, 1, quietRow(parts, true, withTrunk));
    placeRow(tile, 2, quietRow(parts, true, false));
    placeRow(tile, 3, driverRow(parts, true));

    // pair inputs joined on met2, fed at the tile's centre height
    const Coord inX = tile::pairInputX;
    const Coord lowIn = height + kInputY;
    const Coord highIn = 3 * height - kInputY;
    const Point low = stack(tile, Li, Met2, inX, lowIn, +1);
    const Point high = stack(tile, Li, Met2, inX, highIn, -1);
    wire(tile, L::met2, kMet2Wire, low, high);
    via(tile, Met2, inX, tile::pairInputY);

    // pair outputs joined on the centre line, which runs to both final rows
    const Coord cx = tile::centreX;
    const Coord finalIn = height - kInputY;
    for (Coord y : {height + kBufferSpineY, 3 * height - kBufferSpineY}) via(tile, Met1, cx, y);
    wire(tile, L::met2, kMet2Wire, Point(cx, finalIn), Point(cx, kPitch - finalIn));
    for (Coord y : {finalIn, kPitch - finalIn}) {
        via(tile, Met1, cx, y);
        // a met1 bar to the inputs of both finals, which face each other across the centre tap
        const Coord leftIn = cx - site - kInputX;
        const Coord rightIn = cx + site + kInputX;
        wire(tile, L::met1, 2 * kMet1Pad, Point(leftIn, y), Point(rightIn, y));
        via(tile, Li, leftIn, y);
        via(tile, Li, rightIn, y);
    }

    // each final's output: a via pair on the middle of its spine, a run to the centre, a jog
    // and a run to the pin; the right driver's jog makes up for its shorter first run
    const Coord leftFinal = right(parts.tap->boundary) + right(parts.final->boundary);
    const Coord leftSpine = leftFinal - (kFinalSpineLeft + kFinalSpineRight) / 2;
    const Coord rightSpine = 2 * cx - leftSpine;
    std::vector<OutputWire> outputs;
    for (bool top : {false, true}) {
        const Coord spine = mirrorY(kSpineY, top);
        const Coord track = mirrorY(kOutputTrack, top);
        for (bool rightSide : {false, true}) {
            const Coord x0 = rightSide ? rightSpine : leftSpine;
            const Coord x1 = rightSide ? x0 - kStackStep : x0 + kStackStep;
            const Coord jogX = rightSide ? cx + kJogOffset : cx - kJogOffset;
            const Coord back = mirrorY(rightSide ? kRightReturn : kLeftReturn, top);
            via(tile, Met1, x0, spine);
            wire(tile, L::met2, 2 * kMet2PadY, Point(x0, spine), Point(x1, spine));
            via(tile, Met2, x1, track);
            wire(tile, L::met3, kMet3Wire, Point(x1, track), Point(jogX, track));
            via(tile, Met2, jogX, track);
            wire(tile, L::met2, kMet2Wire, Point(jogX, track), Point(jogX, back));
            via(tile, Met2, jogX, back);
            wire(tile, L::met3, kMet3Wire, Point(jogX, back), Point(pinX - kMet3Wire / 2, back));

            OutputWire output;
            output.pieces = {{"met2", Point(x0, spine), Point(x1, spine)},
                             {"met3", Point(x1, track), Point(jogX, track)},
                             {"met2", Point(jogX, track), Point(jogX, back)},
                             {"met3", Point(jogX, back), Point(pinX, back)}};
            outputs.push_back(output);
        }
    }
    return outputs;
}

// The input diode: a fill-like row cell with an N+ diffusion in the nFET zone, where the
// row's nsdm, hvi and hvntm already lie, and li1 from its contacts up to the height of the
// input buffer's pin, where CLK's via stack lands
constexpr int kDiodeSite = 14;
constexpr int kDiodeSites = 4;
constexpr Coord kDiodeWidth = 1200;
constexpr Coord kDiodeLiHalf = 145;

Coord diodeX() { return kDiodeSite * site + kDiodeSites * site / 2; }

std::shared_ptr<Cell> inputDiode(const std::string& name) {
    auto cell = std::make_shared<Cell>(cells::rowCell(name, kDiodeSites, cells::RowKind::Fill));
    const Coord cx = kDiodeSites * site / 2;
    const Rect diffusion = box(cx - kDiodeWidth / 2, cells::row::nDiffBottom, cx + kDiodeWidth / 2,
                               cells::row::nDiffTop);
    cell->add(L::diff, diffusion);
    cell->add(L::diodeMarker, diffusion);

    // contacts along the diffusion, li1 over them and up to the via stack
    const Coord cy = (bottom(diffusion) + top(diffusion)) / 2 / kGrid * kGrid;
    const Rect contacts = box(left(diffusion) + R::diffOverLiconEnd, cy - R::licon / 2,
                              right(diffusion) - R::diffOverLiconEnd, cy + R::licon / 2);
    cutRow(*cell, L::licon, R::licon, R::liconSpace, contacts);
    cell->add(L::li1, box(left(diffusion), cy - kDiodeLiHalf, right(diffusion), cy + kDiodeLiHalf));
    cell->add(L::li1, box(cx - kDiodeLiHalf, cy, cx + kDiodeLiHalf, kInputY + kDiodeLiHalf));

    Device diode;
    diode.name = "D0";
    diode.kind = sky130::device::nDiode;
    diode.type = DeviceType::Diode;
    diode.area = (long long)(right(diffusion) - left(diffusion)) * (top(diffusion) - bottom(diffusion));
    diode.perimeter = 2 * (right(diffusion) - left(diffusion) + top(diffusion) - bottom(diffusion));
    cell->devices.push_back(diode);
    return cell;
}

// The root tile: the input buffer in row 1 with the input diode left of it, taps and fill
// elsewhere
void drawRoot(Cell& root, const Parts& parts, const std::shared_ptr<const Cell>& diode) {
    std::vector<Slot> inputRow = quietRow(parts, true, false);
    const auto first = inputRow.begin() + (kDiodeSite - 1);
    for (auto slot = first; slot != first + kDiodeSites; ++slot)
        if (slot->cell != parts.fill) throw std::logic_error(root.name + ": no room for the diode");
    inputRow.erase(first + 1, first + kDiodeSites);
    first->cell = diode;
    placeRow(root, 0, driverRow(parts, false));
    placeRow(root, 1, inputRow);
    placeRow(root, 2, quietRow(parts, false, false));
    placeRow(root, 3, driverRow(parts, false));
}

int columnCount(const Plan& plan) {
    int columns = 0;
    for (const Wire& w : plan.wires) columns = std::max(columns, w.track);
    return columns;
}

Coord columnX(int track) { return kFirstColumn + (track - 1) * kColumnPitch; }

}  // namespace

Coord OutputWire::length() const {
    Coord total = 0;
    for (const WirePiece& piece : pieces)
        total += std::abs(gtl::x(piece.to) - gtl::x(piece.from)) +
                 std::abs(gtl::y(piece.to) - gtl::y(piece.from));
    return total;
}

std::string clkfanName(int outputs) { return "gbhv__clkfan_" + std::to_string(outputs); }
std::string haloName(int outputs) { return clkfanName(outputs) + "_halo"; }

namespace {

// Where the parts of the macro lie, in nm from its lower left corner
struct Frame {
    Plan plan;
    std::string name;
    // the rows start at (x0, y0); the stack holds the tiles and the root tile
    Coord x0 = 0;
    Coord y0 = kEndMargin;
    int slots = 0;
    int rootSlot = 0;
    Coord rootBase = 0;
    Coord width = 0;
    Coord stackHeight = 0;
    // tile-local x of the right edge, where the output pins end
    Coord pinX = 0;
    // slot of the tile that holds each trunk buffer, by driver
    std::map<int, int> trunkSlot;
};

Frame frameOf(int outputs) {
    Frame frame;
    frame.plan = makePlan(outputs);
    frame.name = clkfanName(outputs);
    const Plan& plan = frame.plan;

    // the channel left of the rows, the rows, and the pins' margin on the right
    const Coord channel = columnX(columnCount(plan)) + kTrunkWire / 2 + kLeftVgnd;
    frame.x0 = std::max(kSideMargin, (channel + site - 1) / site * site);
    frame.slots = int(plan.tiles.size()) + 1;
    frame.rootSlot = int(plan.tiles.size()) / 2;
    frame.rootBase = frame.y0 + frame.rootSlot * kPitch;
    frame.width = frame.x0 + tile::width + kSideMargin;
    frame.stackHeight = frame.slots * kPitch;
    frame.pinX = tile::width + kSideMargin;

    // a trunk buffer sits in the tile above its branch point
    for (size_t index = 0; index < plan.drivers.size(); ++index) {
        const Driver& driver = plan.drivers[index];
        if (driver.tile >= 0 || driver.source == kFromPin) continue;
        if (driver.y % kPitch != 0)
            throw std::logic_error(frame.name + ": trunk buffer " + driver.name +
                                   " is not at a tile edge");
        const int slot = driver.y / kPitch;
        if (slot == frame.rootSlot || slot >= frame.slots)
            throw std::logic_error(frame.name + ": no tile above trunk buffer " + driver.name);
        frame.trunkSlot[int(index)] = slot;
    }
    return frame;
}

// Tiles in their slots round the root tile; returns each output's wire, with its pin drawn
std::vector<OutputWire> placeTiles(Cell& cell, const Frame& frame) {
    const Parts& parts = leafParts();
    const Rect tileBox = box(0, 0, tile::width, kPitch);
    auto makeTile = [&](const std::string& name) {
        auto part = std::make_shared<Cell>();
        part->name = frame.name + name;
        part->boundary = tileBox;
        return part;
    };

    // a plain tile, one with a trunk buffer where a buffered level needs it, and the root
    auto plain = makeTile("_tile");
    const std::vector<OutputWire> tileOutputs = drawTile(*plain, parts, frame.pinX, false);
    std::shared_ptr<Cell> trunkTile;
    std::vector<bool> slotHasTrunk(frame.slots, false);
    for (const auto& [driver, slot] : frame.trunkSlot) slotHasTrunk[slot] = true;
    if (!frame.trunkSlot.empty()) {
        trunkTile = makeTile("_trunk_tile");
        drawTile(*trunkTile, parts, frame.pinX, true);
    }
    auto root = makeTile("_root");
    drawRoot(*root, parts, inputDiode(frame.name + "_diode"));

    // place the tiles, numbering their outputs up the stack, and the root tile
    std::vector<OutputWire> outputs;
    for (int t = 0; t < int(frame.plan.tiles.size()); ++t) {
        const int slot = t < frame.rootSlot ? t : t + 1;
        const Coord base = frame.y0 + slot * kPitch;
        cell.place(slotHasTrunk[slot] ? trunkTile : plain,
                   Transform(Orientation::R0, frame.x0, base));
        for (size_t k = 0; k < tileOutputs.size(); ++k) {
            OutputWire output = tileOutputs[k];
            output.pin = "CLKOUT[" + std::to_string(t * 4 + int(k)) + "]";
            for (WirePiece& piece : output.pieces) {
                piece.from = Point(gtl::x(piece.from) + frame.x0, gtl::y(piece.from) + base);
                piece.to = Point(gtl::x(piece.to) + frame.x0, gtl::y(piece.to) + base);
            }
            const Coord y = gtl::y(output.pieces.back().to);
            cells::addPin(cell, output.pin, PinDirection::Output, PinUse::Signal, "met3",
                          box(frame.width - kPinLength, y - kMet3Wire / 2, frame.width,
                              y + kMet3Wire / 2));
            outputs.push_back(output);
        }
    }
    cell.place(root, Transform(Orientation::R0, frame.x0, frame.rootBase));
    return outputs;
}

// CLK from the left edge to the input buffer, and the buffer's output to the first column
void drawInput(Cell& cell, const Frame& frame) {
    const Coord inX = frame.x0 + tile::pairInputX;
    const Coord clkY = frame.rootBase + height + kInputY + 2 * kStackStep;
    stack(cell, Li, Met3, inX, frame.rootBase + height + kInputY, +1);
    stack(cell, Li, Met3, frame.x0 + diodeX(), frame.rootBase + height + kInputY, +1);
    wire(cell, L::met3, kMet3Wire, Point(0, clkY), Point(inX, clkY));
    cells::addPin(cell, "CLK", PinDirection::Input, PinUse::Signal, "met3",
                  box(0, clkY - kMet3Wire / 2, kPinLength, clkY + kMet3Wire / 2));

    const Coord outX = frame.x0 + tile::centreX;
    const Coord spineY = frame.rootBase + height + kBufferSpineY;
    const Coord rootY = frame.y0 + frame.plan.rootY;
    via(cell, Met1, outX, spineY);
    wire(cell, L::met2, kMet2Wire, Point(outX, spineY), Point(outX, rootY));
    via(cell, Met2, outX, rootY);
    wire(cell, L::met3, kMet3Wire, Point(columnX(1), rootY), Point(outX, rootY));
}

// A trunk buffer between a run and its parent: the parent's column goes on to the buffer's
// input, and the buffer's output comes back to the run's column at its branch point
void drawTrunkBuffer(Cell& cell, const Frame& frame, Coord base, Coord parentX, Coord x,
                     Coord from) {
    const Coord inX = frame.x0 + kTrunkSite * site + kInputX;
    const Coord outX = frame.x0 + kTrunkSite * site + kBufferSpineTap;
    const Coord outY = base + height + kBufferSpineY;

    // input: up to met2, then a met3 jog from the parent's column
    const Point in = stack(cell, Li, Met2, inX, base + height + kInputY, +1);
    const Coord feedY = gtl::y(in) + kStackStep - 100;
    wire(cell, L::met2, kMet2Wire, in, Point(inX, feedY));
    via(cell, Met2, inX, feedY);
    wire(cell, L::met3, kMet3Wire, Point(parentX, feedY), Point(inX, feedY));
    via(cell, Met2, parentX, feedY);
    wire(cell, L::met2, kTrunkWire, Point(parentX, from), Point(parentX, feedY));

    // output: from the spine to a met3 jog back to the run's column
    via(cell, Met1, outX, outY);
    wire(cell, L::met2, 2 * kMet2PadY, Point(outX, outY), Point(outX + kStackStep, outY));
    via(cell, Met2, outX + kStackStep, outY);
    wire(cell, L::met3, kMet3Wire, Point(x, outY), Point(outX + kStackStep, outY));
    via(cell, Met2, x, outY);
    wire(cell, L::met2, kTrunkWire, Point(x, outY), Point(x, from));
}

// The trunk's runs on their columns, the jogs between them and the feeds into the tiles;
// returns each tile's trunk length
std::vector<Coord> drawTrunk(Cell& cell, const Frame& frame) {
    const Plan& plan = frame.plan;
    std::vector<bool> feeds(plan.wires.size(), false);
    for (const Tile& t : plan.tiles) feeds[t.feed] = true;
    for (size_t index = 0; index < plan.wires.size(); ++index) {
        const Wire& w = plan.wires[index];
        const Coord x = columnX(w.track);
        const Coord from = frame.y0 + w.from;
        const Coord to = frame.y0 + w.to;

        // a via wherever a met3 jog meets the column, and none left alone on a run's end
        bool jogged = w.parent < 0;
        if (w.parent >= 0) {
            const Coord parentX = columnX(plan.wires[w.parent].track);
            if (plan.wires[w.parent].net != w.net) {
                const Coord base = frame.y0 + frame.trunkSlot.at(w.net) * kPitch;
                drawTrunkBuffer(cell, frame, base, parentX, x, from);
            } else if (parentX != x) {
                wire(cell, L::met3, kMet3Wire, Point(parentX, from), Point(x, from));
                via(cell, Met2, parentX, from);
                jogged = true;
            }
        }
        if (jogged) via(cell, Met2, x, from);
        wire(cell, L::met2, kTrunkWire, Point(x, from), Point(x, to));
        if (feeds[index]) via(cell, Met2, x, to);
    }

    // feeds from the last column to each tile's pair input
    for (const Tile& t : plan.tiles) {
        const Coord y = frame.y0 + t.y;
        wire(cell, L::met3, kMet3Wire, Point(columnX(plan.wires[t.feed].track), y),
             Point(frame.x0 + tile::pairInputX, y));
    }

    // Lengths from the root's output via to each pair's input via, along the plan's runs and
    // the jogs between columns. The detour through a trunk buffer is the same at every buffer
    // of a level and is left out.
    const Coord rootRise = plan.rootY - (frame.rootSlot * kPitch + height + kBufferSpineY);
    const Coord rootRun = frame.x0 + tile::centreX - columnX(1);
    std::vector<Coord> lengths;
    for (const Tile& t : plan.tiles) {
        Coord length = rootRise + rootRun +
                       (frame.x0 + tile::pairInputX - columnX(plan.wires[t.feed].track));
        for (int index = t.feed; index != -1; index = plan.wires[index].parent) {
            const Wire& w = plan.wires[index];
            length += std::abs(w.to - w.from);
            if (w.parent >= 0)
                length += std::abs(columnX(plan.wires[w.parent].track) - columnX(w.track));
        }
        lengths.push_back(length);
    }
    return lengths;
}

// Supply straps over both row ends, on met2 tied to their rails. VPWR and VGND have a met4
// strap above, their pin, tied to the met2 at every rail through a met3 patch beside the rail
// (below VPWR rails, above VGND rails), where no met3 wire passes.
void drawSupplies(Cell& cell, const Frame& frame) {
    const Coord strapOver = kPatchOffset + kPatchHalf + 100;
    const Coord railsFrom = frame.y0 - strapOver;
    const Coord railsTo = frame.y0 + frame.stackHeight + strapOver;
    struct Strap {
        Coord x;
        const char* net;
    };
    const std::vector<Strap> straps = {{kLeftVgnd, "VGND"},   {kLeftVpwr, "VPWR"},
                                       {kLeftVpwrq, "VPWRQ"}, {kRightVpwr, "VPWR"},
                                       {kRightVgnd, "VGND"}};
    for (const Strap& strap : straps) {
        const Rect shape = box(frame.x0 + strap.x, railsFrom, frame.x0 + strap.x + kStrap, railsTo);
        const std::string net = strap.net;
        const bool quiet = net == "VPWRQ";
        cell.add(L::met2, shape);
        if (!quiet)
            cells::addPin(cell, net, PinDirection::Inout,
                          net == "VGND" ? PinUse::Ground : PinUse::Power, "met4", shape);

        // rails of the strap's net, slot by slot
        for (int slot = 0; slot <= frame.slots; ++slot) {
            std::vector<Coord> rails;
            if (net == "VPWR") rails = {0};
            if (slot < frame.slots && net == "VGND") rails = {height, 3 * height};
            if (slot < frame.slots && quiet) rails = {2 * height};
            for (Coord rail : rails) {
                const Coord y = frame.y0 + slot * kPitch + rail;
                cutRow(cell, L::via, R::via, R::viaSpace,
                       box(left(shape) + R::met2OverViaEnd, y - cells::row::met1RailHalf,
                           right(shape) - R::met2OverViaEnd, y + cells::row::met1RailHalf));
                if (quiet) continue;
                const Coord patchY = net == "VPWR" ? y - kPatchOffset : y + kPatchOffset;
                cell.add(L::via2, cut(L::via2, left(shape) + kStrap / 4, patchY));
                cell.add(L::via3, cut(L::via3, right(shape) - kStrap / 4, patchY));
                cell.add(L::met3, box(left(shape), patchY - kPatchHalf, right(shape),
                                      patchY + kPatchHalf));
            }
        }
    }
}

// The supply joint: four met3 resistors from VPWR to VPWRQ beside the VPWR pin, with VPWRQ
// named on its strap at the joint. The cut view leaves out the resistor bodies and makes
// VPWRQ a port, for the extraction of its wiring.
void drawJoint(Cell& cell, const Frame& frame, bool cutView) {
    const Rect quietLabel = box(frame.x0 + kLeftVpwrq,
                                frame.rootBase + kJointHeights[0] - kJointWidth / 2,
                                frame.x0 + kLeftVpwrq + kStrap,
                                frame.rootBase + kJointHeights[3] + kJointWidth / 2);
    if (cutView)
        cells::addPin(cell, "VPWRQ", PinDirection::Inout, PinUse::Power, "met2", quietLabel);
    else
        cell.labels.push_back({"VPWRQ", "met2", quietLabel});

    for (Coord height0 : kJointHeights) {
        const Coord y = frame.rootBase + height0;
        const Coord fromX = frame.x0 + kLeftVpwr + kStrap / 2;
        const Coord toX = frame.x0 + kLeftVpwrq + kStrap / 2;
        via(cell, Met2, fromX, y);
        via(cell, Met2, toX, y);
        wire(cell, L::met3, kJointWidth, Point(fromX, y), Point(toX, y));
        const Rect marker = box(frame.x0 + kMarkerFrom, y - kJointWidth / 2,
                                frame.x0 + kMarkerTo, y + kJointWidth / 2);
        if (cutView) {
            cell.cut(L::met3, marker);
            continue;
        }
        cell.add(L::met3Res, marker);
        Device resistor;
        resistor.name = "R" + std::to_string(cell.devices.size() + 1);
        resistor.kind = sky130::device::met3Resistor;
        resistor.width = kJointWidth;
        resistor.length = kMarkerTo - kMarkerFrom;
        resistor.type = DeviceType::Resistor;
        cell.devices.push_back(resistor);
    }
}

}  // namespace

Clkfan clkfan(int outputs, bool cutView) {
    const Frame frame = frameOf(outputs);
    auto cell = std::make_shared<Cell>();
    cell->name = cutView ? frame.name + "_cut" : frame.name;
    cell->cellClass = CellClass::Block;
    cell->boundary = box(0, 0, frame.width, frame.y0 + frame.stackHeight + kEndMargin);
    cell->add(L::prBoundary, cell->boundary);

    Clkfan result;
    result.plan = frame.plan;
    result.outputs = placeTiles(*cell, frame);
    drawInput(*cell, frame);
    result.trunk = drawTrunk(*cell, frame);
    drawSupplies(*cell, frame);
    drawJoint(*cell, frame, cutView);

    // ports in the order of the schematic
    std::vector<std::string> order = {"CLK"};
    for (int k = 0; k < outputs; ++k) order.push_back("CLKOUT[" + std::to_string(k) + "]");
    order.push_back("VPWR");
    order.push_back("VGND");
    if (cutView) order.push_back("VPWRQ");
    cells::orderPorts(*cell, order);
    result.cell = cell;
    return result;
}

std::shared_ptr<Cell> haloTest(const Clkfan& macro) {
    const Cell& inner = *macro.cell;
    const Parts& parts = leafParts();
    const auto& inverter = parts.inverter;
    auto cell = std::make_shared<Cell>();
    cell->name = haloName(macro.plan.outputs);
    cell->cellClass = CellClass::Block;

    // A column of rows on each side, a tap and three fill each, and a row below and above
    // across both columns. Every rail at the macro's edges is VPWR, so each row cell's well
    // faces the macro. The side rows level with the root tile's quiet rows hold an inv_1
    // against the macro in place of the fill, and so do both end rows at their left.
    const Coord side = 5 * site;
    const Coord macroWidth = right(inner.boundary);
    const Coord macroHeight = top(inner.boundary);
    const int rows = macroHeight / height;
    if (rows * height != macroHeight) throw std::logic_error(inner.name + " is not whole rows high");
    const int rootRow = kEndMargin / height + 4 * (int(macro.plan.tiles.size()) / 2);
    const Coord x0 = side;
    const Coord y0 = height;
    cell->place(macro.cell, Transform(Orientation::R0, x0, y0));
    const Coord totalWidth = 2 * side + macroWidth;
    cell->boundary = box(0, 0, totalWidth, 2 * height + macroHeight);
    cell->add(L::prBoundary, cell->boundary);

    // rows below and above: VPWR against the macro
    const int rowSites = totalWidth / site;
    for (bool above : {false, true}) {
        const Coord base = above ? y0 + macroHeight : 0;
        const Orientation orientation = above ? Orientation::MX : Orientation::R0;
        const Coord dy = above ? base + height : base;
        int at = 0;
        while (at < rowSites) {
            std::shared_ptr<const Cell> next = parts.fill;
            if (at % 40 == 0 || at == rowSites - 2) next = parts.tap;
            else if (at == 2) next = inverter;
            cell->place(next, Transform(orientation, at * site, dy));
            at += right(next->boundary) / site;
        }
        if (at != rowSites) throw std::logic_error(cell->name + " end row is the wrong length");
    }

    // side columns, row k flipped when k is even so that VPWR lies on the macro's edges
    for (int k = 0; k < rows; ++k) {
        const bool flipped = k % 2 == 0;
        const bool quiet = k == rootRow + 1 || k == rootRow + 2;
        const Coord dy = y0 + (flipped ? (k + 1) * height : k * height);
        const Orientation normal = flipped ? Orientation::MX : Orientation::R0;
        const Orientation mirrored = flipped ? Orientation::R180 : Orientation::MY;
        const Coord tapWidth = right(parts.tap->boundary);
        const Coord right0 = x0 + macroWidth;
        cell->place(parts.tap, Transform(normal, 0, dy));
        cell->place(parts.tap, Transform(normal, totalWidth - tapWidth, dy));
        if (quiet) {
            const Coord invWidth = right(inverter->boundary);
            cell->place(inverter, Transform(normal, tapWidth, dy));
            cell->place(inverter, Transform(mirrored, right0 + invWidth, dy));
            continue;
        }
        for (int f = 0; f < 3; ++f) {
            cell->place(parts.fill, Transform(normal, tapWidth + f * site, dy));
            cell->place(parts.fill, Transform(normal, right0 + f * site, dy));
        }
    }

    // join each column's rails, those of the end rows too, with met2 straps, and tie them to
    // the macro's straps on met3
    const Coord strapWidth = 800;
    const int rails = rows + 2;
    for (Coord columnLeft : {Coord(0), x0 + macroWidth}) {
        for (int net = 0; net < 2; ++net) {
            const Coord sx = columnLeft + 100 + net * 1100;
            cell->add(L::met2, box(sx, -cells::row::met1RailHalf, sx + strapWidth,
                                   rails * height + cells::row::met1RailHalf));
            // VGND on even rails from the bottom, VPWR on odd ones
            for (int j = net; j <= rails; j += 2) {
                const Coord y = j * height;
                cutRow(*cell, L::via, R::via, R::viaSpace,
                       box(sx + R::met2OverViaEnd, y - cells::row::met1RailHalf,
                           sx + strapWidth - R::met2OverViaEnd, y + cells::row::met1RailHalf));
            }
        }
    }
    const Port* vgnd = inner.findPort("VGND");
    const Port* vpwr = inner.findPort("VPWR");
    if (!vgnd || !vpwr) throw std::logic_error(inner.name + " lacks its supply pins");
    for (int net = 0; net < 2; ++net) {
        const Rect target = (net == 0 ? vgnd : vpwr)->shapes.front();
        // in the bottom tile's row 0, where the macro has no met3 near its left straps
        const Coord y = y0 + kEndMargin + 2000 + net * 800;
        const Coord fromX = 100 + net * 1100 + strapWidth / 2;
        const Coord toX = x0 + (left(target) + right(target)) / 2;
        via(*cell, Met2, fromX, y);
        via(*cell, Met2, toX, y);
        wire(*cell, L::met3, kMet3Wire, Point(fromX, y), Point(toX, y));
    }

    // the macro's ports, labelled again in this cell
    for (const Port& port : inner.ports) {
        for (const Rect& shape : port.shapes)
            cells::addPin(*cell, port.name, port.direction, port.use, port.layer,
                          box(left(shape) + x0, bottom(shape) + y0, right(shape) + x0,
                              top(shape) + y0));
    }
    return cell;
}

}  // namespace gb::macro
