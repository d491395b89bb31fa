#pragma once
// A strict YAML subset for generator inputs: `key: scalar`, one-line flow lists [a, b],
// one-line flow maps {k: v}, and one level of block mapping (key:\n  sub: value).
#include <map>
#include <string>
#include <vector>

namespace senrec {
struct YNode {
    enum Kind { Scalar, List, Map } kind = Scalar;
    std::string scalar;
    std::vector<std::string> list;
    std::map<std::string, YNode> map;
    std::vector<std::string> order;  // key order of a map
    int line = 0;
};
YNode parse_yaml_lite(const std::string& path);
// one value (scalar, [list] or {map}) as written on a line, e.g. an element of a list of lists
YNode parse_yaml_value(const std::string& text, const std::string& file, int line);
}  // namespace senrec
