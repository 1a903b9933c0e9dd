// Output files
#include "util/files.hh"

#include "util/error.hh"

#include <atomic>
#include <cerrno>
#include <cstring>
#include <fcntl.h>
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

    // write and sync the part, so that the rename never exposes a file whose data is not on disk
    int out = ::open(part.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    if (out < 0)
        throw Error(file, 0, std::string("cannot write (") + std::strerror(errno) + ")");
    const char* data = text.data();
    size_t left = text.size();
    int problem = 0;
    while (left > 0 && !problem) {
        ssize_t written = ::write(out, data, left);
        if (written < 0 && errno == EINTR)
            continue;
        if (written <= 0)
            problem = written < 0 ? errno : EIO;
        else {
            data += written;
            left -= static_cast<size_t>(written);
        }
    }
    if (!problem && ::fsync(out) != 0)
        problem = errno;
    if (::close(out) != 0 && !problem)
        problem = errno;
    if (problem) {
        fs::remove(part, failure);
        throw Error(file, 0, std::string("cannot write (") + std::strerror(problem) + "), so the last complete file is kept");
    }

    fs::rename(part, file, failure);
    if (failure) {
        std::error_code ignored;
        fs::remove(part, ignored);
        throw Error(file, 0, "cannot replace (" + failure.message() + ")");
    }
}

}  // namespace imtau
