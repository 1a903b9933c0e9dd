// Liberty entries followed back to their fits and measures
#include "built_files.hh"
#include "cells/cell_model.hh"
#include "cells/edge_fit.hh"
#include "switch/switch_model.hh"
#include "util/error.hh"
#include "util/error_shares.hh"
#include "util/format.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;
using namespace imtau;
using json = nlohmann::json;
using test::cache;
using test::cellNode;
using test::library;
using test::model;
using test::readAll;

namespace {

// The traced entry: nand3_1, output Y, related pin B (one side state, so one timing group)
const std::string traced = "sg13g2_nand3_1";
const std::string tracedPin = "B";

// The text between the braces of the group that begins at or after from
std::string groupAt(const std::string& text, size_t from)
{
    size_t open = text.find('{', from);
    int depth = 0;
    for (size_t at = open; at < text.size(); ++at) {
        depth += text[at] == '{' ? 1 : text[at] == '}' ? -1 : 0;
        if (depth == 0)
            return text.substr(from, at + 1 - from);
    }
    throw Error(library, 0, "unclosed group");
}

// The whole group of a cell
std::string cellGroup(const std::string& cell)
{
    std::string text = readAll(library);
    return groupAt(text, test::cellStart(text, cell));
}

double attribute(const std::string& group, const std::string& name)
{
    size_t at = group.find(name + " : ");
    if (at == std::string::npos)
        throw Error(library, 0, name + " not found");
    return std::stod(group.substr(at + name.size() + 3));
}

// The measure behind a sample: echo line NAME_INDEX of the deck in its cache entry
double measureOf(const json& sample, const std::string& name)
{
    fs::path entry = cache / (sample["entry"].get<std::string>() + ".json");
    json cached = json::parse(readAll(entry));
    std::string echo = name + "_" + std::to_string(sample["index"].get<int>());
    const std::string deck = cached["deck"].get<std::string>();
    bool defined = deck.find("meas tran " + name + " ") != std::string::npos || deck.find("let " + name + " = ") != std::string::npos;
    EXPECT_TRUE(defined) << name << " is neither measured nor computed in " << entry;
    EXPECT_NE(deck.find("echo \"" + name + "_$&k"), std::string::npos) << entry;
    if (!cached["measures"].contains(echo))
        throw Error(entry, 0, "no measure " + echo);
    return cached["measures"][echo].get<double>();
}

}  // namespace

// One entry of each table kind: the fit in cells.json that gives it, the four training points
// around it, and each of those back to its deck's measure by name
TEST(ModelTrace, TableEntryToItsFitAndMeasures)
{
    json cells = json::parse(readAll(model / "cells.json"));
    auto switchModel = switching::readSwitchModel(model / "switch.json");
    const json& cell = cellNode(cells, traced);
    const json* arc = nullptr;
    for (const auto& node : cell["arcs"])
        if (node["related"] == tracedPin)
            arc = &node;
    ASSERT_NE(arc, nullptr);
    for (RiseFall edge : riseAndFall)
        for (const std::string& name : {cellTable(edge), transitionTable(edge)}) {
            // an entry off the ends of both axes
            // library units are ns and pF
            auto table = test::readTable(traced, name, tracedPin);
            size_t i = table.slews.size() / 2, j = table.loads.size() / 2;
            double slew = table.slews[i] * 1e-9, load = table.loads[j] * 1e-12;
            double entry = table.values[i * table.loads.size() + j] * 1e-9;

            // the fit of that name gives the entry
            const json& edgeNode = (*arc)["edges"][nameOf(edge)];
            cells::EdgeFit fit = cells::edgeFitFromJson(edgeNode.at(name), name);
            double modelled = cells::evaluate(fit, switching::tp0(switchModel, edge), edgeNode["cin"].get<double>(), slew, load);
            EXPECT_NEAR(entry, modelled, 1e-6 * modelled) << name;

            // the training points that bracket it
            double slewBelow = 0, slewAbove = INFINITY, loadBelow = 0, loadAbove = INFINITY;
            for (const auto& sample : edgeNode["samples"]) {
                if (sample["use"] != "training")
                    continue;
                double s = sample["slew"].get<double>(), l = sample["load"].get<double>();
                slewBelow = s <= slew ? std::max(slewBelow, s) : slewBelow;
                slewAbove = s >= slew ? std::min(slewAbove, s) : slewAbove;
                loadBelow = l <= load ? std::max(loadBelow, l) : loadBelow;
                loadAbove = l >= load ? std::min(loadAbove, l) : loadAbove;
            }
            double least = INFINITY, most = -INFINITY;
            int corners = 0;
            for (const auto& sample : edgeNode["samples"]) {
                double s = sample["slew"].get<double>(), l = sample["load"].get<double>();
                if (sample["use"] != "training" || (s != slewBelow && s != slewAbove) || (l != loadBelow && l != loadAbove))
                    continue;
                double value = sample.at(name).get<double>();
                EXPECT_EQ(measureOf(sample, name), value) << name << " at " << s << " s, " << l << " F";
                least = std::min(least, value);
                most = std::max(most, value);
                ++corners;
                std::printf("  %s %s at %.4g ps, %.4g fF: %.5g ps, measure %s_%d of %s (cache entry %.12s)\n", traced.c_str(),
                            name.c_str(), s * 1e12, l * 1e15, value * 1e12, name.c_str(), sample["index"].get<int>(),
                            sample["deck"].get<std::string>().c_str(), sample["entry"].get<std::string>().c_str());
            }
            std::printf("  %s %s entry at %.4g ps, %.4g fF: %.5g ps in the library, %.5g ps from the fit\n", traced.c_str(), name.c_str(),
                        slew * 1e12, load * 1e15, entry * 1e12, modelled * 1e12);
            EXPECT_EQ(corners, 4) << name;

            // delay and transition grow with slew and load here, so the entry lies among its neighbours
            EXPECT_GE(entry, least - modelShare.of(least)) << name;
            EXPECT_LE(entry, most + modelShare.of(most)) << name;
        }
}

// The pin capacitances of the traced pin: the mean over its side states, each back to its measure
TEST(ModelTrace, PinCapacitanceToItsMeasures)
{
    json cells = json::parse(readAll(model / "cells.json"));
    const json& cell = cellNode(cells, traced);
    std::string group = cellGroup(traced);
    std::string pin = groupAt(group, group.find("pin (" + tracedPin + ")"));

    for (RiseFall edge : riseAndFall) {
        std::string name = capacitanceName(edge);
        double sum = 0;
        int count = 0;
        for (const auto& arc : cell["arcs"]) {
            if (arc["related"] != tracedPin)
                continue;
            const json& point = arc["capacitance_point"];
            EXPECT_EQ(point["use"], "input capacitance");
            EXPECT_EQ(measureOf(point, name), arc[name].get<double>()) << name;
            sum += arc[name].get<double>();
            ++count;
        }
        ASSERT_GT(count, 0);
        double entry = attribute(pin, name) * 1e-12;
        std::printf("  %s pin %s %s: %.6g fF in the library, %.6g fF measured over %d side state(s)\n", traced.c_str(), tracedPin.c_str(),
                    name.c_str(), entry * 1e15, sum / count * 1e15, count);
        EXPECT_NEAR(entry, sum / count, 1e-6 * entry) << name;
    }
}
