// Teaching sheet reader and the reference copies
#include "support.hh"

#include "sheet/teaching.hh"
#include "util/sha256.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>

namespace fs = std::filesystem;
using imtau::sheet::readTeachingSheet;
using imtau::test::errorOf;
using imtau::test::readText;
using imtau::test::TempFolder;

namespace {

const fs::path referenceFolder = fs::path(IMTAU_SOURCE_DIR) / "reference";
const fs::path sheetCopy = referenceFolder / "technology-parameters-0.13um-cmos.txt";

// The whole line of text that begins with start, with its newline
std::string lineStarting(const std::string& text, const std::string& start)
{
    const auto at = text.find("\n" + start);
    if (at == std::string::npos)
        throw std::runtime_error("no line begins with " + start);
    return text.substr(at + 1, text.find('\n', at + 1) - at);
}

// Number from 1 of the line where needle first occurs
int lineOf(const std::string& text, const std::string& needle)
{
    const auto at = text.find(needle);
    if (at == std::string::npos)
        throw std::runtime_error("not in the text: " + needle);
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
}

// The digest on the index's table row of the file name, or empty
std::string indexedDigest(const std::string& index, const std::string& name)
{
    std::istringstream rows(index);
    std::string row;
    std::smatch digest;
    while (std::getline(rows, row))
        if (row.find("`" + name + "`") != std::string::npos && std::regex_search(row, digest, std::regex("`([0-9a-f]{64})`")))
            return digest[1].str();
    return "";
}

// The copy with from replaced by to, once
std::string garbled(const std::string& from, const std::string& to)
{
    std::string text = readText(sheetCopy);
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("not in the copy: " + from);
    return text.replace(at, from.size(), to);
}

// Reading text as a sheet fails with a message that begins with its file and line and names what
testing::AssertionResult failsAt(const std::string& text, int line, const std::string& what)
{
    TempFolder folder("imtau_teaching");
    const fs::path file = folder.path() / "sheet.txt";
    std::ofstream(file, std::ios::binary) << text;
    const std::string message = errorOf([&] { readTeachingSheet(file); });
    const std::string place = file.string() + ":" + std::to_string(line) + ": ";
    if (message.rfind(place, 0) == 0 && message.find(what) != std::string::npos)
        return testing::AssertionSuccess();
    return testing::AssertionFailure() << "expected an error at " << place << " naming " << what << ", got: " << message;
}

}  // namespace

TEST(TeachingSheet, ReadsTheReferenceCopy)
{
    const auto sheet = readTeachingSheet(sheetCopy);
    EXPECT_EQ(sheet.rows.size(), 19u);
    EXPECT_DOUBLE_EQ(sheet.at("kprime").nmos, 275e-6);       // 275 µA/V²
    EXPECT_DOUBLE_EQ(sheet.at("kprime").pmos, 75e-6);        // 75 µA/V²
    EXPECT_DOUBLE_EQ(sheet.at("vt0_short").pmos, -0.39);     // V_{p0n} -0.39 V, negative as printed
    EXPECT_DOUBLE_EQ(sheet.at("early_10_10").nmos, 3e6);     // 3 V/µm
    EXPECT_DOUBLE_EQ(sheet.at("idsat").nmos, 0.53e3);        // 0.53 mA/µm
    EXPECT_DOUBLE_EQ(sheet.at("cox").pmos, 12e-3);           // C_{ox} 12 fF/µm², both devices
    EXPECT_DOUBLE_EQ(sheet.at("cj_sidewall").nmos, 0.04e-9); // C_{jsw n} 0.04 fF/µm
    EXPECT_DOUBLE_EQ(sheet.at("cj_sidewall").pmos, 0.03e-9); // C_{jsw p} 0.03 fF/µm
    EXPECT_DOUBLE_EQ(sheet.at("m_gatewall").pmos, 0.9);      // m_{jg} 0.9
}

TEST(TeachingSheet, KeepsTheLineOfEachValue)
{
    const auto sheet = readTeachingSheet(sheetCopy);
    EXPECT_EQ(sheet.at("gamma").line, lineOf(readText(sheetCopy), "Body-effect factor"));
}

TEST(TeachingSheet, NamesTheFileAndKeyOfAnAbsentValue)
{
    const std::string message = errorOf([] { readTeachingSheet(sheetCopy).at("vt0_medium"); });
    EXPECT_EQ(message.rfind(sheetCopy.string() + ": ", 0), 0u) << message;
    EXPECT_NE(message.find("vt0_medium"), std::string::npos) << message;
}

TEST(TeachingReference, IndexDigestsMatchTheCopies)
{
    const std::string index = readText(referenceFolder / "README.md");
    for (const std::string name : {"technology-parameters-0.13um-cmos.txt", "digital-integrated-circuits-formula-card.txt"})
        EXPECT_EQ(indexedDigest(index, name), imtau::sha256(readText(referenceFolder / name))) << name;
}

TEST(TeachingSheet, RejectsAWordForAValue)
{
    const auto text = garbled("\t0.29\t", "\tlow\t");
    EXPECT_TRUE(failsAt(text, lineOf(text, "\tlow\t"), "\"low\""));
}

TEST(TeachingSheet, RejectsADeletedRow)
{
    const auto copy = readText(sheetCopy);
    const auto text = garbled(lineStarting(copy, "Body-effect factor"), "");
    EXPECT_TRUE(failsAt(text, lineOf(text, "LL Transistors"), "Body-effect factor"));
}

TEST(TeachingSheet, RejectsADuplicatedRow)
{
    const auto row = lineStarting(readText(sheetCopy), "p+ diff (0 V)\t");
    const auto text = garbled(row, row + row);
    EXPECT_TRUE(failsAt(text, lineOf(text, row) + 1, "p+ diff (0 V)"));
}

TEST(TeachingSheet, RejectsAnotherUnit)
{
    const auto text = garbled(R"($\mu A/V^2$)", R"($mA/V^2$)");
    EXPECT_TRUE(failsAt(text, lineOf(text, "Gain factor"), "$mA/V^2$"));
}

TEST(TeachingSheet, RejectsAMissingFile)
{
    TempFolder folder("imtau_teaching");
    const fs::path file = folder.path() / "absent.txt";
    EXPECT_EQ(errorOf([&] { readTeachingSheet(file); }).rfind(file.string() + ": ", 0), 0u);
}
