// The test design's SDF against hand calculations from the model files
#include "built_files.hh"

#include "cells/cell_model.hh"
#include "liberty/from_models.hh"
#include "switch/switch_model.hh"
#include "util/config.hh"
#include "wire/description.hh"

#include <Eigen/Dense>
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <map>
#include <regex>
#include <set>

namespace fs = std::filesystem;
using namespace imtau;
using imtau::test::readAll;

namespace {

const fs::path sdfFile = "build/sdf/tt/imtau_test.sdf";
const fs::path slewFile = "build/sdf/tt/imtau_test.slews";
const fs::path wires = "tests/cases/design/imtau_test.wires";

// A natural cubic spline through (knots, values) at x, solved as one dense system
double naturalSpline(const std::vector<double>& knots, const std::vector<double>& values, double x)
{
    const int n = static_cast<int>(knots.size());
    Eigen::MatrixXd system = Eigen::MatrixXd::Zero(n, n);
    Eigen::VectorXd right = Eigen::VectorXd::Zero(n);
    system(0, 0) = system(n - 1, n - 1) = 1;
    for (int i = 1; i + 1 < n; ++i) {
        double before = knots[i] - knots[i - 1], after = knots[i + 1] - knots[i];
        system(i, i - 1) = before;
        system(i, i) = 2 * (before + after);
        system(i, i + 1) = after;
        right(i) = 6 * ((values[i + 1] - values[i]) / after - (values[i] - values[i - 1]) / before);
    }
    Eigen::VectorXd curvature = system.fullPivLu().solve(right);

    int i = 0;
    while (i + 2 < n && x > knots[i + 1])
        ++i;
    double width = knots[i + 1] - knots[i], left = knots[i + 1] - x, rightPart = x - knots[i];
    return curvature(i) * left * left * left / (6 * width) + curvature(i + 1) * rightPart * rightPart * rightPart / (6 * width)
           + (values[i] / width - curvature(i) * width / 6) * left + (values[i + 1] / width - curvature(i + 1) * width / 6) * rightPart;
}

// d = tp0 * (p + g h + S(log sigma, log h)), with S splined along the effort knots, then the slew knots
double byHand(const cells::EdgeFit& fit, double tp0, double cin, double slew, double load)
{
    double effort = load / cin;
    std::vector<double> rows;
    for (const auto& row : fit.residual)
        rows.push_back(naturalSpline(fit.logEffort, row, std::log(effort)));
    return tp0 * (fit.p + fit.g * effort + naturalSpline(fit.logSigma, rows, std::log(slew / fit.tp0)));
}

// "node rise fall [rise fall]" lines of the slews file
std::map<std::string, std::vector<double>> readSlews()
{
    std::map<std::string, std::vector<double>> figures;
    std::istringstream in(readAll(slewFile));
    for (std::string line; std::getline(in, line);) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        std::string node;
        words >> node;
        for (double value; words >> value;)
            figures[node].push_back(value);
    }
    return figures;
}

class CalcSdf : public ::testing::Test {
protected:
    void SetUp() override
    {
        for (const fs::path& file : {sdfFile, slewFile, test::model / "cells.json", test::model / "switch.json"})
            ASSERT_TRUE(fs::exists(file)) << file << " missing (run imtau run and imtau sdf first)";
        sdf_ = readAll(sdfFile);
        slews_ = readSlews();
        models_ = cells::readCellModels(test::model / "cells.json");
        switch_ = switching::readSwitchModel(test::model / "switch.json");
    }

    const cells::CellModel& cell(const std::string& name) const
    {
        for (const auto& model : models_.cells)
            if (model.name == name)
                return model;
        throw std::runtime_error(name + " is not in cells.json");
    }

    std::string sdf_;
    std::map<std::string, std::vector<double>> slews_;
    cells::CellModels models_;
    switching::SwitchModel switch_;
};

}  // namespace

// Every nand2_1 entry, among them inputs whose rising and falling slews differ, so that an arc
// evaluated at the wrong input edge shows
TEST_F(CalcSdf, IopathByHand)
{
    std::regex entry("\\(CELLTYPE \"sg13g2_nand2_1\"\\)\\s*\\(INSTANCE ([^)]+)\\)\\s*\\(DELAY\\s*\\(ABSOLUTE\\s*"
                     "\\(IOPATH A Y \\(([0-9.]+)\\) \\(([0-9.]+)\\)\\)\\s*\\(IOPATH B Y \\(([0-9.]+)\\) \\(([0-9.]+)\\)\\)");
    size_t entries = 0;
    double widest = 0, worst = 0;
    for (auto found = std::sregex_iterator(sdf_.begin(), sdf_.end(), entry); found != std::sregex_iterator(); ++found) {
        std::string instance = (*found)[1];
        ASSERT_TRUE(slews_.count(instance + "/Y")) << instance << " is not in " << slewFile;
        const auto& output = slews_.at(instance + "/Y");
        ASSERT_EQ(output.size(), 4u);
        for (int pin = 0; pin < 2; ++pin) {
            std::string related = pin ? "B" : "A";
            ASSERT_TRUE(slews_.count(instance + "/" + related)) << instance << "/" << related << " is not in " << slewFile;
            const auto& slew = slews_.at(instance + "/" + related);
            widest = std::max(widest, std::abs(slew[0] - slew[1]) / std::min(slew[0], slew[1]));

            // the one side state, falling in for Y rising and rising in for Y falling
            const cells::ArcModel* arc = nullptr;
            for (const auto& model : cell("sg13g2_nand2_1").arcs)
                if (model.arc.related == related && model.arc.output == "Y")
                    arc = &model;
            ASSERT_NE(arc, nullptr);
            for (RiseFall out : riseAndFall) {
                const cells::EdgeModel& edge = arc->edge(out);
                double inputSlew = slew[index(opposite(out))] * 1e-12, load = output[2 + index(out)] * 1e-15;
                double hand = byHand(edge.delay, switching::tp0(switch_, out), edge.cin, inputSlew, load);
                double written = std::stod((*found)[2 + 2 * pin + index(out)]) * 1e-12;
                if (entries < 2)
                    std::printf("  %s %s to Y %s at %.3f ps and %.4f fF: SDF %.3f ps, by hand %.4f ps\n", instance.c_str(), related.c_str(),
                                nameOf(out).c_str(), inputSlew * 1e12, load * 1e15, written * 1e12, hand * 1e12);
                EXPECT_NEAR(written, hand, 0.0015e-12) << instance << " " << related << " " << nameOf(out);
                worst = std::max(worst, std::abs(written - hand));
            }
            ++entries;
        }
    }
    std::printf("  %zu nand2_1 entries within %.4f ps of the hand calculation; input slews differ by up to %.0f%% between edges\n", entries,
                worst * 1e12, widest * 100);
    EXPECT_GT(entries, 10u);
    EXPECT_GT(widest, 0.5);
}

TEST_F(CalcSdf, InterconnectByHand)
{
    // the long carry net: a distributed trunk and a lumped branch to each sink
    auto description = wire::readDescription(wires);
    const wire::Net* net = description.net("adder.carry4");
    ASSERT_NE(net, nullptr);
    ASSERT_EQ(net->segments.size(), 3u);
    ASSERT_EQ(net->sinks.size(), 2u);
    const auto& trunk = net->segments[0];
    ASSERT_EQ(trunk.kind, wire::Kind::Distributed);

    // pin capacitance of each sink, from the cells of the netlist
    std::string netlist = readAll("build/synth/imtau_test.v");
    auto pinCapacitance = [&](const std::string& sink, RiseFall edge) {
        std::string instance = sink.substr(0, sink.find('/')), pin = sink.substr(sink.find('/') + 1);
        std::smatch found;
        EXPECT_TRUE(std::regex_search(netlist, found, std::regex("(sg13g2_[a-z0-9_]+) " + instance + " \\(")));
        auto capacitance = liberty::inputPin(cell(found[1]), pin);
        return edge == RiseFall::Rise ? capacitance.riseCapacitance : capacitance.fallCapacitance;
    };

    const std::string& sink = net->sinks.front();
    const wire::Segment* branch = nullptr;
    for (const auto& segment : net->segments)
        if (segment.to == sink)
            branch = &segment;
    ASSERT_NE(branch, nullptr);
    ASSERT_EQ(branch->kind, wire::Kind::Lumped);
    std::smatch found;
    std::regex entry("\\(INTERCONNECT adder\\\\\\.carry4_driver/X " + sink + " \\(([0-9.]+)\\) \\(([0-9.]+)\\)\\)");
    ASSERT_TRUE(std::regex_search(sdf_, found, entry)) << "no INTERCONNECT to " << sink;
    for (RiseFall edge : riseAndFall) {
        double pins = pinCapacitance(net->sinks[0], edge) + pinCapacitance(net->sinks[1], edge);
        double beyond = 2 * branch->capacitance + pins;
        double hand = 0.38 * trunk.resistance * trunk.capacitance + 0.69 * trunk.resistance * beyond
                      + 0.69 * branch->resistance * (branch->capacitance + pinCapacitance(sink, edge));
        double written = std::stod(found[1 + index(edge)]) * 1e-12;
        std::printf("  adder.carry4 to %s %s: SDF %.3f ps, by hand %.4f ps\n", sink.c_str(), nameOf(edge).c_str(), written * 1e12, hand * 1e12);
        EXPECT_NEAR(written, hand, 0.0006e-12) << nameOf(edge);
    }
}

// Every COND of the SDF is an sdf_cond of the same cell in the library
TEST_F(CalcSdf, ConditionsAreTheLibrarys)
{
    std::string library = readAll(test::library);
    std::map<std::string, std::set<std::string>> libraryConditions;
    std::regex cellName("\\n  cell \\(\"?([A-Za-z0-9_]+)\"?\\)"), condition("sdf_cond : \"([^\"]+)\";");
    std::vector<std::pair<size_t, std::string>> starts;
    for (auto at = std::sregex_iterator(library.begin(), library.end(), cellName); at != std::sregex_iterator(); ++at)
        starts.push_back({static_cast<size_t>(at->position()), (*at)[1]});
    for (auto at = std::sregex_iterator(library.begin(), library.end(), condition); at != std::sregex_iterator(); ++at) {
        size_t position = at->position();
        std::string owner;
        for (const auto& [start, name] : starts)
            if (start < position)
                owner = name;
        libraryConditions[owner].insert((*at)[1]);
    }

    size_t conditions = 0;
    std::regex cellBlock("\\(CELLTYPE \"([a-z0-9_]+)\"\\)"), sdfCondition("\\(COND (.+) \\(IOPATH");
    std::vector<std::pair<size_t, std::string>> cells;
    for (auto at = std::sregex_iterator(sdf_.begin(), sdf_.end(), cellBlock); at != std::sregex_iterator(); ++at)
        cells.push_back({static_cast<size_t>(at->position()), (*at)[1]});
    for (auto at = std::sregex_iterator(sdf_.begin(), sdf_.end(), sdfCondition); at != std::sregex_iterator(); ++at) {
        std::string owner;
        for (const auto& [start, name] : cells)
            if (start < static_cast<size_t>(at->position()))
                owner = name;
        EXPECT_TRUE(libraryConditions[owner].count((*at)[1])) << owner << ": COND " << (*at)[1] << " is no sdf_cond of the cell";
        ++conditions;
    }
    std::printf("  %zu COND entries, each an sdf_cond of its cell\n", conditions);
    EXPECT_GT(conditions, 0u);
}

// OpenSTA's input slew and output load are those of the configuration
TEST_F(CalcSdf, SdcCarriesTheConfiguration)
{
    auto config = readConfig("config/sg13g2.toml");
    std::string sdc = readAll("build/sdf/imtau_test.sdc");
    std::smatch found;
    ASSERT_TRUE(std::regex_search(sdc, found, std::regex("\\nset_input_transition ([0-9.e+-]+) \\[all_inputs\\]\\n"))) << sdc;
    EXPECT_NEAR(std::stod(found[1]) * 1e-9, config.design.inputSlew, 1e-9 * config.design.inputSlew);
    ASSERT_TRUE(std::regex_search(sdc, found, std::regex("\\nset_load ([0-9.e+-]+) \\[all_outputs\\]\\n"))) << sdc;
    EXPECT_NEAR(std::stod(found[1]) * 1e-12, config.design.outputLoad, 1e-9 * config.design.outputLoad);

    // and the calculator's slew at every input port
    for (const auto& port : {"adder_a[0]", "mux_select[3]"}) {
        ASSERT_TRUE(slews_.count(port)) << port;
        EXPECT_NEAR(slews_.at(port)[0] * 1e-12, config.design.inputSlew, 1e-18);
    }
}
