// Clock tree plan tests
#include "macro/plan.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <utility>

using namespace gb;
using macro::Plan;

namespace {

// Liberty reader

struct Group {
    std::string kind;
    std::vector<std::string> args;
    std::vector<std::pair<std::string, std::string>> attributes;
    std::vector<std::pair<std::string, std::vector<std::string>>> lists;
    std::vector<Group> groups;
};

class Parser {
public:
    Parser(const std::string& text, const std::string& source) : text_(text), source_(source) {}

    Group library() {
        Group top = statementGroup();
        skipSpace();
        if (at_ < text_.size()) fail("text after the library group");
        if (top.kind != "library") fail("the file is not a library group");
        return top;
    }

private:
    const std::string& text_;
    std::string source_;
    size_t at_ = 0;
    int line_ = 1;

    [[noreturn]] void fail(const std::string& message) const {
        throw std::runtime_error(source_ + ":" + std::to_string(line_) + ": " + message);
    }

    void skipSpace() {
        while (at_ < text_.size()) {
            const char c = text_[at_];
            if (c == '\n') {
                ++line_;
                ++at_;
            } else if (std::isspace(static_cast<unsigned char>(c)) || c == '\\') {
                ++at_;
            } else if (text_.compare(at_, 2, "/*") == 0) {
                const size_t end = text_.find("*/", at_ + 2);
                if (end == std::string::npos) fail("unterminated comment");
                line_ += int(std::count(text_.begin() + at_, text_.begin() + end, '\n'));
                at_ = end + 2;
            } else {
                break;
            }
        }
    }

    bool peek(char c) {
        skipSpace();
        return at_ < text_.size() && text_[at_] == c;
    }

    void expect(char c) {
        if (!peek(c)) fail(std::string("expected '") + c + "'");
        ++at_;
    }

    // a quoted string or a bare word
    std::string word() {
        skipSpace();
        if (at_ >= text_.size()) fail("unexpected end of file");
        if (text_[at_] == '"') {
            const size_t end = text_.find('"', at_ + 1);
            if (end == std::string::npos) fail("unterminated string");
            std::string value = text_.substr(at_ + 1, end - at_ - 1);
            line_ += int(std::count(value.begin(), value.end(), '\n'));
            at_ = end + 1;
            return value;
        }
        const size_t start = at_;
        while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_])) &&
               std::string("(){}:;,\"\\").find(text_[at_]) == std::string::npos)
            ++at_;
        if (at_ == start) fail(std::string("unexpected '") + text_[at_] + "'");
        return text_.substr(start, at_ - start);
    }

    Group statementGroup() {
        Group group;
        group.kind = word();
        expect('(');
        group.args = arguments();
        expect('{');
        body(group);
        return group;
    }

    std::vector<std::string> arguments() {
        std::vector<std::string> args;
        if (peek(')')) {
            ++at_;
            return args;
        }
        while (true) {
            args.push_back(word());
            if (peek(',')) {
                ++at_;
                continue;
            }
            expect(')');
            return args;
        }
    }

    void body(Group& group) {
        while (!peek('}')) {
            if (at_ >= text_.size()) fail("group " + group.kind + " is not closed");
            const std::string name = word();
            if (peek(':')) {
                ++at_;
                group.attributes.push_back({name, word()});
                expect(';');
                continue;
            }
            expect('(');
            std::vector<std::string> args = arguments();
            if (peek('{')) {
                ++at_;
                Group child;
                child.kind = name;
                child.args = args;
                body(child);
                group.groups.push_back(child);
            } else {
                expect(';');
                group.lists.push_back({name, args});
            }
        }
        ++at_;
    }
};

// A plain decimal number; strtod alone would also take nan, inf and hexadecimal
double number(const std::string& text, const std::string& what) {
    const size_t first = text.find_first_not_of(" \t\n");
    const size_t last = text.find_last_not_of(" \t\n");
    const std::string trimmed = first == std::string::npos ? "" : text.substr(first, last - first + 1);
    const bool plain = !trimmed.empty() && trimmed.find_first_not_of("0123456789+-.eE") ==
                                               std::string::npos;
    char* end = nullptr;
    const double value = plain ? std::strtod(trimmed.c_str(), &end) : 0;
    if (!plain || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(what + ": '" + text + "' is not a number");
    return value;
}

std::vector<double> numbers(const std::string& text, const std::string& what) {
    std::vector<double> values;
    std::istringstream in(text);
    std::string item;
    while (std::getline(in, item, ',')) values.push_back(number(item, what));
    return values;
}

// A delay or transition table: rows by input transition (ns), columns by load (pF)
struct Table {
    std::string name;
    std::vector<double> transitions;
    std::vector<double> loads;
    std::vector<std::vector<double>> values;

    double at(double transition, double load) const {
        const auto place = [&](const std::vector<double>& index, double value,
                               const char* what) {
            if (value < index.front() || value > index.back())
                throw std::runtime_error(name + ": " + what + " " + std::to_string(value) +
                                         " is outside " + std::to_string(index.front()) +
                                         " to " + std::to_string(index.back()));
            size_t low = 0;
            while (low + 2 < index.size() && index[low + 1] <= value) ++low;
            return std::pair{low, (value - index[low]) / (index[low + 1] - index[low])};
        };
        const std::pair<size_t, double> row = place(transitions, transition, "input transition");
        const std::pair<size_t, double> column = place(loads, load, "load");
        const auto along = [&](size_t index) {
            const std::vector<double>& line = values[index];
            return line[column.first] * (1 - column.second) +
                   line[column.first + 1] * column.second;
        };
        return along(row.first) * (1 - row.second) + along(row.first + 1) * row.second;
    }
};

struct LibertyCell {
    std::string name;
    double capacitance = 0;
    Table cellRise;
    Table cellFall;
    Table riseTransition;
    Table fallTransition;
};

template <typename Item, typename Match>
const Item& only(const std::vector<Item>& items, Match match, const std::string& what) {
    const Item* found = nullptr;
    for (const Item& item : items) {
        if (!match(item)) continue;
        if (found) throw std::runtime_error("two " + what);
        found = &item;
    }
    if (!found) throw std::runtime_error("no " + what);
    return *found;
}

const std::string& attribute(const Group& group, const std::string& name,
                             const std::string& where) {
    return only(group.attributes, [&](const auto& entry) { return entry.first == name; },
                name + " in " + where)
        .second;
}

const std::vector<std::string>& list(const Group& group, const std::string& name,
                                     const std::string& where) {
    return only(group.lists, [&](const auto& entry) { return entry.first == name; },
                name + " in " + where)
        .second;
}

bool hasAttribute(const Group& group, const std::string& name, const std::string& value) {
    for (const auto& [key, text] : group.attributes)
        if (key == name && text == value) return true;
    return false;
}

std::vector<double> index(const Group& table, const std::string& name,
                          const std::string& where) {
    const auto& args = list(table, name, where);
    if (args.size() != 1) throw std::runtime_error(name + " in " + where + " is not one list");
    const std::vector<double> values = numbers(args[0], name + " in " + where);
    if (values.size() < 2) throw std::runtime_error(name + " in " + where + " has one point");
    for (size_t at = 1; at < values.size(); ++at)
        if (values[at] <= values[at - 1])
            throw std::runtime_error(name + " in " + where + " does not rise");
    return values;
}

Table readTable(const Group& timing, const std::string& kind, const std::string& cell) {
    const std::string where = kind + " of " + cell;
    const Group& group =
        only(timing.groups, [&](const Group& g) { return g.kind == kind; }, where);
    Table table;
    table.name = where;
    table.transitions = index(group, "index_1", where);
    table.loads = index(group, "index_2", where);
    const auto& rows = list(group, "values", where);
    if (rows.size() != table.transitions.size())
        throw std::runtime_error(where + " has " + std::to_string(rows.size()) +
                                 " rows for " + std::to_string(table.transitions.size()) +
                                 " input transitions");
    for (const std::string& row : rows) {
        table.values.push_back(numbers(row, "values of " + where));
        if (table.values.back().size() != table.loads.size())
            throw std::runtime_error(where + " has a row of " +
                                     std::to_string(table.values.back().size()) +
                                     " values for " + std::to_string(table.loads.size()) +
                                     " loads");
    }
    return table;
}

class Liberty {
public:
    Liberty(const std::string& text, const std::string& source)
        : source_(source), library_(Parser(text, source).library()) {}

    static Liberty load(const std::string& path) {
        std::ifstream in(path);
        if (!in) throw std::runtime_error("cannot read " + path);
        std::ostringstream text;
        text << in.rdbuf();
        return Liberty(text.str(), path);
    }

    // A one-input cell with its delay and transition tables
    LibertyCell cell(const std::string& name) const {
        const Group& group = only(
            library_.groups,
            [&](const Group& g) { return g.kind == "cell" && g.args == std::vector{name}; },
            "cell " + name + " in " + source_);
        const auto pinOf = [&](const char* direction) -> const Group& {
            return only(
                group.groups,
                [&](const Group& g) {
                    return g.kind == "pin" && hasAttribute(g, "direction", direction);
                },
                std::string(direction) + " pin of " + name);
        };
        const Group& input = pinOf("input");
        const Group& output = pinOf("output");
        if (input.args.size() != 1) throw std::runtime_error("input pin of " + name + " unnamed");

        LibertyCell cell;
        cell.name = name;
        cell.capacitance =
            number(attribute(input, "capacitance", "pin " + input.args[0] + " of " + name),
                   "capacitance of " + name);
        const Group& timing = only(
            output.groups,
            [&](const Group& g) {
                return g.kind == "timing" && hasAttribute(g, "related_pin", input.args[0]);
            },
            "timing from " + input.args[0] + " in " + name);
        cell.cellRise = readTable(timing, "cell_rise", name);
        cell.cellFall = readTable(timing, "cell_fall", name);
        cell.riseTransition = readTable(timing, "rise_transition", name);
        cell.fallTransition = readTable(timing, "fall_transition", name);
        return cell;
    }

private:
    std::string source_;
    Group library_;
};

std::string libertyPath() {
    return std::string(GB_SOURCE_DIR) + "/lib/gbhv__ss_100C_3v00.lib";
}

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

// A small Liberty of two buffers whose tables are linear in transition and load, so that
// every interpolated value can be worked by hand
struct Linear {
    double base;
    double perTransition;
    double perLoad;
};

std::string tableText(const std::string& kind, const Linear& line) {
    const auto value = [&](double transition, double load) {
        return std::to_string(line.base + line.perTransition * transition + line.perLoad * load);
    };
    return "                " + kind + " (\"linear\") {\n"
           "                    index_1 (\"0, 1\");\n"
           "                    index_2 (\"0, 0.5\");\n"
           "                    values (\"" + value(0, 0) + ", " + value(0, 0.5) + "\", \\\n"
           "                        \"" + value(1, 0) + ", " + value(1, 0.5) + "\");\n"
           "                }\n";
}

std::string linearCell(const std::string& name, double capacitance, const Linear& riseEdge,
                       const Linear& fallEdge) {
    return "    cell (\"" + name + "\") {\n"
           "        area : 1.0;\n"
           "        pin (\"A\") {\n"
           "            direction : \"input\";\n"
           "            capacitance : " + std::to_string(capacitance) + ";\n"
           "        }\n"
           "        pin (\"X\") {\n"
           "            direction : \"output\";\n"
           "            function : \"A\";\n"
           "            timing () {\n"
           "                related_pin : \"A\";\n" +
           tableText("cell_rise", {0.1, 0.1, 1}) + tableText("cell_fall", {0.2, 0.1, 1}) +
           tableText("rise_transition", riseEdge) + tableText("fall_transition", fallEdge) +
           "            }\n"
           "        }\n"
           "    }\n";
}

std::string linearLiberty(const Linear& riseEdge = {0.1, 0.1, 0.5},
                          const Linear& fallEdge = {0.2, 0.1, 0.5}) {
    return "/* linear test library */\n"
           "library (\"linear\") {\n"
           "    time_unit : \"1ns\";\n"
           "    capacitive_load_unit (1, \"pf\");\n" +
           linearCell(macro::kClkbuf8, 0.01, riseEdge, fallEdge) +
           linearCell(macro::kClkbuf16, 0.02, riseEdge, fallEdge) + "}\n";
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const size_t at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("no '" + from + "' to replace");
    return text.replace(at, from.size(), to);
}

// Estimates

constexpr double kInputTransition = 0.2;
constexpr double kOutputLoad = 0.1;
constexpr double kFirstFallingCrossing = 5.67;
constexpr double kSpare = 1.0;
constexpr double kTransitionShare = 0.6;
constexpr int kBenchRuns = 35;
constexpr int kCores = 2;

// Seconds per run of the 25-cell extracted path bench (984 kit devices, stop at 8 ns) with
// `.option klu pivrel=0.1 trtol=0.003`, from `benches/sizing/sizing.py --extracted --only chosen
// --corners tt_025C_3v30 --jobs 1` at commit d5d2ab1, one thread beside one other run
constexpr double kPathBenchSeconds = 53.0;
constexpr int kPathBenchDevices = 984;
constexpr double kPathBenchStop = 8.0;

int extractedDevices(const std::string& cell) {
    if (cell == macro::kClkbuf8) return 24;
    if (cell == macro::kClkbuf16) return 48;
    throw std::runtime_error("no device count for " + cell);
}

struct Estimate {
    std::vector<double> stageDelays;
    double insertion = 0;
    double slowestEdge = 0;
    double stop = 0;
    int devices = 0;
    double runSeconds = 0;
    double minutes = 0;
};

// Insertion along output 0's path, rise and fall edges carried apart through the buffers
Estimate estimate(const Plan& plan, const Liberty& liberty) {
    std::map<std::string, LibertyCell> cells;
    const auto cellOf = [&](const std::string& name) -> const LibertyCell& {
        auto it = cells.find(name);
        if (it == cells.end()) it = cells.emplace(name, liberty.cell(name)).first;
        return it->second;
    };

    Estimate result;
    double rise = kInputTransition;
    double fall = kInputTransition;
    for (int driver : macro::pathTo(plan, 0)) {
        const macro::Driver& stage = plan.drivers[driver];
        const LibertyCell& cell = cellOf(stage.cell);

        // sum the load and split it between the driver's copies
        double load = 0;
        for (int loaded : macro::drivenBy(plan, driver))
            load += plan.drivers[loaded].copies * cellOf(plan.drivers[loaded].cell).capacitance;
        if (std::find(plan.finals.begin(), plan.finals.end(), driver) != plan.finals.end())
            load += kOutputLoad;
        load /= stage.copies;

        const double delay = (cell.cellRise.at(rise, load) + cell.cellFall.at(fall, load)) / 2;
        result.stageDelays.push_back(delay);
        result.insertion += delay;
        const double nextRise = cell.riseTransition.at(rise, load);
        fall = cell.fallTransition.at(fall, load);
        rise = nextRise;
    }
    result.slowestEdge = std::max(rise, fall);
    result.stop = kFirstFallingCrossing + result.insertion +
                  result.slowestEdge / kTransitionShare + kSpare;

    // scale the path bench's run by devices and stop time
    for (const macro::Driver& driver : plan.drivers)
        result.devices += driver.copies * extractedDevices(driver.cell);
    result.runSeconds = kPathBenchSeconds * result.devices / kPathBenchDevices * result.stop /
                        kPathBenchStop;
    result.minutes = kBenchRuns * result.runSeconds / kCores / 60;
    return result;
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

// Liberty reader

TEST(PlanLiberty, ReadsCapacitanceAndTables) {
    const Liberty liberty(linearLiberty(), "linear.lib");
    const LibertyCell cell = liberty.cell(macro::kClkbuf16);
    EXPECT_DOUBLE_EQ(cell.capacitance, 0.02);
    ASSERT_EQ(cell.cellRise.transitions, (std::vector<double>{0, 1}));
    ASSERT_EQ(cell.cellRise.loads, (std::vector<double>{0, 0.5}));
    // rows by input transition: 0.1 + 0.1 t + c
    EXPECT_DOUBLE_EQ(cell.cellRise.values[0][1], 0.6);
    EXPECT_DOUBLE_EQ(cell.cellRise.values[1][0], 0.2);
    EXPECT_DOUBLE_EQ(cell.cellFall.values[0][0], 0.2);
    EXPECT_DOUBLE_EQ(cell.fallTransition.values[1][1], 0.55);
    EXPECT_NEAR(cell.cellRise.at(1, 0.25), 0.45, 1e-12);
    EXPECT_THROW(cell.cellRise.at(0.25, 1), std::runtime_error);
}

TEST(PlanLiberty, ReadsTheCommittedSlowCorner) {
    // The figures change with every characterisation, so check only their shape here.
    std::cout << "reading " << libertyPath() << "\n";
    const Liberty liberty = Liberty::load(libertyPath());
    for (const char* name : {macro::kClkbuf8, macro::kClkbuf16}) {
        SCOPED_TRACE(name);
        const LibertyCell cell = liberty.cell(name);
        std::cout << "  " << name << ": input " << cell.capacitance << " pF\n";
        EXPECT_GT(cell.capacitance, 0.001);
        EXPECT_LT(cell.capacitance, 0.1);
        for (const Table* table :
             {&cell.cellRise, &cell.cellFall, &cell.riseTransition, &cell.fallTransition}) {
            ASSERT_EQ(table->transitions.size(), 7u);
            ASSERT_EQ(table->loads.size(), 7u);
            EXPECT_DOUBLE_EQ(table->at(table->transitions.front(), table->loads.back()),
                             table->values.front().back());
            EXPECT_DOUBLE_EQ(table->at(table->transitions.back(), table->loads.front()),
                             table->values.back().front());
            for (const std::vector<double>& row : table->values)
                for (double value : row) EXPECT_GT(value, 0);
        }
    }
}

TEST(PlanLiberty, MissingPartsFailWithTheirName) {
    const std::string text = linearLiberty();
    const auto readBuffer = [](const std::string& changed) {
        return errorOf([&] { Liberty(changed, "changed.lib").cell(macro::kClkbuf8); });
    };
    const std::vector<std::pair<std::string, std::string>> cases = {
        {errorOf([&] { Liberty(text, "linear.lib").cell("gbhv__nocell"); }),
         "no cell gbhv__nocell"},
        {errorOf([] { Liberty::load("/nonexistent/nokit.lib"); }), "cannot read"},
        {readBuffer(replaced(text, "direction : \"input\"", "direction : \"inout\"")),
         "no input pin of gbhv__clkbuf_8"},
        {readBuffer(replaced(text, "capacitance : 0.010000;", "")),
         "no capacitance in pin A of gbhv__clkbuf_8"},
        {readBuffer(replaced(text, "capacitance : 0.010000;",
                             "capacitance : 0.010000; capacitance : 0.02;")),
         "two capacitance"},
        {readBuffer(replaced(text, "fall_transition (", "fall_power (")),
         "no fall_transition of gbhv__clkbuf_8"},
        {readBuffer(replaced(text, "index_2 (\"0, 0.5\");", "")),
         "no index_2 in cell_rise of gbhv__clkbuf_8"},
        {readBuffer(replaced(text, "related_pin : \"A\"", "related_pin : \"B\"")),
         "no timing from A in gbhv__clkbuf_8"},
    };
    for (const auto& [message, part] : cases) {
        std::cout << "  caught: " << message << "\n";
        EXPECT_TRUE(mentions(message, part)) << message << " (expected " << part << ")";
    }
}

TEST(PlanLiberty, GarbledTextFails) {
    const std::string text = linearLiberty();
    const auto readBuffer = [](const std::string& changed) {
        return errorOf([&] { Liberty(changed, "changed.lib").cell(macro::kClkbuf8); });
    };
    const std::vector<std::pair<std::string, std::string>> cases = {
        {readBuffer(replaced(text, "capacitance : 0.010000", "capacitance : 0.01x")),
         "capacitance of gbhv__clkbuf_8: '0.01x' is not a number"},
        {readBuffer(replaced(text, "values (\"0.100000", "values (\"0.1e")),
         "'0.1e' is not a number"},
        {readBuffer(replaced(text, "values (\"0.100000", "values (\"nan")),
         "'nan' is not a number"},
        {readBuffer(replaced(text, "values (\"0.100000", "values (\"inf")),
         "'inf' is not a number"},
        {readBuffer(replaced(text, "values (\"0.100000", "values (\"0x1p-3")),
         "'0x1p-3' is not a number"},
        {readBuffer(replaced(text, "values (\"0.100000", "values (\"0.1_0")),
         "'0.1_0' is not a number"},
        {readBuffer(replaced(text, "values (\"0.100000, ", "values (\", ")),
         "'' is not a number"},
        {readBuffer(replaced(text, "values (\"0.100000, ", "values (\"")),
         "has a row of 1 values for 2 loads"},
        {readBuffer(replaced(text, "index_1 (\"0, 1\")", "index_1 (\"1, 0\")")),
         "index_1 in cell_rise of gbhv__clkbuf_8 does not rise"},
        {readBuffer(replaced(text, "index_1 (\"0, 1\")", "index_1 (\"0, 1, 2\")")),
         "has 2 rows for 3 input transitions"},
        {readBuffer(text.substr(0, text.size() - 3)), "is not closed"},
        {readBuffer(replaced(text, "area : 1.0;", "area : 1.0")), "expected ';'"},
    };
    for (const auto& [message, part] : cases) {
        std::cout << "  caught: " << message << "\n";
        EXPECT_TRUE(mentions(message, part)) << message << " (expected " << part << ")";
    }
}

// Interpolation

TEST(PlanInterpolation, WorkedPointsAndCorners) {
    // unequal rows and columns on equal indices, so a swap of the two would show
    Table table;
    table.name = "worked";
    table.transitions = {0.1, 0.5, 1.0};
    table.loads = {0.1, 0.5, 1.0};
    table.values = {{1, 2, 4}, {3, 5, 8}, {6, 9, 15}};

    // transition 0.2 is a quarter of 0.1 to 0.5, load 0.8 is 0.6 of 0.5 to 1.0:
    // 0.75 (0.4 x 2 + 0.6 x 4) + 0.25 (0.4 x 5 + 0.6 x 8) = 4.1
    EXPECT_NEAR(table.at(0.2, 0.8), 4.1, 1e-12);
    // swapped it would be 0.4 (0.75 x 3 + 0.25 x 5) + 0.6 (0.75 x 6 + 0.25 x 9) = 5.45
    EXPECT_NEAR(table.at(0.8, 0.2), 5.45, 1e-12);
    // corners and a point on a grid line
    EXPECT_DOUBLE_EQ(table.at(1.0, 0.1), 6);
    EXPECT_DOUBLE_EQ(table.at(0.1, 1.0), 4);
    EXPECT_DOUBLE_EQ(table.at(0.5, 0.5), 5);
    EXPECT_DOUBLE_EQ(table.at(1.0, 1.0), 15);
    EXPECT_NEAR(table.at(0.75, 0.5), 7, 1e-12);
}

TEST(PlanInterpolation, PointsOffTheTableFail) {
    Table table;
    table.name = "worked";
    table.transitions = {0.1, 0.5, 1.0};
    table.loads = {0.1, 0.5, 1.0};
    table.values = {{1, 2, 4}, {3, 5, 8}, {6, 9, 15}};
    EXPECT_NO_THROW(table.at(1.0, 0.1));
    EXPECT_TRUE(mentions(errorOf([&] { table.at(1.001, 0.5); }), "input transition 1.001"));
    EXPECT_TRUE(mentions(errorOf([&] { table.at(0.099, 0.5); }), "input transition 0.099"));
    EXPECT_TRUE(mentions(errorOf([&] { table.at(0.5, 1.001); }), "load 1.001"));
    EXPECT_TRUE(mentions(errorOf([&] { table.at(0.5, 0.099); }), "load 0.099"));
}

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

// Estimates at ss

TEST(PlanEstimate, WorkedOnALinearLibrary) {
    // Stage by stage at 16 outputs, input edges 0.2 ns, delays 0.1 or 0.2 + 0.1 t + c and
    // edges 0.1 or 0.2 + 0.1 t + 0.5 c:
    //   root, 0.08 pF: rise 0.2, fall 0.3, edges out 0.16 and 0.26
    //   pair, 0.04 pF each: rise 0.156, fall 0.266, edges out 0.136 and 0.246
    //   final, 0.1 pF: rise 0.2136, fall 0.3246, edges out 0.1636 and 0.2746
    const Plan plan = macro::makePlan(16);
    const Estimate worked = estimate(plan, Liberty(linearLiberty(), "linear.lib"));
    ASSERT_EQ(worked.stageDelays.size(), 3u);
    EXPECT_NEAR(worked.stageDelays[0], 0.25, 1e-9);
    EXPECT_NEAR(worked.stageDelays[1], 0.211, 1e-9);
    EXPECT_NEAR(worked.stageDelays[2], 0.2691, 1e-9);
    EXPECT_NEAR(worked.insertion, 0.7301, 1e-9);
    EXPECT_NEAR(worked.slowestEdge, 0.2746, 1e-9);
    EXPECT_NEAR(worked.stop, 5.67 + 0.7301 + 0.2746 / 0.6 + 1, 1e-9);
    EXPECT_EQ(worked.devices, 984);
    EXPECT_NEAR(worked.runSeconds, 53 * worked.stop / 8, 1e-9);
    EXPECT_NEAR(worked.minutes, 35 * worked.runSeconds / 2 / 60, 1e-9);

    // Swap the edge tables, so the rise edge is the slower one: the final stage's rise delay
    // is then 0.1 + 0.0246 + 0.1 and its fall delay 0.2 + 0.0136 + 0.1
    const Estimate swapped =
        estimate(plan, Liberty(linearLiberty({0.2, 0.1, 0.5}, {0.1, 0.1, 0.5}), "linear.lib"));
    EXPECT_NEAR(swapped.stageDelays[1], (0.166 + 0.256) / 2, 1e-9);
    EXPECT_NEAR(swapped.stageDelays[2], (0.2246 + 0.3136) / 2, 1e-9);
    EXPECT_NEAR(swapped.slowestEdge, 0.2746, 1e-9);
}

TEST(PlanEstimate, PrintsEachSize) {
    const Liberty liberty = Liberty::load(libertyPath());
    std::cout << "Tree plans at ss_100C_3v00 from " << libertyPath() << "\n"
              << "Stage delay is the mean of cell_rise and cell_fall along output 0's path, "
                 "from 0.2 ns input edges, finals at 0.1 pF.\n"
              << "Trunk wire capacitance is not included.\n"
              << "Stop is 5.67 ns + insertion + slowest edge / 0.6 + 1 ns. A run costs "
              << kPathBenchSeconds << " s x devices / " << kPathBenchDevices << " x stop / "
              << kPathBenchStop << " ns, and CI minutes are " << kBenchRuns << " runs on "
              << kCores << " cores.\n";
    std::printf("%7s  %6s  %-56s  %9s  %-19s  %8s  %7s  %7s  %7s  %6s\n", "outputs", "stages",
                "drivers per level", "insertion", "stage delays (ps)", "edge", "stop",
                "devices", "run (s)", "CI min");
    std::map<int, Estimate> results;
    for (int outputs : {16, 64, 128}) {
        const Plan plan = macro::makePlan(outputs);
        const std::vector<Level> levels = levelsOf(plan);
        const Estimate result = estimate(plan, liberty);
        std::string delays;
        for (double delay : result.stageDelays)
            delays += (delays.empty() ? "" : " ") + std::to_string(std::lround(delay * 1000));
        std::printf("%7d  %6zu  %-56s  %6.3f ns  %-19s  %5.3f ns  %4.2f ns  %7d  %7.1f  %6.1f\n",
                    outputs, levels.size(), describe(levels).c_str(), result.insertion,
                    delays.c_str(), result.slowestEdge, result.stop, result.devices,
                    result.runSeconds, result.minutes);
        results[outputs] = result;
    }
    std::fflush(stdout);

    EXPECT_EQ(results[16].devices, kPathBenchDevices);
    EXPECT_EQ(results[16].stageDelays.size(), 3u);
    EXPECT_EQ(results[64].stageDelays.size(), 4u);
    EXPECT_LT(results[16].insertion, results[64].insertion);
    EXPECT_LT(results[64].insertion, results[128].insertion);
}
