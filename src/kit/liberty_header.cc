// Kit Liberty header reader
#include "kit/liberty_header.hh"

#include "util/error.hh"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace imtau::kit {

namespace {

struct Token {
    enum Kind { Word, String, Punct, End } kind = End;
    std::string text;
    int line = 0;
};

// Liberty tokens with comments and line continuations removed
class Lexer {
public:
    Lexer(std::string text, const std::filesystem::path& file) : text_(std::move(text)), file_(file) {}

    Token next() {
        skipSpace();
        Token token;
        token.line = line_;
        if (at_ >= text_.size()) {
            token.kind = Token::End;
            return token;
        }
        char c = text_[at_];
        if (std::string("(){}:;,").find(c) != std::string::npos) {
            token.kind = Token::Punct;
            token.text = std::string(1, c);
            ++at_;
            return token;
        }
        if (c == '"') {
            token.kind = Token::String;
            ++at_;
            while (at_ < text_.size() && text_[at_] != '"') {
                if (text_[at_] == '\\' && at_ + 1 < text_.size()) {
                    ++at_;
                    if (text_[at_] == '\n') {
                        ++line_;
                        ++at_;
                        continue;
                    }
                }
                if (text_[at_] == '\n') ++line_;
                token.text += text_[at_++];
            }
            if (at_ >= text_.size()) throw Error(file_, token.line, "string is never closed");
            ++at_;
            return token;
        }
        token.kind = Token::Word;
        while (at_ < text_.size()) {
            char d = text_[at_];
            if (std::isspace(static_cast<unsigned char>(d)) || std::string("(){}:;,\"").find(d) != std::string::npos) break;
            if (d == '/' && at_ + 1 < text_.size() && (text_[at_ + 1] == '*' || text_[at_ + 1] == '/')) break;
            if (d == '\\' && at_ + 1 < text_.size() && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) break;
            token.text += d;
            ++at_;
        }
        return token;
    }

private:
    void skipSpace() {
        while (at_ < text_.size()) {
            char c = text_[at_];
            if (c == '\n') {
                ++line_;
                ++at_;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++at_;
            } else if (c == '\\' && at_ + 1 < text_.size() && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) {
                ++at_;
            } else if (text_.compare(at_, 2, "/*") == 0) {
                int start = line_;
                std::size_t close = text_.find("*/", at_ + 2);
                if (close == std::string::npos) throw Error(file_, start, "comment is never closed");
                for (std::size_t i = at_; i < close; ++i)
                    if (text_[i] == '\n') ++line_;
                at_ = close + 2;
            } else if (text_.compare(at_, 2, "//") == 0) {
                while (at_ < text_.size() && text_[at_] != '\n') ++at_;
            } else {
                break;
            }
        }
    }

    std::string text_;
    std::filesystem::path file_;
    std::size_t at_ = 0;
    int line_ = 1;
};

// One library-level attribute: its values and the line it starts on
struct Attribute {
    std::vector<std::string> values;
    int line = 0;
};

class HeaderParser {
public:
    HeaderParser(std::string text, const std::filesystem::path& file) : lexer_(std::move(text), file), file_(file) {
        advance();
    }

    // Collect library attributes up to the first cell
    void parse() {
        Token head = expectWord("library");
        if (head.text != "library") throw Error(file_, head.line, "expected a library group, found '" + head.text + "'");
        groupArguments();
        expectPunct("{");
        while (true) {
            if (token_.kind == Token::End) throw Error(file_, token_.line, "no cell group in the library");
            if (isPunct("}")) throw Error(file_, token_.line, "no cell group in the library");
            Token name = expectWord("an attribute or group");
            if (isPunct(":")) {
                advance();
                Attribute attribute{{}, name.line};
                while (!isPunct(";")) {
                    if (token_.kind == Token::End || token_.kind == Token::Punct)
                        throw Error(file_, token_.line, "attribute " + name.text + " does not end with ';'");
                    attribute.values.push_back(token_.text);
                    advance();
                }
                advance();
                store(name, attribute);
            } else if (isPunct("(")) {
                Attribute attribute{groupArguments(), name.line};
                if (isPunct(";")) {
                    advance();
                    store(name, attribute);
                } else if (isPunct("{")) {
                    if (name.text == "cell") {
                        cellLine_ = name.line;
                        return;
                    }
                    skipGroup();
                } else {
                    // Liberty lets a complex attribute end at the line break.
                    store(name, attribute);
                }
            } else {
                throw Error(file_, name.line, "expected ':' or '(' after " + name.text);
            }
        }
    }

    // Every occurrence of one attribute, in file order (voltage_map and the like repeat)
    const std::vector<Attribute>* find(const std::string& name) const {
        auto found = attributes_.find(name);
        return found == attributes_.end() ? nullptr : &found->second;
    }

    int cellLine() const { return cellLine_; }

private:
    void advance() { token_ = lexer_.next(); }

    bool isPunct(const char* text) const { return token_.kind == Token::Punct && token_.text == text; }

    Token expectWord(const std::string& what) {
        if (token_.kind != Token::Word) {
            std::string found = token_.kind == Token::End ? "the end of the file" : "'" + token_.text + "'";
            throw Error(file_, token_.line, "expected " + what + ", found " + found);
        }
        Token word = token_;
        advance();
        return word;
    }

    void expectPunct(const char* text) {
        if (!isPunct(text)) {
            std::string found = token_.kind == Token::End ? "the end of the file" : "'" + token_.text + "'";
            throw Error(file_, token_.line, std::string("expected '") + text + "', found " + found);
        }
        advance();
    }

    std::vector<std::string> groupArguments() {
        expectPunct("(");
        std::vector<std::string> arguments;
        while (!isPunct(")")) {
            if (token_.kind == Token::End) throw Error(file_, token_.line, "unbalanced '('");
            if (!isPunct(",")) arguments.push_back(token_.text);
            advance();
        }
        advance();
        return arguments;
    }

    void skipGroup() {
        int start = token_.line;
        int depth = 0;
        do {
            if (token_.kind == Token::End) throw Error(file_, start, "group is never closed");
            if (isPunct("{")) ++depth;
            if (isPunct("}")) --depth;
            advance();
        } while (depth > 0);
    }

    void store(const Token& name, const Attribute& attribute) { attributes_[name.text].push_back(attribute); }

    Lexer lexer_;
    std::filesystem::path file_;
    Token token_;
    std::map<std::string, std::vector<Attribute>> attributes_;
    int cellLine_ = 0;
};

double readNumber(const std::string& text) {
    if (text.empty()) throw std::invalid_argument("empty number");
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || !std::isfinite(value)) throw std::invalid_argument("not a number");
    return value;
}

}  // namespace

double unitScale(const std::string& text, const std::string& base) {
    const char* begin = text.c_str();
    char* end = nullptr;
    double multiplier = std::strtod(begin, &end);
    if (end == begin || !std::isfinite(multiplier) || multiplier <= 0)
        throw std::invalid_argument("'" + text + "' does not start with a positive multiplier");

    // Skip the comma of (1,pf)
    std::string rest(end);
    std::size_t from = rest.find_first_not_of(" ,");
    rest = from == std::string::npos ? std::string() : rest.substr(from);

    auto sameSymbol = [](const std::string& a, const std::string& b) {
        if (a.size() != b.size()) return false;
        for (std::size_t i = 0; i < a.size(); ++i)
            if (std::tolower(static_cast<unsigned char>(a[i])) != std::tolower(static_cast<unsigned char>(b[i])))
                return false;
        return true;
    };
    if (sameSymbol(rest, base)) return multiplier;

    // Prefix letters are case-sensitive, so m is milli and M is mega.
    static const std::map<char, double> prefixes = {{'f', 1e-15}, {'p', 1e-12}, {'n', 1e-9}, {'u', 1e-6},
                                                    {'m', 1e-3},  {'k', 1e3},   {'M', 1e6}};
    auto prefix = rest.empty() ? prefixes.end() : prefixes.find(rest[0]);
    if (prefix == prefixes.end() || !sameSymbol(rest.substr(1), base))
        throw std::invalid_argument("'" + text + "' is not a unit of " + base);
    return multiplier * prefix->second;
}

LibertyHeader readLibertyHeader(const std::filesystem::path& lib) {
    std::ifstream in(lib, std::ios::binary);
    if (!in) throw Error(lib, 0, "cannot open the Liberty file");
    std::ostringstream text;
    text << in.rdbuf();

    HeaderParser parser(text.str(), lib);
    parser.parse();

    // Look up one attribute, or fail at the first cell group
    auto single = [&](const std::string& name, std::size_t count = 1) -> const Attribute& {
        const std::vector<Attribute>* all = parser.find(name);
        if (!all) throw Error(lib, parser.cellLine(), "the library header has no " + name);
        const Attribute& first = all->front();
        for (const Attribute& other : *all)
            if (other.values != first.values)
                throw Error(lib, other.line,
                            name + " is given again with a different value (first on line " +
                                std::to_string(first.line) + ")");
        if (first.values.size() != count)
            throw Error(lib, first.line, name + " should have " + std::to_string(count) + " value(s)");
        return first;
    };

    LibertyHeader header;

    // Read the units
    auto unit = [&](const std::string& name, const std::string& base, std::string& textOut) {
        const Attribute& attribute = single(name);
        try {
            double scale = unitScale(attribute.values[0], base);
            textOut = attribute.values[0];
            return scale;
        } catch (const std::invalid_argument& problem) {
            throw Error(lib, attribute.line, name + ": " + problem.what());
        }
    };
    header.timeUnit = unit("time_unit", "s", header.timeUnitText);
    unit("voltage_unit", "V", header.voltageUnitText);
    unit("current_unit", "A", header.currentUnitText);
    unit("pulling_resistance_unit", "ohm", header.pullingResistanceUnitText);
    unit("leakage_power_unit", "W", header.leakagePowerUnitText);

    const Attribute& load = single("capacitive_load_unit", 2);
    try {
        header.capacitanceUnitText = load.values[0] + "," + load.values[1];
        header.capacitanceUnit = unitScale(header.capacitanceUnitText, "f");
    } catch (const std::invalid_argument& problem) {
        throw Error(lib, load.line, std::string("capacitive_load_unit: ") + problem.what());
    }

    // Read thresholds as shares
    auto share = [&](const std::string& name) {
        const Attribute& attribute = single(name);
        double percent = 0;
        try {
            percent = readNumber(attribute.values[0]);
        } catch (const std::invalid_argument&) {
            throw Error(lib, attribute.line, name + ": cannot read '" + attribute.values[0] + "' as a percentage");
        }
        if (percent < 0 || percent > 100)
            throw Error(lib, attribute.line, name + ": " + attribute.values[0] + " is not between 0 and 100");
        return percent / 100;
    };
    header.inputThresholdRise = share("input_threshold_pct_rise");
    header.inputThresholdFall = share("input_threshold_pct_fall");
    header.outputThresholdRise = share("output_threshold_pct_rise");
    header.outputThresholdFall = share("output_threshold_pct_fall");
    header.slewLowerRise = share("slew_lower_threshold_pct_rise");
    header.slewLowerFall = share("slew_lower_threshold_pct_fall");
    header.slewUpperRise = share("slew_upper_threshold_pct_rise");
    header.slewUpperFall = share("slew_upper_threshold_pct_fall");

    // Check the slew bands
    auto band = [&](double lower, double upper, const std::string& edge) {
        if (!(lower < upper))
            throw Error(lib, single("slew_upper_threshold_pct_" + edge).line,
                        "slew_upper_threshold_pct_" + edge + " must lie above slew_lower_threshold_pct_" + edge);
    };
    band(header.slewLowerRise, header.slewUpperRise, "rise");
    band(header.slewLowerFall, header.slewUpperFall, "fall");

    const Attribute& derate = single("slew_derate_from_library");
    try {
        header.slewDerate = readNumber(derate.values[0]);
    } catch (const std::invalid_argument&) {
        throw Error(lib, derate.line, "slew_derate_from_library: cannot read '" + derate.values[0] + "'");
    }
    if (header.slewDerate <= 0 || header.slewDerate > 1)
        throw Error(lib, derate.line, "slew_derate_from_library: " + derate.values[0] + " is not in (0, 1]");

    return header;
}

}  // namespace imtau::kit
