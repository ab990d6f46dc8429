// Row template and cell parts
#pragma once

#include "geometry/geometry.hpp"
#include "tech/sky130.hpp"

#include <string>
#include <vector>

namespace gb::cells {

// Row template, in nm, for a cell in its unflipped orientation (VGND at y = 0)
namespace row {
constexpr Coord site = 480;
constexpr Coord height = 4070;
constexpr Coord met1RailHalf = 240;
constexpr Coord liRailHalf = 85;
constexpr Coord mconPitch = 480;
constexpr Coord trackX0 = 240;
constexpr Coord trackPitchX = 480;
constexpr Coord trackY0 = 185;
constexpr Coord trackPitchY = 370;
constexpr Coord diffKeepout = 190;
// nFET zone and the hvntm band that covers it
constexpr Coord hvntmBottom = 350;
constexpr Coord nDiffBottom = hvntmBottom + sky130::rule::hvntmOverNDiff;
constexpr Coord nDiffTop = 1285;
constexpr Coord hvntmTop = nDiffTop + sky130::rule::hvntmOverNDiff;
constexpr Coord hvntmSideOver = sky130::rule::hvntmWidth / 2 - site / 2;
// n-well, and the pFET zone inside it
constexpr Coord wellBottom = nDiffTop + sky130::rule::mvNDiffToNwell;
constexpr Coord wellTopOver = 300;
constexpr Coord wellSideOver = 190;
constexpr Coord pDiffBottom = wellBottom + sky130::rule::nwellOverMvPDiff;
constexpr Coord pDiffTop = 3455;
}  // namespace row

enum class RowKind { Logic, Tap, Fill };

Coord trackX(int index);
Coord trackY(int index);
Rect mconAt(Coord x, Coord y);

// Empty row cell: boundary, rails, wells, implants, markers and supply ports
Cell rowCell(const std::string& name, int sites, RowKind kind);

// Pin shape on a routing layer, drawn and recorded on the port
void addPin(Cell& cell, const std::string& name, PinDirection direction, PinUse use,
            const std::string& lefLayer, const Rect& shape);

// Port order of every view; a port left out of the list is an error
void orderPorts(Cell& cell, const std::vector<std::string>& order);

// Cuts of one size and spacing in a column inside region, centred; returns the cuts
std::vector<Rect> cutColumn(Cell& cell, LayerKey cut, Coord size, Coord space, const Rect& region);

// licon cuts in a column inside region
std::vector<Rect> contactColumn(Cell& cell, LayerKey cut, const Rect& region);

// MOS with fingers that share diffusion
struct MosSpec {
    std::string name;
    bool pType = false;
    int fingers = 1;
    Coord width = 0;
    Coord length = sky130::rule::mvGateLength;
    Coord x = 0;
    Coord y = 0;
};

struct MosLayout {
    Rect diffusion;
    std::vector<Rect> gates;
    // li1 over each source or drain contact column, left to right
    std::vector<Rect> straps;
};

Coord mosWidth(const MosSpec& spec);

// Draws the device and records it on the cell for the manifest
MosLayout drawMos(Cell& cell, const MosSpec& spec);

}  // namespace gb::cells
