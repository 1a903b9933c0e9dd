// Wire term of an RC tree
#pragma once

#include "wire/description.hh"

#include <map>
#include <string>
#include <vector>

namespace imtau::wire {

// 50% points of the formula card: ln 2 of a single pole, and a uniform RC line's own R times C
constexpr double lumpedCoefficient = 0.69;
constexpr double distributedCoefficient = 0.38;

struct SinkTerm {
    std::string sink;
    double elmore = 0;             // seconds: each resistance on the path times the capacitance beyond it
    double elmoreByCapacitance = 0;  // each capacitance times the resistance its path shares with the sink's
    double secondMoment = 0;       // square seconds
    double delay = 0;              // 50% at the sink after 50% at the driver, for a step at the driver
    double slew = 0;               // 20 to 80% at the sink for a step at the driver: ln 4 times the
                                   // standard deviation of the impulse response, sqrt(2 m2 - m1^2)
};

// The two Elmore sums are one constant and must agree to this share of it.
constexpr double ordersAgreement = 1e-9;
bool ordersAgree(double first, double second);

// Every sink of the net, in the net's order, with pinCapacitance (farads) on the pin and port
// nodes that it names. Sums that disagree are an error naming the description's file and the
// net's line.
std::vector<SinkTerm> sinkTerms(const Net& net, const std::map<std::string, double>& pinCapacitance,
                                const std::filesystem::path& file);

// Slew at a sink for a driver's slew: the root sum of squares with the sink's step slew
double sinkSlew(double driverSlew, double stepSlew);

}  // namespace imtau::wire
