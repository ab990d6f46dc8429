// Layout database
#pragma once

#include <boost/polygon/polygon.hpp>
#include <Eigen/Core>

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace gb {

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

// Database unit is 1 nm; every drawn vertex must sit on the manufacturing grid
using Coord = int;
constexpr Coord kGrid = 5;

using Point = gtl::point_data<Coord>;
using Rect = gtl::rectangle_data<Coord>;
using Polygon = gtl::polygon_90_data<Coord>;
using Region = gtl::polygon_90_set_data<Coord>;

struct GridError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

Rect box(Coord x0, Coord y0, Coord x1, Coord y1);
Coord left(const Rect& r);
Coord right(const Rect& r);
Coord bottom(const Rect& r);
Coord top(const Rect& r);
std::vector<Rect> rectangles(const Region& region);
std::vector<Polygon> polygons(const Region& region);
bool onGrid(Coord value);
std::string formatMicrons(Coord value);

// GDS layer and datatype
struct LayerKey {
    int layer = 0;
    int datatype = 0;
    bool operator<(const LayerKey& other) const {
        return layer != other.layer ? layer < other.layer : datatype < other.datatype;
    }
    bool operator==(const LayerKey& other) const {
        return layer == other.layer && datatype == other.datatype;
    }
};

// Orientations, named as in LEF and DEF
enum class Orientation { R0, R90, R180, R270, MX, MY, MXR90, MYR90 };

const std::vector<Orientation>& allOrientations();
std::string orientationName(Orientation orientation);

// Integer placement transform: p' = matrix * p + offset
class Transform {
public:
    Transform();
    Transform(Orientation orientation, Coord dx, Coord dy);
    static Transform fromMatrix(const Eigen::Matrix2i& matrix, const Eigen::Vector2i& offset);

    Point apply(const Point& p) const;
    Rect apply(const Rect& r) const;
    Transform then(const Transform& outer) const;
    Transform inverse() const;
    Orientation orientation() const;
    bool mirrored() const;
    int angle() const;
    Coord dx() const { return offset_(0); }
    Coord dy() const { return offset_(1); }
    const Eigen::Matrix2i& matrix() const { return matrix_; }
    bool operator==(const Transform& other) const;

private:
    Eigen::Matrix2i matrix_;
    Eigen::Vector2i offset_;
};

enum class PinDirection { Input, Output, Inout };
enum class PinUse { Signal, Power, Ground };

// A port: its pin shapes on one layer and where its label sits
struct Port {
    std::string name;
    PinDirection direction = PinDirection::Inout;
    PinUse use = PinUse::Signal;
    std::string layer;
    std::vector<Rect> shapes;
    bool abutment = false;
};

struct Cell;

struct Instance {
    std::shared_ptr<const Cell> cell;
    Transform transform;
};

enum class CellClass { Core, WellTap, Spacer, Block };

// A device as drawn, for the manifest: a MOS with its finger width, a diode, or a resistor
// marker with the width and length of the wire it crosses
enum class DeviceType { Mos, Diode, Resistor };

struct Device {
    std::string name;
    std::string kind;
    Coord width = 0;
    Coord length = 0;
    int fingers = 0;
    long long area = 0;
    Coord perimeter = 0;
    DeviceType type = DeviceType::Mos;
};

// A text label that names a net for LVS and is no port
struct NetLabel {
    std::string name;
    std::string layer;
    Rect shape;
};

struct Cell {
    std::string name;
    CellClass cellClass = CellClass::Core;
    Rect boundary;
    std::map<LayerKey, Region> layers;
    std::vector<Port> ports;
    std::vector<Instance> instances;
    std::vector<Device> devices;
    std::vector<NetLabel> labels;

    void add(LayerKey key, const Rect& r);
    void add(LayerKey key, const Region& region);
    void cut(LayerKey key, const Rect& r);
    Region& layer(LayerKey key);
    const Region* find(LayerKey key) const;
    Port& port(const std::string& portName);
    const Port* findPort(const std::string& portName) const;
    void place(std::shared_ptr<const Cell> child, const Transform& transform);
};

// Every shape of a cell and its children, in the cell's own frame
std::map<LayerKey, Region> flatten(const Cell& cell);

// Children before parents, each cell once
std::vector<const Cell*> hierarchy(const Cell& top);

}  // namespace gb
