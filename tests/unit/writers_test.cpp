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

TEST(Lef, BlockHasNoSite) {
    const std::string lef = writers::lefMacro(*cells::abutmentArray(), "gbhv");
    EXPECT_NE(lef.find("CLASS BLOCK ;"), std::string::npos);
    EXPECT_EQ(lef.find("SITE"), std::string::npos);
}

TEST(Lef, CellWithInstancesThatIsNoBlockIsRefused) {
    Cell cell = *cells::abutmentArray();
    cell.cellClass = CellClass::Core;
    EXPECT_THROW(writers::lefMacro(cell, "gbhv"), std::invalid_argument);
}

TEST(Lef, SiteSize) {
    const std::string site = writers::lefSite("gbhv", 480, 4070);
    EXPECT_NE(site.find("SIZE 0.480 BY 4.070 ;"), std::string::npos);
}

TEST(Files, UnwritablePathThrows) {
    EXPECT_THROW(writers::writeFile("", "text"), std::runtime_error);
}

TEST(Mag, ContactColumnsBecomeOneRegion) {
    const std::string mag = writers::magLayout(*cells::inv1());
    EXPECT_EQ(mag.rfind("magic\ntech sky130A\nmagscale 1 2\n", 0), 0u);
    // two licon cuts 0.34 um apart from y = 0.655 um, in 5 nm units
    EXPECT_NE(mag.find("<< mvndiffc >>\nrect 49 131 83 233\n"), std::string::npos);
    // rail mcons are 0.48 um apart, off Magic's pitch, so each keeps its own region
    EXPECT_NE(mag.find("<< viali >>\nrect 31 -17 65 17\nrect 31 797 65 831\nrect 127 -17 161 17\n"),
              std::string::npos);
    EXPECT_NE(mag.find("<< mvnmos >>\nrect 94 107 194 257\n"), std::string::npos);
    EXPECT_NE(mag.find("<< mvpmos >>\nrect 94 391 194 691\n"), std::string::npos);
}

TEST(Mag, PortsKeepTheirOrderAndUse) {
    const std::string mag = writers::magLayout(*cells::inv1());
    EXPECT_NE(mag.find(" 0 A\nport 1 nsew signal input\n"), std::string::npos);
    EXPECT_NE(mag.find(" 0 Y\nport 2 nsew signal output\n"), std::string::npos);
    EXPECT_NE(mag.find("rlabel metal1 s 0 -48 288 48 0 VGND\nport 3 nsew ground bidirectional abutment\n"),
              std::string::npos);
    EXPECT_NE(mag.find("rlabel pwell s 0 0 288 325 0 VNB\nport 4 nsew ground bidirectional\n"),
              std::string::npos);
    EXPECT_NE(mag.find("string FIXED_BBOX 0 0 288 814\n"), std::string::npos);
}

TEST(Mag, ArrayUsesItsParts) {
    const std::string mag = writers::magLayout(*cells::abutmentArray());
    EXPECT_NE(mag.find("use gbhv__inv_1  gbhv__inv_1_0\n"), std::string::npos);
    // row 1 is flipped about the x axis and sits on y = 2 x 4.07 um
    EXPECT_NE(mag.find("transform 1 0 0 0 -1 1628\n"), std::string::npos);
    EXPECT_EQ(mag.find("<< metal1 >>"), std::string::npos);
}

TEST(Mag, SameCellSameBytes) {
    for (const std::string& name : cells::cellNames())
        EXPECT_EQ(writers::magLayout(*cells::build(name)), writers::magLayout(*cells::build(name)));
}

TEST(Mag, DiffusionWithoutImplantIsRefused) {
    Cell cell;
    cell.name = "bare";
    cell.boundary = box(0, 0, 1000, 1000);
    cell.add(sky130::layer::diff, box(0, 0, 500, 500));
    EXPECT_THROW(writers::magLayout(cell), std::logic_error);
    cell.add(sky130::layer::nsdm, box(0, 0, 500, 500));
    cell.add(sky130::layer::psdm, box(0, 0, 500, 500));
    EXPECT_THROW(writers::magLayout(cell), std::logic_error);
}

TEST(Mag, ThinOxideGetsThinTypes) {
    Cell cell;
    cell.name = "thin";
    cell.boundary = box(0, 0, 1000, 1000);
    cell.add(sky130::layer::diff, box(0, 0, 1000, 500));
    cell.add(sky130::layer::poly, box(400, -200, 600, 700));
    cell.add(sky130::layer::nsdm, box(0, -200, 1000, 700));
    cell.add(sky130::layer::hvi, box(0, -200, 500, 700));
    const std::string mag = writers::magLayout(cell);
    EXPECT_NE(mag.find("<< mvnmos >>\nrect 80 0 100 100\n"), std::string::npos);
    EXPECT_NE(mag.find("<< nmos >>\nrect 100 0 120 100\n"), std::string::npos);
}

TEST(Mag, DiodeMarkerMakesThickOxideDiode) {
    Cell cell;
    cell.name = "diode";
    cell.boundary = box(0, 0, 2000, 1000);
    cell.add(sky130::layer::diff, box(0, 0, 2000, 500));
    cell.add(sky130::layer::licon, box(200, 165, 370, 335));
    cell.add(sky130::layer::licon, box(1200, 165, 1370, 335));
    cell.add(sky130::layer::diodeMarker, box(0, 0, 1000, 500));
    cell.add(sky130::layer::nsdm, box(0, -200, 2000, 700));
    cell.add(sky130::layer::hvi, box(0, -200, 2000, 700));
    const std::string mag = writers::magLayout(cell);
    // the marked half is a diode with its contact, the other half plain diffusion
    EXPECT_NE(mag.find("<< mvndiode >>\n"), std::string::npos);
    EXPECT_NE(mag.find("<< mvndiodec >>\nrect 40 33 74 67\n"), std::string::npos);
    EXPECT_NE(mag.find("<< mvndiffc >>\nrect 240 33 274 67\n"), std::string::npos);
    EXPECT_NE(mag.find("<< mvndiff >>\n"), std::string::npos);
}

TEST(Manifest, ListsEveryFinger) {
    const std::string json = writers::deviceManifest(*cells::inv4());
    EXPECT_NE(json.find("\"cell\": \"gbhv__inv_4\""), std::string::npos);
    EXPECT_NE(json.find("{\"name\": \"MN1\", \"kind\": \"sky130_fd_pr__nfet_g5v0d10v5\", "
                        "\"w_um\": 0.750, \"l_um\": 0.500, \"fingers\": 4}"),
              std::string::npos);
    EXPECT_NE(json.find("\"MP1\", \"kind\": \"sky130_fd_pr__pfet_g5v0d10v5\", \"w_um\": 1.500"),
              std::string::npos);
}

TEST(Manifest, ArrayNamesEachInstance) {
    const std::string json = writers::deviceManifest(*cells::abutmentArray());
    EXPECT_NE(json.find("\"I0/MN1\""), std::string::npos);
    EXPECT_EQ(writers::deviceManifest(*cells::tap2()).find("\"devices\": []"), 
              writers::deviceManifest(*cells::tap2()).find("\"devices\""));
}

TEST(Manifest, DiodeGivesAreaAndPerimeter) {
    Cell cell;
    cell.name = "diode";
    cell.devices.push_back(
        Device{"D1", "sky130_fd_pr__diode_pw2nd_11v0", 0, 0, 0, 450000, 2700, DeviceType::Diode});
    const std::string json = writers::deviceManifest(cell);
    EXPECT_NE(json.find("\"area_um2\": 0.450000, \"perimeter_um\": 2.700"), std::string::npos);
}
