// Liberty function minimisation tests

#include "cells/logic.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdint>

using namespace imtau::cells;

namespace {

bool bitOf(std::uint64_t word, unsigned bit)
{
    return word >> bit & 1u;
}

// Logic with one output Y whose table comes from the bits of truth (bit v is vector v)
CellLogic logicOf(const std::vector<std::string>& inputs, std::uint64_t truth, std::uint64_t unknown = 0)
{
    CellLogic logic;
    logic.inputs = inputs;
    logic.outputs = {"Y"};
    logic.power = "VDD";
    logic.ground = "VSS";
    logic.table.assign(1, {});
    for (unsigned vector = 0; vector < (1u << inputs.size()); ++vector) {
        const bool high = bitOf(truth, vector), undriven = bitOf(unknown, vector);
        logic.table[0].push_back(undriven ? Level::Unknown : high ? Level::High : Level::Low);
    }
    return logic;
}

// Same logic with the inputs listed in another order
CellLogic permuted(const CellLogic& logic, const std::vector<std::size_t>& order)
{
    CellLogic result = logic;
    result.inputs.clear();
    for (std::size_t place : order)
        result.inputs.push_back(logic.inputs[place]);
    for (unsigned vector = 0; vector < logic.table[0].size(); ++vector) {
        unsigned original = 0;
        for (std::size_t k = 0; k < order.size(); ++k)
            original |= (vector >> k & 1u) << order[k];
        result.table[0][vector] = logic.table[0][original];
    }
    return result;
}

// Function read back over every vector that the table drives
void expectExact(const CellLogic& logic, const std::string& function)
{
    for (unsigned vector = 0; vector < logic.table[0].size(); ++vector) {
        if (logic.table[0][vector] == Level::Unknown)
            continue;
        std::map<std::string, bool> levels;
        for (std::size_t i = 0; i < logic.inputs.size(); ++i)
            levels[logic.inputs[i]] = vector >> i & 1u;
        ASSERT_EQ(evaluateFunction(function, levels), logic.table[0][vector] == Level::High)
            << function << " at vector " << vector;
    }
}

// Deterministic 64-bit generator
std::uint64_t nextRandom(std::uint64_t& state)
{
    state = state * 6364136223846793005ull + 1442695040888963407ull;
    return state ^ (state >> 29);
}

}  // namespace

TEST(CellsLogicFunction, ConstantsAndSingleLiterals)
{
    EXPECT_EQ(functionOf(logicOf({"A"}, 0b00), 0), "0");
    EXPECT_EQ(functionOf(logicOf({"A"}, 0b11), 0), "1");
    EXPECT_EQ(functionOf(logicOf({"A"}, 0b10), 0), "A");
    EXPECT_EQ(functionOf(logicOf({"A"}, 0b01), 0), "!A");
    EXPECT_EQ(functionOf(logicOf({"A", "B"}, 0b1110), 0), "A|B");
    EXPECT_EQ(functionOf(logicOf({"A", "B"}, 0b0001), 0), "!(A|B)");
    EXPECT_EQ(functionOf(logicOf({"A", "B"}, 0b1000), 0), "A&B");
    EXPECT_EQ(functionOf(logicOf({"A", "B"}, 0b0110), 0), "!A&B|A&!B");
}

TEST(CellsLogicFunction, UnknownVectorsAreDontCares)
{
    // Y = A where driven, so the unknown vectors widen the cover to a single literal
    const CellLogic logic = logicOf({"A", "B"}, 0b1010, 0b0011);
    EXPECT_EQ(functionOf(logic, 0), "A");
    EXPECT_THROW(functionOf(logicOf({"A"}, 0, 0b11), 0), imtau::Error);
}

TEST(CellsLogicFunction, EveryThreeInputFunctionIsExact)
{
    for (std::uint64_t truth = 0; truth < 256; ++truth) {
        const CellLogic logic = logicOf({"A", "B", "C"}, truth);
        SCOPED_TRACE(truth);
        expectExact(logic, functionOf(logic, 0));
    }
}

TEST(CellsLogicFunction, RandomSixInputFunctionsAreExact)
{
    std::uint64_t state = 12345;
    const std::vector<std::string> inputs = {"A", "B", "C", "D", "E", "F"};
    for (int trial = 0; trial < 200; ++trial) {
        const std::uint64_t truth = nextRandom(state);
        const std::uint64_t unknown = trial % 2 ? nextRandom(state) & nextRandom(state) & nextRandom(state) : 0;
        const CellLogic logic = logicOf(inputs, truth, unknown);
        SCOPED_TRACE(trial);
        expectExact(logic, functionOf(logic, 0));
    }
}

TEST(CellsLogicFunction, CyclicCoverIsIndependentOfInputOrder)
{
    // Minterms 0 1 2 5 6 7 have two minimal covers of three terms each
    const CellLogic logic = logicOf({"A", "B", "C"}, 0b11100111);
    const std::string function = functionOf(logic, 0);
    EXPECT_EQ(function, "!A&B|A&C|!B&!C");
    expectExact(logic, function);

    const std::vector<std::vector<std::size_t>> orders = {{2, 1, 0}, {1, 2, 0}, {2, 0, 1}};
    for (const auto& order : orders) {
        const CellLogic other = permuted(logic, order);
        EXPECT_EQ(functionOf(other, 0), function) << "order " << order[0] << order[1] << order[2];
    }
}

TEST(CellsLogicFunction, RandomCoversAreIndependentOfInputOrder)
{
    std::uint64_t state = 777;
    const std::vector<std::string> inputs = {"A", "B", "C", "D", "E"};
    for (int trial = 0; trial < 100; ++trial) {
        const CellLogic logic = logicOf(inputs, nextRandom(state) & 0xffffffffu);
        const CellLogic reversed = permuted(logic, {4, 3, 2, 1, 0});
        SCOPED_TRACE(trial);
        EXPECT_EQ(functionOf(logic, 0), functionOf(reversed, 0));
        expectExact(reversed, functionOf(reversed, 0));
    }
}

TEST(CellsLogicFunction, InputLimit)
{
    std::vector<std::string> inputs;
    for (int k = 0; k < kMaxInputs; ++k)
        inputs.push_back("I" + std::to_string(k));

    // Parity at the limit is the worst case for a sum of products
    CellLogic logic = logicOf(inputs, 0);
    for (unsigned vector = 0; vector < logic.table[0].size(); ++vector)
        logic.table[0][vector] = __builtin_popcount(vector) % 2 ? Level::High : Level::Low;
    const std::string function = functionOf(logic, 0);
    EXPECT_EQ(std::count(function.begin(), function.end(), '|'), 127);
    expectExact(logic, function);

    // One input past it
    logic.inputs.push_back("I8");
    logic.table[0].resize(logic.table[0].size() * 2, Level::Low);
    EXPECT_THROW(functionOf(logic, 0), imtau::Error);
}

TEST(CellsLogicFunction, BadOutputOrTableFails)
{
    CellLogic logic = logicOf({"A", "B"}, 0b1000);
    EXPECT_THROW(functionOf(logic, 1), imtau::Error);
    EXPECT_THROW(functionOf(logic, -1), imtau::Error);
    logic.table[0].pop_back();
    EXPECT_THROW(functionOf(logic, 0), imtau::Error);
}

TEST(CellsLogicFunction, EvaluatorReadsLibertySyntax)
{
    const std::map<std::string, bool> levels = {{"A", true}, {"B", false}, {"C1", true}};
    EXPECT_TRUE(evaluateFunction("A", levels));
    EXPECT_FALSE(evaluateFunction("!A", levels));
    EXPECT_FALSE(evaluateFunction("A'", levels));
    EXPECT_TRUE(evaluateFunction("A&!B", levels));
    EXPECT_TRUE(evaluateFunction("A*B + C1", levels));
    EXPECT_TRUE(evaluateFunction("B | A & C1", levels));
    EXPECT_FALSE(evaluateFunction("!(A&C1)|B", levels));
    EXPECT_TRUE(evaluateFunction("A^B", levels));
    EXPECT_FALSE(evaluateFunction("(A^C1)|0", levels));
    EXPECT_TRUE(evaluateFunction("1&(B)'", levels));
}

TEST(CellsLogicFunction, EvaluatorRejectsGarbledFunctions)
{
    const std::map<std::string, bool> levels = {{"A", true}, {"B", false}};
    for (const std::string text : {"", "A&", "(A|B", "A B", "A|&B", "A)", "nokit", "A%B"}) {
        SCOPED_TRACE(text);
        EXPECT_THROW(evaluateFunction(text, levels), imtau::Error);
    }
}
