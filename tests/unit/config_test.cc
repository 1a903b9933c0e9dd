// Run configuration
#include "util/config.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

namespace fs = std::filesystem;
using namespace imtau;

namespace {

fs::path write(const std::string& name, const std::string& text)
{
    fs::path file = fs::temp_directory_path() / ("imtau_config_" + name + ".toml");
    std::ofstream(file) << text;
    return file;
}

const char* good = R"(kit = "ihp-sg13g2"
pdk_root = "/opt/pdk"
build = "build"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
[cells]
names = ["sg13g2_inv_2"]
)";

std::string errorOf(const fs::path& file)
{
    try {
        readConfig(file);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(Config, BuiltInConfigurationReads)
{
    auto config = readConfig("config/sg13g2.toml");
    EXPECT_EQ(config.kit, "ihp-sg13g2");
    EXPECT_EQ(config.corner("tt").vdd, 1.2);
    EXPECT_EQ(config.cells.front(), "sg13g2_inv_2");
}

TEST(Config, UnknownKeyNamesLine)
{
    auto text = errorOf(write("unknown", std::string(good) + "colour = 1\n"));
    EXPECT_NE(text.find(":11: unknown key colour"), std::string::npos) << text;
}

TEST(Config, MissingAndWrongKindFail)
{
    std::string noVdd = good;
    noVdd.replace(noVdd.find("vdd = 1.2\n"), 10, "");
    EXPECT_NE(errorOf(write("novdd", noVdd)).find("vdd"), std::string::npos);
    std::string textVdd = good;
    textVdd.replace(textVdd.find("vdd = 1.2"), 9, "vdd = \"high\"");
    EXPECT_NE(errorOf(write("textvdd", textVdd)).find("wrong kind"), std::string::npos);
    EXPECT_FALSE(errorOf(write("garbled", "kit = \n")).empty());
    EXPECT_FALSE(errorOf("config/nokit.toml").empty());
}

TEST(Config, UnknownCornerFails)
{
    auto config = readConfig(write("good", good));
    EXPECT_THROW(config.corner("ss"), Error);
}
