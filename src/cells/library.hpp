// Cell library
#pragma once

#include "geometry/geometry.hpp"

#include <memory>
#include <string>
#include <vector>

namespace gb::cells {

// One inverting stage: its finger count and the width of one finger of each device, in nm
struct Stage {
    int fingers = 1;
    Coord nWidth = 0;
    Coord pWidth = 0;
};

// A stage written FINGERS:NWIDTH:PWIDTH, widths in nm on the 5 nm grid; throws
// std::invalid_argument for anything else
Stage parseStage(const std::string& text);

// Inverters in a row, each driving the next; the first gate is A
std::shared_ptr<Cell> inverterChain(const std::string& name, const std::vector<Stage>& stages,
                                    const std::string& output);

std::shared_ptr<Cell> inv1();
std::shared_ptr<Cell> inv4();
std::shared_ptr<Cell> clkbuf8();
std::shared_ptr<Cell> clkbuf16();
std::shared_ptr<Cell> tap2();
std::shared_ptr<Cell> fill1();
std::shared_ptr<Cell> abutmentArray();

// Every cell the generator knows, library cells first
const std::vector<std::string>& cellNames();

// Both throw std::invalid_argument for a name they do not know
bool isRowCell(const std::string& name);
std::shared_ptr<Cell> build(const std::string& name);

}  // namespace gb::cells
