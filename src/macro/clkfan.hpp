// Clock fan-out macro
#pragma once

#include "geometry/geometry.hpp"
#include "macro/plan.hpp"

#include <memory>
#include <string>
#include <vector>

namespace gb::macro {

// Tile layout, in nm from the tile's lower left corner (row 0 at the bottom)
namespace tile {
constexpr int sites = 90;
constexpr Coord width = sites * cells::row::site;
// the mirrored pair of clkbuf_8 in rows 1 and 2, and its joined input
constexpr int pairSite = 34;
constexpr Coord pairInputX = pairSite * cells::row::site + cells::row::trackX0;
constexpr Coord pairInputY = kTilePitch / 2;
// the four wires from the pair's output to the final drivers' inputs meet on this line
constexpr Coord centreX = width / 2;
}  // namespace tile

// One output's wire, from the via on its driver's output to the end of its pin, as pieces
// of centre line on one layer each
struct WirePiece {
    std::string layer;
    Point from;
    Point to;
};

struct OutputWire {
    std::string pin;
    std::vector<WirePiece> pieces;
    Coord length() const;
};

struct Clkfan {
    std::shared_ptr<Cell> cell;
    Plan plan;
    // the layout's wires, for the tests: each output's, and each tile's trunk from the root
    std::vector<OutputWire> outputs;
    std::vector<Coord> trunk;
};

// gbhv__clkfan_N: tiles stacked round a root tile, the trunk in a channel on the left, the
// outputs on met3 at the right edge, and the quiet supply behind four metal3 resistors. The
// cut view, gbhv__clkfan_N_cut, leaves out the resistors' bodies and has VPWRQ as a port.
Clkfan clkfan(int outputs, bool cutView = false);

// The macro with VPWR row cells against all four sides, for DRC and LVS of its halo
std::shared_ptr<Cell> haloTest(const Clkfan& macro);

// Name of the macro of the given size, and of its halo test cell
std::string clkfanName(int outputs);
std::string haloName(int outputs);

}  // namespace gb::macro
