// Clock tree plan
#include "macro/plan.hpp"

#include <cstdlib>
#include <iomanip>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace gb::macro {

namespace {

bool powerOfTwo(int value) {
    return value > 0 && (value & (value - 1)) == 0;
}

int log2Of(int value) {
    int bits = 0;
    while (value > 1) {
        value >>= 1;
        ++bits;
    }
    return bits;
}

// A node of the binary trunk: the tiles first to last, fed at height y
struct Node {
    int first = 0;
    int last = 0;
    Coord y = 0;
    int net = 0;
    int wire = -1;
};

int addDriver(Plan& plan, const std::string& name, const std::string& cell, int copies,
              int source, int tile, Coord y) {
    Driver driver;
    driver.name = name;
    driver.cell = cell;
    driver.copies = copies;
    driver.source = source;
    driver.tile = tile;
    driver.y = y;
    plan.drivers.push_back(driver);
    return int(plan.drivers.size()) - 1;
}

// A figure of each item, with the first item of the largest and of the smallest
struct Extremes {
    std::vector<Coord> values;
    int longest = -1;
    int shortest = -1;
};

// Measure every item; one whose figure cannot be taken adds its fault and is left out
template <typename Measure>
Extremes extremes(int count, Measure measure, std::vector<std::string>& faults) {
    Extremes found;
    found.values.assign(count, 0);
    for (int item = 0; item < count; ++item) {
        try {
            found.values[item] = measure(item);
        } catch (const std::invalid_argument& error) {
            faults.push_back(error.what());
            continue;
        }
        if (found.longest < 0 || found.values[item] > found.values[found.longest])
            found.longest = item;
        if (found.shortest < 0 || found.values[item] < found.values[found.shortest])
            found.shortest = item;
    }
    return found;
}

std::string where(Coord y, Coord pitch) {
    return formatPitches(y, pitch) + " pitches";
}

}  // namespace

Plan makePlan(int outputs, Coord pitch) {
    if (outputs < 2 * kOutputsPerTile || outputs % (2 * kOutputsPerTile) != 0 ||
        !powerOfTwo(outputs / (2 * kOutputsPerTile)))
        throw std::invalid_argument(
            "clkfan cannot have " + std::to_string(outputs) +
            " outputs, because a tile holds 4 and the trunk needs a power of two of tiles on "
            "each side of the root tile (8 times a power of two outputs)");
    if (pitch <= 0 || pitch % (2 * kGrid) != 0)
        throw std::invalid_argument("tile pitch " + std::to_string(pitch) +
                                    " nm puts the trunk's branch points off the grid");
    if ((outputs / kOutputsPerTile + 1LL) * pitch > std::numeric_limits<Coord>::max())
        throw std::invalid_argument("clkfan of " + std::to_string(outputs) +
                                    " outputs is taller than the layout database holds");

    Plan plan;
    plan.outputs = outputs;
    plan.pitch = pitch;

    // stack the tiles, the root tile in the middle
    const int tileCount = outputs / kOutputsPerTile;
    const int half = tileCount / 2;
    for (int tile = 0; tile < tileCount; ++tile) {
        const int slot = tile < half ? tile : tile + 1;
        Tile entry;
        entry.y = slot * pitch + pitch / 2;
        plan.tiles.push_back(entry);
    }
    plan.rootY = half * pitch + pitch / 2;

    // Choose the trunk depths that carry a buffered level. Fill the levels from the tiles up:
    // a trunk clkbuf_8 drives four pairs, as the root of the 16-output tree does, so a larger
    // tree is built of 16-output subtrees, and a level above drives eight of those buffers.
    // The root drives what is left. A level sits at one depth of the binary trunk, so every
    // path passes it and each of its drivers feeds the same number of inputs.
    const int depth = log2Of(tileCount);
    std::vector<bool> buffered(depth + 1, false);
    int top = depth;
    int unitInputs = 2;
    while ((1 << top) * unitInputs > kMaxInputs) {
        top -= log2Of(kMaxInputs / unitInputs);
        if (top < 1) throw std::logic_error("no trunk depth left for a buffered level");
        buffered[top] = true;
        unitInputs = 1;
    }

    // split the trunk level by level, bottom to top
    const int root = addDriver(plan, "root", kClkbuf8, 1, kFromPin, -1, plan.rootY);
    std::vector<Node> nodes = {{0, tileCount - 1, plan.rootY, root, -1}};
    int trunkCount = 0;
    for (int level = 1; level <= depth; ++level) {
        std::vector<Node> next;
        for (const Node& node : nodes) {
            const int middle = (node.first + node.last) / 2;
            for (auto [first, last] : {std::pair{node.first, middle},
                                       std::pair{middle + 1, node.last}}) {
                Node child{first, last, (plan.tiles[first].y + plan.tiles[last].y) / 2,
                           node.net, int(plan.wires.size())};
                plan.wires.push_back({node.net, level, node.y, child.y, node.wire});
                if (level < depth && buffered[level])
                    child.net = addDriver(plan, "trunk_" + std::to_string(trunkCount++),
                                          kClkbuf8, 1, node.net, -1, child.y);
                next.push_back(child);
            }
        }
        nodes = next;
    }

    // place a mirrored pair in each tile at the end of its run
    for (int tile = 0; tile < tileCount; ++tile) {
        const Node& node = nodes[tile];
        plan.tiles[tile].feed = node.wire;
        plan.tiles[tile].branch = addDriver(plan, "branch_" + std::to_string(tile), kClkbuf8,
                                            2, node.net, tile, plan.tiles[tile].y);
    }

    // Add the final drivers, outputs numbered up the stack. Within a tile they go bottom row
    // left and right, then top row left and right.
    for (int output = 0; output < outputs; ++output) {
        const int tile = output / kOutputsPerTile;
        plan.finals.push_back(addDriver(plan, "final_" + std::to_string(output), kClkbuf16, 1,
                                        plan.tiles[tile].branch, tile, plan.tiles[tile].y));
    }
    return plan;
}

std::vector<int> drivenBy(const Plan& plan, int driver) {
    std::vector<int> loads;
    for (size_t index = 0; index < plan.drivers.size(); ++index)
        if (plan.drivers[index].source == driver) loads.push_back(int(index));
    return loads;
}

int inputsSeen(const Plan& plan, int driver) {
    int inputs = 0;
    for (int load : drivenBy(plan, driver)) inputs += plan.drivers[load].copies;
    return inputs;
}

std::vector<int> pathTo(const Plan& plan, int output) {
    const std::string name = "output " + std::to_string(output);
    if (output < 0 || output >= int(plan.finals.size()))
        throw std::invalid_argument(name + " has no final driver");

    // walk back to CLK, guarding against a loop
    std::vector<int> path;
    for (int driver = plan.finals[output]; driver != kFromPin;
         driver = plan.drivers[driver].source) {
        if (driver < 0 || driver >= int(plan.drivers.size()))
            throw std::invalid_argument(name + " reaches driver " + std::to_string(driver) +
                                        ", which is not in the plan");
        if (path.size() >= plan.drivers.size())
            throw std::invalid_argument(name + " loops at driver " + plan.drivers[driver].name);
        path.insert(path.begin(), driver);
    }
    return path;
}

Coord trunkLength(const Plan& plan, int tile) {
    const std::string name = "trunk to tile " + std::to_string(tile);
    if (tile < 0 || tile >= int(plan.tiles.size()))
        throw std::invalid_argument(name + ": no such tile");
    const Tile& entry = plan.tiles[tile];
    const int wireCount = int(plan.wires.size());
    if (entry.feed < 0 || entry.feed >= wireCount)
        throw std::invalid_argument(name + " has no run");
    if (plan.wires[entry.feed].to != entry.y)
        throw std::invalid_argument(name + " ends at " + where(plan.wires[entry.feed].to,
                                                                plan.pitch) +
                                    ", the tile's pair at " + where(entry.y, plan.pitch));

    // sum the runs back to the root, each starting where its parent ends
    Coord length = 0;
    int steps = 0;
    for (int index = entry.feed; index != -1; index = plan.wires[index].parent) {
        if (index < 0 || index >= wireCount)
            throw std::invalid_argument(name + " reaches run " + std::to_string(index) +
                                        ", which is not in the plan");
        if (++steps > wireCount) throw std::invalid_argument(name + " loops");
        const Wire& wire = plan.wires[index];
        if (wire.parent == -1 && wire.from != plan.rootY)
            throw std::invalid_argument(name + " breaks at run " + std::to_string(index) +
                                        ", which starts at " + where(wire.from, plan.pitch) +
                                        " and the root at " + where(plan.rootY, plan.pitch));
        if (wire.parent >= 0 && wire.parent < wireCount &&
            wire.from != plan.wires[wire.parent].to)
            throw std::invalid_argument(name + " breaks at run " + std::to_string(index) +
                                        ", which starts at " + where(wire.from, plan.pitch) +
                                        " and its parent ends at " +
                                        where(plan.wires[wire.parent].to, plan.pitch));
        length += std::abs(wire.to - wire.from);
    }
    return length;
}

std::string formatPitches(Coord length, Coord pitch) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(3) << double(length) / double(pitch);
    std::string value = text.str();
    while (value.back() == '0' && value[value.size() - 2] != '.') value.pop_back();
    return value;
}

std::string planJson(const Plan& plan) {
    std::ostringstream text;
    text << "{\"outputs\": " << plan.outputs << ",\n \"drivers\": [";
    for (size_t index = 0; index < plan.drivers.size(); ++index) {
        const Driver& driver = plan.drivers[index];
        text << (index ? ",\n  " : "\n  ") << "{\"name\": \"" << driver.name
             << "\", \"cell\": \"" << driver.cell << "\", \"copies\": " << driver.copies
             << ", \"source\": " << driver.source << "}";
    }
    text << "],\n \"finals\": [";
    for (size_t output = 0; output < plan.finals.size(); ++output)
        text << (output ? ", " : "") << plan.finals[output];
    text << "]}\n";
    return text.str();
}

std::vector<std::string> checkFanout(const Plan& plan) {
    std::vector<std::string> faults;
    const int count = int(plan.drivers.size());
    for (int index = 0; index < count; ++index) {
        const Driver& driver = plan.drivers[index];
        if (driver.copies < 1)
            faults.push_back("driver " + driver.name + " has " + std::to_string(driver.copies) +
                             " cells");
        if (driver.source != kFromPin && (driver.source < 0 || driver.source >= count))
            faults.push_back("driver " + driver.name + " is fed by driver " +
                             std::to_string(driver.source) + ", which is not in the plan");
        const int inputs = inputsSeen(plan, index);
        if (inputs > kMaxInputs)
            faults.push_back("driver " + driver.name + " sees " + std::to_string(inputs) +
                             " inputs");
    }
    return faults;
}

std::vector<std::string> checkStages(const Plan& plan) {
    std::vector<std::string> faults;
    if (int(plan.finals.size()) != plan.outputs)
        faults.push_back("the plan has " + std::to_string(plan.finals.size()) +
                         " final drivers for " + std::to_string(plan.outputs) + " outputs");

    const Extremes stages = extremes(
        int(plan.finals.size()),
        [&](int output) { return Coord(pathTo(plan, output).size()); }, faults);
    if (stages.longest >= 0 && stages.values[stages.longest] != stages.values[stages.shortest])
        faults.push_back("output " + std::to_string(stages.longest) + " passes " +
                         std::to_string(stages.values[stages.longest]) + " stages, output " +
                         std::to_string(stages.shortest) + " passes " +
                         std::to_string(stages.values[stages.shortest]));
    return faults;
}

std::vector<std::string> checkTrunk(const Plan& plan) {
    std::vector<std::string> faults;
    if (int(plan.tiles.size()) * kOutputsPerTile != plan.outputs)
        faults.push_back("the plan has " + std::to_string(plan.tiles.size()) + " tiles for " +
                         std::to_string(plan.outputs) + " outputs");

    const Extremes lengths = extremes(
        int(plan.tiles.size()), [&](int tile) { return trunkLength(plan, tile); }, faults);
    if (lengths.longest >= 0 && lengths.values[lengths.longest] != lengths.values[lengths.shortest])
        faults.push_back("path to tile " + std::to_string(lengths.longest) + " is " +
                         formatPitches(lengths.values[lengths.longest], plan.pitch) +
                         " pitches long, to tile " + std::to_string(lengths.shortest) + " " +
                         formatPitches(lengths.values[lengths.shortest], plan.pitch));
    return faults;
}

}  // namespace gb::macro
