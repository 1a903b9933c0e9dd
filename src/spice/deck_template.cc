// SPICE deck templates
#include "spice/deck_template.hh"

#include "util/error.hh"

#include <fstream>
#include <set>
#include <sstream>

namespace imtau::spice {

DeckTemplate DeckTemplate::load(const std::filesystem::path& file)
{
    std::ifstream in(file);
    if (!in)
        throw Error(file, 0, "cannot read deck template");
    std::stringstream text;
    text << in.rdbuf();
    return fromText(text.str(), file);
}

DeckTemplate DeckTemplate::fromText(const std::string& text, const std::filesystem::path& file)
{
    DeckTemplate deck;
    deck.file_ = file;
    deck.text_ = text;
    if (text.empty())
        throw Error(file, 0, "deck template is empty");
    return deck;
}

std::string DeckTemplate::render(const std::map<std::string, std::string>& values) const
{
    std::string out;
    std::set<std::string> used;
    int line = 1;
    for (size_t at = 0; at < text_.size(); ++at) {
        char c = text_[at];
        if (c == '\n')
            ++line;
        if (c == '}' )
            throw Error(file_, line, "unmatched '}' in template");
        if (c != '{') {
            out += c;
            continue;
        }

        // field name runs to the closing brace on the same line
        size_t close = text_.find('}', at);
        size_t newline = text_.find('\n', at);
        if (close == std::string::npos || (newline != std::string::npos && newline < close))
            throw Error(file_, line, "unclosed '{' in template");
        std::string name = text_.substr(at + 1, close - at - 1);
        if (name.empty() || name.find_first_not_of("abcdefghijklmnopqrstuvwxyz0123456789_") != std::string::npos)
            throw Error(file_, line, "bad field name {" + name + "}");
        auto found = values.find(name);
        if (found == values.end())
            throw Error(file_, line, "field {" + name + "} has no value");
        out += found->second;
        used.insert(name);
        at = close;
    }

    for (const auto& [name, value] : values)
        if (!used.count(name))
            throw Error(file_, 0, "value for " + name + " has no field in the template");
    return out;
}

}  // namespace imtau::spice
