// Leaf cells
#include "cells/library.hpp"
#include "cells/row.hpp"

#include <algorithm>
#include <stdexcept>

namespace gb::cells {

namespace L = sky130::layer;
namespace R = sky130::rule;

std::shared_ptr<Cell> inv1() {
    auto cell = std::make_shared<Cell>(rowCell("gbhv__inv_1", 3, RowKind::Logic));
    const Coord width = right(cell->boundary);

    // place the transistors
    MosSpec n{false, 1, 750, R::mvGateLength, 0, row::nDiffBottom};
    MosSpec p{true, 1, 1500, R::mvGateLength, 0, row::pDiffBottom};
    n.x = p.x = (width - mosWidth(n)) / 2 / kGrid * kGrid;
    if (n.x < row::diffKeepout) throw std::logic_error("inv_1 diffusion inside the keep-out");
    if (n.y + n.width > row::nDiffTop || p.y + p.width > row::pDiffTop)
        throw std::logic_error("inv_1 devices leave their zones");
    const MosLayout nmos = drawMos(*cell, n);
    const MosLayout pmos = drawMos(*cell, p);

    // route the supply rails to the sources
    const Rect& nSource = nmos.straps.front();
    const Rect& pSource = pmos.straps.front();
    cell->add(L::li1, box(left(nSource), -row::liRailHalf, right(nSource), top(nSource)));
    cell->add(L::li1, box(left(pSource), bottom(pSource), right(pSource),
                          row::height + row::liRailHalf));

    // route the gate: one poly line through both devices, contacted between them
    const Rect& nGate = nmos.gates.front();
    const Rect& pGate = pmos.gates.front();
    cell->add(L::poly, box(left(nGate), bottom(nGate) - R::polyOverGate, right(pGate),
                           top(pGate) + R::polyOverGate));
    const Coord liconTop = row::pDiffBottom - R::polyLiconToPDiff;
    const Rect gateContact = box(left(nGate) + R::polyOverLiconEnd, liconTop - R::licon,
                                 left(nGate) + R::polyOverLiconEnd + R::licon, liconTop);
    if (bottom(gateContact) < row::nDiffTop + R::polyLiconToDiff)
        throw std::logic_error("inv_1 gate contact too close to the nFET");
    cell->add(L::licon, gateContact);
    cell->add(L::npc, box(left(gateContact) - R::npcOverLicon, bottom(gateContact) - R::npcOverLicon,
                          right(gateContact) + R::npcOverLicon, top(gateContact) + R::npcOverLicon));

    // input pin: the gate contact and two mcon access points on track y = 4
    const Coord pinTrackY = trackY(4);
    const Rect inputPin = box(trackX(0) - R::mcon / 2,
                              std::min(bottom(gateContact), pinTrackY - R::mcon / 2),
                              trackX(1) + R::mcon / 2,
                              std::max(top(gateContact), pinTrackY + R::mcon / 2));
    if (right(inputPin) - right(gateContact) < R::liOverLiconEnd)
        throw std::logic_error("inv_1 input pin does not cover its contact");
    addPin(*cell, "A", PinDirection::Input, PinUse::Signal, "li1", inputPin);

    // output pin: both drains, widened to reach the track at x = 1.2 um
    const Rect& nDrain = nmos.straps.back();
    const Rect& pDrain = pmos.straps.back();
    const Rect outputPin = box(left(nDrain), bottom(nDrain),
                               std::max(right(nDrain), trackX(2) + R::mcon / 2), top(pDrain));
    addPin(*cell, "Y", PinDirection::Output, PinUse::Signal, "li1", outputPin);

    orderPorts(*cell, {"A", "Y", "VGND", "VNB", "VPB", "VPWR"});
    return cell;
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
