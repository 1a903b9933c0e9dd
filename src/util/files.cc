// Output files
#include "util/files.hh"

#include "util/error.hh"

#include <atomic>
#include <cerrno>
#include <cstring>
#include <fstream>
#include <unistd.h>

namespace fs = std::filesystem;

namespace imtau {

void writeFileAtomically(const fs::path& file, const std::string& text)
{
    // one part file per write, because two workers may write the same cache entry at once
    static std::atomic<unsigned> writes{0};
    fs::path part = file;
    part += ".part" + std::to_string(getpid()) + "." + std::to_string(writes++);

    std::error_code failure;
    if (file.has_parent_path())
        fs::create_directories(file.parent_path(), failure);
    if (failure)
        throw Error(file, 0, "cannot write (" + failure.message() + ")");
    {
        std::ofstream out(part, std::ios::binary);
        if (!out)
            throw Error(file, 0, std::string("cannot write (") + std::strerror(errno) + ")");
        errno = 0;
        out << text;
        out.close();
        if (!out) {
            std::string reason = errno ? std::strerror(errno) : "the stream failed";
            fs::remove(part, failure);
            throw Error(file, 0, "cannot write (" + reason + "), so the last complete file is kept");
        }
    }
    fs::rename(part, file, failure);
    if (failure) {
        std::error_code ignored;
        fs::remove(part, ignored);
        throw Error(file, 0, "cannot replace (" + failure.message() + ")");
    }
}

}  // namespace imtau
