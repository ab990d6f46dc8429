// Magic layout writer
#include "writers/writers.hpp"
#include "tech/sky130.hpp"

#include <algorithm>
#include <map>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace gb::writers {

namespace {

// magscale 1 2 makes one Magic unit 5 nm
constexpr Coord kMagicUnit = 5;
// A fixed time stamp keeps parents and children in step and the file byte-identical
constexpr long kTimestamp = 946684800;

Coord units(Coord value) {
    if (value % kMagicUnit != 0)
        throw std::logic_error("coordinate " + formatMicrons(value) + " is off Magic's grid");
    return value / kMagicUnit;
}

std::string rectLine(const Rect& r) {
    std::ostringstream line;
    line << "rect " << units(left(r)) << " " << units(bottom(r)) << " " << units(right(r)) << " "
         << units(top(r));
    return line.str();
}

bool byPosition(const Rect& a, const Rect& b) {
    return std::make_pair(left(a), bottom(a)) < std::make_pair(left(b), bottom(b));
}

// Group cuts into arrays at Magic's own pitch, so that its GDS output puts every cut back
// where it was drawn. Cuts that do not line up stay contact regions of their own.
std::vector<Rect> contactRegions(const Region& cuts, const sky130::MagicCut& rule) {
    std::vector<Rect> squares = rectangles(cuts);
    std::sort(squares.begin(), squares.end(), byPosition);
    const Coord pitch = rule.size + rule.space;

    // join cuts into columns
    std::vector<Rect> columns;
    for (const Rect& cut : squares) {
        const bool standard = right(cut) - left(cut) == rule.size && top(cut) - bottom(cut) == rule.size;
        if (standard && !columns.empty()) {
            Rect& last = columns.back();
            if (left(last) == left(cut) && right(last) == right(cut) &&
                bottom(cut) - (top(last) - rule.size) == pitch) {
                last = box(left(last), bottom(last), right(last), top(cut));
                continue;
            }
        }
        columns.push_back(cut);
    }

    // join equal columns side by side into arrays
    std::sort(columns.begin(), columns.end(), [](const Rect& a, const Rect& b) {
        return std::make_tuple(bottom(a), top(a), left(a)) < std::make_tuple(bottom(b), top(b), left(b));
    });
    std::vector<Rect> arrays;
    for (const Rect& column : columns) {
        if (!arrays.empty()) {
            Rect& last = arrays.back();
            if (bottom(last) == bottom(column) && top(last) == top(column) &&
                right(column) - right(last) == pitch && right(column) - left(column) == rule.size) {
                last = box(left(last), bottom(last), right(column), top(last));
                continue;
            }
        }
        arrays.push_back(column);
    }

    std::vector<Rect> regions;
    for (const Rect& array : arrays)
        regions.push_back(box(left(array) - rule.border, bottom(array) - rule.border,
                              right(array) + rule.border, top(array) + rule.border));
    std::sort(regions.begin(), regions.end(), byPosition);
    return regions;
}

const char* useWord(PinUse use) {
    switch (use) {
        case PinUse::Signal: return "signal";
        case PinUse::Power: return "power";
        case PinUse::Ground: return "ground";
    }
    return "signal";
}

const char* directionWord(PinDirection direction) {
    switch (direction) {
        case PinDirection::Input: return "input";
        case PinDirection::Output: return "output";
        case PinDirection::Inout: return "bidirectional";
    }
    return "bidirectional";
}

// Extent of a cell's shapes and pins, as Magic keeps it for a use
Rect extent(const Cell& cell) {
    Region all;
    for (const auto& [key, region] : flatten(cell)) all += region;
    for (const Port& port : cell.ports)
        for (const Rect& shape : port.shapes) all.insert(shape);
    Rect bounds;
    if (!gtl::extents(bounds, all)) return cell.boundary;
    return bounds;
}

}  // namespace

std::string magLayout(const Cell& cell) {
    std::ostringstream out;
    out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp " << kTimestamp << "\n";

    // paint, one section per Magic type
    Region pwell;
    for (const Port& port : cell.ports)
        if (port.layer == "pwell")
            for (const Rect& shape : port.shapes) pwell.insert(shape);
    for (const sky130::MagicPaint& paint : sky130::magicPaint(cell.layers, pwell)) {
        out << "<< " << paint.type << " >>\n";
        const sky130::MagicCut* cut = sky130::magicCut(paint.type);
        std::vector<Rect> pieces = cut ? contactRegions(paint.shapes, *cut) : rectangles(paint.shapes);
        if (!cut) std::sort(pieces.begin(), pieces.end(), byPosition);
        for (const Rect& piece : pieces) out << rectLine(piece) << "\n";
    }

    // subcells
    std::map<std::string, int> count;
    for (const Instance& instance : cell.instances) {
        const Cell& child = *instance.cell;
        const Transform& t = instance.transform;
        const Rect bounds = extent(child);
        out << "use " << child.name << "  " << child.name << "_" << count[child.name]++ << "\n"
            << "timestamp " << kTimestamp << "\n"
            << "transform " << t.matrix()(0, 0) << " " << t.matrix()(0, 1) << " " << units(t.dx())
            << " " << t.matrix()(1, 0) << " " << t.matrix()(1, 1) << " " << units(t.dy()) << "\n"
            << "box " << units(left(bounds)) << " " << units(bottom(bounds)) << " "
            << units(right(bounds)) << " " << units(top(bounds)) << "\n";
    }

    // ports, numbered in port order
    out << "<< labels >>\n";
    for (size_t index = 0; index < cell.ports.size(); ++index) {
        const Port& port = cell.ports[index];
        for (const Rect& shape : port.shapes) {
            out << "rlabel " << sky130::magicLabelType(port.layer) << " s " << units(left(shape))
                << " " << units(bottom(shape)) << " " << units(right(shape)) << " "
                << units(top(shape)) << " 0 " << port.name << "\n"
                << "port " << index + 1 << " nsew " << useWord(port.use) << " "
                << directionWord(port.direction) << (port.abutment ? " abutment" : "") << "\n";
        }
    }

    for (const NetLabel& text : cell.labels)
        out << "rlabel " << sky130::magicLabelType(text.layer) << " s " << units(left(text.shape))
            << " " << units(bottom(text.shape)) << " " << units(right(text.shape)) << " "
            << units(top(text.shape)) << " 0 " << text.name << "\n";

    out << "<< properties >>\n"
        << "string FIXED_BBOX " << units(left(cell.boundary)) << " " << units(bottom(cell.boundary))
        << " " << units(right(cell.boundary)) << " " << units(top(cell.boundary)) << "\n"
        << "<< end >>\n";
    return out.str();
}

}  // namespace gb::writers
