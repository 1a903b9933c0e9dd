// Process kit and simulator
#pragma once

#include "util/config.hh"

#include <filesystem>
#include <string>
#include <vector>

namespace imtau::spice {

struct Kit {
    std::string name;                 // ihp-sg13g2
    std::filesystem::path pdkRoot;    // $PDK_ROOT
    std::filesystem::path root;       // $PDK_ROOT/ihp-sg13g2
    std::string version;              // first release heading of the kit's CHANGELOG

    std::filesystem::path spiceinit() const;
    std::filesystem::path models() const;
    std::filesystem::path cellNetlist() const;   // sg13g2_stdcell.spice
    std::filesystem::path typicalLiberty() const;
    std::filesystem::path cellLef() const;
    std::filesystem::path techLef() const;

    // Section names of cornerMOSlv.lib (mos_tt, mos_ss, ...) and subcircuits of the cell netlist
    std::vector<std::string> mosSections() const;
    std::vector<std::string> cellNames() const;

    // Only ihp-sg13g2 is supported; any other name, or a kit that is not installed, is an error.
    static Kit locate(const std::filesystem::path& pdkRoot, const std::string& name);
};

// Stop on a corner whose process is not a section of cornerMOSlv.lib, or a cell that the kit netlist
// lacks, naming the configuration file and line.
void checkConfiguration(const Config& config, const Kit& kit);

// SHA-256 over the kit files that a model file depends on: the .spiceinit, the compiled models, the
// MOS corner library and what it loads, the cell netlist, the TT Liberty and the LEF. Files are named
// relative to the kit's root, so the digest does not change when PDK_ROOT moves.
std::string kitDigest(const Kit& kit);

// ngspice's own version line, e.g. "ngspice-45".
std::string ngspiceVersion();

// Every file that ngspice loads for this deck: the .spiceinit, the compiled device models it names,
// and each .lib and .include, followed through the files they load.
std::vector<std::filesystem::path> loadedFiles(const Kit& kit, const std::string& deck);

// Comment lines that enter the cache key: kit, simulator, corner and the digest of every loaded file.
std::string deckHeader(const Kit& kit, const std::string& ngspice, const std::string& corner, const std::string& deck);

}  // namespace imtau::spice
