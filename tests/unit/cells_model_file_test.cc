// Cell model file checks
#include "support.hh"
#include "cells/cell_model.hh"
#include "cells/grid.hh"
#include "util/error.hh"
#include "util/format.hh"

#include <gtest/gtest.h>

#include <functional>

#include <cmath>
#include <iostream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace imtau;

namespace {

constexpr double cin = 2.4e-15;
constexpr double topLoad = 60e-15;

// A fit of a smooth delay surface, trained with its own tp0
cells::EdgeFit fitted(double tp0, double scale)
{
    std::vector<cells::Sample> samples;
    for (double slew : cells::trainingSlews())
        for (double load : cells::trainingLoads(topLoad)) {
            const double effort = load / cin, sigma = slew / tp0;
            samples.push_back({slew, load, scale * tp0 * (0.7 + 1.1 * effort + 0.3 * std::sqrt(sigma * effort))});
        }
    return cells::fitEdge(samples, tp0, cin);
}

cells::CellModels inverter()
{
    cells::ArcModel model;
    model.arc.related = "A";
    model.arc.output = "Y";
    model.arc.positiveUnate = false;
    model.cinRise = model.cinFall = cin;

    // give each fit a tp0 of its own
    const double rise[2] = {11.3e-12, 12.1e-12}, fall[2] = {7.9e-12, 8.4e-12};
    for (int edge = 0; edge < 2; ++edge) {
        const double* units = edge == 0 ? rise : fall;
        cells::EdgeModel& edgeModel = model.edges[edge];
        edgeModel.delay = fitted(units[0], 1.0);
        edgeModel.slew = fitted(units[1], 1.6);
        edgeModel.cin = cin;
        edgeModel.delayWorst = 0.4;
        edgeModel.slewWorst = 0.6;
        edgeModel.delayWhere = edgeModel.slewWhere = "slew 20 ps, load 3 fF";
    }

    cells::CellModel cell;
    cell.name = "sg13g2_inv_1";
    cell.inputs = {"A"};
    cell.outputs = {"Y"};
    cell.functions = {{"Y", "!A"}};
    cell.topLoad = topLoad;
    cell.arcs = {model};
    return {"tt", {cell}, test::sampleRecord()};
}

}  // namespace

TEST(CellsModelFile, RoundTripKeepsTp0)
{
    test::TempFolder folder("imtau_cells_model");
    const fs::path file = folder.path() / "cells.json";
    const cells::CellModels written = inverter();
    cells::writeCellModels(written, file);
    const cells::CellModels back = cells::readCellModels(file);

    ASSERT_EQ(back.cells.size(), 1u);
    ASSERT_EQ(back.cells[0].arcs.size(), 1u);
    const double slew = 150e-12, load = 12e-15;
    for (int edge = 0; edge < 2; ++edge) {
        const cells::EdgeModel& before = written.cells[0].arcs[0].edges[edge];
        const cells::EdgeModel& after = back.cells[0].arcs[0].edges[edge];
        std::cout << (edge == 0 ? "rise" : "fall") << ": delay tp0 " << after.delay.tp0 * 1e12 << " ps, slew tp0 "
                  << after.slew.tp0 * 1e12 << " ps\n";
        EXPECT_EQ(after.delay.tp0, before.delay.tp0);
        EXPECT_EQ(after.slew.tp0, before.slew.tp0);
        EXPECT_EQ(after.delay.residual, before.delay.residual);
        EXPECT_EQ(cells::evaluate(after.delay, 10e-12, cin, slew, load), cells::evaluate(before.delay, 10e-12, cin, slew, load));
        EXPECT_EQ(cells::evaluate(after.slew, 10e-12, cin, slew, load), cells::evaluate(before.slew, 10e-12, cin, slew, load));
    }
}

TEST(CellsModelFile, MissingOrBadTp0NamesTheFile)
{
    test::TempFolder folder("imtau_cells_model");
    const fs::path good = folder.path() / "cells.json";
    cells::writeCellModels(inverter(), good);
    ASSERT_NO_THROW(cells::readCellModels(good));

    // drop the key from one slew fit
    nlohmann::json missing = readJson(good);
    missing["cells"][0]["arcs"][0]["edges"]["fall"]["slew"].erase("tp0");
    const fs::path missingFile = folder.path() / "cells_no_tp0.json";
    writeJson(missingFile, missing);
    const std::string missingMessage = test::errorOf([&] { cells::readCellModels(missingFile); });
    std::cout << "missing tp0: " << missingMessage << '\n';
    EXPECT_NE(missingMessage.find(missingFile.string()), std::string::npos);
    EXPECT_NE(missingMessage.find("tp0"), std::string::npos);

    // zero and negative values
    for (double bad : {0.0, -8e-12}) {
        nlohmann::json wrong = readJson(good);
        wrong["cells"][0]["arcs"][0]["edges"]["rise"]["delay"]["tp0"] = bad;
        const fs::path wrongFile = folder.path() / "cells_bad_tp0.json";
        writeJson(wrongFile, wrong);
        const std::string message = test::errorOf([&] { cells::readCellModels(wrongFile); });
        std::cout << "tp0 " << bad << ": " << message << '\n';
        EXPECT_NE(message.find(wrongFile.string()), std::string::npos);
        EXPECT_NE(message.find("tp0"), std::string::npos);
    }
}

TEST(CellsModelFile, RecordAndFunctionsMustMatchTheCells)
{
    test::TempFolder folder("imtau_cells_model");
    const fs::path good = folder.path() / "cells.json";
    cells::writeCellModels(inverter(), good);
    const nlohmann::json root = readJson(good);
    EXPECT_EQ(root["made_from"]["cells"], nlohmann::json::array({"sg13g2_inv_1"}));

    // edits that each must fail, naming the file
    std::vector<std::pair<std::string, std::function<void(nlohmann::json&)>>> edits{
        {"made_from", [](nlohmann::json& file) { file["made_from"]["cells"].push_back("sg13g2_buf_8"); }},
        {"made_from", [](nlohmann::json& file) { file["made_from"]["cells"] = nlohmann::json::array(); }},
        {"has no function", [](nlohmann::json& file) { file["cells"][0]["functions"]["Y"] = ""; }},
        {"has no function", [](nlohmann::json& file) { file["cells"][0]["functions"].erase("Y"); }},
        {"cannot be read", [](nlohmann::json& file) { file["cells"][0]["functions"]["Y"] = "!(A&"; }},
        {"not its outputs", [](nlohmann::json& file) { file["cells"][0]["functions"]["Z"] = "A"; }},
    };
    for (const auto& [expected, edit] : edits) {
        nlohmann::json changed = root;
        edit(changed);
        const fs::path file = folder.path() / "cells_edited.json";
        writeJson(file, changed);
        const std::string message = test::errorOf([&] { cells::readCellModels(file); });
        std::cout << "  " << message << '\n';
        EXPECT_NE(message.find(file.string()), std::string::npos) << message;
        EXPECT_NE(message.find(expected), std::string::npos) << message;
    }
}
