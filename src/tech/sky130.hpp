// SKY130 layers and rules
#pragma once

#include "geometry/geometry.hpp"

#include <map>
#include <string>
#include <vector>

namespace gb::sky130 {

// GDS layers, named as in the kit's KLayout layer properties
struct LayerInfo {
    std::string name;
    LayerKey key;
};

namespace layer {
constexpr LayerKey nwell{64, 20};
constexpr LayerKey nwellLabel{64, 5};
constexpr LayerKey nwellPin{64, 16};
constexpr LayerKey pwellLabel{64, 59};
constexpr LayerKey pwellPin{122, 16};
constexpr LayerKey diff{65, 20};
constexpr LayerKey tap{65, 44};
constexpr LayerKey poly{66, 20};
constexpr LayerKey licon{66, 44};
constexpr LayerKey npc{95, 20};
constexpr LayerKey nsdm{93, 44};
constexpr LayerKey psdm{94, 20};
constexpr LayerKey hvi{75, 20};
constexpr LayerKey hvntm{125, 20};
constexpr LayerKey li1{67, 20};
constexpr LayerKey li1Label{67, 5};
constexpr LayerKey li1Pin{67, 16};
constexpr LayerKey mcon{67, 44};
constexpr LayerKey met1{68, 20};
constexpr LayerKey met1Label{68, 5};
constexpr LayerKey met1Pin{68, 16};
constexpr LayerKey via{68, 44};
constexpr LayerKey met2{69, 20};
constexpr LayerKey met2Label{69, 5};
constexpr LayerKey met2Pin{69, 16};
constexpr LayerKey via2{69, 44};
constexpr LayerKey met3{70, 20};
constexpr LayerKey met3Label{70, 5};
constexpr LayerKey met3Pin{70, 16};
// the kit's metal3 resistor marker, which makes the met3 under it a res_generic_m3
constexpr LayerKey met3Res{70, 13};
// the kit's diode marker, which makes the diffusion under it a diode
constexpr LayerKey diodeMarker{81, 23};
constexpr LayerKey via3{70, 44};
constexpr LayerKey met4{71, 20};
constexpr LayerKey met4Label{71, 5};
constexpr LayerKey met4Pin{71, 16};
constexpr LayerKey prBoundary{235, 4};
}  // namespace layer

// Every layer the generator draws, as name.purpose
const std::vector<LayerInfo>& drawnLayers();

// Routing layers by LEF name: drawing, pin and label purposes
struct PinLayers {
    LayerKey drawing;
    LayerKey pin;
    LayerKey label;
};
PinLayers pinLayers(const std::string& lefLayer);

// Magic types of the kit's technology file, from the drawn layers. Each contact type
// comes with the cut rule that Magic's GDS output applies to it.
struct MagicPaint {
    std::string type;
    Region shapes;
};
struct MagicCut {
    Coord size;
    Coord space;
    Coord border;
};
std::vector<MagicPaint> magicPaint(const std::map<LayerKey, Region>& layers, const Region& pwell);
const MagicCut* magicCut(const std::string& type);
std::string magicLabelType(const std::string& lefLayer);

// Device names of the kit's models
namespace device {
inline const std::string nfet = "sky130_fd_pr__nfet_g5v0d10v5";
inline const std::string pfet = "sky130_fd_pr__pfet_g5v0d10v5";
inline const std::string met3Resistor = "sky130_fd_pr__res_generic_m3";
inline const std::string nDiode = "sky130_fd_pr__diode_pw2nd_11v0";
}  // namespace device

// Rule values in nm, named after the kit's rule numbers
namespace rule {
// diffusion and tap
constexpr Coord mvDiffWidth = 290;            // difftap.14
constexpr Coord tapWidth = 150;               // difftap.1
constexpr Coord mvNDiffToNwell = 340;         // difftap.9
constexpr Coord nwellOverMvPDiff = 330;       // difftap.17
constexpr Coord mvDiffSpace = 300;            // difftap.15a
// poly
constexpr Coord mvGateLength = 500;           // poly.13
constexpr Coord polyOverGate = 130;           // poly.8
constexpr Coord polyToDiff = 75;              // poly.4
// licon
constexpr Coord licon = 170;                  // licon.1
constexpr Coord liconSpace = 170;             // licon.2
constexpr Coord diffOverLicon = 40;           // licon.5a
constexpr Coord diffOverLiconEnd = 60;        // licon.5c
constexpr Coord tapOverLiconEnd = 120;        // licon.7
constexpr Coord polyOverLicon = 50;           // licon.8
constexpr Coord polyOverLiconEnd = 80;        // licon.8a
constexpr Coord polyLiconToDiff = 190;        // licon.14
constexpr Coord polyLiconToPDiff = 235;       // licon.9 with psd.5a
constexpr Coord diffLiconToGate = 55;         // licon.11
constexpr Coord npcOverLicon = 100;           // licon.15
// li1 and mcon
constexpr Coord liSpace = 170;                // li.3
constexpr Coord liOverLiconEnd = 80;          // li.5
constexpr Coord mcon = 170;                   // ct.1
constexpr Coord mconSpace = 190;              // ct.2
constexpr Coord met1OverMcon = 30;            // m1.4
constexpr Coord met1Space = 140;              // m1.2
constexpr Coord met1OverMconEnd = 60;         // m1.5
// via
constexpr Coord via = 150;                    // via.1a
constexpr Coord viaSpace = 170;               // via.2
constexpr Coord met1OverVia = 55;             // via.4a
constexpr Coord met1OverViaEnd = 85;          // via.5a
// met2, via2 and met3
constexpr Coord met2Space = 140;              // m2.2
constexpr Coord met2OverVia = 55;             // m2.4
constexpr Coord met2OverViaEnd = 85;          // m2.5
constexpr Coord via2 = 200;                   // via2.1a
constexpr Coord via2Space = 200;              // via2.2
constexpr Coord met2OverVia2 = 40;            // via2.4
constexpr Coord met2OverVia2End = 85;         // via2.4a
constexpr Coord met3Width = 300;              // m3.1
constexpr Coord met3Space = 300;              // m3.2
constexpr Coord met3OverVia2 = 65;            // m3.4
// via3 and met4
constexpr Coord via3 = 200;                   // via3.1
constexpr Coord via3Space = 200;              // via3.2
constexpr Coord met3OverVia3 = 60;            // via3.4
constexpr Coord met4OverVia3 = 65;            // m4.3
// markers
constexpr Coord hvntmWidth = 700;             // hvntm.1
constexpr Coord hvntmSpace = 700;             // hvntm.2
constexpr Coord hvntmOverNDiff = 185;         // hvntm.3
constexpr Coord hvntmToPTap = 185;            // hvntm.6a
constexpr Coord hvWellSpace = 2000;           // nwell.8
constexpr Coord implantWidth = 380;           // nsdm.1, nsdm.2, psdm.1, psdm.2
constexpr Coord implantOverTap = 125;         // nsd.5, psd.5
}  // namespace rule

}  // namespace gb::sky130
