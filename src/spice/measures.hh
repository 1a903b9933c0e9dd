// Measures printed by ngspice
#pragma once

#include <map>
#include <string>
#include <vector>

namespace imtau::spice {

using Measures = std::map<std::string, double>;

// Take exactly the expected names from ngspice output lines "name = value". A name that is
// missing, printed twice, printed without a number or as nan is an error naming the deck.
Measures readMeasures(const std::string& output, const std::vector<std::string>& expected, const std::string& deck);

}  // namespace imtau::spice
