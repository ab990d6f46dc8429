// Cell registry
#include "cells/library.hpp"

#include <sstream>
#include <stdexcept>

namespace gb::cells {

namespace {

struct Entry {
    std::string name;
    std::shared_ptr<Cell> (*builder)();
    bool rowCell;
};

// library cells first, then the test arrays
const std::vector<Entry>& entries() {
    static const std::vector<Entry> list = {
        {"gbhv__inv_1", inv1, true},
        {"gbhv__inv_4", inv4, true},
        {"gbhv__clkbuf_8", clkbuf8, true},
        {"gbhv__clkbuf_16", clkbuf16, true},
        {"gbhv__tap_2", tap2, true},
        {"gbhv__fill_1", fill1, true},
        {"gbhv__abut_array", abutmentArray, false},
    };
    return list;
}

const Entry& find(const std::string& name) {
    for (const Entry& entry : entries())
        if (entry.name == name) return entry;
    throw std::invalid_argument("unknown cell " + name);
}

}  // namespace

const std::vector<std::string>& cellNames() {
    static const std::vector<std::string> names = [] {
        std::vector<std::string> list;
        for (const Entry& entry : entries()) list.push_back(entry.name);
        return list;
    }();
    return names;
}

Stage parseStage(const std::string& text) {
    std::istringstream in(text);
    Stage stage;
    char first = 0;
    char second = 0;
    long long nWidth = 0;
    long long pWidth = 0;
    if (!(in >> stage.fingers >> first >> nWidth >> second >> pWidth) || first != ':' ||
        second != ':' || in.peek() != std::char_traits<char>::eof())
        throw std::invalid_argument("stage " + text + " is not FINGERS:NWIDTH:PWIDTH");
    if (stage.fingers < 1 || nWidth <= 0 || pWidth <= 0)
        throw std::invalid_argument("stage " + text + " needs a finger and positive widths");
    stage.nWidth = Coord(nWidth);
    stage.pWidth = Coord(pWidth);
    if (!onGrid(stage.nWidth) || !onGrid(stage.pWidth))
        throw std::invalid_argument("stage " + text + " has a width off the " +
                                    std::to_string(kGrid) + " nm grid");
    return stage;
}

bool isRowCell(const std::string& name) { return find(name).rowCell; }

std::shared_ptr<Cell> build(const std::string& name) { return find(name).builder(); }

}  // namespace gb::cells
