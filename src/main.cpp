// gridbuffer command line
#include "cells/library.hpp"
#include "cells/row.hpp"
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

int writeCells(const fs::path& out, std::vector<std::string> names) {
    if (names.empty()) names = gb::cells::cellNames();
    // check every name before writing anything
    for (const std::string& name : names) gb::cells::build(name);

    for (const char* folder : {"gds", "lef", "mag", "manifest"}) makeFolder(out / folder);
    gb::writers::writeFile((out / "lef" / "gbhv_site.lef").string(),
                           gb::writers::lefSite(kSite, gb::cells::row::site,
                                                gb::cells::row::height));
    for (const std::string& name : names) {
        auto cell = gb::cells::build(name);
        gb::writers::writeGds(*cell, (out / "gds" / (name + ".gds")).string());
        // a .mag names its children, so each child gets its own file
        for (const gb::Cell* part : gb::hierarchy(*cell))
            gb::writers::writeFile((out / "mag" / (part->name + ".mag")).string(),
                                   gb::writers::magLayout(*part));
        gb::writers::writeFile((out / "manifest" / (name + ".json")).string(),
                               gb::writers::deviceManifest(*cell));
        if (gb::cells::isRowCell(name))
            gb::writers::writeFile((out / "lef" / (name + ".lef")).string(),
                                   gb::writers::lefMacro(*cell, kSite));
        std::cout << "wrote " << name << "\n";
    }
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
        return usage();
    } catch (const std::exception& error) {
        std::cerr << "gridbuffer: " << error.what() << "\n";
        return 1;
    }
}
