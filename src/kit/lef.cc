// Kit LEF reader
#include "kit/lef.hh"

#include "util/error.hh"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <string>
#include <vector>

namespace imtau::kit {

namespace {

struct Word {
    std::string text;
    int line = 0;
};

// Split a LEF file into words, dropping '#' comments.
std::vector<Word> words(const std::filesystem::path& lef) {
    std::ifstream in(lef);
    if (!in) throw Error(lef, 0, "cannot open the LEF file");
    std::vector<Word> result;
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        std::size_t hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::size_t at = 0;
        while (true) {
            std::size_t begin = text.find_first_not_of(" \t\r", at);
            if (begin == std::string::npos) break;
            std::size_t end = text.find_first_of(" \t\r", begin);
            if (end == std::string::npos) end = text.size();
            result.push_back({text.substr(begin, end - begin), line});
            at = end;
        }
    }
    return result;
}

double length(const std::filesystem::path& lef, const Word& word) {
    char* end = nullptr;
    double value = std::strtod(word.text.c_str(), &end);
    if (word.text.empty() || end != word.text.c_str() + word.text.size() || !std::isfinite(value) || value <= 0)
        throw Error(lef, word.line, "SIZE: cannot read '" + word.text + "' as a positive length");
    return value;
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
        return length(lef, all[at + 1]) * length(lef, all[at + 3]);
    }
    if (at >= all.size()) throw Error(lef, macroLine, "MACRO " + cell + " has no END " + cell);
    throw Error(lef, macroLine, "MACRO " + cell + " has no SIZE");
}

}  // namespace imtau::kit
