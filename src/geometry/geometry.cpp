// Layout database
#include "geometry/geometry.hpp"

#include <algorithm>
#include <cstdio>
#include <functional>
#include <set>
#include <sstream>

namespace gb {

bool onGrid(Coord value) { return value % kGrid == 0; }

std::string formatMicrons(Coord value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", value / 1000.0);
    return text;
}

static void requireGrid(Coord value, const char* what) {
    if (!onGrid(value)) {
        std::ostringstream message;
        message << what << " " << formatMicrons(value) << " um is off the " << kGrid
                << " nm grid";
        throw GridError(message.str());
    }
}

Rect box(Coord x0, Coord y0, Coord x1, Coord y1) {
    requireGrid(x0, "x");
    requireGrid(y0, "y");
    requireGrid(x1, "x");
    requireGrid(y1, "y");
    if (x1 <= x0 || y1 <= y0) {
        std::ostringstream message;
        message << "empty box (" << formatMicrons(x0) << ", " << formatMicrons(y0) << ") to ("
                << formatMicrons(x1) << ", " << formatMicrons(y1) << ")";
        throw std::invalid_argument(message.str());
    }
    return Rect(x0, y0, x1, y1);
}

Coord left(const Rect& r) { return gtl::xl(r); }
Coord right(const Rect& r) { return gtl::xh(r); }
Coord bottom(const Rect& r) { return gtl::yl(r); }
Coord top(const Rect& r) { return gtl::yh(r); }

std::vector<Rect> rectangles(const Region& region) {
    std::vector<Rect> result;
    region.get_rectangles(result);
    std::sort(result.begin(), result.end(), [](const Rect& a, const Rect& b) {
        if (bottom(a) != bottom(b)) return bottom(a) < bottom(b);
        if (left(a) != left(b)) return left(a) < left(b);
        if (top(a) != top(b)) return top(a) < top(b);
        return right(a) < right(b);
    });
    return result;
}

std::vector<Polygon> polygons(const Region& region) {
    std::vector<Polygon> result;
    region.get_polygons(result);
    return result;
}

// Orientation matrices
static Eigen::Matrix2i orientationMatrix(Orientation orientation) {
    Eigen::Matrix2i m;
    switch (orientation) {
        case Orientation::R0: m << 1, 0, 0, 1; break;
        case Orientation::R90: m << 0, -1, 1, 0; break;
        case Orientation::R180: m << -1, 0, 0, -1; break;
        case Orientation::R270: m << 0, 1, -1, 0; break;
        case Orientation::MX: m << 1, 0, 0, -1; break;
        case Orientation::MY: m << -1, 0, 0, 1; break;
        case Orientation::MXR90: m << 0, 1, 1, 0; break;
        case Orientation::MYR90: m << 0, -1, -1, 0; break;
    }
    return m;
}

const std::vector<Orientation>& allOrientations() {
    static const std::vector<Orientation> all = {
        Orientation::R0, Orientation::R90, Orientation::R180, Orientation::R270,
        Orientation::MX, Orientation::MY, Orientation::MXR90, Orientation::MYR90};
    return all;
}

std::string orientationName(Orientation orientation) {
    switch (orientation) {
        case Orientation::R0: return "R0";
        case Orientation::R90: return "R90";
        case Orientation::R180: return "R180";
        case Orientation::R270: return "R270";
        case Orientation::MX: return "MX";
        case Orientation::MY: return "MY";
        case Orientation::MXR90: return "MXR90";
        case Orientation::MYR90: return "MYR90";
    }
    return "?";
}

Transform::Transform() : matrix_(Eigen::Matrix2i::Identity()), offset_(0, 0) {}

Transform::Transform(Orientation orientation, Coord dx, Coord dy)
    : matrix_(orientationMatrix(orientation)), offset_(dx, dy) {
    requireGrid(dx, "placement x");
    requireGrid(dy, "placement y");
}

Transform Transform::fromMatrix(const Eigen::Matrix2i& matrix, const Eigen::Vector2i& offset) {
    Transform t;
    t.matrix_ = matrix;
    t.offset_ = offset;
    t.orientation();
    return t;
}

Point Transform::apply(const Point& p) const {
    Eigen::Vector2i v(gtl::x(p), gtl::y(p));
    Eigen::Vector2i w = matrix_ * v + offset_;
    return Point(w(0), w(1));
}

Rect Transform::apply(const Rect& r) const {
    Point a = apply(Point(left(r), bottom(r)));
    Point b = apply(Point(right(r), top(r)));
    return Rect(std::min(gtl::x(a), gtl::x(b)), std::min(gtl::y(a), gtl::y(b)),
                std::max(gtl::x(a), gtl::x(b)), std::max(gtl::y(a), gtl::y(b)));
}

Transform Transform::then(const Transform& outer) const {
    return fromMatrix(outer.matrix_ * matrix_, outer.matrix_ * offset_ + outer.offset_);
}

Transform Transform::inverse() const {
    // The inverse of an orthogonal integer matrix is its transpose
    Eigen::Matrix2i inverted = matrix_.transpose();
    return fromMatrix(inverted, -(inverted * offset_));
}

Orientation Transform::orientation() const {
    for (Orientation o : allOrientations())
        if (orientationMatrix(o) == matrix_) return o;
    throw std::logic_error("transform matrix is not one of the eight orientations");
}

bool Transform::mirrored() const {
    return matrix_(0, 0) * matrix_(1, 1) - matrix_(0, 1) * matrix_(1, 0) < 0;
}

// GDS applies the x-axis reflection first, then the rotation
int Transform::angle() const {
    Eigen::Matrix2i rotation = matrix_;
    if (mirrored()) rotation = matrix_ * orientationMatrix(Orientation::MX);
    for (int a : {0, 90, 180, 270}) {
        Orientation o = a == 0    ? Orientation::R0
                        : a == 90  ? Orientation::R90
                        : a == 180 ? Orientation::R180
                                   : Orientation::R270;
        if (orientationMatrix(o) == rotation) return a;
    }
    throw std::logic_error("transform has no rotation angle");
}

bool Transform::operator==(const Transform& other) const {
    return matrix_ == other.matrix_ && offset_ == other.offset_;
}

// Cell contents
void Cell::add(LayerKey key, const Rect& r) {
    requireGrid(left(r), "x");
    requireGrid(right(r), "x");
    requireGrid(bottom(r), "y");
    requireGrid(top(r), "y");
    layers[key].insert(r);
}

void Cell::add(LayerKey key, const Region& region) {
    for (const Rect& r : rectangles(region)) add(key, r);
}

void Cell::cut(LayerKey key, const Rect& r) {
    Region& region = layers[key];
    Region hole;
    hole.insert(r);
    region -= hole;
}

Region& Cell::layer(LayerKey key) { return layers[key]; }

const Region* Cell::find(LayerKey key) const {
    auto it = layers.find(key);
    return it == layers.end() ? nullptr : &it->second;
}

Port& Cell::port(const std::string& portName) {
    for (Port& p : ports)
        if (p.name == portName) return p;
    ports.push_back(Port{});
    ports.back().name = portName;
    return ports.back();
}

const Port* Cell::findPort(const std::string& portName) const {
    for (const Port& p : ports)
        if (p.name == portName) return &p;
    return nullptr;
}

void Cell::place(std::shared_ptr<const Cell> child, const Transform& transform) {
    instances.push_back(Instance{std::move(child), transform});
}

static void flattenInto(const Cell& cell, const Transform& transform,
                        std::map<LayerKey, Region>& out) {
    for (const auto& [key, region] : cell.layers)
        for (const Rect& r : rectangles(region)) out[key].insert(transform.apply(r));
    for (const Instance& instance : cell.instances)
        flattenInto(*instance.cell, instance.transform.then(transform), out);
}

std::map<LayerKey, Region> flatten(const Cell& cell) {
    std::map<LayerKey, Region> out;
    flattenInto(cell, Transform(), out);
    return out;
}

std::vector<const Cell*> hierarchy(const Cell& top) {
    std::vector<const Cell*> order;
    std::set<const Cell*> seen;
    std::map<std::string, const Cell*> named;
    std::function<void(const Cell&)> visit = [&](const Cell& cell) {
        if (seen.count(&cell)) return;
        seen.insert(&cell);
        // two cells of one name would be two structures of one name in GDS
        if (!named.emplace(cell.name, &cell).second)
            throw std::logic_error("two different cells are named " + cell.name);
        for (const Instance& instance : cell.instances) visit(*instance.cell);
        order.push_back(&cell);
    };
    visit(top);
    return order;
}

}  // namespace gb
