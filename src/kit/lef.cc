// Kit LEF reader
#include "kit/lef.hh"

#include "util/error.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <optional>
#include <set>
#include <string>
#include <vector>

namespace imtau::kit {

namespace {

struct Word {
    std::string text;
    int line = 0;
};

// Split a LEF file into words, dropping '#' comments. A quoted string is kept as one word, even
// across lines, because LEF58 properties carry whole rules, semicolons included, in strings.
std::vector<Word> words(const std::filesystem::path& lef) {
    std::ifstream in(lef);
    if (!in) throw Error(lef, 0, "cannot open the LEF file");
    std::vector<Word> result;
    std::string text;
    int line = 0;
    bool quoted = false;
    while (std::getline(in, text)) {
        ++line;
        std::size_t at = 0;

        // Finish a string begun on an earlier line
        if (quoted) {
            std::size_t close = text.find('"');
            result.back().text += '\n' + text.substr(0, close == std::string::npos ? close : close + 1);
            if (close == std::string::npos) continue;
            quoted = false;
            at = close + 1;
        }

        while (true) {
            std::size_t begin = text.find_first_not_of(" \t\r", at);
            if (begin == std::string::npos || text[begin] == '#') break;
            std::size_t end = 0;
            if (text[begin] == '"') {
                std::size_t close = text.find('"', begin + 1);
                quoted = close == std::string::npos;
                end = quoted ? text.size() : close + 1;
            } else {
                end = text.find_first_of(" \t\r#", begin);
                if (end == std::string::npos) end = text.size();
            }
            result.push_back({text.substr(begin, end - begin), line});
            if (quoted) break;
            at = end;
        }
    }
    if (quoted) throw Error(lef, result.back().line, "string is not closed");
    return result;
}

std::string upper(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::toupper(c); });
    return text;
}

// Keywords are matched in any case, since kits write both VIA and Via
bool is(const Word& word, const char* keyword) { return upper(word.text) == keyword; }

double positive(const std::filesystem::path& lef, const Word& word, const std::string& statement) {
    char* end = nullptr;
    double value = std::strtod(word.text.c_str(), &end);
    bool decimal = !word.text.empty() && word.text.find_first_not_of("0123456789+-.eE") == std::string::npos;
    if (!decimal || end != word.text.c_str() + word.text.size() || !std::isfinite(value) || value <= 0)
        throw Error(lef, word.line, statement + ": cannot read '" + word.text + "' as a positive number");
    return value;
}

// Blocks closed by END and their own name, and blocks closed by END and their keyword
const std::set<std::string> namedBlocks{"LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "SITE", "MACRO", "ARRAY"};
const std::set<std::string> keywordBlocks{"UNITS", "PROPERTYDEFINITIONS", "SPACING", "IRDROP", "NOISETABLE", "CORRECTIONTABLE"};

class TechLef {
public:
    explicit TechLef(const std::filesystem::path& lef) : lef_(lef), all_(words(lef)) {}

    RoutingLayer find(const std::string& name);

private:
    const Word* ahead(std::size_t count) const { return at_ + count < all_.size() ? &all_[at_ + count] : nullptr; }
    void skipStatement();
    void skipBlock(const std::string& closer);
    void readUnits();
    void readUnit(const char* unit);
    RoutingLayer readLayer();

    std::filesystem::path lef_;
    std::vector<Word> all_;
    std::size_t at_ = 0;
};

RoutingLayer TechLef::find(const std::string& name) {
    std::optional<RoutingLayer> found;
    while (at_ < all_.size()) {
        const Word& start = all_[at_];
        std::string keyword = upper(start.text);
        const Word* second = ahead(1);

        // Walk the top level only, so that a LAYER line inside a VIA or NONDEFAULTRULE is never taken
        if (keyword == "END" && second && is(*second, "LIBRARY")) break;
        if (keyword == "END") {
            at_ += 2;
        } else if (keyword == "UNITS") {
            readUnits();
        } else if (keyword == "BEGINEXT") {
            while (at_ < all_.size() && !is(all_[at_], "ENDEXT")) ++at_;
            if (at_ == all_.size()) throw Error(lef_, start.line, "BEGINEXT has no ENDEXT");
            ++at_;
        } else if (keywordBlocks.count(keyword)) {
            skipBlock(keyword);
        } else if (namedBlocks.count(keyword) && second) {
            if (keyword == "LAYER" && second->text == name && !found)
                found = readLayer();
            else
                skipBlock(second->text);
        } else {
            skipStatement();
        }
    }
    if (!found) throw Error(lef_, 0, "no LAYER " + name);
    return *found;
}

void TechLef::skipStatement() {
    const Word& start = all_[at_];
    while (at_ < all_.size() && all_[at_].text != ";") ++at_;
    if (at_ == all_.size()) throw Error(lef_, start.line, start.text + " is not ended by ';'");
    ++at_;
}

// Skip past END closer, where closer is a block's name or, for a keyword block, its keyword
void TechLef::skipBlock(const std::string& closer) {
    const Word& start = all_[at_];
    bool keyword = keywordBlocks.count(closer) > 0;
    for (at_ += keyword ? 1 : 2; at_ + 1 < all_.size(); ++at_) {
        const Word& next = all_[at_ + 1];
        if (is(all_[at_], "END") && (keyword ? is(next, closer.c_str()) : next.text == closer)) {
            at_ += 2;
            return;
        }
    }
    throw Error(lef_, start.line, start.text + (keyword ? "" : " " + closer) + " has no END " + closer);
}

void TechLef::readUnits() {
    const Word& start = all_[at_];
    ++at_;
    while (true) {
        const Word* next = ahead(0);
        if (!next) throw Error(lef_, start.line, "UNITS has no END UNITS");
        if (is(*next, "END")) {
            const Word* closer = ahead(1);
            if (!closer || !is(*closer, "UNITS")) throw Error(lef_, start.line, "UNITS has no END UNITS");
            at_ += 2;
            return;
        }
        if (is(*next, "CAPACITANCE"))
            readUnit("PICOFARADS");
        else if (is(*next, "RESISTANCE"))
            readUnit("OHMS");
        else
            skipStatement();
    }
}

// Accept only the unit that LEF fixes for the quantity. The number after it is a convert factor
// for database precision (the LEF reference's own example has RESISTANCE OHMS 10000), so layer
// values are read unscaled whatever it is.
void TechLef::readUnit(const char* unit) {
    const Word& quantity = all_[at_];
    const Word* name = ahead(1);
    const Word* factor = ahead(2);
    const Word* end = ahead(3);
    if (!name || !factor || !end) throw Error(lef_, quantity.line, "UNITS has no END UNITS");
    if (!is(*name, unit))
        throw Error(lef_, name->line, "UNITS " + quantity.text + " " + name->text + ": only " + unit + " is read");
    positive(lef_, *factor, "UNITS " + quantity.text + " " + name->text);
    if (end->text != ";") throw Error(lef_, factor->line, "UNITS " + quantity.text + " is not ended by ';'");
    at_ += 4;
}

RoutingLayer TechLef::readLayer() {
    RoutingLayer layer;
    layer.name = all_[at_ + 1].text;
    layer.line = all_[at_].line;
    std::string block = "LAYER " + layer.name;
    std::string unended = block + " has no END " + layer.name;
    at_ += 2;

    auto word = [&](std::size_t count) -> const Word& {
        const Word* found = ahead(count);
        if (!found) throw Error(lef_, layer.line, unended);
        return *found;
    };

    // Read 'keyword [qualifier] value ;' into a figure, once only
    struct Figure {
        const char* statement;
        double value = 0;
        int line = 0;
    };
    Figure width{"WIDTH"}, resistance{"RESISTANCE RPERSQ"}, area{"CAPACITANCE CPERSQDIST"}, edge{"EDGECAPACITANCE"};
    auto read = [&](Figure& figure, std::size_t valueAt) {
        const Word& start = word(0);
        if (figure.line)
            throw Error(lef_, start.line, block + " gives " + figure.statement + " again (first on line " + std::to_string(figure.line) + ")");
        const Word& number = word(valueAt);
        figure.value = positive(lef_, number, block + " " + figure.statement);
        if (word(valueAt + 1).text != ";")
            throw Error(lef_, number.line, block + " " + figure.statement + " " + number.text + " is not ended by ';'");
        figure.line = start.line;
        at_ += valueAt + 2;
    };

    int typeLine = 0;
    bool inTable = false;
    while (true) {
        const Word& start = word(0);
        std::string keyword = upper(start.text);

        // Stop at this layer's END, or report the block it runs into
        if (keyword == "END") {
            if (word(1).text == layer.name) {
                at_ += 2;
                break;
            }
            throw Error(lef_, layer.line, unended + " (line " + std::to_string(start.line) + " has END " + word(1).text + ")");
        }
        if (namedBlocks.count(keyword) || (keywordBlocks.count(keyword) && keyword != "SPACING"))
            throw Error(lef_, layer.line, unended + " before the " + start.text + " on line " + std::to_string(start.line));

        if (keyword == "TYPE") {
            const Word& type = word(1);
            if (!is(type, "ROUTING")) throw Error(lef_, type.line, block + " is TYPE " + type.text + ", not ROUTING");
            if (word(2).text != ";") throw Error(lef_, type.line, block + " TYPE " + type.text + " is not ended by ';'");
            typeLine = start.line;
            at_ += 3;
            continue;
        }

        // Take WIDTH only as a statement of its own. A current density table has WIDTH rows of its
        // own between its FREQUENCY or WIDTH header and its TABLEENTRIES.
        if (keyword == "WIDTH" && !inTable) {
            read(width, 1);
            continue;
        }
        if (keyword == "RESISTANCE" && is(word(1), "RPERSQ")) {
            read(resistance, 2);
            continue;
        }
        if (keyword == "CAPACITANCE" && is(word(1), "CPERSQDIST")) {
            read(area, 2);
            continue;
        }
        if (keyword == "EDGECAPACITANCE") {
            read(edge, 1);
            continue;
        }
        if (keyword == "ACCURRENTDENSITY" || keyword == "DCCURRENTDENSITY")
            inTable = word(3).text != ";";
        else if (keyword == "TABLEENTRIES")
            inTable = false;

        // Skip any other statement, refusing one that runs into the END
        for (std::size_t count = 1;; ++count) {
            const Word& next = word(count);
            if (next.text == ";") {
                at_ += count + 1;
                break;
            }
            if (is(next, "END") && word(count + 1).text == layer.name)
                throw Error(lef_, start.line, block + " " + start.text + " is not ended by ';'");
        }
    }

    // Check the layer is complete
    if (!typeLine) throw Error(lef_, layer.line, block + " has no TYPE");
    std::string missing;
    for (const Figure* figure : {&width, &resistance, &area, &edge})
        if (!figure->line) missing += (missing.empty() ? "" : ", ") + std::string(figure->statement);
    if (!missing.empty()) throw Error(lef_, layer.line, block + " has no " + missing);

    // Convert to SI units. A picofarad per square micrometre is exactly a farad per square metre.
    layer.width = width.value * 1e-6;
    layer.sheetResistance = resistance.value;
    layer.areaCapacitance = area.value;
    layer.edgeCapacitance = edge.value * 1e-6;
    return layer;
}

}  // namespace

double cellArea(const std::filesystem::path& lef, const std::string& cell) {
    std::vector<Word> all = words(lef);

    // Find the macro
    std::size_t at = 0;
    while (at + 1 < all.size() && !(all[at].text == "MACRO" && all[at + 1].text == cell)) ++at;
    if (at + 1 >= all.size()) throw Error(lef, 0, "no MACRO " + cell);
    int macroLine = all[at].line;

    // Read SIZE before the macro ends
    for (at += 2; at < all.size(); ++at) {
        if (all[at].text == "END" && at + 1 < all.size() && all[at + 1].text == cell) break;
        if (all[at].text != "SIZE") continue;
        if (at + 4 >= all.size() || all[at + 2].text != "BY" || all[at + 4].text != ";")
            throw Error(lef, all[at].line, "SIZE of " + cell + " is not 'SIZE width BY height ;'");
        return positive(lef, all[at + 1], "SIZE") * positive(lef, all[at + 3], "SIZE");
    }
    if (at >= all.size()) throw Error(lef, macroLine, "MACRO " + cell + " has no END " + cell);
    throw Error(lef, macroLine, "MACRO " + cell + " has no SIZE");
}

double RoutingLayer::resistancePerMetre() const { return sheetResistance / width; }

double RoutingLayer::capacitancePerMetre() const { return areaCapacitance * width + 2 * edgeCapacitance; }

RoutingLayer routingLayer(const std::filesystem::path& techLef, const std::string& layer) {
    return TechLef(techLef).find(layer);
}

}  // namespace imtau::kit
