// Device manifest writer
#include "writers/writers.hpp"

#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace gb::writers {

namespace {

std::string squareMicrons(long long area) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6f", double(area) / 1e6);
    return text;
}

std::string quoted(const std::string& text) {
    for (char c : text)
        if (c == '"' || c == '\\' || static_cast<unsigned char>(c) < 0x20)
            throw std::invalid_argument("device name " + text + " needs escaping");
    return "\"" + text + "\"";
}

// Devices of a cell and of every instance below it, with the instance path in the name
void collect(const Cell& cell, const std::string& prefix, std::vector<std::string>& entries) {
    for (const Device& device : cell.devices) {
        std::ostringstream entry;
        entry << "{\"name\": " << quoted(prefix + device.name) << ", \"kind\": " << quoted(device.kind);
        if (device.type == DeviceType::Diode)
            entry << ", \"area_um2\": " << squareMicrons(device.area)
                  << ", \"perimeter_um\": " << formatMicrons(device.perimeter);
        else if (device.type == DeviceType::Resistor)
            entry << ", \"w_um\": " << formatMicrons(device.width)
                  << ", \"l_um\": " << formatMicrons(device.length);
        else
            entry << ", \"w_um\": " << formatMicrons(device.width)
                  << ", \"l_um\": " << formatMicrons(device.length)
                  << ", \"fingers\": " << device.fingers;
        entry << "}";
        entries.push_back(entry.str());
    }
    for (size_t index = 0; index < cell.instances.size(); ++index)
        collect(*cell.instances[index].cell, prefix + "I" + std::to_string(index) + "/", entries);
}

}  // namespace

std::string deviceManifest(const Cell& cell) {
    std::vector<std::string> entries;
    collect(cell, "", entries);
    std::ostringstream out;
    out << "{\n  \"generator\": \"gridbuffer\",\n  \"cell\": " << quoted(cell.name)
        << ",\n  \"devices\": [";
    for (size_t index = 0; index < entries.size(); ++index)
        out << (index ? ",\n    " : "\n    ") << entries[index];
    out << (entries.empty() ? "]\n}\n" : "\n  ]\n}\n");
    return out.str();
}

}  // namespace gb::writers
