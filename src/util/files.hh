// Output files
#pragma once

#include <filesystem>
#include <string>

namespace imtau {

// Write text to a part file beside file and rename it over file, so that a reader finds the last
// complete file and never a part of one. A failed write or rename is an error naming file, and the
// part file is removed.
void writeFileAtomically(const std::filesystem::path& file, const std::string& text);

}  // namespace imtau
