// SPICE deck templates
#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace imtau::spice {

// An ordinary ngspice deck with {name} fields. Rendering fails when a field has no value
// or a value has no field, naming the template file and line.
class DeckTemplate {
public:
    static DeckTemplate load(const std::filesystem::path& file);
    static DeckTemplate fromText(const std::string& text, const std::filesystem::path& file);

    std::string render(const std::map<std::string, std::string>& values) const;
    const std::filesystem::path& file() const { return file_; }

private:
    std::filesystem::path file_;
    std::string text_;
};

}  // namespace imtau::spice
