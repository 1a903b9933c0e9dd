// Output files written whole or not at all
#include "support.hh"

#include "util/error.hh"
#include "util/files.hh"

#include <gtest/gtest.h>

#include <csignal>
#include <fstream>
#include <iostream>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

namespace fs = std::filesystem;
using namespace imtau;
using test::errorOf;
using test::readText;

using imtau::test::has;

namespace {

// files in folder whose names contain part
int partFiles(const fs::path& folder)
{
    int count = 0;
    for (const auto& entry : fs::directory_iterator(folder))
        count += entry.path().filename().string().find(".part") != std::string::npos;
    return count;
}

// Write text over file in a child process whose files may not grow past limit bytes. With
// ignoreSignal the write fails with EFBIG and the child exits 3 after the error; without, SIGXFSZ
// kills the child in the middle of the write.
int writeUnderSizeLimit(const fs::path& file, const std::string& text, rlim_t limit, bool ignoreSignal)
{
    pid_t child = fork();
    if (child == 0) {
        if (ignoreSignal)
            std::signal(SIGXFSZ, SIG_IGN);
        struct rlimit size {limit, limit};
        setrlimit(RLIMIT_FSIZE, &size);
        try {
            writeFileAtomically(file, text);
        } catch (const Error& error) {
            std::fprintf(stderr, "child: %s\n", error.what());
            _exit(3);
        }
        _exit(0);
    }
    int status = 0;
    waitpid(child, &status, 0);
    return status;
}

}  // namespace

TEST(Files, WriteReplacesWhole)
{
    test::TempFolder folder("imtau_files");
    fs::path file = folder.path() / "lib" / "imtau_tt.lib";
    writeFileAtomically(file, "library (old) {}\n");
    writeFileAtomically(file, "library (new) {}\n");
    EXPECT_EQ(readText(file), "library (new) {}\n");
    EXPECT_EQ(partFiles(file.parent_path()), 0);
}

TEST(Files, InterruptedWriteKeepsTheLastFile)
{
    test::TempFolder folder("imtau_files");
    fs::path file = folder.path() / "imtau_tt.lib";
    const std::string old = "library (old) {}\n";
    writeFileAtomically(file, old);
    const std::string large(64 * 1024, 'x');

    // killed by SIGXFSZ after 4 kB
    int status = writeUnderSizeLimit(file, large, 4096, false);
    std::cout << "killed writer: signal " << (WIFSIGNALED(status) ? WTERMSIG(status) : 0) << "\n";
    ASSERT_TRUE(WIFSIGNALED(status) && WTERMSIG(status) == SIGXFSZ);
    EXPECT_EQ(readText(file), old);

    // a write that fails with EFBIG is an error naming the file, and leaves no part file
    for (const auto& entry : fs::directory_iterator(folder.path()))
        if (entry.path() != file)
            fs::remove(entry.path());
    status = writeUnderSizeLimit(file, large, 4096, true);
    ASSERT_TRUE(WIFEXITED(status));
    EXPECT_EQ(WEXITSTATUS(status), 3);
    EXPECT_EQ(readText(file), old);
    EXPECT_EQ(partFiles(folder.path()), 0);

    // just within the limit
    status = writeUnderSizeLimit(file, std::string(4096, 'y'), 4096, true);
    ASSERT_TRUE(WIFEXITED(status));
    EXPECT_EQ(WEXITSTATUS(status), 0);
    EXPECT_EQ(readText(file), std::string(4096, 'y'));
}

TEST(Files, FailedWriteNamesTheFile)
{
    test::TempFolder folder("imtau_files");

    // the folder is a file
    std::ofstream(folder.path() / "lib") << "not a folder\n";
    std::string message = errorOf([&] { writeFileAtomically(folder.path() / "lib" / "imtau_tt.lib", "library (x) {}\n"); });
    std::cout << "folder is a file: " << message << "\n";
    EXPECT_TRUE(has(message, "lib/imtau_tt.lib")) << message;

    // the file is a folder with something in it, so the rename fails
    fs::create_directories(folder.path() / "misses.txt" / "inside");
    message = errorOf([&] { writeFileAtomically(folder.path() / "misses.txt", "arc:x\n"); });
    std::cout << "file is a folder: " << message << "\n";
    EXPECT_TRUE(has(message, "misses.txt")) << message;
    EXPECT_TRUE(fs::is_directory(folder.path() / "misses.txt" / "inside"));
    EXPECT_EQ(partFiles(folder.path()), 0);
}
