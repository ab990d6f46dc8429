// gridbuffer command line
#include "cells/library.hpp"
#include "cells/row.hpp"
#include "macro/clkfan.hpp"
#include "macro/plan.hpp"
#include "writers/writers.hpp"

#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

const char* kSite = "gbhv";

int usage() {
    std::cerr << "usage: gridbuffer cells OUT [CELL ...]\n"
              << "       gridbuffer chain OUT NAME OUTPUT FINGERS:NWIDTH:PWIDTH ...\n"
              << "       gridbuffer macro OUT --outputs N\n"
              << "       gridbuffer plan OUTPUTS\n"
              << "       gridbuffer list\n";
    return 2;
}

void makeFolder(const fs::path& folder) {
    std::error_code error;
    fs::create_directories(folder, error);
    if (error || !fs::is_directory(folder))
        throw std::runtime_error("cannot create folder " + folder.string() + ": " +
                                 (error ? error.message() : "not a folder"));
}

// Write one cell's GDS, .mag views, manifest and, for a row cell or a block, LEF
void writeCell(const fs::path& out, const gb::Cell& cell, bool withLef) {
    gb::writers::writeGds(cell, (out / "gds" / (cell.name + ".gds")).string());
    // a .mag names its children, so each child gets its own file
    for (const gb::Cell* part : gb::hierarchy(cell))
        gb::writers::writeFile((out / "mag" / (part->name + ".mag")).string(),
                               gb::writers::magLayout(*part));
    gb::writers::writeFile((out / "manifest" / (cell.name + ".json")).string(),
                           gb::writers::deviceManifest(cell));
    if (withLef)
        gb::writers::writeFile((out / "lef" / (cell.name + ".lef")).string(),
                               gb::writers::lefMacro(cell, kSite));
    std::cout << "wrote " << cell.name << "\n";
}

void makeFolders(const fs::path& out) {
    for (const char* folder : {"gds", "lef", "mag", "manifest"}) makeFolder(out / folder);
    gb::writers::writeFile((out / "lef" / "gbhv_site.lef").string(),
                           gb::writers::lefSite(kSite, gb::cells::row::site,
                                                gb::cells::row::height));
}

int writeCells(const fs::path& out, std::vector<std::string> names) {
    if (names.empty()) names = gb::cells::cellNames();
    // check every name before writing anything
    for (const std::string& name : names) gb::cells::build(name);

    makeFolders(out);
    for (const std::string& name : names)
        writeCell(out, *gb::cells::build(name), gb::cells::isRowCell(name));
    return 0;
}

// An inverter chain of any sizing, for the trim of the clock buffers on their extracted path
int writeChain(const fs::path& out, const std::string& name, const std::string& output,
               const std::vector<std::string>& stageTexts) {
    std::vector<gb::cells::Stage> stages;
    for (const std::string& text : stageTexts) stages.push_back(gb::cells::parseStage(text));
    auto cell = gb::cells::inverterChain(name, stages, output);

    makeFolders(out);
    writeCell(out, *cell, true);
    return 0;
}

int outputCount(const std::string& outputs) {
    if (outputs.empty() || outputs.size() > 6 ||
        outputs.find_first_not_of("0123456789") != std::string::npos)
        throw std::invalid_argument("outputs " + outputs + " is no count");
    return std::stoi(outputs);
}

// The macro, its halo test cell and its cut view, each with its manifest; the macro with its LEF
int writeMacro(const fs::path& out, const std::string& outputs) {
    const gb::macro::Clkfan macro = gb::macro::clkfan(outputCount(outputs));
    const auto halo = gb::macro::haloTest(macro);
    const gb::macro::Clkfan cut = gb::macro::clkfan(outputCount(outputs), true);
    makeFolders(out);
    writeCell(out, *macro.cell, true);
    writeCell(out, *halo, false);
    writeCell(out, *cut.cell, false);
    return 0;
}

// The macro's tree plan as JSON, after its checks
int printPlan(const std::string& outputs) {
    const gb::macro::Plan plan = gb::macro::makePlan(outputCount(outputs));

    std::vector<std::string> faults = gb::macro::checkFanout(plan);
    for (auto check : {gb::macro::checkStages, gb::macro::checkTrunk})
        for (const std::string& fault : check(plan)) faults.push_back(fault);
    for (const std::string& fault : faults) std::cerr << "gridbuffer: plan: " << fault << "\n";
    if (!faults.empty()) return 1;
    std::cout << gb::macro::planJson(plan);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.size() == 1 && args[0] == "list") {
            for (const std::string& name : gb::cells::cellNames()) std::cout << name << "\n";
            return 0;
        }
        if (args.size() >= 2 && args[0] == "cells")
            return writeCells(args[1], std::vector<std::string>(args.begin() + 2, args.end()));
        if (args.size() == 2 && args[0] == "plan") return printPlan(args[1]);
        if (args.size() == 4 && args[0] == "macro" && args[2] == "--outputs")
            return writeMacro(args[1], args[3]);
        if (args.size() >= 5 && args[0] == "chain")
            return writeChain(args[1], args[2], args[3],
                              std::vector<std::string>(args.begin() + 4, args.end()));
        return usage();
    } catch (const std::exception& error) {
        std::cerr << "gridbuffer: " << error.what() << "\n";
        return 1;
    }
}
