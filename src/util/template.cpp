#include "util/template.h"
#include "util/error.h"
#include "util/number.h"
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace senrec {

Template Template::load(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot open template file '" + path + "' (set SENREC_TEMPLATE or run from the project root)");
    Template t;
    t.path_ = path;
    std::string line;
    int lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.resize(hash);
        std::istringstream ss(line);
        std::string key;
        if (!(ss >> key)) continue;
        std::vector<double> vals;
        std::string tok;
        while (ss >> tok) {
            double v;
            NumberRead r = read_number(tok, &v);
            if (r == NumberRead::not_a_number) throw Error(path, lineno, "value '" + tok + "' of '" + key + "' is not a number");
            // every template number is a length, a count or a budget compared with others
            if (r == NumberRead::not_finite) throw Error(path, lineno, "value of '" + key + "' is not a finite number: '" + tok + "'");
            vals.push_back(v);
        }
        if (vals.empty()) throw Error(path, lineno, "key '" + key + "' has no value");
        if (t.values_.count(key)) throw Error(path, lineno, "key '" + key + "' given twice");
        t.values_[key] = vals;
        t.lines_[key] = lineno;
    }
    return t;
}

const Template& Template::get() {
    static Template t = [] {
        const char* env = std::getenv("SENREC_TEMPLATE");
        return load(env && *env ? env : "tech/template.txt");
    }();
    return t;
}

std::vector<double> Template::list(const std::string& key) const {
    auto it = values_.find(key);
    if (it == values_.end()) throw Error(path_ + ": missing template key '" + key + "'");
    return it->second;
}

int Template::line(const std::string& key) const {
    auto it = lines_.find(key);
    return it == lines_.end() ? 0 : it->second;
}

double Template::num(const std::string& key) const { return list(key).front(); }

}  // namespace senrec
