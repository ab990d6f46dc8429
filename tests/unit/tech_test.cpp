// Layer numbers against the kit
#include "tech/sky130.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

using namespace gb;

TEST(Layers, MatchKitLayerProperties) {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
    const std::string path = std::string(root) + "/sky130A/libs.tech/klayout/tech/sky130A.lyp";
    std::ifstream file(path);
    ASSERT_TRUE(file) << "cannot read " << path;
    std::stringstream text;
    text << file.rdbuf();

    // entries read <name>nwell.drawing - 64/20</name>
    std::map<std::string, LayerKey> kit;
    const std::regex entry(R"(<name>\s*([A-Za-z0-9_]+\.[A-Za-z0-9_]+)\s*-\s*(\d+)/(\d+)\s*</name>)");
    const std::string content = text.str();
    for (std::sregex_iterator it(content.begin(), content.end(), entry), end; it != end; ++it)
        kit[(*it)[1]] = LayerKey{std::stoi((*it)[2]), std::stoi((*it)[3])};
    ASSERT_GT(kit.size(), 100u) << "no layer entries parsed from " << path;

    for (const auto& layer : sky130::drawnLayers()) {
        SCOPED_TRACE(layer.name);
        auto it = kit.find(layer.name);
        ASSERT_NE(it, kit.end()) << layer.name << " is not in the kit's layer properties";
        EXPECT_EQ(it->second.layer, layer.key.layer);
        EXPECT_EQ(it->second.datatype, layer.key.datatype);
    }
}

TEST(Layers, PinLayersOfUnknownLayerFail) {
    EXPECT_THROW(sky130::pinLayers("met9"), std::invalid_argument);
    EXPECT_EQ(sky130::pinLayers("li1").pin, sky130::layer::li1Pin);
}
