// SKY130 layers and rules
#include "tech/sky130.hpp"

#include <stdexcept>

namespace gb::sky130 {

const std::vector<LayerInfo>& drawnLayers() {
    static const std::vector<LayerInfo> layers = {
        {"nwell.drawing", layer::nwell},    {"nwell.label", layer::nwellLabel},
        {"nwell.pin", layer::nwellPin},     {"pwell.label", layer::pwellLabel},
        {"pwell.pin", layer::pwellPin},     {"diff.drawing", layer::diff},
        {"tap.drawing", layer::tap},        {"poly.drawing", layer::poly},
        {"licon1.drawing", layer::licon},   {"npc.drawing", layer::npc},
        {"nsdm.drawing", layer::nsdm},      {"psdm.drawing", layer::psdm},
        {"hvi.drawing", layer::hvi},        {"hvntm.drawing", layer::hvntm},
        {"li1.drawing", layer::li1},        {"li1.label", layer::li1Label},
        {"li1.pin", layer::li1Pin},         {"mcon.drawing", layer::mcon},
        {"met1.drawing", layer::met1},      {"met1.label", layer::met1Label},
        {"met1.pin", layer::met1Pin},       {"via.drawing", layer::via},
        {"met2.drawing", layer::met2},      {"met2.label", layer::met2Label},
        {"met2.pin", layer::met2Pin},       {"via2.drawing", layer::via2},
        {"met3.drawing", layer::met3},      {"met3.label", layer::met3Label},
        {"met3.pin", layer::met3Pin},       {"met3.res", layer::met3Res},
        {"via3.drawing", layer::via3},      {"met4.drawing", layer::met4},
        {"met4.label", layer::met4Label},   {"met4.pin", layer::met4Pin},
        {"areaid.diode", layer::diodeMarker},
        {"prBoundary.boundary", layer::prBoundary},
    };
    return layers;
}

PinLayers pinLayers(const std::string& lefLayer) {
    if (lefLayer == "li1") return {layer::li1, layer::li1Pin, layer::li1Label};
    if (lefLayer == "met1") return {layer::met1, layer::met1Pin, layer::met1Label};
    if (lefLayer == "met2") return {layer::met2, layer::met2Pin, layer::met2Label};
    if (lefLayer == "met3") return {layer::met3, layer::met3Pin, layer::met3Label};
    if (lefLayer == "met4") return {layer::met4, layer::met4Pin, layer::met4Label};
    if (lefLayer == "nwell") return {layer::nwell, layer::nwellPin, layer::nwellLabel};
    if (lefLayer == "pwell") return {layer::pwellPin, layer::pwellPin, layer::pwellLabel};
    throw std::invalid_argument("no pin layers for " + lefLayer);
}

}  // namespace gb::sky130
