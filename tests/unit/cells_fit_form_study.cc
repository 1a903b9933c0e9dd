// Model-form study checks
#include "cells/form_study.hh"
#include "cells/grid.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace imtau::cells;

namespace {

// A smooth surface whose bend in load grows with slew, as a slow input does to a real gate.
FormSweep curvedSweep() {
    FormSweep sweep;
    sweep.tp0 = 8e-12;
    sweep.cin = 4e-15;
    sweep.topLoad = 200e-15;
    sweep.slews = geometric(7e-12, 800e-12, 17);
    sweep.loads = geometric(0.5e-15, 250e-15, 14);
    for (double slew : sweep.slews) {
        sweep.values.emplace_back();
        for (double load : sweep.loads) {
            const double effort = load / sweep.cin;
            const double sigma = slew / sweep.tp0;
            const double bend = 0.35 * sigma * effort / (effort + 0.5 * sigma);
            sweep.values.back().push_back(sweep.tp0 * (0.7 + 1.1 * effort + 0.12 * sigma + bend));
        }
    }
    return sweep;
}

}  // namespace

TEST(CellsFitFormStudy, SplinesBeatTheStraightLine) {
    const std::vector<FormScore> scores = studyForms(curvedSweep());
    std::cout << formStudyTable(scores);
    ASSERT_EQ(scores.size(), 5u);

    std::map<std::string, double> worst;
    for (const auto& entry : scores) {
        EXPECT_GT(entry.judged, 0);
        worst[entry.form] = entry.worstRatio;
    }
    EXPECT_LT(worst.at("d"), worst.at("a"));
    EXPECT_LT(worst.at("e"), worst.at("a"));
    EXPECT_LT(worst.at("d"), 1.0);
    EXPECT_LT(worst.at("e"), 1.0);
}

TEST(CellsFitFormStudy, JudgesOnlyInsideTheDomain) {
    const FormSweep sweep = curvedSweep();
    for (const auto& entry : studyForms(sweep)) {
        EXPECT_GE(entry.worst.slew, 10e-12);
        EXPECT_LE(entry.worst.slew, 640e-12);
        EXPECT_GE(entry.worst.load, 1e-15);
        EXPECT_LE(entry.worst.load, sweep.topLoad);
    }
}

TEST(CellsFitFormStudy, TableHasOneRowPerForm) {
    const std::string table = formStudyTable(studyForms(curvedSweep()));
    int lines = 0;
    for (char c : table)
        lines += c == '\n' ? 1 : 0;
    EXPECT_EQ(lines, 3 + 5 + 1);
    EXPECT_EQ(table.rfind("====", 0), 0u);
}

TEST(CellsFitFormStudy, RefusesARaggedSweep) {
    FormSweep sweep = curvedSweep();
    sweep.values[3].pop_back();
    EXPECT_THROW(studyForms(sweep), imtau::Error);

    sweep = curvedSweep();
    sweep.values[2][2] = std::nan("");
    EXPECT_THROW(studyForms(sweep), imtau::Error);
}

namespace {

FormScore scored(const std::string& form, double worstRatio, int judged = 12) {
    FormScore entry;
    entry.form = form;
    entry.description = "form " + form;
    entry.worstRatio = worstRatio;
    entry.worst = {80e-12, 12.5e-15, 30e-12};
    entry.modelled = 31.4e-12;
    entry.judged = judged;
    return entry;
}

// Cells of the table row of one form, split at white space.
std::vector<std::string> rowOf(const std::string& table, const std::string& form) {
    std::istringstream lines(table);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::vector<std::string> cells;
        std::string word;
        while (words >> word)
            cells.push_back(word);
        if (!cells.empty() && cells.front() == form)
            return cells;
    }
    ADD_FAILURE() << "the table has no row for form " << form;
    return {};
}

// Values exactly linear in load at every slew, and linear in log slew, so forms a to c are
// exact wherever the sweep is undisturbed. Two left-out points on training slews are raised.
FormSweep raisedSweep(double firstRaise, double secondRaise) {
    FormSweep sweep;
    sweep.tp0 = 8e-12;
    sweep.cin = 2e-15;
    sweep.topLoad = 64e-15;
    sweep.slews = {10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12, 640e-12};
    sweep.loads = {1e-15, 2e-15, 4e-15, 8e-15, 16e-15, 32e-15, 64e-15};
    for (double slew : sweep.slews) {
        sweep.values.emplace_back();
        for (double load : sweep.loads)
            sweep.values.back().push_back(5e-12 + 1e-12 * std::log(slew / 10e-12) / std::log(2.0) +
                                          0.9e-12 * load / 1e-15);
    }
    sweep.values[2][3] += firstRaise;   // 40 ps, 8 fF
    sweep.values[4][1] += secondRaise;  // 160 ps, 2 fF
    return sweep;
}

}  // namespace

TEST(CellsFitFormStudy, ChosenFormAtItsShareLimit) {
    const std::vector<FormScore> atLimit = {scored("a", 2.5), scored("e", 1.0)};
    std::cout << "form e at 1.0: '" << chosenFormMiss(atLimit) << "'\n";
    EXPECT_EQ(chosenFormMiss(atLimit), "");

    const std::vector<FormScore> pastLimit = {scored("a", 0.5), scored("e", 1.0001)};
    const std::string miss = chosenFormMiss(pastLimit);
    std::cout << "form e at 1.0001: " << miss << '\n';
    EXPECT_NE(miss, "");
    EXPECT_EQ(miss.find('\n'), std::string::npos);
    EXPECT_NE(miss.find("form e"), std::string::npos);
    EXPECT_NE(miss.find("1.0001"), std::string::npos);
    EXPECT_NE(miss.find("slew 80.0 ps"), std::string::npos);
    EXPECT_NE(miss.find("load 12.50 fF"), std::string::npos);

    const std::vector<FormScore> notANumber = {scored("e", std::nan(""))};
    std::cout << "form e at NaN: " << chosenFormMiss(notANumber) << '\n';
    EXPECT_NE(chosenFormMiss(notANumber), "");
}

TEST(CellsFitFormStudy, ChosenFormThatCannotBeJudgedMisses) {
    const std::vector<FormScore> withoutE = {scored("a", 0.2), scored("d", 0.1)};
    std::cout << "no form e: " << chosenFormMiss(withoutE) << '\n';
    EXPECT_NE(chosenFormMiss(withoutE), "");
    EXPECT_NE(chosenFormMiss({}), "");

    const std::vector<FormScore> judgedNone = {scored("a", 0.2), scored("e", 0.1, 0)};
    std::cout << "form e judged 0 points: " << chosenFormMiss(judgedNone) << '\n';
    EXPECT_NE(chosenFormMiss(judgedNone), "");

    const std::vector<FormScore> judgedOne = {scored("a", 0.2), scored("e", 0.1, 1)};
    EXPECT_EQ(chosenFormMiss(judgedOne), "");
}

TEST(CellsFitFormStudy, OtherFormsMissingDoNotCount) {
    for (const auto& scores : {std::vector<FormScore>{scored("a", 4.0), scored("e", 0.9), scored("d", 1.5)},
                               std::vector<FormScore>{scored("e", 0.9), scored("d", 1.5), scored("a", 4.0)}}) {
        std::cout << "form e at 0.9 beside misses of a and d: '" << chosenFormMiss(scores) << "'\n";
        EXPECT_EQ(chosenFormMiss(scores), "");
    }
}

TEST(CellsFitFormStudy, TableFiguresMatchAHandCalculation) {
    // Form a draws a line through the training loads of a training slew. At 40 ps these hold
    // 10.6 ps (4 fF) and 21.4 ps (16 fF), so at 8 fF it gives 10.6 + 10.8 * 4 / 12 = 14.2 ps.
    // At 160 ps they hold 9.9 ps (1 fF) and 12.6 ps (4 fF), so at 2 fF it gives 10.8 ps.
    // Both raised values stay under 40 ps, where the allowed error is 1.4 ps, so a raise of
    // 4.2 ps is a ratio of 3 and one of 2.8 ps a ratio of 2.
    struct Case {
        double firstRaise, secondRaise;
        double slewPs, loadFf, measuredPs, modelledPs;
    };
    for (const Case& expected : {Case{4.2e-12, 2.8e-12, 40, 8, 18.4, 14.2}, Case{2.8e-12, 4.2e-12, 160, 2, 15.0, 10.8}}) {
        const std::string table = formStudyTable(studyForms(raisedSweep(expected.firstRaise, expected.secondRaise)));
        std::cout << table;

        // read the last six cells of the row of form a
        const std::vector<std::string> row = rowOf(table, "a");
        ASSERT_GE(row.size(), 8u);
        const auto figure = [&](std::size_t fromEnd) { return std::stod(row[row.size() - fromEnd]); };
        const double ratio = figure(6), slew = figure(5), load = figure(4), measured = figure(3), modelled = figure(2);
        std::cout << "form a worst " << ratio << " at " << slew << " ps, " << load << " fF, measured " << measured
                  << " ps, modelled " << modelled << " ps, expected " << expected.slewPs << " ps, " << expected.loadFf
                  << " fF, " << expected.measuredPs << " ps, " << expected.modelledPs << " ps\n";

        EXPECT_NEAR(ratio, 3.0, 0.006);
        EXPECT_NEAR(slew, expected.slewPs, 0.05);
        EXPECT_NEAR(load, expected.loadFf, 0.005);
        EXPECT_NEAR(measured, expected.measuredPs, 0.005);
        EXPECT_NEAR(modelled, expected.modelledPs, 0.005);
        EXPECT_EQ(row.back(), "33");
    }
}
