#pragma once
// "key value ..." text files (bench window files, measure specs): one reader loop for all.
#include <functional>
#include <map>
#include <sstream>
#include <string>

namespace senrec {
struct KeyLine {
    const std::string& path;
    int n;                   // line number
    std::string key;
    std::istringstream& ss;  // the rest of the line
    // a failed read or a value out of range: "path:n: malformed 'key' line"
    void need(bool ok) const;
    [[noreturn]] void fail(const std::string& msg) const;
};
// Calls fn for every line that is not blank or a '#' comment; `what` names the file in the
// error when it cannot be opened. Returns the number of lines read (for end-of-file errors).
int read_key_lines(const std::string& path, const std::string& what, const std::function<void(const KeyLine&)>& fn);

// The first value of each key of such a file (a result of `senrec measure`, ngspice's meas.txt),
// with the line it stands on; a key without a value is refused with its file:line.
struct KeyValues {
    std::string path;
    int lines = 0;  // lines read (for end-of-file errors)
    std::map<std::string, std::pair<std::string, int>> kv;
    std::map<std::string, int> again;  // a key given on more than one line -> its second line
    const std::string& get(const std::string& key) const;  // "path:lines: no 'key' line"
    // "path:line: value of 'key' is not a number: 'v'", or "... is not a finite number: 'nan'" (nan, inf, 1e999)
    double num(const std::string& key) const;
    // "path:line: 'key' given twice (first on line N)" for a key meant to stand once
    void once(const std::string& key) const;
};
KeyValues read_key_values(const std::string& path, const std::string& what);
}  // namespace senrec
