// SHA-256 digests
#pragma once

#include <filesystem>
#include <string>

namespace imtau {

std::string sha256(const std::string& data);
std::string sha256File(const std::filesystem::path& file);

}  // namespace imtau
