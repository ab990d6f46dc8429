// LEF writer
#include "writers/writers.hpp"
#include "tech/sky130.hpp"

#include <map>
#include <sstream>
#include <stdexcept>

namespace gb::writers {

namespace {

const char* className(CellClass cellClass) {
    switch (cellClass) {
        case CellClass::Core: return "CORE";
        case CellClass::WellTap: return "CORE WELLTAP";
        case CellClass::Spacer: return "CORE SPACER";
        case CellClass::Block: return "BLOCK";
    }
    return "CORE";
}

const char* directionName(PinDirection direction) {
    switch (direction) {
        case PinDirection::Input: return "INPUT";
        case PinDirection::Output: return "OUTPUT";
        case PinDirection::Inout: return "INOUT";
    }
    return "INOUT";
}

const char* useName(PinUse use) {
    switch (use) {
        case PinUse::Signal: return "SIGNAL";
        case PinUse::Power: return "POWER";
        case PinUse::Ground: return "GROUND";
    }
    return "SIGNAL";
}

std::string rect(const Rect& r) {
    return "RECT " + formatMicrons(left(r)) + " " + formatMicrons(bottom(r)) + " " +
           formatMicrons(right(r)) + " " + formatMicrons(top(r)) + " ;";
}

}  // namespace

std::string lefMacro(const Cell& cell, const std::string& site) {
    const bool block = cell.cellClass == CellClass::Block;
    if (!cell.instances.empty() && !block)
        throw std::invalid_argument("LEF is written for leaf cells and blocks only, not " + cell.name);
    std::ostringstream out;
    out << "# LEF abstract of " << cell.name << ", written by gridbuffer from its layout\n"
        << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "MACRO " << cell.name << "\n"
        << "  CLASS " << className(cell.cellClass) << " ;\n"
        << "  FOREIGN " << cell.name << " ;\n"
        << "  ORIGIN 0.000 0.000 ;\n"
        << "  SIZE " << formatMicrons(right(cell.boundary) - left(cell.boundary)) << " BY "
        << formatMicrons(top(cell.boundary) - bottom(cell.boundary)) << " ;\n"
        << "  SYMMETRY X Y ;\n";
    if (!block) out << "  SITE " << site << " ;\n";

    // pins in port order
    std::map<std::string, Region> pinned;
    for (const Port& port : cell.ports) {
        out << "  PIN " << port.name << "\n"
            << "    DIRECTION " << directionName(port.direction) << " ;\n"
            << "    USE " << useName(port.use) << " ;\n";
        if (port.abutment) out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n      LAYER " << port.layer << " ;\n";
        for (const Rect& shape : port.shapes) {
            out << "        " << rect(shape) << "\n";
            pinned[port.layer].insert(shape);
        }
        out << "    END\n  END " << port.name << "\n";
    }

    // Obstructions: routing metal that no pin covers. A block's li1 and met1 lie inside its
    // cells, so they are given as one rectangle each round all of it.
    const std::map<LayerKey, Region> layers = block ? flatten(cell) : cell.layers;
    std::ostringstream obstructions;
    for (const std::string lefLayer : {"li1", "met1", "met2", "met3", "met4"}) {
        auto drawn = layers.find(sky130::pinLayers(lefLayer).drawing);
        if (drawn == layers.end()) continue;
        Region rest = drawn->second;
        rest -= pinned[lefLayer];
        std::vector<Rect> pieces;
        Rect bounds;
        if (block && (lefLayer == "li1" || lefLayer == "met1")) {
            if (gtl::extents(bounds, rest)) pieces.push_back(bounds);
        } else {
            pieces = rectangles(rest);
        }
        if (pieces.empty()) continue;
        obstructions << "    LAYER " << lefLayer << " ;\n";
        for (const Rect& piece : pieces) obstructions << "      " << rect(piece) << "\n";
    }
    if (!obstructions.str().empty()) out << "  OBS\n" << obstructions.str() << "  END\n";
    out << "END " << cell.name << "\n\nEND LIBRARY\n";
    return out.str();
}

std::string lefSite(const std::string& site, Coord width, Coord height) {
    std::ostringstream out;
    out << "# LEF site of the gbhv row cells, written by gridbuffer\n"
        << "VERSION 5.7 ;\n\n"
        << "SITE " << site << "\n"
        << "  CLASS CORE ;\n"
        << "  SYMMETRY Y ;\n"
        << "  SIZE " << formatMicrons(width) << " BY " << formatMicrons(height) << " ;\n"
        << "END " << site << "\n\nEND LIBRARY\n";
    return out.str();
}

}  // namespace gb::writers
