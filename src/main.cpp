// imtau command line
#include "calc/calculator.hh"
#include "calc/sdf.hh"
#include "cells/characterise.hh"
#include "cells/bench.hh"
#include "cells/form_study.hh"
#include "cells/grid.hh"
#include "liberty/from_models.hh"
#include "liberty/library.hh"
#include "liberty/pending.hh"
#include "netlist/verilog.hh"
#include "util/sha256.hh"
#include "sheet/sheet.hh"
#include "spice/runner.hh"
#include "switch/switch_model.hh"
#include "util/config.hh"
#include "util/error.hh"
#include "util/files.hh"
#include "util/format.hh"
#include "util/provenance.hh"
#include "wire/check.hh"
#include "wire/design.hh"
#include "wire/elmore.hh"
#include "wire/spef.hh"

#include <CLI/CLI.hpp>

#include <chrono>
#include <cmath>
#include <functional>
#include <sched.h>
#include <cstdio>
#include <fstream>
#include <optional>
#include <sstream>
#include <thread>
#include <unistd.h>
#include <unordered_map>

namespace fs = std::filesystem;
using namespace imtau;

namespace {

// Cores this process may run on, which a CPU set or a container can make fewer than the machine's.
int usableCores()
{
    cpu_set_t set;
    if (sched_getaffinity(0, sizeof set, &set) == 0)
        return std::max(1, CPU_COUNT(&set));
    return static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
}

struct Options {
    std::string config = "config/sg13g2.toml";
    std::string corner;
    std::string decks = "decks";
    std::string pending = "signoff/pending";
    std::string teaching = "reference/technology-parameters-0.13um-cmos.txt";
    std::string jobs = std::to_string(usableCores());
    std::string wires;              // default: [design] wires
    std::string netlist;            // default: [design] netlist; "none" for a description alone
    std::string top;                // default: [design] top
    bool check = false;
    std::vector<std::string> nets;  // nets to check; default: every net
};

struct Context {
    Config config;
    spice::Kit kit;
    std::string kitDigest;
    fs::path decks;
    int jobs = 1;
};

// -j: a whole number of ngspice runs at once
int jobsOf(const std::string& text)
{
    size_t used = 0;
    long value = 0;
    try {
        value = std::stol(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size() || value < 1 || value > 4096)
        throw Error("-j takes a whole number of ngspice runs from 1 to 4096, not '" + text + "'");
    return static_cast<int>(value);
}

Context open(const Options& options)
{
    Context context;
    context.jobs = jobsOf(options.jobs);
    context.config = readConfig(options.config);
    context.decks = options.decks;
    context.kit = spice::Kit::locate(context.config.pdkRoot, context.config.kit);
    spice::checkConfiguration(context.config, context.kit);
    if (!options.corner.empty())
        context.config.corner(options.corner);
    if (!fs::is_directory(context.decks))
        throw Error(context.decks, 0, "deck templates not found (run imtau from the project's root, or give --decks)");
    context.kitDigest = spice::kitDigest(context.kit);
    return context;
}

Provenance recordFor(const Context& context, const CornerConfig& corner, std::vector<std::string> cells,
                     std::map<std::string, std::string> inputs)
{
    CornerConfig bare{corner.name, corner.process, corner.vdd, corner.temp, {}};
    return {bare, context.kitDigest, std::move(cells), std::move(inputs)};
}

// Model files of a corner, each checked against the configuration as it is read
sheet::Sheet readSheet(const Context& context, const CornerConfig& corner, const fs::path& file)
{
    auto sheet = sheet::readSheet(file);
    checkProvenance(sheet.madeFrom, file, context.config, corner, context.kitDigest);
    return sheet;
}

switching::SwitchModel readSwitch(const Context& context, const CornerConfig& corner, const fs::path& file)
{
    auto model = switching::readSwitchModel(file);
    checkProvenance(model.madeFrom, file, context.config, corner, context.kitDigest);
    checkInput(model.madeFrom, file, file.parent_path() / "sheet.json");
    return model;
}

// switch.json and cells.json must also be made from the file beside them
cells::CellModels readCells(const Context& context, const CornerConfig& corner, const fs::path& file)
{
    auto models = cells::readCellModels(file);
    checkProvenance(models.madeFrom, file, context.config, corner, context.kitDigest);
    checkInput(models.madeFrom, file, file.parent_path() / "switch.json");
    return models;
}

std::vector<CornerConfig> cornersOf(const Context& context, const Options& options)
{
    if (options.corner.empty())
        return context.config.corners;
    return {context.config.corner(options.corner)};
}

fs::path modelFolder(const Context& context, const CornerConfig& corner) { return context.config.build / "model" / corner.name; }

void printTallies(const spice::Runner& runner)
{
    double total = 0;
    for (const auto& [stage, tally] : runner.tallies()) {
        std::printf("stage %-14s %5d runs (%d cached, %d retries) %9.1f core-seconds\n", stage.c_str(), tally.runs, tally.cached,
                    tally.retries, tally.coreSeconds);
        total += tally.coreSeconds;
    }
    std::printf("simulation total %.1f core-seconds\n", total);
}

// Stages

void sheetStage(const Context& context, const Options& options, spice::Runner& runner, const CornerConfig& corner)
{
    std::printf("== sheet %s\n", corner.name.c_str());
    auto teaching = sheet::readTeachingSheet(options.teaching);
    auto sheet = sheet::measureSheet(runner, corner, context.decks, teaching);
    sheet.madeFrom = recordFor(context, corner, {}, {});
    sheet::writeSheet(sheet, modelFolder(context, corner) / "sheet.json");
    std::printf("%s", sheet::formatSheet(sheet).c_str());
    for (auto [device, rows] : {std::make_pair("sg13_lv_nmos", sheet.nmos), std::make_pair("sg13_lv_pmos", sheet.pmos)})
        std::printf("  %s  ID(VDD) %.4g mA/um  ID(VDD/2) %.4g mA/um  Cox %.4g fF/um2  Cgso %.4g fF/um\n", device, rows.idFullPerWidth * 1e-3,
                    rows.idHalfPerWidth * 1e-3, rows.cox * 1e3, rows.cgso * 1e9);
    auto misses = sheet::missKeys(sheet);
    for (const auto& key : misses)
        std::printf("  miss: %s\n", key.c_str());
    std::printf("  wrote %s (%zu rows miss)\n", (modelFolder(context, corner) / "sheet.json").c_str(), misses.size());
}

void switchStage(const Context& context, spice::Runner& runner, const CornerConfig& corner)
{
    std::printf("== switch %s\n", corner.name.c_str());
    fs::path sheetFile = modelFolder(context, corner) / "sheet.json";
    auto sheet = readSheet(context, corner, sheetFile);
    auto model = switching::buildSwitchModel(sheet, context.kit.cellNetlist(), "sg13g2_inv_2");
    model.madeFrom = recordFor(context, corner, {model.referenceCell}, {{"sheet.json", sha256File(sheetFile)}});
    switching::checkSwitchModel(model, runner, corner, context.decks, context.kit.cellNetlist());
    switching::writeSwitchModel(model, modelFolder(context, corner) / "switch.json");
    std::printf("%s", switching::formatSwitchModel(model).c_str());
    std::printf("  Cg of %s %.4g fF; tp0 rise %.4g ps, fall %.4g ps\n", model.referenceCell.c_str(), model.cg * 1e15,
                switching::tp0(model, RiseFall::Rise) * 1e12, switching::tp0(model, RiseFall::Fall) * 1e12);
    auto misses = switching::missKeys(model);
    for (const auto& key : misses)
        std::printf("  miss: %s\n", key.c_str());
    std::printf("  wrote %s (%zu checks miss)\n", (modelFolder(context, corner) / "switch.json").c_str(), misses.size());
}

void fitStage(const Context& context, spice::Runner& runner, const CornerConfig& corner)
{
    std::printf("== fit %s\n", corner.name.c_str());
    auto header = kit::readLibertyHeader(context.kit.typicalLiberty());
    fs::path switchFile = modelFolder(context, corner) / "switch.json";
    auto model = readSwitch(context, corner, switchFile);
    std::string switchDigest = sha256File(switchFile);
    auto spent = [&runner] {
        double seconds = 0;
        for (const char* stage : {"fit:arcs", "fit:top load"})
            if (runner.tallies().count(stage))
                seconds += runner.tallies().at(stage).coreSeconds;
        return seconds;
    };
    double before = spent();
    auto models = cells::characterise(runner, corner, header, model, context.config.cells, context.decks);
    models.madeFrom = recordFor(context, corner, {}, {{"switch.json", switchDigest}});
    cells::writeCellModels(models, modelFolder(context, corner) / "cells.json");

    // cost per arc, from the runs of this corner that were not in the cache
    size_t arcs = 0;
    for (const auto& cell : models.cells)
        arcs += cell.arcs.size();
    double seconds = spent() - before;
    std::printf("  fit %s: %zu arcs, %.1f core-seconds of fits and top-load searches, %.1f an arc\n", corner.name.c_str(), arcs, seconds,
                arcs ? seconds / arcs : 0.0);
}

// misses.txt begins with the digests of the cells.json that it was written from and of the library
// that was written with it
const std::string missesHeader = "# arc edges and cells left out of the library, from cells.json of sha256 ";
const std::string missesLibrary = "# written with the library of sha256 ";

fs::path libraryFile(const Context& context, const CornerConfig& corner)
{
    return context.config.build / "lib" / ("imtau_" + corner.name + ".lib");
}

void libertyStage(const Context& context, const CornerConfig& corner)
{
    std::printf("== liberty %s\n", corner.name.c_str());
    auto header = kit::readLibertyHeader(context.kit.typicalLiberty());
    auto model = readSwitch(context, corner, modelFolder(context, corner) / "switch.json");
    fs::path cellsFile = modelFolder(context, corner) / "cells.json";
    auto models = readCells(context, corner, cellsFile);
    checkCells(models.madeFrom, cellsFile, context.config);
    auto evaluated = liberty::evaluateCells(models, model, context.kit.cellLef());

    // render whole before writing, so a failure keeps the last library
    fs::path file = libraryFile(context, corner);
    std::ostringstream library;
    try {
        liberty::write(library, "imtau_" + corner.name, header, {corner.name, corner.process, corner.vdd, corner.temp}, evaluated.cells,
                       "imtau liberty from build/model/" + corner.name);
    } catch (const Error& error) {
        std::string what = error.what();
        if (what.find(cellsFile.string() + ":") != std::string::npos)
            throw;
        throw Error(cellsFile, 0, "the library cannot be written from it and the header of " + context.kit.typicalLiberty().string() + ": " + what);
    }
    for (const auto& cell : evaluated.cells)
        std::printf("  %s: index %zu slews x %zu loads, max_capacitance %.4g fF\n", cell.name.c_str(), cell.slews.size(),
                    cell.loads.size(), cell.outputs.front().maxCapacitance * 1e15);

    // arc edges left out, in the pending list's form
    fs::path missed = modelFolder(context, corner) / "misses.txt";
    std::string list = missesHeader + sha256File(cellsFile) + "\n" + missesLibrary + sha256(library.str()) + "\n";
    for (const auto& miss : evaluated.misses) {
        std::string key = miss.arc.empty() ? "imtau:liberty:" + miss.cell + "/" + corner.name + "/present"
                                           : "arc:" + miss.cell + "/" + corner.name + "/" + miss.arc + "/" + miss.edge;
        list += key + "  " + miss.text + "\n";
        std::printf("  left out: %s  %s\n", key.c_str(), miss.text.c_str());
    }
    writeFileAtomically(file, library.str());
    writeFileAtomically(missed, list);
    std::printf("  wrote %s (%zu cells, %zu arc edges left out)\n", file.c_str(), evaluated.cells.size(), evaluated.misses.size());
}

// The arc edges left out and the sheet rows and switch checks that miss must stand on the pending
// list, and its arc, sheet and switch rows must still miss.
bool pendingStage(const Context& context, const Options& options, const CornerConfig& corner)
{
    std::printf("== pending %s\n", corner.name.c_str());
    auto pending = liberty::readPending(options.pending);
    auto sheet = readSheet(context, corner, modelFolder(context, corner) / "sheet.json");
    auto sheetProblems = liberty::comparePending(sheet::missKeys(sheet), pending, corner.name, "sheet:");
    auto switchModel = readSwitch(context, corner, modelFolder(context, corner) / "switch.json");
    auto switchProblems = liberty::comparePending(switching::missKeys(switchModel), pending, corner.name, "switch:");

    // print the device misses before the cells are checked, which may stop the stage
    size_t problems = 0;
    for (const auto* list : {&sheetProblems, &switchProblems})
        for (const auto& problem : *list) {
            std::printf("  %s\n", problem.c_str());
            ++problems;
        }
    std::fflush(stdout);

    // the arc misses of the cells.json there now
    fs::path cellsFile = modelFolder(context, corner) / "cells.json";
    checkCells(readCells(context, corner, cellsFile).madeFrom, cellsFile, context.config);
    fs::path missed = modelFolder(context, corner) / "misses.txt";
    std::ifstream in(missed);
    if (!in)
        throw Error(missed, 0, "cannot read (run imtau liberty first)");
    std::string header;
    if (!std::getline(in, header) || header.rfind(missesHeader, 0) != 0)
        throw Error(missed, 1, "does not begin with the digest of its cells.json; run imtau liberty again");
    if (header.substr(missesHeader.size()) != sha256File(cellsFile))
        throw Error(missed, 1, "was written from another " + cellsFile.string() + " than the one there now; run imtau liberty again");
    fs::path library = libraryFile(context, corner);
    if (!std::getline(in, header) || header.rfind(missesLibrary, 0) != 0)
        throw Error(missed, 2, "does not give the digest of the library it was written with; run imtau liberty again");
    if (!fs::is_regular_file(library))
        throw Error(library, 0, "cannot read the library that " + missed.string() + " was written with (run imtau liberty first)");
    if (header.substr(missesLibrary.size()) != sha256File(library))
        throw Error(library, 0, "is not the library that " + missed.string() + ":2 was written with; run imtau liberty again");
    std::vector<std::string> keys;
    for (std::string line; std::getline(in, line);)
        if (std::istringstream words(line); words >> line)
            keys.push_back(line);
    for (const auto& problem : liberty::comparePending(keys, pending, corner.name, "arc:")) {
        std::printf("  %s\n", problem.c_str());
        ++problems;
    }

    // wire checks of this corner; the design's own must be there
    std::vector<wire::CheckFile> checks;
    fs::path wireFolder = context.config.build / "wire" / corner.name;
    std::vector<fs::path> checkFiles;
    if (fs::is_directory(wireFolder))
        for (const auto& entry : fs::directory_iterator(wireFolder))
            if (entry.path().extension() == ".check")
                checkFiles.push_back(entry.path());
    std::sort(checkFiles.begin(), checkFiles.end());
    if (context.config.design.given()) {
        fs::path designCheck = wireFolder / (context.config.design.wires.stem().string() + ".check");
        if (std::find(checkFiles.begin(), checkFiles.end(), designCheck) == checkFiles.end())
            throw Error(designCheck, 0, "cannot read the design's wire check (run imtau wire --check)");
    }
    size_t wireMisses = 0;
    for (const auto& file : checkFiles) {
        auto check = wire::readCheckFile(file);
        if (check.corner != corner.name)
            throw Error(file, 1, "was written at corner " + check.corner + ", not " + corner.name);
        if (!fs::exists(check.description) || sha256File(check.description) != check.digest)
            throw Error(file, 1, "was written from another " + check.description.string() + " than the one there now; run imtau wire --check again");
        wireMisses += check.misses.size();
        checks.push_back(check);
    }
    std::vector<std::pair<std::string, int>> rows;
    for (const auto& row : pending)
        rows.push_back({row.key, row.line});
    for (const auto& problem : wire::comparePending(checks, rows, corner.name)) {
        std::printf("  %s\n", problem.c_str());
        ++problems;
    }

    std::printf("  %zu arc edges or cells left out, %zu sheet rows miss, %zu switch checks miss, %zu wire figures miss in %zu checks, "
                "%zu disagreements with %s\n",
                keys.size(), sheet::missKeys(sheet).size(), switching::missKeys(switchModel).size(), wireMisses, checks.size(), problems,
                options.pending.c_str());
    return problems == 0;
}

// Model-form study: a dense sweep of inv_2 and nand3_1, every other point fitted.
void studyStage(const Context& context, spice::Runner& runner, const CornerConfig& corner)
{
    std::printf("== study %s\n", corner.name.c_str());
    auto header = kit::readLibertyHeader(context.kit.typicalLiberty());
    auto model = readSwitch(context, corner, modelFolder(context, corner) / "switch.json");
    auto models = readCells(context, corner, modelFolder(context, corner) / "cells.json");
    auto deck = spice::DeckTemplate::load(context.decks / "cell/arc.sp");

    std::string table = ".. Generated by imtau study (corner " + corner.name + ") from build/model/" + corner.name
                        + "; regenerate, do not edit.\n\n";
    std::vector<std::string> misses;
    int tables = 0;
    for (const std::string name : {"sg13g2_inv_2", "sg13g2_nand3_1"}) {
        const cells::CellModel* fitted = nullptr;
        for (const auto& cell : models.cells)
            if (cell.name == name)
                fitted = &cell;
        if (!fitted)
            throw Error(name + " is not in cells.json; run imtau fit with it first");
        auto netlist = kit::readSubcircuit(context.kit.cellNetlist(), name);
        const cells::ArcModel& arcModel = fitted->arcs.front();
        cells::ArcBench bench(netlist, arcModel.arc, corner, header, deck);

        auto slews = cells::geometric(7e-12, 800e-12, 17);
        auto loads = cells::geometric(0.5e-15, 1.25 * fitted->topLoad, 14);
        std::vector<cells::Point> points;
        for (double slew : slews)
            for (double load : loads)
                points.push_back({slew, load, cells::PointUse::Check});
        double top = fitted->topLoad;
        auto results = cells::measurePoints(runner, {&bench}, {points}, {fitted->settle}, "study", "study").front();

        for (RiseFall edge : riseAndFall)
            for (bool transition : {false, true}) {
                cells::FormSweep sweep;
                sweep.slews = slews;
                sweep.loads = loads;
                sweep.tp0 = switching::tp0(model, edge);
                sweep.cin = arcModel.edge(edge).cin;
                sweep.topLoad = top;
                sweep.values.assign(slews.size(), std::vector<double>(loads.size()));
                for (size_t i = 0; i < points.size(); ++i)
                    sweep.values[i / loads.size()][i % loads.size()] = (transition ? results[i].transition : results[i].delay)[index(edge)];
                std::string title = name + " " + arcModel.arc.key() + " " + (transition ? transitionTable(edge) : cellTable(edge));
                auto scores = cells::studyForms(sweep);
                ++tables;
                table += title + "\n" + std::string(title.size(), '~') + "\n\n" + cells::formStudyTable(scores) + "\n";
                if (std::string miss = cells::chosenFormMiss(scores); !miss.empty())
                    misses.push_back(title + ": " + miss);
            }
    }
    fs::path file = context.config.build / "study" / ("form_study_" + corner.name + ".rst");
    writeFileAtomically(file, table);
    std::printf("%s", table.c_str());
    std::printf("  wrote %s\n", file.c_str());

    // the chosen form must meet the model's share on every table
    for (const auto& miss : misses)
        std::printf("  miss: %s\n", miss.c_str());
    if (!misses.empty())
        throw Error(file, 0, std::to_string(misses.size()) + " of " + std::to_string(tables) + " tables miss the model's share with the chosen form");
    std::printf("  the chosen form meets the model's share on all %d tables\n", tables);
}

// Wire term of every sink, the SPEF and, with --check, ngspice runs of the same RC trees.
void wireStage(const Context& context, const Options& options, const std::function<spice::Runner&()>& runner, const CornerConfig& corner)
{
    std::printf("== wire %s\n", corner.name.c_str());
    const DesignConfig& design = context.config.design;
    fs::path wires = options.wires.empty() ? design.wires : fs::path(options.wires);
    if (wires.empty())
        throw Error(context.config.file, 0, "no wire description: give --wires, or [design] wires");
    auto description = wire::readDescription(wires);
    std::string name = wires.stem().string();

    // pin loads from the netlist and the model files
    wire::PinLoads loads;
    fs::path netlistFile = options.netlist.empty() ? design.netlist : fs::path(options.netlist);
    if (options.netlist == "none")
        netlistFile.clear();
    std::string top = options.top.empty() ? design.top : options.top;
    if (!netlistFile.empty()) {
        if (top.empty())
            throw Error(context.config.file, 0, "a netlist needs [design] top or --top, the module to read");
        auto module = netlist::readVerilog(netlistFile, top);
        auto models = readCells(context, corner, modelFolder(context, corner) / "cells.json");
        loads = wire::designLoads(description, module, models, design.outputLoad);
        auto over = wire::overloadedNets(description, module, models, loads);
        for (const auto& message : over)
            std::printf("  %s\n", message.c_str());
        if (!over.empty())
            throw Error(wires, 0, std::to_string(over.size()) + " nets load their drivers past max_capacitance");
        std::printf("  %s: %zu nets of %s, pin loads from %s\n", wires.c_str(), description.nets.size(), netlistFile.c_str(),
                    (modelFolder(context, corner) / "cells.json").c_str());
    } else {
        std::printf("  %s: %zu nets, no netlist, so no pin loads but the description's own\n", wires.c_str(), description.nets.size());
    }

    // the term at every sink
    std::string terms = "# imtau wire: the wire term of " + wires.string() + " at " + corner.name
                        + "; Elmore constant, 50% delay and 20 to 80% slew in ps for a step at the driver\n"
                          "# net sink edge elmore delay slew\n";
    size_t sinks = 0;
    double capacitance = 0, slowest = 0;
    std::string slowestAt;
    for (const auto& net : description.nets) {
        capacitance += net.wireCapacitance();
        for (RiseFall edge : riseAndFall)
            for (const auto& term : wire::sinkTerms(net, wire::loadsOf(loads, edge, net), wires)) {
                char line[400];
                std::snprintf(line, sizeof line, "%s %s %s %.4f %.4f %.4f\n", net.name.c_str(), term.sink.c_str(), nameOf(edge).c_str(),
                              term.elmore * 1e12, term.delay * 1e12, term.slew * 1e12);
                terms += line;
                sinks += edge == RiseFall::Rise;
                if (term.delay > slowest) {
                    slowest = term.delay;
                    slowestAt = net.name + " " + term.sink + " " + nameOf(edge);
                }
            }
    }
    fs::path termsFile = context.config.build / "wire" / corner.name / (name + ".terms");
    writeFileAtomically(termsFile, terms);
    std::printf("  %zu sinks, %.4g fF of wire; slowest %.4g ps at %s\n", sinks, capacitance * 1e15, slowest * 1e12, slowestAt.c_str());

    // SPEF, the same at every corner
    std::ostringstream spef;
    wire::writeSpef(spef, description, top.empty() ? name : top);
    fs::path spefFile = context.config.build / "wire" / (name + ".spef");
    writeFileAtomically(spefFile, spef.str());
    std::printf("  wrote %s and %s\n", termsFile.c_str(), spefFile.c_str());
    if (!options.check)
        return;

    // ngspice runs of the same trees
    auto deck = spice::DeckTemplate::load(context.decks / "wire/rc_tree.sp");
    auto checks = wire::checkNets(runner(), description, options.nets, loads, deck);
    if (checks.empty())
        throw Error(wires, 0, "no net to check has a sink");
    wire::CheckFile header{wires, sha256File(wires), corner.name, {}, {}};
    fs::path checkFile = context.config.build / "wire" / corner.name / (name + ".check");
    writeFileAtomically(checkFile, wire::formatCheckFile(header, checks));

    // worst errors as shares of the bar, and misses
    size_t missing = 0;
    for (const auto& check : checks)
        for (const auto& key : wire::missKeys(check, corner.name)) {
            std::printf("  miss: %s\n", key.c_str());
            ++missing;
        }
    for (bool delay : {true, false}) {
        const wire::SinkCheck* worst = nullptr;
        double share = -1;
        for (const auto& check : checks) {
            double modelled = delay ? check.delay : check.slew, measured = delay ? check.measuredDelay : check.measuredSlew;
            double used = std::abs(modelled - measured) / wireBar.of(measured);
            if (used > share) {
                share = used;
                worst = &check;
            }
        }
        double modelled = delay ? worst->delay : worst->slew, measured = delay ? worst->measuredDelay : worst->measuredSlew;
        std::printf("  check: worst %s %.2f of the bar at %s %s %s, %.4g ps against %.4g ps from ngspice (%+.2f%%)\n",
                    delay ? "delay" : "slew", share, worst->net.c_str(), worst->sink.c_str(), nameOf(worst->edge).c_str(), modelled * 1e12,
                    measured * 1e12, 100 * (modelled - measured) / measured);
    }
    std::printf("  check: %zu sink edges against ngspice, %zu figures miss 5%% or 2 ps\n", checks.size(), missing);
    std::printf("  wrote %s\n", checkFile.c_str());
}

// The calculator: SDF of the design from the cell models and the wire term, and the SDC that
// gives OpenSTA the same input slew and output load.
void sdfStage(const Context& context, const Options& options, const CornerConfig& corner)
{
    std::printf("== sdf %s\n", corner.name.c_str());
    auto started = std::chrono::steady_clock::now();
    const DesignConfig& design = context.config.design;
    if (!design.given())
        throw Error(context.config.file, 0, "imtau sdf needs [design], with its input slew and output load");
    fs::path netlistFile = options.netlist.empty() ? design.netlist : fs::path(options.netlist);
    fs::path wires = options.wires.empty() ? design.wires : fs::path(options.wires);
    std::string top = options.top.empty() ? design.top : options.top;
    if (options.netlist == "none")
        throw Error("imtau sdf needs a netlist, not none");

    // the netlist, its wires and the models
    auto module = netlist::readVerilog(netlistFile, top);
    auto description = wire::readDescription(wires);
    fs::path cellsFile = modelFolder(context, corner) / "cells.json";
    auto models = readCells(context, corner, cellsFile);
    checkCells(models.madeFrom, cellsFile, context.config);
    auto switchModel = readSwitch(context, corner, modelFolder(context, corner) / "switch.json");
    wire::designLoads(description, module, models, design.outputLoad);
    auto evaluated = liberty::evaluateCells(models, switchModel, context.kit.cellLef(), false);
    std::printf("  %s: %zu instances of %s; %s: %zu nets; %zu cells in the library\n", netlistFile.c_str(), module.instances.size(),
                top.c_str(), wires.c_str(), description.nets.size(), evaluated.cells.size());

    // delays and slews
    calc::Settings settings{design.inputSlew, design.outputLoad};
    auto timing = calc::calculate(module, description, evaluated.cells, settings);
    size_t paths = 0;
    for (const auto& instance : timing.instances)
        paths += instance.paths.size();
    std::printf("  %zu levels, %zu IOPATH and %zu INTERCONNECT entries; %zu nets with a wire, %zu without\n", timing.levels, paths,
                timing.interconnects.size(), timing.wiredNets, timing.unwiredNets);

    // the slews and loads nearest the edges of the index
    double slowest = 0, fastest = INFINITY, heaviest = 0;
    std::string slowestAt, fastestAt, heaviestAt;
    for (const auto& [node, slew] : timing.slews)
        for (RiseFall edge : riseAndFall) {
            if (slew[index(edge)] > slowest)
                slowest = slew[index(edge)], slowestAt = node + " " + nameOf(edge);
            if (slew[index(edge)] < fastest)
                fastest = slew[index(edge)], fastestAt = node + " " + nameOf(edge);
        }
    std::map<std::string, double> topLoad;
    for (const auto& cell : evaluated.cells)
        topLoad[cell.name] = cell.loads.back();
    std::unordered_map<std::string, std::string> cellOf;
    for (const auto& instance : timing.instances)
        cellOf[instance.name] = instance.cell;
    for (const auto& [node, load] : timing.loads) {
        double share = std::max(load[0], load[1]) / topLoad.at(cellOf.at(node.substr(0, node.rfind('/'))));
        if (share > heaviest)
            heaviest = share, heaviestAt = node;
    }
    std::printf("  slews from %.4g ps (%s) to %.4g ps (%s); heaviest load %.2f of its max_capacitance (%s)\n", fastest * 1e12,
                fastestAt.c_str(), slowest * 1e12, slowestAt.c_str(), heaviest, heaviestAt.c_str());

    // SDF, slews and SDC
    std::ostringstream sdf;
    calc::writeSdf(sdf, timing, {top, "imtau sdf", corner.process, corner.vdd, corner.temp});
    fs::path sdfFile = context.config.build / "sdf" / corner.name / (top + ".sdf");
    std::string slews = "# imtau sdf: slew of every pin and port at " + corner.name + " and load of every output pin\n"
                        "# node rise_ps fall_ps [rise_fF fall_fF]\n";
    auto figures = [](double first, double second) {
        char text[80];
        std::snprintf(text, sizeof text, " %.6f %.6f", first, second);
        return std::string(text);
    };
    for (const auto& [node, slew] : timing.slews) {
        slews += node + figures(slew[0] * 1e12, slew[1] * 1e12);
        if (auto load = timing.loads.find(node); load != timing.loads.end())
            slews += figures(load->second[0] * 1e15, load->second[1] * 1e15);
        slews += "\n";
    }
    auto setting = [](double value) {
        char text[40];
        std::snprintf(text, sizeof text, "%.9g", value);
        return std::string(text);
    };
    std::string sdc = "# Written by imtau sdf from " + context.config.file.string()
                      + " [design]: the calculator's input slew (ns) and output load (pF).\n"
                      + "set_input_transition " + setting(design.inputSlew * 1e9) + " [all_inputs]\n"
                      + "set_load " + setting(design.outputLoad * 1e12) + " [all_outputs]\n";
    fs::path slewFile = context.config.build / "sdf" / corner.name / (top + ".slews");
    fs::path sdcFile = context.config.build / "sdf" / (top + ".sdc");
    writeFileAtomically(sdfFile, sdf.str());
    writeFileAtomically(slewFile, slews);
    writeFileAtomically(sdcFile, sdc);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::printf("  wrote %s, %s and %s in %.2f s\n", sdfFile.c_str(), slewFile.c_str(), sdcFile.c_str(), seconds);
}

int runStages(const Options& options, const std::vector<std::string>& stages)
{
    auto started = std::chrono::steady_clock::now();
    Context context = open(options);
    bool agreed = true;
    for (const auto& corner : cornersOf(context, options)) {
        // the pool is made only for stages that simulate
        std::optional<spice::Runner> pool;
        auto runner = [&]() -> spice::Runner& {
            if (!pool)
                pool.emplace(context.kit, corner.name, context.config.build, context.jobs);
            return *pool;
        };
        for (const auto& stage : stages) {
            if (stage == "sheet")
                sheetStage(context, options, runner(), corner);
            else if (stage == "switch")
                switchStage(context, runner(), corner);
            else if (stage == "fit")
                fitStage(context, runner(), corner);
            else if (stage == "liberty")
                libertyStage(context, corner);
            else if (stage == "pending")
                agreed &= pendingStage(context, options, corner);
            else if (stage == "study")
                studyStage(context, runner(), corner);
            else if (stage == "wire")
                wireStage(context, options, runner, corner);
            else if (stage == "sdf")
                sdfStage(context, options, corner);
        }
        std::printf("== corner %s done\n", corner.name.c_str());
        if (pool)
            printTallies(*pool);
    }
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::printf("wall time %.1f s with -j %d\n", seconds, context.jobs);
    return agreed ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv)
{
    CLI::App app{"imtau: switch-level and logical-effort models of IHP SG13G2 cells, measured in ngspice"};
    app.require_subcommand(1);
    Options options;
    auto common = [&options](CLI::App* command) {
        command->add_option("-c,--config", options.config, "configuration file")->capture_default_str();
        command->add_option("--corner", options.corner, "one corner of the configuration (default: all)");
        command->add_option("--decks", options.decks, "deck template folder")->capture_default_str();
        command->add_option("--pending", options.pending, "pending list")->capture_default_str();
        command->add_option("--teaching", options.teaching, "copy of the teaching sheet")->capture_default_str();
        command->add_option("-j,--jobs", options.jobs, "ngspice runs at once")->capture_default_str();
    };
    std::vector<std::pair<std::string, std::vector<std::string>>> commands{
        {"run", {"sheet", "switch", "fit", "liberty"}},
        {"sheet", {"sheet"}},
        {"switch", {"switch"}},
        {"fit", {"fit"}},
        {"liberty", {"liberty"}},
        {"study", {"study"}},
        {"pending", {"pending"}},
        {"wire", {"wire"}},
        {"sdf", {"sdf"}},
    };
    std::map<std::string, std::string> help{
        {"run", "every stage for the configuration"},
        {"sheet", "device rows measured in ngspice"},
        {"switch", "switch model and time unit from the sheet"},
        {"fit", "measure, fit and judge every arc of the cells"},
        {"liberty", "Liberty library evaluated from the models"},
        {"study", "model-form study on inv_2 and nand3_1"},
        {"pending", "compare the arc edges left out, the sheet and switch misses and the wire misses with the pending list"},
        {"wire", "Elmore wire term of every sink, SPEF, and with --check the same trees in ngspice"},
        {"sdf", "SDF of the design's netlist and wires from the models, and the SDC of its input slew and output load"},
    };
    std::vector<std::string> chosen;
    for (const auto& [name, stages] : commands) {
        auto* command = app.add_subcommand(name, help[name]);
        common(command);
        if (name == "wire" || name == "sdf") {
            command->add_option("--wires", options.wires, "wire description (default: [design] wires)");
            command->add_option("--netlist", options.netlist,
                                name == "wire" ? "gate-level netlist (default: [design] netlist; none for the description alone)"
                                               : "gate-level netlist (default: [design] netlist)");
            command->add_option("--top", options.top, "module of the netlist (default: [design] top)");
        }
        if (name == "wire") {
            command->add_flag("--check", options.check, "run every sink's tree in ngspice and compare");
            command->add_option("--net", options.nets, "check only this net (repeat for more)");
        }
        command->callback([&chosen, stages = stages] { chosen = stages; });
    }
    CLI11_PARSE(app, argc, argv);

    try {
        spice::stopRunsOnSignal();
        return runStages(options, chosen);
    } catch (const std::exception& error) {
        // a run that a signal stopped is no error; the signal ends the process once every run has ended
        while (spice::stoppingSignal())
            pause();
        std::fprintf(stderr, "imtau: %s\n", error.what());
        return 1;
    }
}
