// Kit files for the tests
#pragma once

#include <cstdlib>
#include <filesystem>
#include <string>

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

}  // namespace imtau::test
