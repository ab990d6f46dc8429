// Clock tree plan
#pragma once

#include "cells/row.hpp"
#include "geometry/geometry.hpp"

#include <string>
#include <vector>

namespace gb::macro {

constexpr const char* kClkbuf8 = "gbhv__clkbuf_8";
constexpr const char* kClkbuf16 = "gbhv__clkbuf_16";

constexpr int kOutputsPerTile = 4;
constexpr int kMaxInputs = 8;

// A tile is four rows high
constexpr Coord kTilePitch = 4 * cells::row::height;

// Source of the root driver
constexpr int kFromPin = -1;

// One driver of the tree: a single cell, or cells in parallel with joined inputs and outputs
struct Driver {
    std::string name;
    std::string cell;
    int copies = 1;
    // index of the driver whose output feeds this one, kFromPin for CLK
    int source = kFromPin;
    // tile it sits in, -1 for the root and the trunk drivers
    int tile = -1;
    // height of its input above the bottom of the stack, in nm
    Coord y = 0;
};

// One vertical run of the trunk. The jogs between tracks and into a tile are the same on
// every path and are left to the layout.
struct Wire {
    // driver whose output it carries
    int net = 0;
    // trunk column, 1 beside the root; runs of one column never overlap
    int track = 0;
    Coord from = 0;
    Coord to = 0;
    // run it continues from, or -1 for a run that starts at the root
    int parent = -1;
};

struct Tile {
    // centre height above the bottom of the stack, in nm
    Coord y = 0;
    // its mirrored pair of clkbuf_8
    int branch = 0;
    // the trunk run that ends at the pair's input
    int feed = 0;
};

struct Plan {
    int outputs = 0;
    Coord pitch = kTilePitch;
    // tiles bottom to top, the root tile left out
    std::vector<Tile> tiles;
    Coord rootY = 0;
    std::vector<Driver> drivers;
    std::vector<Wire> wires;
    // final driver of each output
    std::vector<int> finals;
};

// Throws std::invalid_argument for an output count the tiles cannot make or a pitch off the
// half-grid
Plan makePlan(int outputs, Coord pitch = kTilePitch);

// Drivers whose input the given driver feeds
std::vector<int> drivenBy(const Plan& plan, int driver);

// Cell inputs on a driver's output, a driver of several copies counting each
int inputsSeen(const Plan& plan, int driver);

// Drivers from the root to the output's final driver; throws std::invalid_argument for a
// path that does not reach CLK
std::vector<int> pathTo(const Plan& plan, int output);

// Wire from the root to the tile's pair, in nm; throws std::invalid_argument for a trunk that
// does not join up
Coord trunkLength(const Plan& plan, int tile);

// A length in tile pitches, as the checks print it
std::string formatPitches(Coord length, Coord pitch);

// The drivers and the final driver of each output, as JSON for the estimate of the bench
std::string planJson(const Plan& plan);

// Checks: each returns its faults, none for a sound plan
std::vector<std::string> checkFanout(const Plan& plan);
std::vector<std::string> checkStages(const Plan& plan);
std::vector<std::string> checkTrunk(const Plan& plan);

}  // namespace gb::macro
