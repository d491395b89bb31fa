#include "util/keyfile.h"

#include "util/error.h"

#include <fstream>

namespace senrec {
void KeyLine::need(bool ok) const {
    if (!ok) fail("malformed '" + key + "' line");
}
void KeyLine::fail(const std::string& msg) const { throw Error(path, n, msg); }

int read_key_lines(const std::string& path, const std::string& what, const std::function<void(const KeyLine&)>& fn) {
    std::ifstream in(path);
    if (!in) throw Error("cannot open " + what + " '" + path + "'");
    std::string line;
    int n = 0;
    while (std::getline(in, line)) {
        ++n;
        std::istringstream ss(line);
        std::string key;
        if (!(ss >> key) || key[0] == '#') continue;
        fn(KeyLine{path, n, key, ss});
    }
    return n;
}
}  // namespace senrec
