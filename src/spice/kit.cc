// Process kit and simulator
#include "spice/kit.hh"

#include "util/sha256.hh"
#include "util/error.hh"

#include <algorithm>
#include <array>
#include <cctype>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <map>
#include <memory>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <sys/stat.h>
#include <tuple>

namespace fs = std::filesystem;

namespace imtau::spice {

fs::path Kit::spiceinit() const { return root / "libs.tech/ngspice/.spiceinit"; }
fs::path Kit::models() const { return root / "libs.tech/ngspice/models"; }
fs::path Kit::cellNetlist() const { return root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; }
fs::path Kit::typicalLiberty() const { return root / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"; }
fs::path Kit::cellLef() const { return root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"; }
fs::path Kit::techLef() const { return root / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"; }

Kit Kit::locate(const fs::path& pdkRoot, const std::string& name)
{
    if (name != "ihp-sg13g2")
        throw Error("kit " + name + " is not supported: imtau measures ihp-sg13g2 only");
    Kit kit;
    kit.name = name;
    kit.pdkRoot = pdkRoot;
    kit.root = pdkRoot / name;
    for (const auto& file : {kit.spiceinit(), kit.models() / "cornerMOSlv.lib", kit.cellNetlist(), kit.typicalLiberty(), kit.cellLef()})
        if (!fs::exists(file))
            throw Error(file, 0, "kit file missing (is PDK_ROOT " + pdkRoot.string() + " right?)");

    // version from the first release heading of the change log
    std::ifstream changes(kit.root / "CHANGELOG.md");
    std::string line;
    while (std::getline(changes, line))
        if (line.rfind("## [", 0) == 0) {
            kit.version = line.substr(3);
            break;
        }
    if (kit.version.empty())
        throw Error(kit.root / "CHANGELOG.md", 0, "no release heading found for the kit version");
    return kit;
}

namespace {

std::string upper(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::toupper(c); });
    return text;
}

// second word of every line whose first word is card, in any case
std::vector<std::string> namesAfter(const fs::path& file, const std::string& card)
{
    std::ifstream in(file);
    if (!in)
        throw Error(file, 0, "cannot read");
    std::vector<std::string> names;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first, name;
        if (words >> first >> name && upper(first) == card)
            names.push_back(name);
    }
    return names;
}

std::string listed(const std::vector<std::string>& names)
{
    std::string text;
    for (const auto& name : names)
        text += (text.empty() ? "" : ", ") + name;
    return text;
}

}  // namespace

std::vector<std::string> Kit::mosSections() const { return namesAfter(models() / "cornerMOSlv.lib", ".LIB"); }

std::vector<std::string> Kit::cellNames() const { return namesAfter(cellNetlist(), ".SUBCKT"); }

void checkConfiguration(const Config& config, const Kit& kit)
{
    auto sections = kit.mosSections();
    std::vector<std::string> processes;
    for (const auto& section : sections)
        if (section.rfind("mos_", 0) == 0)
            processes.push_back(section.substr(4));
    for (const auto& corner : config.corners)
        if (std::find(sections.begin(), sections.end(), "mos_" + corner.process) == sections.end())
            throw Error(config.file, corner.lines.count("process") ? corner.lines.at("process") : 0,
                        "process " + corner.process + " of corner " + corner.name + " is not a section of " +
                            (kit.models() / "cornerMOSlv.lib").string() + " (its processes are " + listed(processes) + ")");

    auto cells = kit.cellNames();
    for (size_t i = 0; i < config.cells.size(); ++i)
        if (std::find(cells.begin(), cells.end(), config.cells[i]) == cells.end())
            throw Error(config.file, i < config.cellLines.size() ? config.cellLines[i] : 0,
                        "cell " + config.cells[i] + " is not a subcircuit of " + kit.cellNetlist().string());
}

std::string ngspiceVersion()
{
    static std::once_flag once;
    static std::string version;
    std::call_once(once, [] {
        std::unique_ptr<FILE, int (*)(FILE*)> pipe(popen("ngspice -v 2>&1", "r"), pclose);
        if (!pipe)
            return;
        std::array<char, 512> buffer;
        std::string text;
        while (fgets(buffer.data(), buffer.size(), pipe.get()))
            text += buffer.data();
        std::smatch match;
        if (std::regex_search(text, match, std::regex("ngspice-[0-9A-Za-z.+-]+")))
            version = match.str(0);
    });
    if (version.empty())
        throw Error("ngspice not found on PATH, or `ngspice -v` printed no version");
    return version;
}

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string unquote(std::string word)
{
    if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
        return word.substr(1, word.size() - 2);
    return word;
}

std::string expand(std::string text, const Kit& kit)
{
    // longest name first, so that $PDK does not take the front of $PDK_ROOT
    for (const auto& [name, value] : {std::make_pair(std::string("$PDK_ROOT"), kit.pdkRoot.string()), std::make_pair(std::string("$PDK"), kit.name)}) {
        size_t at = 0;
        while ((at = text.find(name, at)) != std::string::npos) {
            char next = at + name.size() < text.size() ? text[at + name.size()] : '/';
            if (std::isalnum(static_cast<unsigned char>(next)) || next == '_') {
                at += name.size();
                continue;
            }
            text.replace(at, name.size(), value);
            at += value.size();
        }
    }
    return text;
}

// .lib, .include and .inc cards of a file's text
std::vector<std::string> loadsOf(const std::string& text)
{
    std::vector<std::string> found;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string card, file, section;
        words >> card >> file >> section;
        card = lower(card);

        // a .lib with one word opens a section; with two it loads one
        if ((card == ".lib" && !section.empty()) || ((card == ".include" || card == ".inc") && !file.empty()))
            found.push_back(unquote(file));
    }
    return found;
}

fs::path resolve(const std::string& name, const fs::path& from, const Kit& kit)
{
    fs::path path(name);
    if (path.is_absolute())
        return path;
    for (const auto& folder : {from, kit.models(), kit.cellNetlist().parent_path(), kit.root / "libs.ref/sg13g2_io/spice"})
        if (fs::exists(folder / path))
            return folder / path;
    throw Error("ngspice would not find " + name + " (loaded from " + from.string() + ")");
}

std::string readAll(const fs::path& file)
{
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw Error(file, 0, "cannot read");
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

long long nanoseconds(const timespec& time)
{
    return time.tv_sec * 1000000000LL + time.tv_nsec;
}

// Digests are memoised, since every deck of a run loads the same model files. The memo is keyed
// on the change time as well as the write time, because a copy or unpack that keeps timestamps
// (the installed kit is dated 1970 throughout) leaves the write time as it was.
std::string digestOf(const fs::path& file)
{
    using Stamp = std::tuple<std::string, dev_t, ino_t, off_t, long long, long long>;
    static std::mutex lock;
    static std::map<Stamp, std::string> digests;

    struct stat status {};
    if (::stat(file.c_str(), &status) != 0)
        throw Error(file, 0, "cannot read");
    Stamp stamp{file.string(), status.st_dev, status.st_ino, status.st_size, nanoseconds(status.st_mtim), nanoseconds(status.st_ctim)};
    {
        std::lock_guard<std::mutex> guard(lock);
        auto found = digests.find(stamp);
        if (found != digests.end())
            return found->second;
    }
    std::string digest = sha256File(file);

    // Skip the memo for a file changed in the last few seconds. File times advance in clock ticks,
    // so another edit within the same tick would keep the stamp.
    if (std::time(nullptr) - status.st_ctim.tv_sec > 2) {
        std::lock_guard<std::mutex> guard(lock);
        digests[stamp] = digest;
    }
    return digest;
}

}  // namespace

std::vector<fs::path> loadedFiles(const Kit& kit, const std::string& deck)
{
    std::vector<fs::path> files{kit.spiceinit()};

    // compiled models named by .spiceinit
    std::istringstream init(readAll(kit.spiceinit()));
    std::string line;
    while (std::getline(init, line)) {
        std::istringstream words(line);
        std::string command, file;
        words >> command >> file;
        if (command == "osdi" && !file.empty())
            files.push_back(expand(unquote(file), kit));
    }

    // model libraries and netlists, followed through their own loads
    std::set<fs::path> seen;
    std::vector<std::pair<std::string, fs::path>> pending;
    for (const auto& name : loadsOf(deck))
        pending.emplace_back(name, fs::current_path());
    while (!pending.empty()) {
        auto [name, from] = pending.back();
        pending.pop_back();
        fs::path file = fs::weakly_canonical(resolve(name, from, kit));
        if (!seen.insert(file).second)
            continue;
        files.push_back(file);
        for (const auto& inner : loadsOf(readAll(file)))
            pending.emplace_back(inner, file.parent_path());
    }
    std::sort(files.begin() + 1, files.end());
    return files;
}

std::string kitDigest(const Kit& kit)
{
    auto files = loadedFiles(kit, ".lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice\n");
    files.push_back(kit.typicalLiberty());
    files.push_back(kit.cellLef());
    fs::path root = fs::weakly_canonical(kit.root);
    std::ostringstream lines;
    for (const auto& file : files) {
        fs::path name = fs::weakly_canonical(file).lexically_relative(root);
        if (name.empty() || *name.begin() == "..")
            name = file;
        lines << digestOf(file) << " " << name.string() << "\n";
    }
    return sha256(lines.str());
}

std::string deckHeader(const Kit& kit, const std::string& ngspice, const std::string& corner, const std::string& deck)
{
    std::ostringstream header;
    header << "* kit " << kit.name << " " << kit.version << "\n";
    header << "* simulator " << ngspice << "\n";
    header << "* corner " << corner << "\n";
    for (const auto& file : loadedFiles(kit, deck))
        header << "* sha256 " << digestOf(file) << " " << file.string() << "\n";
    return header.str();
}

}  // namespace imtau::spice
