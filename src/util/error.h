#pragma once
#include <stdexcept>
#include <string>

namespace senrec {
// Every user-facing error: the message names the file and line where there is one.
struct Error : std::runtime_error {
    explicit Error(const std::string& msg) : std::runtime_error(msg) {}
    Error(const std::string& file, int line, const std::string& msg)
        : std::runtime_error(file + ":" + std::to_string(line) + ": " + msg) {}
};
}  // namespace senrec
