// Row template and cell parts
#include "cells/row.hpp"

#include <algorithm>
#include <stdexcept>

namespace gb::cells {

namespace L = sky130::layer;
namespace R = sky130::rule;

Coord trackX(int index) { return row::trackX0 + index * row::trackPitchX; }
Coord trackY(int index) { return row::trackY0 + index * row::trackPitchY; }

Rect mconAt(Coord x, Coord y) {
    return box(x - R::mcon / 2, y - R::mcon / 2, x + R::mcon / 2, y + R::mcon / 2);
}

void addPin(Cell& cell, const std::string& name, PinDirection direction, PinUse use,
            const std::string& lefLayer, const Rect& shape) {
    cell.add(sky130::pinLayers(lefLayer).drawing, shape);
    Port& port = cell.port(name);
    if (!port.layer.empty() && port.layer != lefLayer)
        throw std::logic_error("port " + name + " of " + cell.name + " is on two layers");
    port.direction = direction;
    port.use = use;
    port.layer = lefLayer;
    port.shapes.push_back(shape);
}

void orderPorts(Cell& cell, const std::vector<std::string>& order) {
    auto rank = [&](const Port& port) {
        auto it = std::find(order.begin(), order.end(), port.name);
        if (it == order.end())
            throw std::logic_error("port " + port.name + " of " + cell.name + " has no place");
        return it - order.begin();
    };
    std::stable_sort(cell.ports.begin(), cell.ports.end(),
                     [&](const Port& a, const Port& b) { return rank(a) < rank(b); });
}

std::vector<Rect> cutColumn(Cell& cell, LayerKey cut, Coord size, Coord space, const Rect& region) {
    const Coord pitch = size + space;
    const Coord span = top(region) - bottom(region);
    if (span < size || right(region) - left(region) < size)
        throw std::logic_error("no room for a cut in " + cell.name);
    const int count = (span - size) / pitch + 1;
    const Coord used = size + (count - 1) * pitch;
    // Centre the column, rounded down onto the grid
    Coord y = bottom(region) + (span - used) / 2 / kGrid * kGrid;
    const Coord x = left(region) + (right(region) - left(region) - size) / 2 / kGrid * kGrid;
    std::vector<Rect> cuts;
    for (int i = 0; i < count; ++i, y += pitch) {
        cuts.push_back(box(x, y, x + size, y + size));
        cell.add(cut, cuts.back());
    }
    return cuts;
}

std::vector<Rect> contactColumn(Cell& cell, LayerKey cut, const Rect& region) {
    return cutColumn(cell, cut, R::licon, R::liconSpace, region);
}

// Rails, wells, implants and markers shared by every row cell
Cell rowCell(const std::string& name, int sites, RowKind kind) {
    Cell cell;
    cell.name = name;
    cell.cellClass = kind == RowKind::Tap    ? CellClass::WellTap
                     : kind == RowKind::Fill ? CellClass::Spacer
                                             : CellClass::Core;
    const Coord width = sites * row::site;
    cell.boundary = box(0, 0, width, row::height);
    cell.add(L::prBoundary, cell.boundary);

    // supply rails
    addPin(cell, "VGND", PinDirection::Inout, PinUse::Ground, "met1",
           box(0, -row::met1RailHalf, width, row::met1RailHalf));
    addPin(cell, "VPWR", PinDirection::Inout, PinUse::Power, "met1",
           box(0, row::height - row::met1RailHalf, width, row::height + row::met1RailHalf));
    cell.port("VGND").abutment = true;
    cell.port("VPWR").abutment = true;
    for (Coord railY : {Coord(0), row::height}) {
        cell.add(L::li1, box(0, railY - row::liRailHalf, width, railY + row::liRailHalf));
        for (Coord x = row::trackX0; x < width; x += row::mconPitch)
            cell.add(L::mcon, mconAt(x, railY));
    }

    // well and thick-oxide marker, past the side edges so neighbours and row ends merge
    const Rect well = box(-row::wellSideOver, row::wellBottom, width + row::wellSideOver,
                          row::height + row::wellTopOver);
    cell.add(L::nwell, well);
    cell.add(L::hvi, box(left(well), 0, right(well), top(well)));

    // implants, full width; the tap cell draws its own
    const Rect lower = box(0, 0, width, row::wellBottom);
    const Rect upper = box(0, row::wellBottom, width, row::height);
    if (kind != RowKind::Tap) {
        cell.add(L::nsdm, lower);
        cell.add(L::psdm, upper);
    }

    // hvntm band, kept off the VGND edge so bands of rows that share VGND never meet
    if (kind != RowKind::Tap)
        cell.add(L::hvntm, box(-row::hvntmSideOver, row::hvntmBottom,
                               width + row::hvntmSideOver, row::hvntmTop));

    // body labels, left to the tap cell, which ties them to the rails
    if (kind != RowKind::Tap) {
        Port& vnb = cell.port("VNB");
        vnb.use = PinUse::Ground;
        vnb.layer = "pwell";
        vnb.shapes.push_back(lower);
        Port& vpb = cell.port("VPB");
        vpb.use = PinUse::Power;
        vpb.layer = "nwell";
        vpb.shapes.push_back(upper);
    }
    return cell;
}

Coord mosWidth(const MosSpec& spec) {
    const Coord end = R::diffOverLicon + R::licon + R::diffLiconToGate;
    const Coord between = R::licon + 2 * R::diffLiconToGate;
    return 2 * end + spec.fingers * spec.length + (spec.fingers - 1) * between;
}

MosLayout drawMos(Cell& cell, const MosSpec& spec) {
    if (spec.fingers < 1) throw std::invalid_argument("a MOS needs at least one finger");
    if (spec.length < R::mvGateLength)
        throw std::invalid_argument("gate length under " + formatMicrons(R::mvGateLength) + " um");
    if (spec.width < R::mvDiffWidth)
        throw std::invalid_argument("width under " + formatMicrons(R::mvDiffWidth) + " um");
    cell.devices.push_back(Device{spec.name, spec.pType ? sky130::device::pfet : sky130::device::nfet,
                                  spec.width, spec.length, spec.fingers, 0, 0});
    MosLayout mos;
    mos.diffusion = box(spec.x, spec.y, spec.x + mosWidth(spec), spec.y + spec.width);
    cell.add(L::diff, mos.diffusion);

    // contact columns and gates, left to right
    const Coord contactBottom = spec.y + R::diffOverLiconEnd;
    const Coord contactTop = spec.y + spec.width - R::diffOverLiconEnd;
    Coord x = spec.x + R::diffOverLicon;
    for (int column = 0; column <= spec.fingers; ++column) {
        auto cuts = contactColumn(cell, L::licon, box(x, contactBottom, x + R::licon, contactTop));
        const Rect strap = box(x, bottom(cuts.front()) - R::liOverLiconEnd, x + R::licon,
                               top(cuts.back()) + R::liOverLiconEnd);
        cell.add(L::li1, strap);
        mos.straps.push_back(strap);
        if (column == spec.fingers) break;
        const Coord gateLeft = x + R::licon + R::diffLiconToGate;
        mos.gates.push_back(box(gateLeft, spec.y, gateLeft + spec.length, spec.y + spec.width));
        cell.add(L::poly, box(gateLeft, spec.y - R::polyOverGate, gateLeft + spec.length,
                              spec.y + spec.width + R::polyOverGate));
        x = gateLeft + spec.length + R::diffLiconToGate;
    }
    return mos;
}

}  // namespace gb::cells
