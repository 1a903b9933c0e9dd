// Liberty internals
#pragma once

#include "liberty/library.hh"
#include "util/numbers.hh"
#include "util/rise_fall.hh"

#include <string>
#include <vector>

namespace imtau::liberty::detail {

// An index axis must hold at least two finite points in strictly increasing order.
void checkAxis(const std::vector<double>& axis, const std::string& what);

using imtau::isAmong;

// A number for messages, non-finite values included.
std::string show(double value);

// "sg13g2_nand2_1 arc A -> Y when B", for messages
std::string arcName(const Cell& cell, const OutputPin& pin, const TimingArc& arc);

// Evaluate a model at one point; a throw or a non-finite result becomes an Error naming where.
double evaluate(const Model& model, double slew, double load, const std::string& where);

// The four tables of an arc, in the order they are written
struct TableModel {
    std::string name;
    const Model* model;
};
std::vector<TableModel> tablesOf(const TimingArc& arc);

}  // namespace imtau::liberty::detail
