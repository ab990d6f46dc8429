// Abutment array
#include "cells/library.hpp"
#include "cells/row.hpp"

#include <map>
#include <stdexcept>

namespace gb::cells {

namespace {

// One letter a cell: i inv_1, m inv_1 mirrored, v inv_4, w inv_4 mirrored, c clkbuf_8,
// d clkbuf_8 mirrored, b clkbuf_16, e clkbuf_16 mirrored, f fill_1, T tap_2.
// Odd rows are flipped, so rows 0 and 1 share VPWR, 1 and 2 VGND, 2 and 3 VPWR, and so on.
// The first seven rows are lengthened by an inv_4, a tap, a fill and two inv_1 to the length of
// a clkbuf_16 between two taps, and keep their end cells.
const std::vector<std::string> kRows = {
    "iimmifiTifTfm" "vTfim",   // inv pairs in every flip, inv fill inv, tap beside inv and fill
    "iTimfififTiTfm" "wTfmi",  // tap over an inv; taps one site off and level with row 0
    "imTififiTifTfm" "vTfim",  // tap over an inv across VGND; taps one site off and level with row 1
    "fiTimfiffTimffTf" "wimTf", // fill at both ends, tap beside the end fill; taps two and one off row 2
    "imiifiTifimm" "vTfim",    // tap two sites off row 3 across VGND
    "vwTvfif" "wTfmi",         // inv_4 in both flips, beside a tap, a fill and inv_1
    "cTiif" "vTfim",           // clkbuf_8 at a row end and beside a tap, above inv_4 across VGND
    "TbTff",                   // clkbuf_16 between taps, above clkbuf_8 and inv_4 across VPWR
    "fTeTf",                   // clkbuf_16 mirrored, above clkbuf_16 across VGND
};

struct Part {
    char base;
    bool mirrored;
};

const std::map<char, Part> kLetters = {
    {'i', {'i', false}}, {'m', {'i', true}}, {'v', {'v', false}}, {'w', {'v', true}},
    {'c', {'c', false}}, {'d', {'c', true}}, {'b', {'b', false}}, {'e', {'b', true}},
    {'f', {'f', false}}, {'T', {'T', false}}};

}  // namespace

std::shared_ptr<Cell> abutmentArray() {
    const std::map<char, std::shared_ptr<const Cell>> parts = {
        {'i', inv1()}, {'v', inv4()}, {'c', clkbuf8()}, {'b', clkbuf16()}, {'f', fill1()},
        {'T', tap2()}};
    auto cell = std::make_shared<Cell>();
    cell->name = "gbhv__abut_array";
    cell->cellClass = CellClass::Block;

    Coord rowWidth = -1;
    for (size_t rowIndex = 0; rowIndex < kRows.size(); ++rowIndex) {
        const bool flipped = rowIndex % 2 == 1;
        const Coord base = Coord(rowIndex + (flipped ? 1 : 0)) * row::height;
        Coord x = 0;
        for (char letter : kRows[rowIndex]) {
            const Part& use = kLetters.at(letter);
            auto part = parts.at(use.base);
            const Coord width = right(part->boundary);
            const bool mirrored = use.mirrored;
            Orientation orientation = flipped ? (mirrored ? Orientation::R180 : Orientation::MX)
                                              : (mirrored ? Orientation::MY : Orientation::R0);
            cell->place(part, Transform(orientation, mirrored ? x + width : x, base));
            x += width;
        }
        if (rowWidth >= 0 && x != rowWidth)
            throw std::logic_error("abutment array rows differ in length");
        rowWidth = x;
    }
    const Coord height = Coord(kRows.size()) * row::height;
    cell->boundary = box(0, 0, rowWidth, height);

    // label every rail; the rails of one supply join above this array
    for (size_t railIndex = 0; railIndex <= kRows.size(); ++railIndex) {
        const Coord y = Coord(railIndex) * row::height;
        Port& port = cell->port(railIndex % 2 == 0 ? "VGND" : "VPWR");
        port.direction = PinDirection::Inout;
        port.use = railIndex % 2 == 0 ? PinUse::Ground : PinUse::Power;
        port.layer = "met1";
        port.shapes.push_back(box(0, y - row::met1RailHalf, rowWidth, y + row::met1RailHalf));
    }
    return cell;
}

}  // namespace gb::cells
