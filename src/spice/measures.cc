// Measures printed by ngspice
#include "spice/measures.hh"

#include "util/sha256.hh"
#include "util/error.hh"
#include "util/format.hh"

#include <cmath>
#include <set>
#include <sstream>

namespace imtau::spice {

namespace {

std::string trim(const std::string& text)
{
    size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

}  // namespace

std::string titleLine(const std::string& deck)
{
    std::string title = deck.substr(0, deck.find('\n'));
    if (!title.empty() && title.back() == '\r')
        title.pop_back();
    return title;
}

std::string measuresDigest(const Measures& measures)
{
    std::string text;
    for (const auto& [name, value] : measures)
        text += name + "=" + formatNumber(value) + "\n";
    return sha256(text);
}

Measures readMeasures(const std::string& output, const std::vector<std::string>& expected, const std::string& label,
                      const std::vector<std::string>& optional)
{
    std::string deck = titleLine(label);
    std::set<std::string> wanted(expected.begin(), expected.end());
    wanted.insert(optional.begin(), optional.end());
    Measures found;
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        size_t equals = line.find('=');
        if (equals == std::string::npos)
            continue;
        std::string name = trim(line.substr(0, equals));
        if (!wanted.count(name))
            continue;

        // the value is the first word after '='; meas lines add "targ= ..." after it
        std::istringstream rest(line.substr(equals + 1));
        std::string word;
        rest >> word;
        if (word.empty())
            throw Error(deck + ": measure " + name + " failed (printed with no value)");
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
            throw Error(deck + ": measure " + name + " is not a number: '" + word + "'");
        if (found.count(name))
            throw Error(deck + ": measure " + name + " printed twice");
        found[name] = value;
    }

    for (const auto& name : expected)
        if (!found.count(name))
            throw Error(deck + ": measure " + name + " missing from ngspice output");
    return found;
}

double positiveMeasure(const Measures& measures, const std::string& name, const std::string& label)
{
    std::string deck = titleLine(label);
    double value = measures.at(name);
    if (!(value > 0))
        throw Error(deck + ": " + name + " must be positive, got " + formatNumber(value));
    return value;
}

double measureMagnitude(const Measures& measures, const std::string& name, const std::string& label)
{
    std::string deck = titleLine(label);
    double value = std::abs(measures.at(name));
    if (!(value > 0))
        throw Error(deck + ": " + name + " must not be zero");
    return value;
}

std::vector<std::string> sweepNames(const std::vector<std::string>& names, int count)
{
    std::vector<std::string> expected;
    for (int k = 0; k < count; ++k)
        for (const auto& name : names)
            expected.push_back(name + "[" + std::to_string(k) + "]");
    return expected;
}

}  // namespace imtau::spice
