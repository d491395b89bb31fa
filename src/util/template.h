#pragma once
// The cell template's numbers, read from tech/template.txt (the one place they live).
#include <map>
#include <string>
#include <vector>

namespace senrec {
class Template {
public:
    static const Template& get();            // loads once: $SENREC_TEMPLATE or ./tech/template.txt
    static Template load(const std::string& path);
    double num(const std::string& key) const;
    std::vector<double> list(const std::string& key) const;
    const std::string& path() const { return path_; }
    int line(const std::string& key) const;  // the line a key is on (for file:line errors)
private:
    std::string path_;
    std::map<std::string, int> lines_;
    std::map<std::string, std::vector<double>> values_;
};
}  // namespace senrec
