// Deck templates and measures
#include "spice/deck_template.hh"
#include "spice/measures.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <iostream>

using imtau::Error;
using imtau::spice::DeckTemplate;
using imtau::spice::readMeasures;

TEST(SpiceTemplate, RendersEveryField)
{
    auto deck = DeckTemplate::fromText("title {cell}\nc1 y 0 {load}\n", "t.sp");
    EXPECT_EQ(deck.render({{"cell", "inv"}, {"load", "1f"}}), "title inv\nc1 y 0 1f\n");
}

TEST(SpiceTemplate, FieldWithoutValueFailsWithLine)
{
    auto deck = DeckTemplate::fromText("title\nc1 y 0 {load}\n", "t.sp");
    try {
        deck.render({});
        FAIL() << "rendered without a value";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("t.sp:2"), std::string::npos) << error.what();
    }
}

TEST(SpiceTemplate, ValueWithoutFieldFails)
{
    auto deck = DeckTemplate::fromText("title\nc1 y 0 {load}\n", "t.sp");
    EXPECT_THROW(deck.render({{"load", "1f"}, {"slew", "10p"}}), Error);
}

TEST(SpiceTemplate, UnclosedFieldFails)
{
    auto deck = DeckTemplate::fromText("title\nc1 y 0 {load\n}\n", "t.sp");
    EXPECT_THROW(deck.render({{"load", "1f"}}), Error);
}

TEST(SpiceTemplate, MissingFileFails)
{
    EXPECT_THROW(DeckTemplate::load("decks/cell/nokit.sp"), Error);
}

TEST(SpiceMeasures, TakesOnlyExpectedNames)
{
    std::string output = "tf                  =  3.18e-11 targ=  1.1e-09 trig=  1.0e-09\ndelay_fall_0 = 1.5E-11\nother = 2\n";
    auto found = readMeasures(output, {"delay_fall_0", "tf"}, "deck");
    EXPECT_DOUBLE_EQ(found.at("delay_fall_0"), 1.5e-11);
    EXPECT_DOUBLE_EQ(found.at("tf"), 3.18e-11);
    EXPECT_EQ(found.count("other"), 0u);
}

TEST(SpiceMeasures, OptionalNamesAreReadWherePrinted)
{
    // a settled point prints its figures, an unsettled one only its levels
    auto settled = readMeasures("after_0 = 1.2\ncell_rise_0 = 2.5e-11\n", {"after_0"}, "deck", {"cell_rise_0"});
    EXPECT_DOUBLE_EQ(settled.at("cell_rise_0"), 2.5e-11);
    auto unsettled = readMeasures("after_0 = 0.9\n", {"after_0"}, "deck", {"cell_rise_0"});
    EXPECT_EQ(unsettled.count("cell_rise_0"), 0u);

    // an optional name is held to the same rules once printed
    EXPECT_THROW(readMeasures("after_0 = 1.2\ncell_rise_0 = nan\n", {"after_0"}, "deck", {"cell_rise_0"}), Error);
    EXPECT_THROW(readMeasures("after_0 = 1.2\ncell_rise_0 = 1e-11\ncell_rise_0 = 2e-11\n", {"after_0"}, "deck", {"cell_rise_0"}), Error);
    EXPECT_THROW(readMeasures("cell_rise_0 = 2.5e-11\n", {"after_0"}, "deck", {"cell_rise_0"}), Error);
}

TEST(SpiceMeasures, SweepNamesRunPointByPoint)
{
    EXPECT_EQ(imtau::spice::sweepNames({"vr", "c1"}, 2), (std::vector<std::string>{"vr[0]", "c1[0]", "vr[1]", "c1[1]"}));
    EXPECT_TRUE(imtau::spice::sweepNames({"vr"}, 0).empty());
}

TEST(SpiceMeasures, MissingMeasureNamesDeck)
{
    try {
        readMeasures("delay_fall_0 = 1e-11\n", {"delay_fall_0", "delay_rise_0"}, "cell/inv_2/A_Y");
        FAIL() << "missing measure accepted";
    } catch (const Error& error) {
        std::string text = error.what();
        EXPECT_NE(text.find("cell/inv_2/A_Y"), std::string::npos);
        EXPECT_NE(text.find("delay_rise_0"), std::string::npos);
    }
}

TEST(SpiceMeasures, FailedMeasureWithNoValueFails)
{
    EXPECT_THROW(readMeasures("delay_rise_0 = \n", {"delay_rise_0"}, "deck"), Error);
}

TEST(SpiceMeasures, GarbledValueFails)
{
    EXPECT_THROW(readMeasures("delay_rise_0 = 1.2e-1x\n", {"delay_rise_0"}, "deck"), Error);
    EXPECT_THROW(readMeasures("delay_rise_0 = nan\n", {"delay_rise_0"}, "deck"), Error);
    EXPECT_THROW(readMeasures("delay_rise_0 = failed\n", {"delay_rise_0"}, "deck"), Error);
}

TEST(SpiceMeasures, NamePrintedTwiceFails)
{
    EXPECT_THROW(readMeasures("x = 1\nx = 2\n", {"x"}, "deck"), Error);
}

TEST(SpiceMeasures, SignedAndPositiveMeasures)
{
    imtau::spice::Measures measures{{"q_node", -2.659e-15}, {"t50", 2.96e-11}, {"zero", 0}, {"negative", -1e-3}};
    EXPECT_DOUBLE_EQ(imtau::spice::measureMagnitude(measures, "q_node", "switch/output_node"), 2.659e-15);
    EXPECT_DOUBLE_EQ(imtau::spice::positiveMeasure(measures, "t50", "switch/req_tran"), 2.96e-11);
    EXPECT_THROW(imtau::spice::positiveMeasure(measures, "negative", "deck"), Error);
    EXPECT_THROW(imtau::spice::positiveMeasure(measures, "zero", "deck"), Error);
    EXPECT_THROW(imtau::spice::measureMagnitude(measures, "zero", "deck"), Error);
    try {
        imtau::spice::positiveMeasure(measures, "negative", "switch/slope_ac");
    } catch (const Error& error) {
        std::cout << "negative measure: " << error.what() << "\n";
        EXPECT_NE(std::string(error.what()).find("switch/slope_ac"), std::string::npos);
    }
}
