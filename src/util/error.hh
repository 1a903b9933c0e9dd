// Errors
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>

namespace imtau {

// Every failure that a user can act on carries the file and, where known, the line.
class Error : public std::runtime_error {
public:
    explicit Error(const std::string& what) : std::runtime_error(what) {}
    Error(const std::filesystem::path& file, int line, const std::string& what)
        : std::runtime_error(file.string() + (line > 0 ? ":" + std::to_string(line) : std::string()) + ": " + what) {}
};

}  // namespace imtau
