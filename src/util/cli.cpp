#include "util/cli.h"
#include "util/error.h"
#include <cstdio>
#include <fstream>

namespace senrec {
Options parse_options(const std::string& cmd, const std::vector<std::string>& args, const std::set<std::string>& keys,
                      const std::set<std::string>& flags) {
    Options o;
    for (size_t i = 0; i < args.size(); ++i) {
        const std::string& a = args[i];
        if (keys.count(a)) {
            if (i + 1 >= args.size()) throw Error(cmd + ": option " + a + " needs a value");
            o.values[a] = args[++i];
        } else if (flags.count(a)) {
            o.flags.insert(a);
        } else if (a.size() > 1 && a[0] == '-' && a[1] == '-') {
            throw Error(cmd + ": unknown option '" + a + "'");
        } else {
            o.positional.push_back(a);
        }
    }
    return o;
}

void write_file_atomic(const std::string& path, const std::string& text) {
    std::string tmp = path + ".tmp";
    {
        std::ofstream f(tmp);
        if (!f) throw Error("cannot write '" + path + "'");
        f << text;
        if (!f) { std::remove(tmp.c_str()); throw Error("cannot write '" + path + "'"); }
    }
    if (std::rename(tmp.c_str(), path.c_str()) != 0) { std::remove(tmp.c_str()); throw Error("cannot write '" + path + "'"); }
}
}  // namespace senrec
