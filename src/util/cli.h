#pragma once
// Shared plumbing of the sub-commands: "--key value" options and atomic file writes.
#include <map>
#include <set>
#include <string>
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
}  // namespace senrec
