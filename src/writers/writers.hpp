// Layout writers
#pragma once

#include "geometry/geometry.hpp"

#include <string>

namespace gb::writers {

// GDSII stream of a cell and every cell below it; the same cell gives the same bytes
std::string gdsStream(const Cell& top);
void writeGds(const Cell& top, const std::string& path);

// LEF abstract of a row cell or a block, and the site that row cells sit on
std::string lefMacro(const Cell& cell, const std::string& site);
std::string lefSite(const std::string& site, Coord width, Coord height);

// Magic layout of one cell; a use names its child, whose own .mag lies beside it
std::string magLayout(const Cell& cell);

// Device manifest of a cell and every cell below it, as JSON
std::string deviceManifest(const Cell& cell);

// Writes text to path, or throws std::runtime_error naming the path
void writeFile(const std::string& path, const std::string& text);

}  // namespace gb::writers
