// Support for the tests: kit files, temporary files and errors
#pragma once

#include "util/error.hh"
#include "util/provenance.hh"

#include <array>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <system_error>
#include <vector>

#include <sys/wait.h>
#include <unistd.h>

namespace imtau::test {


inline std::filesystem::path pdkRoot()
{
    const char* root = std::getenv("PDK_ROOT");
    return root && *root ? std::filesystem::path(root) : std::filesystem::path("/opt/pdk");
}

inline std::filesystem::path kitFile(const std::string& tail) { return pdkRoot() / "ihp-sg13g2" / tail; }

inline std::filesystem::path stdcellSpice() { return kitFile("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"); }
inline std::filesystem::path typicalLiberty() { return kitFile("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"); }
inline std::filesystem::path cellLef() { return kitFile("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"); }



// A well-formed made_from record for model files written by the tests
inline Provenance sampleRecord(std::vector<std::string> cells = {})
{
    return {{"tt", "tt", 1.2, 25, {}}, std::string(64, '0'), std::move(cells), {}};
}

// A fresh folder under /tmp, removed with everything in it when the object goes
class TempFolder {
public:
    explicit TempFolder(const std::string& stem)
    {
        std::string pattern = "/tmp/" + stem + "_XXXXXX";
        if (!mkdtemp(pattern.data()))
            throw std::runtime_error("cannot make a temporary folder from " + pattern);
        path_ = pattern;
    }
    ~TempFolder()
    {
        std::error_code ignored;
        std::filesystem::remove_all(path_, ignored);
    }
    TempFolder(const TempFolder&) = delete;
    TempFolder& operator=(const TempFolder&) = delete;

    const std::filesystem::path& path() const { return path_; }

private:
    std::filesystem::path path_;
};

// Write text to a file of its own in the system's temporary folder
inline std::filesystem::path writeTempFile(const std::string& stem, const std::string& name, const std::string& text)
{
    const auto path = std::filesystem::temp_directory_path() / (stem + "_" + std::to_string(::getpid()) + "_" + name);
    std::ofstream(path) << text;
    return path;
}

// A SPICE deck in a temporary file of its own
inline std::filesystem::path writeSpiceDeck(const std::string& name, const std::string& text)
{
    return writeTempFile("imtau_spice_deck", name + ".spice", text);
}

inline std::string readText(const std::filesystem::path& file)
{
    std::ifstream in(file, std::ios::binary);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// Every number in a text, in order, as Liberty and ngspice write them
inline std::vector<double> numbersIn(const std::string& text)
{
    std::vector<double> found;
    std::regex number("[-+]?[0-9]*\\.?[0-9]+([eE][-+]?[0-9]+)?");
    for (auto it = std::sregex_iterator(text.begin(), text.end(), number); it != std::sregex_iterator(); ++it)
        found.push_back(std::stod(it->str()));
    return found;
}

// Replace the first occurrence of from in a file; a text that is not there is an error
inline void replaceInFile(const std::filesystem::path& file, const std::string& from, const std::string& to)
{
    std::string text = readText(file);
    const auto where = text.find(from);
    if (where == std::string::npos)
        throw Error(file, 0, "no '" + from + "' to replace");
    text.replace(where, from.size(), to);
    std::ofstream(file, std::ios::trunc) << text;
}

// The message of the imtau::Error that action throws, or empty when it throws none
inline std::string errorOf(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

// Run a shell command, returning its exit status (-1 when it did not exit) and its output, both streams
inline int runCommand(const std::string& command, std::string& output)
{
    std::printf("  running %s\n", command.c_str());
    output.clear();
    FILE* pipe = ::popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        return -1;
    std::array<char, 4096> buffer;
    while (std::size_t got = std::fread(buffer.data(), 1, buffer.size(), pipe))
        output.append(buffer.data(), got);
    int status = ::pclose(pipe);
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// The last count lines of a command's output
inline std::string lastLines(const std::string& output, std::size_t count)
{
    std::vector<std::string> lines;
    std::istringstream in(output);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    std::string tail;
    for (std::size_t i = lines.size() > count ? lines.size() - count : 0; i < lines.size(); ++i)
        tail += lines[i] + "\n";
    return tail;
}

inline bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace imtau::test
