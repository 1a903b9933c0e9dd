// Kit LEF reader
#pragma once

#include <filesystem>
#include <string>

namespace imtau::kit {

// Cell area (width x height, square micrometres) from a LEF MACRO's SIZE.
double cellArea(const std::filesystem::path& lef, const std::string& cell);

}  // namespace imtau::kit
