// Teaching sheet values
#pragma once
#include <filesystem>
#include <map>
#include <string>
namespace imtau::sheet {
struct TeachingValue {
    double nmos = 0;   // SI units
    double pmos = 0;
    int line = 0;      // line of the teaching sheet it was read from
};
struct TeachingSheet {
    std::filesystem::path file;
    std::map<std::string, TeachingValue> rows;
    const TeachingValue& at(const std::string& key) const;   // imtau::Error naming the file and key when absent
};
TeachingSheet readTeachingSheet(const std::filesystem::path& file);
}
