// Model-form study checks
#include "cells/form_study.hh"
#include "cells/grid.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <map>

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
