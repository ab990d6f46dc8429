// Leaf cells
#include "cells/library.hpp"
#include "cells/row.hpp"

#include <algorithm>
#include <stdexcept>

namespace gb::cells {

namespace L = sky130::layer;
namespace R = sky130::rule;

namespace {

// Gate contact on the left end of a gate, in the row between the nFET and pFET zones
Rect gateContactOn(const Rect& gate) {
    const Coord contactTop = row::pDiffBottom - R::polyLiconToPDiff;
    return box(left(gate) + R::polyOverLiconEnd, contactTop - R::licon,
               left(gate) + R::polyOverLiconEnd + R::licon, contactTop);
}

// The li1 row through the gate contacts, wide enough for an mcon on track y = 4
Coord contactRowBottom(const Rect& contact) {
    return std::min(bottom(contact), trackY(4) - R::mcon / 2);
}
Coord contactRowTop(const Rect& contact) {
    return std::max(top(contact), trackY(4) + R::mcon / 2);
}

struct PlacedStage {
    MosLayout nmos;
    MosLayout pmos;
    Rect gateContact;
    std::vector<Rect> drains;
};

}  // namespace

std::shared_ptr<Cell> inverterChain(const std::string& name, const std::vector<Stage>& stages,
                                    const std::string& output) {
    if (stages.empty()) throw std::invalid_argument(name + " has no stages");

    // size the cell: one diffusion per stage, left to right
    Coord span = 0;
    for (const Stage& stage : stages) {
        MosSpec spec;
        spec.fingers = stage.fingers;
        span += mosWidth(spec);
    }
    span += Coord(stages.size() - 1) * R::mvDiffSpace;
    const int sites = (span + 2 * row::diffKeepout + row::site - 1) / row::site;
    auto cell = std::make_shared<Cell>(rowCell(name, sites, RowKind::Logic));
    const Coord width = right(cell->boundary);
    Coord x = (width - span) / 2 / kGrid * kGrid;
    if (x < row::diffKeepout) throw std::logic_error(name + " diffusion inside the keep-out");

    // place the transistors
    std::vector<PlacedStage> placed;
    for (size_t index = 0; index < stages.size(); ++index) {
        const Stage& stage = stages[index];
        const std::string number = std::to_string(index + 1);
        MosSpec n{"MN" + number, false, stage.fingers, stage.nWidth, R::mvGateLength, x,
                  row::nDiffBottom};
        MosSpec p{"MP" + number, true, stage.fingers, stage.pWidth, R::mvGateLength, x,
                  row::pDiffBottom};
        if (n.y + n.width > row::nDiffTop || p.y + p.width > row::pDiffTop)
            throw std::logic_error(name + " devices leave their zones");
        PlacedStage part;
        part.nmos = drawMos(*cell, n);
        part.pmos = drawMos(*cell, p);
        placed.push_back(part);
        x += mosWidth(n) + R::mvDiffSpace;
    }

    // route the supply rails to the sources, every other column from the left
    for (const PlacedStage& part : placed) {
        for (size_t column = 0; column < part.nmos.straps.size(); column += 2) {
            const Rect& nSource = part.nmos.straps[column];
            const Rect& pSource = part.pmos.straps[column];
            cell->add(L::li1, box(left(nSource), -row::liRailHalf, right(nSource), top(nSource)));
            cell->add(L::li1, box(left(pSource), bottom(pSource), right(pSource),
                                  row::height + row::liRailHalf));
        }
    }

    // route each gate: poly lines through both devices, joined and contacted between them
    for (PlacedStage& part : placed) {
        for (size_t finger = 0; finger < part.nmos.gates.size(); ++finger) {
            const Rect& nGate = part.nmos.gates[finger];
            const Rect& pGate = part.pmos.gates[finger];
            cell->add(L::poly, box(left(nGate), bottom(nGate) - R::polyOverGate, right(pGate),
                                   top(pGate) + R::polyOverGate));
        }
        const Rect contact = gateContactOn(part.nmos.gates.front());
        if (bottom(contact) < top(part.nmos.diffusion) + R::polyLiconToDiff)
            throw std::logic_error(name + " gate contact too close to the nFET");
        if (part.nmos.gates.size() > 1) {
            const Rect strap = box(left(part.nmos.gates.front()), bottom(contact) - R::polyOverLicon,
                                   right(part.nmos.gates.back()), top(contact) + R::polyOverLicon);
            if (bottom(strap) - top(part.nmos.diffusion) < R::polyToDiff ||
                bottom(part.pmos.diffusion) - top(strap) < R::polyToDiff)
                throw std::logic_error(name + " gate strap too close to a diffusion");
            cell->add(L::poly, strap);
        }
        cell->add(L::licon, contact);
        cell->add(L::npc, box(left(contact) - R::npcOverLicon, bottom(contact) - R::npcOverLicon,
                              right(contact) + R::npcOverLicon, top(contact) + R::npcOverLicon));
        part.gateContact = contact;
    }

    // input pin: the first gate contact and two mcon access points on track y = 4
    const Rect& firstContact = placed.front().gateContact;
    const Coord rowBottom = contactRowBottom(firstContact);
    const Coord rowTop = contactRowTop(firstContact);
    addPin(*cell, "A", PinDirection::Input, PinUse::Signal, "li1",
           box(trackX(0) - R::mcon / 2, rowBottom,
               std::max(trackX(1) + R::mcon / 2, right(firstContact) + R::liOverLiconEnd), rowTop));

    // join the drains of each stage from the nFET to the pFET
    for (PlacedStage& part : placed)
        for (size_t column = 1; column < part.nmos.straps.size(); column += 2) {
            const Rect& nDrain = part.nmos.straps[column];
            const Rect& pDrain = part.pmos.straps[column];
            part.drains.push_back(box(left(nDrain), bottom(nDrain), right(nDrain), top(pDrain)));
        }

    // connect each stage's drains to the next gate contact along the contact row
    for (size_t index = 0; index + 1 < placed.size(); ++index) {
        const PlacedStage& part = placed[index];
        for (const Rect& drain : part.drains) cell->add(L::li1, drain);
        const Rect& next = placed[index + 1].gateContact;
        cell->add(L::li1, box(left(part.drains.front()), rowBottom,
                              right(next) + R::liOverLiconEnd, rowTop));
    }

    // output pin: the last stage's drains, joined along the contact row, or one drain
    // widened to reach a second track
    std::vector<Rect> outputShapes = placed.back().drains;
    if (outputShapes.size() > 1) {
        outputShapes.push_back(box(left(outputShapes.front()), rowBottom,
                                   right(outputShapes.back()), rowTop));
    } else {
        Rect& drain = outputShapes.front();
        int track = 0;
        while (trackX(track) - R::mcon / 2 < left(drain)) ++track;
        drain = box(left(drain), bottom(drain), std::max(right(drain), trackX(track) + R::mcon / 2),
                    top(drain));
        if (right(drain) > width - (trackX(0) - R::mcon / 2))
            throw std::logic_error(name + " output pin too close to the edge");
    }
    for (const Rect& shape : outputShapes)
        addPin(*cell, output, PinDirection::Output, PinUse::Signal, "li1", shape);

    orderPorts(*cell, {"A", output, "VGND", "VNB", "VPB", "VPWR"});
    return cell;
}

std::shared_ptr<Cell> inv1() { return inverterChain("gbhv__inv_1", {{1, 750, 1500}}, "Y"); }

std::shared_ptr<Cell> inv4() { return inverterChain("gbhv__inv_4", {{4, 750, 1500}}, "Y"); }

std::shared_ptr<Cell> clkbuf8() {
    // sized for the least duty-cycle distortion over five corners (doc/sizing.rst)
    return inverterChain("gbhv__clkbuf_8", {{4, 420, 1500}, {8, 420, 1150}}, "X");
}

std::shared_ptr<Cell> tap2() {
    auto cell = std::make_shared<Cell>(rowCell("gbhv__tap_2", 2, RowKind::Tap));
    const Coord width = right(cell->boundary);

    // Keep a full-width strip of each row implant along both rails, so that the tap's
    // opposite implant is an island. Taps of neighbouring rows can then be offset by
    // any number of sites without two implant regions meeting at a corner.
    const Coord strip = R::implantWidth;
    const Coord side = row::hvntmSideOver + R::hvntmToPTap;
    const Coord tall = R::licon + 2 * R::tapOverLiconEnd;
    const Rect pTap = box(side, strip + R::implantOverTap, width - side,
                          strip + R::implantOverTap + tall);
    const Rect nTap = box(side, row::height - strip - R::implantOverTap - tall, width - side,
                          row::height - strip - R::implantOverTap);
    if (left(pTap) < row::diffKeepout || right(pTap) - left(pTap) < R::tapWidth)
        throw std::logic_error("tap_2 taps do not fit");

    // implant islands around the taps, row implants elsewhere
    const Rect pIsland = box(0, strip, width, top(pTap) + R::implantOverTap);
    const Rect nIsland = box(0, bottom(nTap) - R::implantOverTap, width, row::height - strip);
    if (row::wellBottom - top(pIsland) < R::implantWidth ||
        bottom(nIsland) - row::wellBottom < R::implantWidth)
        throw std::logic_error("tap_2 implant islands crowd the well edge");
    cell->add(L::nsdm, box(0, 0, width, row::wellBottom));
    cell->add(L::psdm, box(0, row::wellBottom, width, row::height));
    cell->cut(L::nsdm, pIsland);
    cell->add(L::psdm, pIsland);
    cell->cut(L::psdm, nIsland);
    cell->add(L::nsdm, nIsland);

    for (const Rect& tap : {pTap, nTap}) {
        cell->add(L::tap, tap);
        const Rect cut = contactColumn(*cell, L::licon, tap).front();
        // strap the contact to its rail
        if (bottom(tap) < row::wellBottom)
            cell->add(L::li1, box(left(cut), -row::liRailHalf, right(cut),
                                  top(cut) + R::liOverLiconEnd));
        else
            cell->add(L::li1, box(left(cut), bottom(cut) - R::liOverLiconEnd, right(cut),
                                  row::height + row::liRailHalf));
    }
    return cell;
}

std::shared_ptr<Cell> fill1() {
    auto cell = std::make_shared<Cell>(rowCell("gbhv__fill_1", 1, RowKind::Fill));
    orderPorts(*cell, {"VGND", "VNB", "VPB", "VPWR"});
    return cell;
}

}  // namespace gb::cells
