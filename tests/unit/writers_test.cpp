// Writer tests
#include "cells/library.hpp"
#include "tech/sky130.hpp"
#include "writers/writers.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <sstream>

using namespace gb;

namespace {

std::string hexOf(const std::string& bytes) {
    static const char* digits = "0123456789ABCDEF";
    std::string out;
    for (unsigned char c : bytes) {
        out += digits[c >> 4];
        out += digits[c & 15];
    }
    return out;
}

struct LefPin {
    std::string layer;
    std::vector<Rect> rects;
};

// Pins of a LEF macro as written
std::map<std::string, LefPin> readPins(const std::string& lef) {
    std::map<std::string, LefPin> pins;
    std::istringstream in(lef);
    std::string line, pin, layer;
    bool inObs = false;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string word;
        words >> word;
        if (word == "PIN") words >> pin;
        else if (word == "OBS") inObs = true;
        else if (word == "END" && !pin.empty()) {
            std::string name;
            if (words >> name && name == pin) pin.clear();
        } else if (word == "LAYER") words >> layer;
        else if (word == "RECT" && !pin.empty() && !inObs) {
            double x0, y0, x1, y1;
            words >> x0 >> y0 >> x1 >> y1;
            pins[pin].layer = layer;
            auto nm = [](double um) { return Coord(std::lround(um * 1000)); };
            pins[pin].rects.push_back(Rect(nm(x0), nm(y0), nm(x1), nm(y1)));
        }
    }
    return pins;
}

}  // namespace

TEST(Gds, UnitsAreNanometres) {
    const std::string stream = writers::gdsStream(*cells::fill1());
    // HEADER 600, then 1e-3 and 1e-9 as excess-64 reals with the nearest mantissa
    EXPECT_EQ(hexOf(stream.substr(0, 6)), "000600020258");
    EXPECT_NE(hexOf(stream).find("00140305" "3E4189374BC6A7F0" "3944B82FA09B5A54"),
              std::string::npos);
}

TEST(Gds, SameCellSameBytes) {
    for (const std::string& name : cells::cellNames()) {
        SCOPED_TRACE(name);
        EXPECT_EQ(writers::gdsStream(*cells::build(name)), writers::gdsStream(*cells::build(name)));
    }
}

TEST(Lef, PinsLieOnTheirOwnNetsMetal) {
    for (const std::string& name : cells::cellNames()) {
        if (!cells::isRowCell(name)) continue;
        SCOPED_TRACE(name);
        auto cell = cells::build(name);
        const auto pins = readPins(writers::lefMacro(*cell, "gbhv"));
        ASSERT_EQ(pins.size(), cell->ports.size());
        for (const auto& [pinName, pin] : pins) {
            if (pin.layer != "li1" && pin.layer != "met1") continue;
            SCOPED_TRACE(pinName);
            const Region& metal = *cell->find(sky130::pinLayers(pin.layer).drawing);
            Region shapes;
            for (const Rect& r : pin.rects) shapes.insert(r);
            // every pin shape is drawn metal
            Region uncovered = shapes;
            uncovered -= metal;
            EXPECT_TRUE(uncovered.empty());
            // the metal under the pin reaches no other pin of the layer
            for (const Polygon& piece : polygons(metal)) {
                Region pieceRegion;
                pieceRegion.insert(piece);
                Region under;
                under = pieceRegion & shapes;
                if (under.empty()) continue;
                for (const auto& [otherName, other] : pins) {
                    if (otherName == pinName || other.layer != pin.layer) continue;
                    for (const Rect& r : other.rects) {
                        Region otherRegion;
                        otherRegion.insert(r);
                        Region touch;
                        touch = pieceRegion & otherRegion;
                        EXPECT_TRUE(touch.empty()) << "touches " << otherName;
                    }
                }
            }
        }
    }
}

TEST(Lef, BlockCellIsRefused) {
    EXPECT_THROW(writers::lefMacro(*cells::abutmentArray(), "gbhv"), std::invalid_argument);
}

TEST(Lef, SiteSize) {
    const std::string site = writers::lefSite("gbhv", 480, 4070);
    EXPECT_NE(site.find("SIZE 0.480 BY 4.070 ;"), std::string::npos);
}

TEST(Files, UnwritablePathThrows) {
    EXPECT_THROW(writers::writeFile("", "text"), std::runtime_error);
}
