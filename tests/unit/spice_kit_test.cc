// Kit files and cache headers
#include "support.hh"

#include <memory>
#include "spice/kit.hh"
#include "util/config.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <functional>
#include <set>
#include <sstream>
#include <thread>
#include <stdlib.h>

namespace fs = std::filesystem;
using imtau::Error;
using imtau::spice::deckHeader;
using imtau::spice::Kit;
using imtau::spice::loadedFiles;

using imtau::test::errorOf;
using imtau::test::readText;

namespace {

const char* kitName = "ihp-sg13g2";

fs::path installedPdkRoot()
{
    return imtau::test::pdkRoot();
}

bool listed(const std::vector<fs::path>& files, const fs::path& wanted)
{
    return std::any_of(files.begin(), files.end(), [&](const fs::path& file) {
        std::error_code ignored;
        return fs::equivalent(file, wanted, ignored);
    });
}

// Find the sha256 line of one file in a deck header.
std::string digestLine(const std::string& header, const fs::path& file)
{
    std::istringstream lines(header);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind("* sha256 ", 0) == 0 && line.size() > file.string().size()
            && line.compare(line.size() - file.string().size(), std::string::npos, file.string()) == 0)
            return line;
    return "";
}

const std::string modelDeck = "kit header deck\n.lib cornerMOSlv.lib mos_tt\nv1 a 0 1\nr1 a 0 1k\n.end\n";

}  // namespace

class SpiceKit : public ::testing::Test {
protected:
    void SetUp() override
    {
        temporary_ = std::make_unique<imtau::test::TempFolder>("imtau_spice_kit");
        folder_ = temporary_->path();
    }

    void TearDown() override { temporary_.reset(); }

    // Copy the parts of the installed kit that Kit::locate and ngspice need to pdkRoot/folder.
    void copyKitFiles(const fs::path& pdkRoot, const std::string& folder) const
    {
        fs::path from = installedPdkRoot() / kitName;
        fs::path to = pdkRoot / folder;
        fs::create_directories(to / "libs.tech");
        fs::copy(from / "libs.tech/ngspice", to / "libs.tech/ngspice", fs::copy_options::recursive | fs::copy_options::copy_symlinks);
        fs::copy_file(from / "CHANGELOG.md", to / "CHANGELOG.md");
        for (const char* file : {"spice/sg13g2_stdcell.spice", "lib/sg13g2_stdcell_typ_1p20V_25C.lib", "lef/sg13g2_stdcell.lef"}) {
            fs::path relative = fs::path("libs.ref/sg13g2_stdcell") / file;
            fs::create_directories((to / relative).parent_path());
            fs::copy_file(from / relative, to / relative);
        }
    }

    Kit copyKit(const fs::path& pdkRoot) const
    {
        copyKitFiles(pdkRoot, kitName);
        return Kit::locate(pdkRoot, kitName);
    }

    // Change the reference temperature of the first low-voltage model and put the old write time
    // back, as a copy with `cp -p` or an unpacked kit release (dated 1970 throughout) would leave it.
    static void editModelKeepingTime(const fs::path& parameters)
    {
        std::string text = readText(parameters);
        std::string from = "tr            =  27.0", to = "tr            =  28.0";
        size_t at = text.find(from);
        ASSERT_NE(at, std::string::npos) << "no tr = 27.0 in " << parameters;
        text.replace(at, from.size(), to);
        auto written = fs::last_write_time(parameters);
        std::ofstream(parameters, std::ios::binary | std::ios::trunc) << text;
        fs::last_write_time(parameters, written);
    }

    // Check that the edited file's digest moved and no other.
    static void expectOnlyLineMoved(const Kit& kit, const fs::path& parameters, const std::string& before, const std::string& after)
    {
        EXPECT_NE(digestLine(before, parameters), digestLine(after, parameters)) << "header kept the digest of the old model file";
        for (const auto& file : loadedFiles(kit, modelDeck)) {
            if (!fs::equivalent(file, parameters)) {
                EXPECT_EQ(digestLine(before, file), digestLine(after, file)) << file;
            }
        }
    }

    std::unique_ptr<imtau::test::TempFolder> temporary_;
    fs::path folder_;
};

TEST_F(SpiceKit, LocatesInstalledKit)
{
    Kit kit = Kit::locate(installedPdkRoot(), kitName);
    EXPECT_EQ(kit.name, kitName);
    EXPECT_EQ(kit.pdkRoot, installedPdkRoot());
    EXPECT_EQ(kit.root, installedPdkRoot() / kitName);
    EXPECT_TRUE(fs::is_regular_file(kit.spiceinit())) << kit.spiceinit();
    EXPECT_TRUE(fs::is_regular_file(kit.cellNetlist())) << kit.cellNetlist();

    // check the version against the change log
    ASSERT_FALSE(kit.version.empty());
    EXPECT_EQ(kit.version.front(), '[') << kit.version;
    EXPECT_NE(readText(kit.root / "CHANGELOG.md").find("## " + kit.version + "\n"), std::string::npos) << kit.version;
}

TEST_F(SpiceKit, UnknownKitNameFails)
{
    // install the kit files under the made-up name too, so that only the name can be refused
    copyKitFiles(folder_, "nokit");
    std::string message = errorOf([&] { Kit::locate(folder_, "nokit"); });
    ASSERT_FALSE(message.empty()) << "kit nokit was accepted";
    EXPECT_NE(message.find("nokit"), std::string::npos) << message;

    message = errorOf([] { Kit::locate(installedPdkRoot(), "nokit"); });
    EXPECT_NE(message.find("nokit"), std::string::npos) << message;
}

TEST_F(SpiceKit, PdkRootWithoutKitFailsNamingFile)
{
    fs::path emptyRoot = folder_ / "empty";
    fs::create_directories(emptyRoot);
    std::string message = errorOf([&] { Kit::locate(emptyRoot, kitName); });
    ASSERT_FALSE(message.empty()) << "empty PDK root accepted";
    EXPECT_NE(message.find((emptyRoot / kitName / "libs.tech/ngspice/.spiceinit").string()), std::string::npos) << message;

    // drop one file from an otherwise complete copy
    fs::path partialRoot = folder_ / "partial";
    Kit partial = copyKit(partialRoot);
    fs::remove(partial.cellLef());
    message = errorOf([&] { Kit::locate(partialRoot, kitName); });
    ASSERT_FALSE(message.empty()) << "kit without its LEF accepted";
    EXPECT_NE(message.find(partial.cellLef().string()), std::string::npos) << message;
}

TEST_F(SpiceKit, LoadedFilesFollowModelLibraries)
{
    Kit kit = Kit::locate(installedPdkRoot(), kitName);
    std::string deck = "loaded files deck\n.lib cornerMOSlv.lib mos_tt\n.include " + kit.cellNetlist().string()
                       + "\nv1 a 0 1\nr1 a 0 1k\n.end\n";
    auto files = loadedFiles(kit, deck);
    ASSERT_FALSE(files.empty());
    EXPECT_TRUE(fs::equivalent(files.front(), kit.spiceinit())) << files.front();

    // find every compiled model named by .spiceinit
    std::istringstream init(readText(kit.spiceinit()));
    std::string line;
    std::vector<std::string> compiled;
    while (std::getline(init, line)) {
        std::istringstream words(line);
        std::string command, file;
        words >> command >> file;
        if (command == "osdi")
            compiled.push_back(fs::path(file).filename().string());
    }
    for (auto& name : compiled)
        name.erase(std::remove(name.begin(), name.end(), '\''), name.end());
    EXPECT_NE(std::find(compiled.begin(), compiled.end(), "psp103.osdi"), compiled.end());
    for (const auto& name : compiled)
        EXPECT_TRUE(listed(files, kit.root / "libs.tech/ngspice/osdi" / name)) << name;

    // check model libraries and the cell netlist
    for (const char* name : {"cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"})
        EXPECT_TRUE(listed(files, kit.models() / name)) << name;
    EXPECT_TRUE(listed(files, kit.cellNetlist()));

    // check each file is listed once and exists
    std::set<std::string> unique;
    for (const auto& file : files) {
        EXPECT_TRUE(fs::is_regular_file(file)) << file;
        EXPECT_TRUE(unique.insert(fs::weakly_canonical(file).string()).second) << "listed twice: " << file;
    }
}

TEST_F(SpiceKit, MissingIncludeFailsNamingIt)
{
    Kit kit = Kit::locate(installedPdkRoot(), kitName);
    std::string deck = "missing include deck\n.lib cornerMOSlv.lib mos_tt\n.include imtau_no_such_netlist.spice\n.end\n";
    std::string message = errorOf([&] { loadedFiles(kit, deck); });
    ASSERT_FALSE(message.empty()) << "missing include accepted";
    EXPECT_NE(message.find("imtau_no_such_netlist.spice"), std::string::npos) << message;
}

TEST_F(SpiceKit, HeaderOfUnchangedKitIsStable)
{
    Kit kit = copyKit(folder_ / "pdk");
    std::string first = deckHeader(kit, "ngspice-45", "tt", modelDeck);
    std::string second = deckHeader(kit, "ngspice-45", "tt", modelDeck);
    EXPECT_EQ(first, second);

    // name the kit, simulator and corner, then a digest for each loaded file
    EXPECT_EQ(first.rfind("* kit " + kit.name + " " + kit.version + "\n* simulator ngspice-45\n* corner tt\n", 0), 0u) << first;
    for (const auto& file : loadedFiles(kit, modelDeck))
        EXPECT_NE(digestLine(first, file), "") << file;
    EXPECT_NE(first, deckHeader(kit, "ngspice-45", "ff", modelDeck));
}

TEST_F(SpiceKit, HeaderFollowsFreshModelEdit)
{
    Kit kit = copyKit(folder_ / "pdk");
    fs::path parameters = kit.models() / "sg13g2_moslv_parm.lib";
    ASSERT_TRUE(listed(loadedFiles(kit, modelDeck), parameters));
    std::string before = deckHeader(kit, "ngspice-45", "tt", modelDeck);

    editModelKeepingTime(parameters);
    ASSERT_FALSE(HasFatalFailure());
    expectOnlyLineMoved(kit, parameters, before, deckHeader(kit, "ngspice-45", "tt", modelDeck));
}

TEST_F(SpiceKit, HeaderFollowsEditOfSettledKit)
{
    // Let the copy age past the few seconds in which digests are not memoised, so that the
    // first header is taken from files the memo will hold.
    Kit kit = copyKit(folder_ / "pdk");
    fs::path parameters = kit.models() / "sg13g2_moslv_parm.lib";
    std::printf("waiting 3.5 s for the kit copy to settle\n");
    std::this_thread::sleep_for(std::chrono::milliseconds(3500));
    std::string before = deckHeader(kit, "ngspice-45", "tt", modelDeck);
    EXPECT_EQ(before, deckHeader(kit, "ngspice-45", "tt", modelDeck));

    editModelKeepingTime(parameters);
    ASSERT_FALSE(HasFatalFailure());
    expectOnlyLineMoved(kit, parameters, before, deckHeader(kit, "ngspice-45", "tt", modelDeck));
}

TEST_F(SpiceKit, ConfigurationNamesWhatTheKitHas)
{
    Kit kit = Kit::locate(installedPdkRoot(), kitName);
    auto sections = kit.mosSections();
    for (const char* section : {"mos_tt", "mos_ss", "mos_ff"})
        EXPECT_NE(std::find(sections.begin(), sections.end(), section), sections.end()) << section;
    auto cells = kit.cellNames();
    EXPECT_NE(std::find(cells.begin(), cells.end(), "sg13g2_nand3_1"), cells.end());

    fs::path file = folder_ / "corner.toml";
    auto configWith = [&](const std::string& process, const std::string& cell) {
        std::ofstream(file) << "kit = \"ihp-sg13g2\"\nbuild = \"build\"\n[[corner]]\nname = \"tt\"\nprocess = \"" << process
                            << "\"\nvdd = 1.2\ntemp = 25\n[cells]\nnames = [\"sg13g2_inv_2\",\n  \"" << cell << "\"]\n";
        auto config = imtau::readConfig(file);
        return errorOf([&] { imtau::spice::checkConfiguration(config, kit); });
    };
    EXPECT_EQ(configWith("ff", "sg13g2_nand3_1"), "");

    std::string message = configWith("xx", "sg13g2_nand3_1");
    std::cout << "process xx: " << message << "\n";
    EXPECT_NE(message.find("corner.toml:5: process xx"), std::string::npos) << message;
    EXPECT_NE(message.find("tt, tt_mismatch"), std::string::npos) << message;

    message = configWith("tt", "sg13g2_nokit_1");
    std::cout << "cell sg13g2_nokit_1: " << message << "\n";
    EXPECT_NE(message.find("corner.toml:10: cell sg13g2_nokit_1"), std::string::npos) << message;

    // a prefix of a cell is not the cell
    EXPECT_NE(configWith("tt", "sg13g2_nand3"), "");
}

TEST_F(SpiceKit, KitDigestFollowsEachKitFileAndNotTheRoot)
{
    std::string installed = imtau::spice::kitDigest(Kit::locate(installedPdkRoot(), kitName));
    EXPECT_EQ(installed.size(), 64u);
    Kit copy = copyKit(folder_ / "pdk");
    EXPECT_EQ(imtau::spice::kitDigest(copy), installed) << "the digest moved with PDK_ROOT";

    // append a comment to one file at a time
    std::string last = installed;
    for (const fs::path& file : {copy.cellLef(), copy.typicalLiberty(), copy.cellNetlist(), copy.models() / "cornerMOSlv.lib",
                                 copy.models() / "sg13g2_moslv_mod.lib", copy.spiceinit(), copy.root / "libs.tech/ngspice/osdi/psp103.osdi"}) {
        std::ofstream(file, std::ios::app) << "\n* edited\n";
        std::string now = imtau::spice::kitDigest(copy);
        std::cout << file.filename().string() << " edited: " << now.substr(0, 16) << "\n";
        EXPECT_NE(now, last) << file;
        last = now;
    }
}
