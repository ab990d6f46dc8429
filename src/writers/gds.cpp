// GDSII stream writer
#include "writers/writers.hpp"
#include "tech/sky130.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <stdexcept>

namespace gb::writers {

namespace {

// record types with their data types
enum : uint16_t {
    kHeader = 0x0002,
    kBgnLib = 0x0102,
    kLibName = 0x0206,
    kUnits = 0x0305,
    kEndLib = 0x0400,
    kBgnStr = 0x0502,
    kStrName = 0x0606,
    kEndStr = 0x0700,
    kBoundary = 0x0800,
    kSref = 0x0A00,
    kText = 0x0C00,
    kLayer = 0x0D02,
    kDatatype = 0x0E02,
    kXy = 0x1003,
    kEndEl = 0x1100,
    kSname = 0x1206,
    kTextType = 0x1602,
    kString = 0x1906,
    kStrans = 0x1A01,
    kAngle = 0x1C05,
};

class Stream {
public:
    std::string bytes;

    void record(uint16_t type, const std::string& payload = "") {
        const size_t length = 4 + payload.size();
        if (length > 0xFFFF) throw std::runtime_error("GDS record too long");
        put16(uint16_t(length));
        put16(type);
        bytes += payload;
    }
    void int16s(uint16_t type, std::initializer_list<int> values) {
        std::string payload;
        for (int v : values) append16(payload, uint16_t(int16_t(v)));
        record(type, payload);
    }
    void int32s(uint16_t type, const std::vector<int32_t>& values) {
        std::string payload;
        for (int32_t v : values) append32(payload, uint32_t(v));
        record(type, payload);
    }
    void reals(uint16_t type, std::initializer_list<double> values) {
        std::string payload;
        for (double v : values) appendReal(payload, v);
        record(type, payload);
    }
    void text(uint16_t type, const std::string& value) {
        std::string payload = value;
        if (payload.size() % 2) payload += '\0';
        record(type, payload);
    }

private:
    void put16(uint16_t v) { append16(bytes, v); }
    static void append16(std::string& s, uint16_t v) {
        s += char(v >> 8);
        s += char(v & 0xFF);
    }
    static void append32(std::string& s, uint32_t v) {
        append16(s, uint16_t(v >> 16));
        append16(s, uint16_t(v & 0xFFFF));
    }
    // excess-64, base-16 real of eight bytes
    static void appendReal(std::string& s, double value) {
        uint64_t bits = 0;
        if (value != 0) {
            uint64_t sign = value < 0 ? 1 : 0;
            double magnitude = std::fabs(value);
            int exponent = 64;
            while (magnitude >= 1) { magnitude /= 16; ++exponent; }
            while (magnitude < 1.0 / 16) { magnitude *= 16; --exponent; }
            uint64_t mantissa = uint64_t(std::llround(std::ldexp(magnitude, 56)));
            if (mantissa >> 56) { mantissa >>= 4; ++exponent; }
            bits = (sign << 63) | (uint64_t(exponent) << 56) | mantissa;
        }
        for (int shift = 56; shift >= 0; shift -= 8) s += char((bits >> shift) & 0xFF);
    }
};

// A fixed date keeps the stream byte-identical from run to run
void stamp(Stream& out, uint16_t type) {
    out.int16s(type, {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0});
}

void boundary(Stream& out, LayerKey key, const Polygon& polygon) {
    out.record(kBoundary);
    out.int16s(kLayer, {key.layer});
    out.int16s(kDatatype, {key.datatype});
    std::vector<int32_t> xy;
    for (auto it = polygon.begin(); it != polygon.end(); ++it) {
        xy.push_back(gtl::x(*it));
        xy.push_back(gtl::y(*it));
    }
    if (xy.size() < 6) throw std::logic_error("degenerate polygon");
    xy.push_back(xy[0]);
    xy.push_back(xy[1]);
    out.int32s(kXy, xy);
    out.record(kEndEl);
}

void label(Stream& out, LayerKey key, const std::string& text, Point at) {
    out.record(kText);
    out.int16s(kLayer, {key.layer});
    out.int16s(kTextType, {key.datatype});
    out.int32s(kXy, {gtl::x(at), gtl::y(at)});
    out.text(kString, text);
    out.record(kEndEl);
}

void structure(Stream& out, const Cell& cell) {
    stamp(out, kBgnStr);
    out.text(kStrName, cell.name);
    for (const auto& [key, region] : cell.layers)
        for (const Polygon& polygon : polygons(region)) boundary(out, key, polygon);

    // pins and labels: every piece of a port is labelled
    for (const Port& port : cell.ports) {
        const auto pins = sky130::pinLayers(port.layer);
        for (const Rect& shape : port.shapes) {
            Region pin;
            pin.insert(shape);
            boundary(out, pins.pin, polygons(pin).front());
            Point centre((left(shape) + right(shape)) / 2 / kGrid * kGrid,
                         (bottom(shape) + top(shape)) / 2 / kGrid * kGrid);
            label(out, pins.label, port.name, centre);
        }
    }

    // labels that name a net and are no port
    for (const NetLabel& text : cell.labels) {
        const Rect& shape = text.shape;
        Point centre((left(shape) + right(shape)) / 2 / kGrid * kGrid,
                     (bottom(shape) + top(shape)) / 2 / kGrid * kGrid);
        label(out, sky130::pinLayers(text.layer).label, text.name, centre);
    }

    for (const Instance& instance : cell.instances) {
        out.record(kSref);
        out.text(kSname, instance.cell->name);
        const Transform& t = instance.transform;
        if (t.mirrored() || t.angle() != 0) {
            out.int16s(kStrans, {t.mirrored() ? 0x8000 : 0});
            if (t.angle() != 0) out.reals(kAngle, {double(t.angle())});
        }
        out.int32s(kXy, {t.dx(), t.dy()});
        out.record(kEndEl);
    }
    out.record(kEndStr);
}

}  // namespace

std::string gdsStream(const Cell& top) {
    Stream out;
    out.int16s(kHeader, {600});
    stamp(out, kBgnLib);
    out.text(kLibName, "gridbuffer");
    // 1 nm database unit, written in um
    out.reals(kUnits, {1e-3, 1e-9});
    for (const Cell* cell : hierarchy(top)) structure(out, *cell);
    out.record(kEndLib);
    return out.bytes;
}

void writeGds(const Cell& top, const std::string& path) { writeFile(path, gdsStream(top)); }

void writeFile(const std::string& path, const std::string& text) {
    std::ofstream file(path, std::ios::binary);
    if (!file) throw std::runtime_error("cannot write " + path);
    file << text;
    file.close();
    if (!file) throw std::runtime_error("cannot write " + path);
}

}  // namespace gb::writers
