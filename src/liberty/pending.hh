// Pending list against the arc edges left out
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace imtau::liberty {

struct PendingRow {
    std::string key;
    std::string reason;
    int line = 0;
};

// Rows of signoff/pending: a key, white space, and a reason. A row without a reason, or a key given
// twice, is an error naming the file and line.
std::vector<PendingRow> readPending(const std::filesystem::path& file);

// Every miss must stand on the list, and every row of the list under prefix at this corner must
// still miss. Rows under arc: are arc:CELL/CORNER/ARC/EDGE, rows under sheet: and switch: are
// PREFIX:CORNER/NAME/ITEM. Returns the problems, one a line; empty when they agree.
std::vector<std::string> comparePending(const std::vector<std::string>& missKeys, const std::vector<PendingRow>& rows,
                                        const std::string& corner, const std::string& prefix = "arc:");

}  // namespace imtau::liberty
