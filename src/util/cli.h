#pragma once
// Shared plumbing of the sub-commands: "--key value" options and atomic file writes.
#include <cstdio>
#include <exception>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace senrec {
struct Options {
    std::map<std::string, std::string> values;  // --key -> value
    std::set<std::string> flags;                // --flag given
    std::vector<std::string> positional;
    std::string get(const std::string& key) const {
        auto it = values.find(key);
        return it == values.end() ? std::string() : it->second;
    }
};
// `keys` take a value, `flags` do not; anything else starting with "--" is an error naming `cmd`.
Options parse_options(const std::string& cmd, const std::vector<std::string>& args, const std::set<std::string>& keys,
                      const std::set<std::string>& flags = {});
// Writes through PATH.tmp and a rename, so a failed run leaves nothing half-written.
void write_file_atomic(const std::string& path, const std::string& text);
// A command's output file, removed when the command ends by an error (bad input): neither an
// earlier run's file at PATH nor one this run wrote before it failed is left behind.
struct RemovedOnError {
    std::string path;
    int pending = std::uncaught_exceptions();
    explicit RemovedOnError(std::string p) : path(std::move(p)) {}
    ~RemovedOnError() {
        if (std::uncaught_exceptions() > pending) std::remove(path.c_str());
    }
};
}  // namespace senrec
