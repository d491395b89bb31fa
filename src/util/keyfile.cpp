#include "util/keyfile.h"

#include "util/error.h"
#include "util/number.h"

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

const std::string& KeyValues::get(const std::string& key) const {
    auto it = kv.find(key);
    if (it == kv.end()) throw Error(path, lines, "no '" + key + "' line");
    return it->second.first;
}

double KeyValues::num(const std::string& key) const {
    const auto& v = get(key);
    double x;
    NumberRead r = read_number(v, &x);
    if (r == NumberRead::not_a_number)
        throw Error(path, kv.at(key).second, "value of '" + key + "' is not a number: '" + v + "'");
    if (r == NumberRead::not_finite)
        throw Error(path, kv.at(key).second, "value of '" + key + "' is not a finite number: '" + v + "'");
    return x;
}

void KeyValues::once(const std::string& key) const {
    auto it = again.find(key);
    if (it != again.end())
        throw Error(path, it->second, "'" + key + "' given twice (first on line " + std::to_string(kv.at(key).second) + ")");
}

KeyValues read_key_values(const std::string& path, const std::string& what) {
    KeyValues r;
    r.path = path;
    r.lines = read_key_lines(path, what, [&](const KeyLine& kl) {
        std::string v;
        if (!(kl.ss >> v)) kl.fail("key '" + kl.key + "' has no value");
        if (!r.kv.emplace(kl.key, std::make_pair(v, kl.n)).second) r.again.emplace(kl.key, kl.n);
    });
    return r;
}
}  // namespace senrec
