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
    model.riseCapacitance = model.fallCapacitance = cin;
    model.capacitancePoint = {cells::PointUse::InputCapacitance, 50e-12, 1e-15, {{"rise_capacitance", cin}, {"fall_capacitance", cin}}, "sg13g2_inv_1/A_Y/points-0", std::string(64, 'a'), 0};

    // give each fit a tp0 of its own
    const double rise[2] = {11.3e-12, 12.1e-12}, fall[2] = {7.9e-12, 8.4e-12};
    for (int edge = 0; edge < 2; ++edge) {
        const double* units = edge == 0 ? rise : fall;
        cells::EdgeModel& edgeModel = model.edges[edge];
        edgeModel.delay = fitted(units[0], 1.0);
        edgeModel.transition = fitted(units[1], 1.6);
        edgeModel.cin = cin;
        edgeModel.delayWorst = 0.4;
        edgeModel.transitionWorst = 0.6;
        edgeModel.delayWhere = edgeModel.transitionWhere = "slew 20 ps, load 3 fF";

        // one training and one hold-out point, as measured
        const RiseFall output = riseAndFall[edge];
        for (auto [use, index] : {std::pair{cells::PointUse::Training, 1}, std::pair{cells::PointUse::HoldOut, 2}})
            edgeModel.samples.push_back({use, 20e-12, 3e-15, {{cellTable(output), 30e-12}, {transitionTable(output), 40e-12}},
                                         "sg13g2_inv_1/A_Y/points-0", std::string(64, 'a'), index});
    }

    cells::CellModel cell;
    cell.name = "sg13g2_inv_1";
    cell.inputs = {"A"};
    cell.outputs = {"Y"};
    cell.functions = {{"Y", "!A"}};
    cell.topLoad = topLoad;
    cell.settle = cells::SettlePrediction(7e-12, cells::OutputCurve({{10e-15, 30e-12, 20e-12}, {40e-15, 140e-12, 250e-12}, {60e-15, 260e-12, 430e-12}}),
                                          640e-12, cells::OutputCurve({{10e-15, 90e-12, 60e-12}, {40e-15, 210e-12, 330e-12}, {60e-15, 320e-12, 500e-12}}));
    cell.arcs = {model};
    return {"tt", {cell}, test::sampleRecord(), {}};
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
    for (auto [before, after] : {std::make_pair(&written.cells[0].settle.fast, &back.cells[0].settle.fast),
                                 std::make_pair(&written.cells[0].settle.slow, &back.cells[0].settle.slow)}) {
        ASSERT_EQ(after->points().size(), before->points().size());
        for (size_t i = 0; i < before->points().size(); ++i) {
            EXPECT_EQ(after->points()[i].load, before->points()[i].load);
            EXPECT_EQ(after->points()[i].delay, before->points()[i].delay);
            EXPECT_EQ(after->points()[i].slew, before->points()[i].slew);
        }
    }
    EXPECT_EQ(back.cells[0].settle.fastInput, 7e-12);
    EXPECT_EQ(back.cells[0].settle.slowInput, 640e-12);
    const double slew = 150e-12, load = 12e-15;
    for (int edge = 0; edge < 2; ++edge) {
        const cells::EdgeModel& before = written.cells[0].arcs[0].edges[edge];
        const cells::EdgeModel& after = back.cells[0].arcs[0].edges[edge];
        std::cout << (edge == 0 ? "rise" : "fall") << ": delay tp0 " << after.delay.tp0 * 1e12 << " ps, slew tp0 "
                  << after.transition.tp0 * 1e12 << " ps\n";
        EXPECT_EQ(after.delay.tp0, before.delay.tp0);
        EXPECT_EQ(after.transition.tp0, before.transition.tp0);
        EXPECT_EQ(after.delay.residual, before.delay.residual);
        EXPECT_EQ(cells::evaluate(after.delay, 10e-12, cin, slew, load), cells::evaluate(before.delay, 10e-12, cin, slew, load));
        EXPECT_EQ(cells::evaluate(after.transition, 10e-12, cin, slew, load), cells::evaluate(before.transition, 10e-12, cin, slew, load));
    }
}

TEST(CellsModelFile, MissingOrBadTp0NamesTheFile)
{
    test::TempFolder folder("imtau_cells_model");
    const fs::path good = folder.path() / "cells.json";
    cells::writeCellModels(inverter(), good);
    ASSERT_NO_THROW(cells::readCellModels(good));

    // drop the key from one transition fit
    nlohmann::json missing = readJson(good);
    missing["cells"][0]["arcs"][0]["edges"]["fall"]["fall_transition"].erase("tp0");
    const fs::path missingFile = folder.path() / "cells_no_tp0.json";
    writeJson(missingFile, missing);
    const std::string missingMessage = test::errorOf([&] { cells::readCellModels(missingFile); });
    std::cout << "missing tp0: " << missingMessage << '\n';
    EXPECT_NE(missingMessage.find(missingFile.string()), std::string::npos);
    EXPECT_NE(missingMessage.find("tp0"), std::string::npos);

    // zero and negative values
    for (double bad : {0.0, -8e-12}) {
        nlohmann::json wrong = readJson(good);
        wrong["cells"][0]["arcs"][0]["edges"]["rise"]["cell_rise"]["tp0"] = bad;
        const fs::path wrongFile = folder.path() / "cells_bad_tp0.json";
        writeJson(wrongFile, wrong);
        const std::string message = test::errorOf([&] { cells::readCellModels(wrongFile); });
        std::cout << "tp0 " << bad << ": " << message << '\n';
        EXPECT_NE(message.find(wrongFile.string()), std::string::npos);
        EXPECT_NE(message.find("tp0"), std::string::npos);
    }
}

TEST(CellsModelFile, RecordFunctionsAndSettlePredictionMustMatchTheCells)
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
        {"missing settle_prediction", [](nlohmann::json& file) { file["cells"][0].erase("settle_prediction"); }},
        {"missing the slow curve", [](nlohmann::json& file) { file["cells"][0]["settle_prediction"].erase("slow"); }},
        {"slew", [](nlohmann::json& file) { file["cells"][0]["settle_prediction"]["fast"]["curve"][1].erase("slew"); }},
        {"delay", [](nlohmann::json& file) { file["cells"][0]["settle_prediction"]["fast"]["curve"][0]["delay"] = "soon"; }},
        {"positive slew", [](nlohmann::json& file) { file["cells"][0]["settle_prediction"]["slow"]["curve"][0]["slew"] = 0.0; }},
        {"given twice", [](nlohmann::json& file) { file["cells"][0]["settle_prediction"]["slow"]["curve"][2]["load"] = 10e-15; }},
        {"at least one point", [](nlohmann::json& file) { file["cells"][0]["settle_prediction"]["fast"]["curve"] = nlohmann::json::array(); }},
        {"fast slew < slow slew", [](nlohmann::json& file) { file["cells"][0]["settle_prediction"]["fast"]["input_slew"] = 1e-9; }},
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

TEST(CellsModelFile, EdgeWithoutItsMeasuresIsRefused)
{
    test::TempFolder folder("imtau_cells_model");
    const fs::path good = folder.path() / "cells.json";
    cells::writeCellModels(inverter(), good);
    const auto back = cells::readCellModels(good);
    const auto& samples = back.cells[0].arcs[0].edge(RiseFall::Fall).samples;
    ASSERT_EQ(samples.size(), 2u);
    EXPECT_EQ(samples[1].use, cells::PointUse::HoldOut);
    EXPECT_EQ(samples[1].values.at("cell_fall"), 30e-12);
    EXPECT_EQ(samples[1].index, 2);
    EXPECT_EQ(back.cells[0].arcs[0].capacitancePoint.values.at("rise_capacitance"), cin);

    // each broken in its own copy
    struct Case {
        const char* what;
        std::function<void(nlohmann::json&)> change;
        const char* part;
    };
    const std::vector<Case> cases{
        {"no hold-out point", [](nlohmann::json& root) { root["cells"][0]["arcs"][0]["edges"]["rise"]["samples"].erase(1); },
         "hold-out"},
        {"unknown use", [](nlohmann::json& root) { root["cells"][0]["arcs"][0]["edges"]["rise"]["samples"][0]["use"] = "nokit"; },
         "nokit"},
        {"negative index", [](nlohmann::json& root) { root["cells"][0]["arcs"][0]["edges"]["rise"]["samples"][0]["index"] = -1; },
         "index"},
        {"figure of the other edge", [](nlohmann::json& root) {
             auto& sample = root["cells"][0]["arcs"][0]["edges"]["rise"]["samples"][0];
             sample["cell_fall"] = sample["cell_rise"];
             sample.erase("cell_rise");
         },
         "cell_rise"},
        {"text for a figure", [](nlohmann::json& root) { root["cells"][0]["arcs"][0]["edges"]["fall"]["samples"][0]["cell_fall"] = "30p"; },
         "cell_fall"},
        {"no capacitance point", [](nlohmann::json& root) { root["cells"][0]["arcs"][0].erase("capacitance_point"); },
         "capacitance_point"},
    };
    for (const auto& broken : cases) {
        nlohmann::json root = readJson(good);
        broken.change(root);
        const fs::path file = folder.path() / "cells_broken.json";
        writeJson(file, root);
        const std::string message = test::errorOf([&] { cells::readCellModels(file); });
        std::cout << broken.what << ": " << message << '\n';
        EXPECT_NE(message.find(file.string()), std::string::npos) << broken.what;
        EXPECT_NE(message.find(broken.part), std::string::npos) << broken.what;
    }
}

TEST(CellsModelFile, PointUsesReadBackByName)
{
    for (auto use : {cells::PointUse::TopLoad, cells::PointUse::InputCapacitance, cells::PointUse::Training, cells::PointUse::HoldOut,
                     cells::PointUse::Check})
        EXPECT_EQ(cells::pointUseNamed(cells::nameOf(use)), use);
    EXPECT_EQ(cells::nameOf(cells::PointUse::HoldOut), "hold-out");
    EXPECT_THROW(cells::pointUseNamed("holdout"), Error);
}
