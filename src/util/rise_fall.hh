// Rise and fall, with their Liberty names
#pragma once

#include <array>
#include <cstddef>
#include <string>

namespace imtau {

// An edge of a signal. Tables and measures of an output edge carry the Liberty names below, in
// the deck's echo lines, in cells.json and in the library alike.
enum class RiseFall { Rise, Fall };

constexpr std::array<RiseFall, 2> riseAndFall{RiseFall::Rise, RiseFall::Fall};

// position in a two-element array: 0 for rise, 1 for fall
constexpr std::size_t index(RiseFall edge) { return edge == RiseFall::Rise ? 0 : 1; }
constexpr RiseFall opposite(RiseFall edge) { return edge == RiseFall::Rise ? RiseFall::Fall : RiseFall::Rise; }

// "rise", "fall"
inline std::string nameOf(RiseFall edge) { return edge == RiseFall::Rise ? "rise" : "fall"; }

// delay table of an output edge: cell_rise, cell_fall
inline std::string cellTable(RiseFall edge) { return "cell_" + nameOf(edge); }

// slew table of an output edge: rise_transition, fall_transition
inline std::string transitionTable(RiseFall edge) { return nameOf(edge) + "_transition"; }

// pin capacitance on an input edge: rise_capacitance, fall_capacitance
inline std::string capacitanceName(RiseFall edge) { return nameOf(edge) + "_capacitance"; }

}  // namespace imtau
