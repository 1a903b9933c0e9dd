// Kit cell netlists

#include "kit/netlist.hh"

#include "util/error.hh"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace imtau::kit {

namespace {

struct Card {
    int line = 0;
    std::string text;
};

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

bool contains(const std::string& text, const std::string& part)
{
    return lower(text).find(part) != std::string::npos;
}

// Join continuation lines and drop comments
std::vector<Card> readCards(const std::filesystem::path& file)
{
    std::ifstream in(file);
    if (!in)
        throw Error(file, 0, "cannot open SPICE file");

    std::vector<Card> cards;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        const auto first = text.find_first_not_of(" \t");
        if (first == std::string::npos || text[first] == '*')
            continue;

        if (text[first] == '+') {
            if (cards.empty())
                throw Error(file, number, "continuation line with no card before it");
            cards.back().text += ' ' + text.substr(first + 1);
            continue;
        }
        cards.push_back({number, text.substr(first)});
    }
    return cards;
}

// Split a card into words, with "w = 1u" read as "w=1u"
std::vector<std::string> wordsOf(const std::string& text)
{
    std::string spaced;
    for (char c : text) {
        if (c == '=')
            spaced += " = ";
        else
            spaced += c;
    }

    std::vector<std::string> loose;
    std::istringstream stream(spaced);
    for (std::string word; stream >> word;)
        loose.push_back(word);

    std::vector<std::string> words;
    for (std::size_t i = 0; i < loose.size(); ++i) {
        if (loose[i] == "=" && !words.empty() && i + 1 < loose.size()) {
            words.back() += '=' + loose[++i];
            continue;
        }
        words.push_back(loose[i]);
    }
    return words;
}

// Read a number with an optional SPICE scale suffix
bool parseValue(const std::string& text, double& value)
{
    std::size_t end = 0;
    if (end < text.size() && (text[end] == '+' || text[end] == '-'))
        ++end;
    std::size_t digits = 0;
    while (end < text.size() && std::isdigit(static_cast<unsigned char>(text[end]))) {
        ++end;
        ++digits;
    }
    if (end < text.size() && text[end] == '.') {
        ++end;
        while (end < text.size() && std::isdigit(static_cast<unsigned char>(text[end]))) {
            ++end;
            ++digits;
        }
    }
    if (digits == 0)
        return false;

    // Exponent only where digits follow, because "1e" is not a number
    if (end < text.size() && (text[end] == 'e' || text[end] == 'E')) {
        std::size_t mark = end + 1;
        if (mark < text.size() && (text[mark] == '+' || text[mark] == '-'))
            ++mark;
        if (mark < text.size() && std::isdigit(static_cast<unsigned char>(text[mark]))) {
            while (mark < text.size() && std::isdigit(static_cast<unsigned char>(text[mark])))
                ++mark;
            end = mark;
        }
    }

    const char* begin = text.data() + (text[0] == '+' ? 1 : 0);
    const auto result = std::from_chars(begin, text.data() + end, value);
    if (result.ec != std::errc() || result.ptr != text.data() + end)
        return false;

    static const std::vector<std::pair<std::string, double>> scales = {
        {"", 1.0},      {"f", 1e-15},  {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3},    {"k", 1e3},    {"meg", 1e6}, {"g", 1e9},  {"t", 1e12},
    };
    const std::string suffix = lower(text.substr(end));
    for (const auto& [name, scale] : scales) {
        if (suffix == name) {
            value *= scale;
            return std::isfinite(value);
        }
    }
    return false;
}

Transistor readTransistor(const std::filesystem::path& file, const Card& card,
                          const std::vector<std::string>& words)
{
    Transistor device;
    device.name = words[0];

    // Nodes and model come before the first parameter
    auto firstParameter = std::find_if(words.begin(), words.end(),
                                       [](const std::string& w) { return w.find('=') != std::string::npos; });
    const std::vector<std::string> head(words.begin() + 1, firstParameter);
    if (head.size() != 5)
        throw Error(file, card.line, "device " + device.name + " is not a four-terminal MOS card");
    device.model = head[4];
    if (!contains(device.model, "nmos") && !contains(device.model, "pmos"))
        throw Error(file, card.line, "device " + device.name + " has unknown model " + device.model);
    device.drain = head[0];
    device.gate = head[1];
    device.source = head[2];
    device.bulk = head[3];

    // Read the parameters
    std::set<std::string> seen;
    for (auto word = firstParameter; word != words.end(); ++word) {
        const auto equals = word->find('=');
        const std::string key = lower(word->substr(0, equals));
        const std::string text = equals == std::string::npos ? std::string() : word->substr(equals + 1);
        double value = 0;
        if (equals == std::string::npos || key.empty() || !parseValue(text, value))
            throw Error(file, card.line, "device " + device.name + " has unreadable parameter '" + *word + "'");
        if (!seen.insert(key).second)
            throw Error(file, card.line, "device " + device.name + " gives " + key + " twice");

        if (key == "w") {
            device.width = value;
        } else if (key == "l") {
            device.length = value;
        } else if (key == "ad") {
            device.drainArea = value;
        } else if (key == "as") {
            device.sourceArea = value;
        } else if (key == "pd") {
            device.drainPerimeter = value;
        } else if (key == "ps") {
            device.sourcePerimeter = value;
        } else if (key == "ng" || key == "m") {
            if (value < 1 || value > 1e6 || value != std::floor(value))
                throw Error(file, card.line, "device " + device.name + " needs a whole count for " + key +
                                                 ", not '" + text + "'");
            (key == "ng" ? device.fingers : device.multiplier) = static_cast<int>(value);
        } else {
            throw Error(file, card.line, "device " + device.name + " has unknown parameter '" + *word + "'");
        }
    }

    // check the geometry
    if (!(device.width > 0))
        throw Error(file, card.line, "device " + device.name + " needs a positive w");
    if (!(device.length > 0))
        throw Error(file, card.line, "device " + device.name + " needs a positive l");
    return device;
}

}  // namespace

bool Transistor::isPmos() const
{
    return contains(model, "pmos");
}

Subcircuit readSubcircuit(const std::filesystem::path& file, const std::string& cell)
{
    const std::vector<Card> cards = readCards(file);

    // Find the .subckt card
    auto card = cards.begin();
    std::vector<std::string> words;
    for (; card != cards.end(); ++card) {
        words = wordsOf(card->text);
        if (words.size() >= 2 && lower(words[0]) == ".subckt" && lower(words[1]) == lower(cell))
            break;
    }
    if (card == cards.end())
        throw Error(file, 0, "no subcircuit " + cell);

    Subcircuit circuit;
    circuit.name = words[1];
    circuit.file = file;
    circuit.line = card->line;
    for (std::size_t i = 2; i < words.size(); ++i) {
        if (words[i].find('=') != std::string::npos || lower(words[i]) == "params:")
            throw Error(file, card->line, "subcircuit " + cell + " has parameters, which are not supported");
        circuit.ports.push_back(words[i]);
    }

    // Read devices up to .ends
    for (++card; card != cards.end(); ++card) {
        words = wordsOf(card->text);
        const std::string kind = lower(words[0]);
        if (kind == ".ends")
            return circuit;
        if (kind == ".subckt")
            break;
        if (kind[0] != 'x')
            throw Error(file, card->line, "unknown device card '" + words[0] + "' in " + cell);
        circuit.devices.push_back(readTransistor(file, *card, words));
    }
    throw Error(file, circuit.line, "subcircuit " + cell + " has no .ends");
}

}  // namespace imtau::kit
