// Table lookup
#include "liberty/detail.hh"
#include "liberty/library.hh"
#include "util/error.hh"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace imtau::liberty {

namespace {

// Find the interval holding value and the position within it, as OpenSTA's findAxisIndex does.
// The last point falls in the last interval; beyond a relative 1e-9 of either end is an error.
void locate(const std::vector<double>& axis, double value, const char* name, std::size_t& lower, double& fraction) {
    double first = axis.front();
    double last = axis.back();
    double span = last - first;
    auto slack = [&](double end) { return 1e-9 * (end != 0 ? std::fabs(end) : span); };
    if (!std::isfinite(value) || value < first - slack(first) || value > last + slack(last))
        throw Error(std::string("table lookup: ") + name + " " + detail::show(value) + " lies outside the index [" +
                    detail::show(first) + ", " + detail::show(last) + "]");

    double clamped = std::min(std::max(value, first), last);
    std::size_t upper = axis.size() - 1;
    lower = 0;
    while (lower + 1 < upper) {
        std::size_t middle = (lower + upper) / 2;
        if (clamped >= axis[middle])
            lower = middle;
        else
            upper = middle;
    }
    fraction = (clamped - axis[lower]) / (axis[lower + 1] - axis[lower]);
}

}  // namespace

namespace detail {

std::string show(double value) {
    std::ostringstream text;
    text.precision(10);
    text << value;
    return text.str();
}

void checkAxis(const std::vector<double>& axis, const std::string& what) {
    if (axis.size() < 2) throw Error(what + " has " + std::to_string(axis.size()) + " point(s), at least 2 are needed");
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i])) throw Error(what + " point " + std::to_string(i) + " is not finite");
        if (i > 0 && !(axis[i] > axis[i - 1]))
            throw Error(what + " is not strictly increasing at point " + std::to_string(i) + " (" + show(axis[i - 1]) +
                        " then " + show(axis[i]) + ")");
    }
}

}  // namespace detail

double bilinear(const Table& table, double slew, double load) {
    // Check the table
    detail::checkAxis(table.slews, "table slew index");
    detail::checkAxis(table.loads, "table load index");
    if (table.values.size() != table.slews.size())
        throw Error("table has " + std::to_string(table.values.size()) + " rows for " +
                    std::to_string(table.slews.size()) + " slews");
    for (std::size_t i = 0; i < table.values.size(); ++i)
        if (table.values[i].size() != table.loads.size())
            throw Error("table row " + std::to_string(i) + " has " + std::to_string(table.values[i].size()) +
                        " values for " + std::to_string(table.loads.size()) + " loads");

    // Interpolate in both axes
    std::size_t row = 0, column = 0;
    double x = 0, y = 0;
    locate(table.slews, slew, "slew", row, x);
    locate(table.loads, load, "load", column, y);
    double v00 = table.values[row][column];
    double v01 = table.values[row][column + 1];
    double v10 = table.values[row + 1][column];
    double v11 = table.values[row + 1][column + 1];
    return (1 - x) * (1 - y) * v00 + x * (1 - y) * v10 + x * y * v11 + (1 - x) * y * v01;
}

}  // namespace imtau::liberty
