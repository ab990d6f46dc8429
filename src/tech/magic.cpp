// Magic types of the SKY130 technology
#include "tech/sky130.hpp"

#include <stdexcept>

namespace gb::sky130 {

namespace {

Region layerOf(const std::map<LayerKey, Region>& layers, LayerKey key) {
    auto it = layers.find(key);
    return it == layers.end() ? Region() : it->second;
}

Region both(const Region& a, const Region& b) {
    Region result;
    result = a & b;
    return result;
}

Region without(const Region& a, const Region& b) {
    Region result;
    result = a - b;
    return result;
}

double areaOf(const Region& region) { return double(gtl::area(region)); }

}  // namespace

const MagicCut* magicCut(const std::string& type) {
    static const MagicCut licon{rule::licon, rule::liconSpace, 0};
    static const MagicCut mcon{rule::mcon, rule::mconSpace, 0};
    static const MagicCut via{rule::via, rule::viaSpace, rule::met1OverVia};
    static const MagicCut via2{rule::via2, rule::via2Space, rule::met2OverVia2};
    static const MagicCut via3{rule::via3, rule::via3Space, rule::met3OverVia3};
    if (type == "mvndiffc" || type == "mvpdiffc" || type == "mvnsubdiffcont" ||
        type == "mvpsubdiffcont" || type == "ndiffc" || type == "pdiffc" ||
        type == "nsubdiffcont" || type == "psubdiffcont" || type == "polycont" ||
        type == "mvndiodec")
        return &licon;
    if (type == "viali") return &mcon;
    if (type == "via1") return &via;
    if (type == "via2") return &via2;
    if (type == "via3") return &via3;
    return nullptr;
}

std::vector<MagicPaint> magicPaint(const std::map<LayerKey, Region>& layers, const Region& pwell) {
    const Region diff = layerOf(layers, layer::diff);
    const Region tap = layerOf(layers, layer::tap);
    const Region poly = layerOf(layers, layer::poly);
    const Region licon = layerOf(layers, layer::licon);
    const Region nsdm = layerOf(layers, layer::nsdm);
    const Region psdm = layerOf(layers, layer::psdm);
    const Region hvi = layerOf(layers, layer::hvi);
    const Region li1 = layerOf(layers, layer::li1);
    const Region mcon = layerOf(layers, layer::mcon);
    const Region met1 = layerOf(layers, layer::met1);
    const Region via = layerOf(layers, layer::via);
    const Region met2 = layerOf(layers, layer::met2);
    const Region via2 = layerOf(layers, layer::via2);
    const Region met3 = layerOf(layers, layer::met3);
    const Region met3Res = layerOf(layers, layer::met3Res);
    const Region via3 = layerOf(layers, layer::via3);
    const Region met4 = layerOf(layers, layer::met4);
    const Region nwell = layerOf(layers, layer::nwell);
    const Region marker = layerOf(layers, layer::diodeMarker);

    std::vector<MagicPaint> paint;
    // Split a region by implant and by the thick-oxide marker; thin types get no prefix
    auto byImplant = [&](const Region& region, const std::string& nType, const std::string& pType) {
        for (const auto& [implant, type] : {std::pair{nsdm, nType}, std::pair{psdm, pType}}) {
            const Region doped = both(region, implant);
            paint.push_back({"mv" + type, both(doped, hvi)});
            paint.push_back({type, without(doped, hvi)});
        }
    };

    // well plane
    paint.push_back({"nwell", nwell});
    paint.push_back({"pwell", without(pwell, nwell)});

    // active plane: gates, contacts, diodes, diffusion, taps, poly
    const Region gates = both(poly, diff);
    byImplant(gates, "nmos", "pmos");
    const Region diode = without(both(both(both(diff, marker), nsdm), hvi), poly);
    const Region plainDiff = without(diff, diode);
    paint.push_back({"mvndiodec", both(licon, diode)});
    paint.push_back({"mvndiode", without(diode, licon)});
    byImplant(both(licon, plainDiff), "ndiffc", "pdiffc");
    byImplant(both(licon, tap), "nsubdiffcont", "psubdiffcont");
    paint.push_back({"polycont", without(without(both(licon, poly), diff), tap)});
    byImplant(without(without(plainDiff, poly), licon), "ndiff", "pdiff");
    byImplant(without(tap, licon), "nsubdiff", "psubdiff");
    paint.push_back({"poly", without(without(poly, diff), licon)});

    // local interconnect and metals
    paint.push_back({"locali", without(without(li1, licon), mcon)});
    paint.push_back({"viali", mcon});
    paint.push_back({"metal1", without(without(met1, mcon), via)});
    paint.push_back({"via1", via});
    paint.push_back({"metal2", without(without(met2, via), via2)});
    paint.push_back({"via2", via2});
    paint.push_back({"metal3", without(without(without(met3, via2), via3), met3Res)});
    paint.push_back({"rmetal3", without(both(met3, met3Res), via2)});
    paint.push_back({"via3", via3});
    paint.push_back({"metal4", without(met4, via3)});

    // Every drawn shape of these layers must have found a type
    double active = 0;
    for (const MagicPaint& p : paint)
        if (p.type != "nwell" && p.type != "pwell" && p.type != "locali" && p.type != "viali" &&
            p.type != "metal1" && p.type != "via1" && p.type != "metal2" && p.type != "via2" &&
            p.type != "metal3" && p.type != "rmetal3" && p.type != "via3" && p.type != "metal4")
            active += areaOf(p.shapes);
    Region drawn;
    drawn = diff | tap | poly | licon;
    if (active != areaOf(drawn))
        throw std::logic_error("a diffusion, tap or poly shape has no implant for Magic");

    std::vector<MagicPaint> used;
    for (MagicPaint& p : paint)
        if (!p.shapes.empty()) used.push_back(std::move(p));
    return used;
}

std::string magicLabelType(const std::string& lefLayer) {
    if (lefLayer == "li1") return "locali";
    if (lefLayer == "met1") return "metal1";
    if (lefLayer == "met2") return "metal2";
    if (lefLayer == "met3") return "metal3";
    if (lefLayer == "met4") return "metal4";
    if (lefLayer == "nwell") return "nwell";
    if (lefLayer == "pwell") return "pwell";
    throw std::invalid_argument("no Magic type for pins on " + lefLayer);
}

}  // namespace gb::sky130
