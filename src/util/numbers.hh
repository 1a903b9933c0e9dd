// Comparing grid values
#pragma once

#include <algorithm>
#include <cmath>
#include <vector>

namespace imtau {

// Whether value equals one of values within a relative 1e-6.
inline bool isAmong(double value, const std::vector<double>& values)
{
    return std::any_of(values.begin(), values.end(), [value](double other) {
        return std::abs(value - other) <= 1e-6 * std::max(std::abs(value), std::abs(other));
    });
}

}  // namespace imtau
