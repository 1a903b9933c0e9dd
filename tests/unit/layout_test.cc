// Which source folders a stage may include
#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

// Each "#include" of a folder under src/ in the sources of one folder, as "file:line folder"
std::vector<std::string> includesOf(const std::string& folder, const std::vector<std::string>& forbidden)
{
    std::vector<std::string> found;
    for (const auto& entry : fs::directory_iterator("src/" + folder)) {
        std::ifstream in(entry.path());
        int number = 0;
        for (std::string line; std::getline(in, line);) {
            ++number;
            for (const auto& other : forbidden)
                if (line.rfind("#include \"" + other + "/", 0) == 0)
                    found.push_back(entry.path().string() + ":" + std::to_string(number) + " " + other);
        }
    }
    return found;
}

}  // namespace

// The shared code is the ground floor, the kit readers stand apart, the switch model reads no cell
// code, and the cells know no Liberty
TEST(SourceLayout, StagesIncludeOnlyWhatComesBefore)
{
    struct Rule {
        std::string folder;
        std::vector<std::string> forbidden;
    };
    for (const Rule& rule : {Rule{"util", {"spice", "kit", "netlist", "sheet", "switch", "cells", "liberty", "wire", "calc"}},
                             Rule{"kit", {"sheet", "switch", "cells", "liberty"}}, Rule{"switch", {"cells", "liberty"}},
                             Rule{"cells", {"liberty"}}, Rule{"sheet", {"switch", "cells", "liberty"}}}) {
        ASSERT_TRUE(fs::is_directory("src/" + rule.folder)) << "src/" << rule.folder << " not found (run from the project's root)";
        auto found = includesOf(rule.folder, rule.forbidden);
        std::printf("  src/%s: %zu includes of a later stage\n", rule.folder.c_str(), found.size());
        for (const auto& include : found)
            ADD_FAILURE() << include;
    }
}
