// Clock tree plan tests
#include "macro/plan.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace gb;
using macro::Plan;

namespace {

// The message of whatever the action throws
std::string errorOf(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "no error";
}

bool mentions(const std::string& message, const std::string& part) {
    return message.find(part) != std::string::npos;
}

// Number of stages from CLK to a driver's output
int stageOf(const Plan& plan, int driver) {
    int stages = 0;
    for (; driver != macro::kFromPin; driver = plan.drivers[driver].source) ++stages;
    return stages;
}

struct Level {
    int count = 0;
    int copies = 0;
    std::string cell;
    int inputs = 0;
};

// Drivers of each stage; every driver of a stage must match the first
std::vector<Level> levelsOf(const Plan& plan) {
    std::vector<Level> levels;
    for (int driver = 0; driver < int(plan.drivers.size()); ++driver) {
        const size_t stage = size_t(stageOf(plan, driver));
        if (levels.size() < stage) levels.resize(stage);
        Level& level = levels[stage - 1];
        const macro::Driver& entry = plan.drivers[driver];
        const int inputs = macro::inputsSeen(plan, driver);
        if (level.count == 0) {
            level.copies = entry.copies;
            level.cell = entry.cell;
            level.inputs = inputs;
        } else if (level.copies != entry.copies || level.cell != entry.cell ||
                   level.inputs != inputs) {
            throw std::runtime_error("stage " + std::to_string(stage) + " mixes drivers at " +
                                     entry.name);
        }
        ++level.count;
    }
    return levels;
}

std::string describe(const std::vector<Level>& levels) {
    std::string text;
    for (const Level& level : levels) {
        if (!text.empty()) text += ", ";
        text += std::to_string(level.count) + " " +
                level.cell.substr(std::string("gbhv__").size()) +
                (level.copies == 2 ? " pairs" : "");
    }
    return text;
}

// Hand-built plans

Coord pitches(double count) {
    return Coord(std::lround(count * macro::kTilePitch));
}

// The 16-output tree written out: the root tile in slot 2, tiles in slots 0, 1, 3 and 4,
// heights in pitches from the bottom of the stack
Plan handPlan() {
    Plan plan;
    plan.outputs = 16;
    plan.rootY = pitches(2.5);
    plan.drivers.push_back({"root", macro::kClkbuf8, 1, macro::kFromPin, -1, pitches(2.5)});
    plan.wires = {
        {0, 1, pitches(2.5), pitches(1.0), -1}, {0, 1, pitches(2.5), pitches(4.0), -1},
        {0, 2, pitches(1.0), pitches(0.5), 0},  {0, 2, pitches(1.0), pitches(1.5), 0},
        {0, 2, pitches(4.0), pitches(3.5), 1},  {0, 2, pitches(4.0), pitches(4.5), 1},
    };
    const double centres[] = {0.5, 1.5, 3.5, 4.5};
    for (int tile = 0; tile < 4; ++tile) {
        plan.drivers.push_back({"branch_" + std::to_string(tile), macro::kClkbuf8, 2, 0, tile,
                                pitches(centres[tile])});
        plan.tiles.push_back({pitches(centres[tile]), 1 + tile, 2 + tile});
    }
    for (int output = 0; output < 16; ++output) {
        const int tile = output / 4;
        plan.drivers.push_back({"final_" + std::to_string(output), macro::kClkbuf16, 1, 1 + tile,
                                tile, pitches(centres[tile])});
        plan.finals.push_back(int(plan.drivers.size()) - 1);
    }
    return plan;
}

int indexOf(const Plan& plan, const std::string& name) {
    for (int driver = 0; driver < int(plan.drivers.size()); ++driver)
        if (plan.drivers[driver].name == name) return driver;
    throw std::logic_error("no driver " + name);
}

// Add a clkbuf_8 fed by source; returns its index
int addBuffer(Plan& plan, const std::string& name, int source) {
    plan.drivers.push_back({name, macro::kClkbuf8, 1, source, -1, 0});
    return int(plan.drivers.size()) - 1;
}

// Move a tile and the end of its run, its pair and its final drivers with it
void moveTile(Plan& plan, int tile, double toPitches) {
    const Coord y = pitches(toPitches);
    plan.tiles[tile].y = y;
    plan.wires[plan.tiles[tile].feed].to = y;
    for (macro::Driver& driver : plan.drivers)
        if (driver.tile == tile) driver.y = y;
}

using Faults = std::vector<std::string>;

void expectSound(const Plan& plan) {
    EXPECT_EQ(macro::checkFanout(plan), Faults{});
    EXPECT_EQ(macro::checkStages(plan), Faults{});
    EXPECT_EQ(macro::checkTrunk(plan), Faults{});
}

void report(const Faults& faults) {
    for (const std::string& fault : faults) std::cout << "  caught: " << fault << "\n";
}

}  // namespace

// The plan

TEST(PlanTree, RefusesCountsTheTilesCannotMake) {
    for (int outputs : {-8, 0, 4, 12, 20, 24, 48, 96, 100}) {
        const std::string message = errorOf([&] { macro::makePlan(outputs); });
        std::cout << "  refused: " << message << "\n";
        EXPECT_TRUE(mentions(message, "cannot have " + std::to_string(outputs) + " outputs"))
            << message;
        EXPECT_THROW(macro::makePlan(outputs), std::invalid_argument);
    }
    EXPECT_TRUE(mentions(errorOf([] { macro::makePlan(1 << 30); }), "taller than"));
    EXPECT_THROW(macro::makePlan(16, 0), std::invalid_argument);
    EXPECT_THROW(macro::makePlan(16, macro::kTilePitch + 5), std::invalid_argument);
}

TEST(PlanTree, SixteenMatchesTheHandBuiltTree) {
    const Plan plan = macro::makePlan(16);
    const Plan hand = handPlan();
    EXPECT_EQ(plan.rootY, hand.rootY);
    ASSERT_EQ(plan.drivers.size(), hand.drivers.size());
    for (size_t index = 0; index < hand.drivers.size(); ++index) {
        SCOPED_TRACE(hand.drivers[index].name);
        EXPECT_EQ(plan.drivers[index].name, hand.drivers[index].name);
        EXPECT_EQ(plan.drivers[index].cell, hand.drivers[index].cell);
        EXPECT_EQ(plan.drivers[index].copies, hand.drivers[index].copies);
        EXPECT_EQ(plan.drivers[index].source, hand.drivers[index].source);
        EXPECT_EQ(plan.drivers[index].tile, hand.drivers[index].tile);
        EXPECT_EQ(plan.drivers[index].y, hand.drivers[index].y);
    }
    ASSERT_EQ(plan.wires.size(), hand.wires.size());
    for (size_t index = 0; index < hand.wires.size(); ++index) {
        SCOPED_TRACE("run " + std::to_string(index));
        EXPECT_EQ(plan.wires[index].net, hand.wires[index].net);
        EXPECT_EQ(plan.wires[index].track, hand.wires[index].track);
        EXPECT_EQ(plan.wires[index].from, hand.wires[index].from);
        EXPECT_EQ(plan.wires[index].to, hand.wires[index].to);
        EXPECT_EQ(plan.wires[index].parent, hand.wires[index].parent);
    }
    ASSERT_EQ(plan.tiles.size(), hand.tiles.size());
    for (size_t tile = 0; tile < hand.tiles.size(); ++tile) {
        EXPECT_EQ(plan.tiles[tile].y, hand.tiles[tile].y);
        EXPECT_EQ(plan.tiles[tile].branch, hand.tiles[tile].branch);
        EXPECT_EQ(plan.tiles[tile].feed, hand.tiles[tile].feed);
    }
    EXPECT_EQ(plan.finals, hand.finals);
}

TEST(PlanTree, LevelsOfEachSize) {
    struct Expected {
        int outputs;
        std::vector<int> counts;
        std::vector<int> copies;
        std::vector<int> inputs;
        double trunkPitches;
    };
    // trunk runs: 1.5 + 0.5; 4.5 + 2 + 1 + 0.5; 8.5 + 4 + 2 + 1 + 0.5 pitches
    const std::vector<Expected> sizes = {
        {16, {1, 4, 16}, {1, 2, 1}, {8, 4, 0}, 2.0},
        {64, {1, 4, 16, 64}, {1, 1, 2, 1}, {4, 8, 4, 0}, 8.0},
        {128, {1, 8, 32, 128}, {1, 1, 2, 1}, {8, 8, 4, 0}, 16.0},
    };
    for (const Expected& size : sizes) {
        SCOPED_TRACE(size.outputs);
        const Plan plan = macro::makePlan(size.outputs);
        const std::vector<Level> levels = levelsOf(plan);
        std::cout << size.outputs << " outputs: " << describe(levels) << "\n";
        ASSERT_EQ(levels.size(), size.counts.size());
        for (size_t level = 0; level < levels.size(); ++level) {
            EXPECT_EQ(levels[level].count, size.counts[level]);
            EXPECT_EQ(levels[level].copies, size.copies[level]);
            EXPECT_EQ(levels[level].inputs, size.inputs[level]);
        }
        for (int tile = 0; tile < int(plan.tiles.size()); ++tile)
            EXPECT_EQ(macro::trunkLength(plan, tile), pitches(size.trunkPitches));
    }
}

TEST(PlanTree, SizesPassEveryCheck) {
    for (int outputs : {8, 16, 32, 64, 128, 256, 512, 1024}) {
        SCOPED_TRACE(outputs);
        const Plan plan = macro::makePlan(outputs);
        std::cout << outputs << " outputs: " << levelsOf(plan).size() << " stages, "
                  << describe(levelsOf(plan)) << "\n";
        expectSound(plan);
    }
}

TEST(PlanTree, RunsOfOneTrackDoNotOverlap) {
    for (int outputs : {8, 16, 64, 128, 1024}) {
        SCOPED_TRACE(outputs);
        const Plan plan = macro::makePlan(outputs);
        for (size_t one = 0; one < plan.wires.size(); ++one)
            for (size_t other = one + 1; other < plan.wires.size(); ++other) {
                const macro::Wire& a = plan.wires[one];
                const macro::Wire& b = plan.wires[other];
                if (a.track != b.track) continue;
                const Coord overlap = std::min(std::max(a.from, a.to), std::max(b.from, b.to)) -
                                      std::max(std::min(a.from, a.to), std::min(b.from, b.to));
                EXPECT_LE(overlap, 0) << "runs " << one << " and " << other;
            }
    }
}

TEST(PlanTree, StagesGrowOnePerFactorOfEight) {
    EXPECT_EQ(levelsOf(macro::makePlan(16)).size(), 3u);
    EXPECT_EQ(levelsOf(macro::makePlan(32)).size(), 4u);
    EXPECT_EQ(levelsOf(macro::makePlan(128)).size(), 4u);
    EXPECT_EQ(levelsOf(macro::makePlan(256)).size(), 5u);
    EXPECT_EQ(levelsOf(macro::makePlan(1024)).size(), 5u);
    EXPECT_EQ(levelsOf(macro::makePlan(2048)).size(), 6u);
}

// Checks on planted faults

TEST(PlanCheck, HandBuiltTreeIsSound) {
    const Plan plan = handPlan();
    // the root's four pairs count as eight inputs, exactly the limit
    EXPECT_EQ(macro::inputsSeen(plan, 0), 8);
    expectSound(plan);
}

TEST(PlanCheck, NinthInputIsCaught) {
    Plan plan = handPlan();
    addBuffer(plan, "spare", indexOf(plan, "root"));
    const Faults faults = macro::checkFanout(plan);
    report(faults);
    EXPECT_EQ(faults, Faults{"driver root sees 9 inputs"});

    Plan larger = macro::makePlan(64);
    addBuffer(larger, "spare", indexOf(larger, "trunk_3"));
    const Faults trunkFaults = macro::checkFanout(larger);
    report(trunkFaults);
    EXPECT_EQ(trunkFaults, Faults{"driver trunk_3 sees 9 inputs"});
    EXPECT_EQ(macro::checkFanout(macro::makePlan(64)), Faults{});
}

TEST(PlanCheck, ExtraStageIsCaught) {
    Plan plan = handPlan();
    plan.drivers[plan.finals[5]].source = addBuffer(plan, "extra", indexOf(plan, "branch_1"));
    const Faults faults = macro::checkStages(plan);
    report(faults);
    EXPECT_EQ(faults, Faults{"output 5 passes 4 stages, output 0 passes 3"});
    EXPECT_EQ(macro::checkFanout(plan), Faults{});
    EXPECT_EQ(macro::checkTrunk(plan), Faults{});

    // the same fault on the first output, and a stage missing
    Plan first = handPlan();
    first.drivers[first.finals[0]].source = addBuffer(first, "extra", indexOf(first, "branch_0"));
    EXPECT_EQ(macro::checkStages(first), Faults{"output 0 passes 4 stages, output 1 passes 3"});
    Plan shorter = handPlan();
    shorter.drivers[shorter.finals[5]].source = indexOf(shorter, "root");
    EXPECT_EQ(macro::checkStages(shorter), Faults{"output 0 passes 3 stages, output 5 passes 2"});
}

TEST(PlanCheck, BrokenPathsFail) {
    Plan missing = handPlan();
    missing.drivers[missing.finals[5]].source = 99;
    const Faults faults = macro::checkStages(missing);
    report(faults);
    EXPECT_EQ(faults, Faults{"output 5 reaches driver 99, which is not in the plan"});
    EXPECT_EQ(macro::checkFanout(missing),
              Faults{"driver final_5 is fed by driver 99, which is not in the plan"});

    Plan looped = handPlan();
    looped.drivers[indexOf(looped, "branch_1")].source = looped.finals[5];
    const Faults loops = macro::checkStages(looped);
    report(loops);
    ASSERT_EQ(loops.size(), 4u);
    EXPECT_TRUE(mentions(loops[0], "output 4 loops at driver"));

    Plan truncated = handPlan();
    truncated.finals.pop_back();
    EXPECT_EQ(macro::checkStages(truncated),
              Faults{"the plan has 15 final drivers for 16 outputs"});
}

TEST(PlanCheck, MovedTileIsCaught) {
    Plan plan = handPlan();
    moveTile(plan, 3, 5.0);
    const Faults faults = macro::checkTrunk(plan);
    report(faults);
    EXPECT_EQ(faults, Faults{"path to tile 3 is 2.5 pitches long, to tile 0 2.0"});
    EXPECT_EQ(macro::checkFanout(plan), Faults{});
    EXPECT_EQ(macro::checkStages(plan), Faults{});

    // the first tile longer, then shorter
    Plan lower = handPlan();
    moveTile(lower, 0, 0.0);
    EXPECT_EQ(macro::checkTrunk(lower), Faults{"path to tile 0 is 2.5 pitches long, to tile 1 2.0"});
    Plan raised = handPlan();
    moveTile(raised, 0, 0.75);
    EXPECT_EQ(macro::checkTrunk(raised),
              Faults{"path to tile 1 is 2.0 pitches long, to tile 0 1.75"});
}

TEST(PlanCheck, BrokenTrunkFails) {
    Plan unreached = handPlan();
    unreached.tiles[3].y = pitches(5.0);
    const Faults faults = macro::checkTrunk(unreached);
    report(faults);
    EXPECT_EQ(faults, Faults{"trunk to tile 3 ends at 4.5 pitches, the tile's pair at 5.0 "
                             "pitches"});

    Plan gap = handPlan();
    gap.wires[5].from = pitches(4.25);
    const Faults gaps = macro::checkTrunk(gap);
    report(gaps);
    EXPECT_EQ(gaps, Faults{"trunk to tile 3 breaks at run 5, which starts at 4.25 pitches and "
                           "its parent ends at 4.0 pitches"});

    Plan detached = handPlan();
    detached.wires[0].from = pitches(2.0);
    EXPECT_EQ(macro::checkTrunk(detached).size(), 2u);

    Plan looped = handPlan();
    looped.wires[1].parent = 5;
    looped.wires[1].from = looped.wires[5].to;
    EXPECT_TRUE(mentions(macro::checkTrunk(looped).at(0), "loops"));
}
