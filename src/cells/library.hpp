// Cell library
#pragma once

#include "geometry/geometry.hpp"

#include <memory>
#include <string>
#include <vector>

namespace gb::cells {

std::shared_ptr<Cell> inv1();
std::shared_ptr<Cell> tap2();
std::shared_ptr<Cell> fill1();
std::shared_ptr<Cell> abutmentArray();

// Every cell the generator knows, library cells first
const std::vector<std::string>& cellNames();
bool isRowCell(const std::string& name);

// Throws std::invalid_argument for a name it does not know
std::shared_ptr<Cell> build(const std::string& name);

}  // namespace gb::cells
