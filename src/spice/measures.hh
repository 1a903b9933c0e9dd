// Measures printed by ngspice
#pragma once

#include <map>
#include <string>
#include <vector>

namespace imtau::spice {

using Measures = std::map<std::string, double>;

// First line of a deck or job name, without its line end. Errors name a deck by this line, never
// by its whole text.
std::string titleLine(const std::string& deck);

// SHA-256 over one "name=value" line per measure, in name order, each value in the shortest text
// that reads back to the same double (formatNumber). The cache stores it beside the measures.
std::string measuresDigest(const Measures& measures);

// Take exactly the expected names from ngspice output lines "name = value", and the optional ones
// that were printed. An expected name that is missing, or any name printed twice, printed without
// a number or as nan, is an error naming the first line of label.
Measures readMeasures(const std::string& output, const std::vector<std::string>& expected, const std::string& label,
                      const std::vector<std::string>& optional = {});

// Names of a sweep printed point by point: name[k] of each name for k below count.
std::vector<std::string> sweepNames(const std::vector<std::string>& names, int count);

// A measure that must be positive, and the size of one that carries the sign of its ramp (a charge).
// Zero, or a negative value where a positive one is needed, is an error naming the first line of label.
double positiveMeasure(const Measures& measures, const std::string& name, const std::string& label);
double measureMagnitude(const Measures& measures, const std::string& name, const std::string& label);

}  // namespace imtau::spice
