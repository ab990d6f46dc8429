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

// Gate contact at the middle of a gate, in the same row
Rect gateContactAt(const Rect& gate) {
    const Rect onEnd = gateContactOn(gate);
    const Coord x = (left(gate) + right(gate) - R::licon) / 2 / kGrid * kGrid;
    return box(x, bottom(onEnd), x + R::licon, top(onEnd));
}

// The li1 row through the gate contacts, wide enough for an mcon on track y = 4
Coord contactRowBottom(const Rect& contact) {
    return std::min(bottom(contact), trackY(4) - R::mcon / 2);
}
Coord contactRowTop(const Rect& contact) {
    return std::max(top(contact), trackY(4) + R::mcon / 2);
}

// Reach of a source strap past its contacts at a stage's ends, as far as a drain strap one
// column away would let it
constexpr Coord sourceWiden = R::mvGateLength + 2 * R::diffLiconToGate - R::liSpace;
// The met1 bar that joins the drain columns of a stage: its track, and a height that
// holds a via with its widest enclosure on every side
constexpr int spineTrack = 8;
constexpr Coord met1Spine = R::via + 2 * R::met1OverViaEnd;

struct PlacedStage {
    MosLayout nmos;
    MosLayout pmos;
    // more than one finger: contacted at every finger under an li1 bar
    bool barred = false;
    std::vector<Rect> gateContacts;
    // li1 of the gate in the contact row, from its feed to its last contact
    Coord gateLeft = 0;
    Coord gateRight = 0;
    // the joined drains: li1 for one finger, else met1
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

    // route the supply rails to the sources, every other column from the left, in li1 as
    // wide as the drains beside each source allow
    const Coord edgeMargin = R::liSpace / 2;
    for (const PlacedStage& part : placed) {
        const size_t columns = part.nmos.straps.size();
        for (size_t column = 0; column < columns; column += 2) {
            for (const MosLayout* mos : {&part.nmos, &part.pmos}) {
                const Rect& source = mos->straps[column];
                const Coord from = column > 0 ? right(mos->straps[column - 1]) + R::liSpace
                                              : std::max(edgeMargin, left(source) - sourceWiden);
                const Coord to = column + 1 < columns ? left(mos->straps[column + 1]) - R::liSpace
                                                      : std::min(width - edgeMargin,
                                                                 right(source) + sourceWiden);
                const bool lower = mos == &part.nmos;
                cell->add(L::li1, box(from, lower ? -row::liRailHalf : bottom(source), to,
                                      lower ? top(source) : row::height + row::liRailHalf));
            }
        }
    }

    // Route each gate: poly lines through both devices, joined between them. A stage of one
    // finger is contacted at the gate's left end, a wider stage at every finger under an li1
    // bar, so that no finger is fed along the poly strap
    for (PlacedStage& part : placed) {
        for (size_t finger = 0; finger < part.nmos.gates.size(); ++finger) {
            const Rect& nGate = part.nmos.gates[finger];
            const Rect& pGate = part.pmos.gates[finger];
            cell->add(L::poly, box(left(nGate), bottom(nGate) - R::polyOverGate, right(pGate),
                                   top(pGate) + R::polyOverGate));
        }
        part.barred = part.nmos.gates.size() > 1;
        if (part.barred)
            for (const Rect& gate : part.nmos.gates) part.gateContacts.push_back(gateContactAt(gate));
        else
            part.gateContacts.push_back(gateContactOn(part.nmos.gates.front()));
        const Rect& first = part.gateContacts.front();
        const Rect& last = part.gateContacts.back();
        if (bottom(first) < top(part.nmos.diffusion) + R::polyLiconToDiff)
            throw std::logic_error(name + " gate contact too close to the nFET");
        if (part.barred) {
            const Rect strap = box(left(part.nmos.gates.front()), bottom(first) - R::polyOverLicon,
                                   right(part.nmos.gates.back()), top(first) + R::polyOverLicon);
            if (bottom(strap) - top(part.nmos.diffusion) < R::polyToDiff ||
                bottom(part.pmos.diffusion) - top(strap) < R::polyToDiff)
                throw std::logic_error(name + " gate strap too close to a diffusion");
            cell->add(L::poly, strap);
        }
        for (const Rect& contact : part.gateContacts) cell->add(L::licon, contact);
        cell->add(L::npc, box(left(first) - R::npcOverLicon, bottom(first) - R::npcOverLicon,
                              right(last) + R::npcOverLicon, top(last) + R::npcOverLicon));
        part.gateLeft = left(first) - R::liOverLiconEnd;
        part.gateRight = right(last) + R::liOverLiconEnd;
    }
    const Coord rowBottom = contactRowBottom(placed.front().gateContacts.front());
    const Coord rowTop = contactRowTop(placed.front().gateContacts.front());

    // input: from track 0 to the first stage's gate contacts, with two mcon access points
    // on track y = 4
    placed.front().gateLeft = trackX(0) - R::mcon / 2;
    placed.front().gateRight = std::max(placed.front().gateRight, trackX(1) + R::mcon / 2);

    // Join each stage's drains. A single drain column joins its nFET and pFET in li1 across
    // the contact row, where a gate bar would block it. Several are joined in met1, from
    // mcons on each drain to a spine over the pFETs, and an inner stage's spine drops onto
    // the next gate bar between the two diffusions
    for (size_t index = 0; index < placed.size(); ++index) {
        PlacedStage& part = placed[index];
        const bool final = index + 1 == placed.size();
        if (!part.barred) {
            const Rect& nDrain = part.nmos.straps[1];
            const Rect& pDrain = part.pmos.straps[1];
            part.drains.push_back(box(left(nDrain), bottom(nDrain), right(nDrain), top(pDrain)));
            if (!final) placed[index + 1].gateLeft = left(part.drains.front());
            continue;
        }
        for (size_t column = 1; column < part.nmos.straps.size(); column += 2) {
            const Rect& nDrain = part.nmos.straps[column];
            const Rect& pDrain = part.pmos.straps[column];
            const auto nCuts = cutColumn(*cell, L::mcon, R::mcon, R::mconSpace, nDrain);
            const auto pCuts = cutColumn(*cell, L::mcon, R::mcon, R::mconSpace, pDrain);
            part.drains.push_back(box(left(nCuts.front()) - R::met1OverMcon,
                                      bottom(nCuts.front()) - R::met1OverMconEnd,
                                      right(pCuts.back()) + R::met1OverMcon,
                                      top(pCuts.back()) + R::met1OverMconEnd));
        }
        // the spine lies on a routing track, with room for a via at each crossing
        const Coord spineBottom = trackY(spineTrack) - met1Spine / 2;
        const Coord spineTop = spineBottom + met1Spine;
        for (Rect& column : part.drains) {
            if (top(column) < spineBottom || bottom(column) > spineBottom)
                throw std::logic_error(name + " drain column misses the met1 spine");
            column = box(left(column), bottom(column), right(column), std::max(top(column), spineTop));
        }
        Coord spineRight = right(part.drains.back());
        if (!final) {
            const Coord gap = (right(part.nmos.diffusion) +
                               left(placed[index + 1].nmos.diffusion)) / 2 / kGrid * kGrid;
            const Rect via = mconAt(gap, trackY(4));
            cell->add(L::mcon, via);
            part.drains.push_back(box(left(via) - R::met1OverMcon, bottom(via) - R::met1OverMconEnd,
                                      right(via) + R::met1OverMcon, spineTop));
            spineRight = right(part.drains.back());
            placed[index + 1].gateLeft = left(via);
        }
        part.drains.push_back(box(left(part.drains.front()), spineBottom, spineRight, spineTop));
    }

    // gate bars and the li1 between stages
    for (size_t index = 0; index < placed.size(); ++index) {
        const PlacedStage& part = placed[index];
        const Rect bar = box(part.gateLeft, rowBottom, part.gateRight, rowTop);
        if (index == 0)
            addPin(*cell, "A", PinDirection::Input, PinUse::Signal, "li1", bar);
        else
            cell->add(L::li1, bar);
        if (index + 1 < placed.size())
            for (const Rect& drain : part.drains) cell->add(part.barred ? L::met1 : L::li1, drain);
    }

    // output pin: the last stage's met1 comb, or its one drain widened to reach a second track
    const PlacedStage& last = placed.back();
    std::vector<Rect> outputShapes = last.drains;
    if (last.barred) {
        for (const Rect& shape : outputShapes)
            addPin(*cell, output, PinDirection::Output, PinUse::Signal, "met1", shape);
    } else {
        Rect& drain = outputShapes.front();
        int track = 0;
        while (trackX(track) - R::mcon / 2 < left(drain)) ++track;
        drain = box(left(drain), bottom(drain), std::max(right(drain), trackX(track) + R::mcon / 2),
                    top(drain));
        if (right(drain) > width - (trackX(0) - R::mcon / 2))
            throw std::logic_error(name + " output pin too close to the edge");
        addPin(*cell, output, PinDirection::Output, PinUse::Signal, "li1", drain);
    }

    orderPorts(*cell, {"A", output, "VGND", "VNB", "VPB", "VPWR"});
    return cell;
}

std::shared_ptr<Cell> inv1() { return inverterChain("gbhv__inv_1", {{1, 750, 1500}}, "Y"); }

std::shared_ptr<Cell> inv4() { return inverterChain("gbhv__inv_4", {{4, 750, 1500}}, "Y"); }

std::shared_ptr<Cell> clkbuf8() {
    // trimmed for the least duty-cycle distortion over five corners on the extracted path
    // (doc/sizing.rst)
    return inverterChain("gbhv__clkbuf_8", {{4, 420, 1500}, {8, 420, 1175}}, "X");
}

std::shared_ptr<Cell> clkbuf16() {
    // trimmed with gbhv__clkbuf_8 on the extracted path (doc/sizing.rst)
    return inverterChain("gbhv__clkbuf_16", {{8, 635, 1180}, {16, 450, 1200}}, "X");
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
