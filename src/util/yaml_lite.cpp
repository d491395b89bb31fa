#include "util/yaml_lite.h"
#include "util/error.h"
#include <fstream>

namespace senrec {
namespace {
std::string trim(const std::string& s) {
    size_t a = s.find_first_not_of(" \t\r");
    if (a == std::string::npos) return "";
    size_t b = s.find_last_not_of(" \t\r");
    return s.substr(a, b - a + 1);
}
std::vector<std::string> split_commas(const std::string& s, const std::string& file, int line) {
    std::vector<std::string> out;
    int depth = 0;
    std::string cur;
    for (char c : s) {
        if (c == '{' || c == '[') ++depth;
        if (c == '}' || c == ']') --depth;
        if (c == ',' && depth == 0) { out.push_back(trim(cur)); cur.clear(); }
        else cur += c;
    }
    if (depth != 0) throw Error(file, line, "unbalanced brackets");
    if (!trim(cur).empty()) out.push_back(trim(cur));
    for (auto& o : out) if (o.empty()) throw Error(file, line, "empty element in a list");
    return out;
}
YNode parse_value(const std::string& v, const std::string& file, int line) {
    YNode n;
    n.line = line;
    if (!v.empty() && v.front() == '[') {
        if (v.back() != ']') throw Error(file, line, "list must close with ] on the same line");
        n.kind = YNode::List;
        n.list = split_commas(v.substr(1, v.size() - 2), file, line);
    } else if (!v.empty() && v.front() == '{') {
        if (v.back() != '}') throw Error(file, line, "map must close with } on the same line");
        n.kind = YNode::Map;
        for (const auto& item : split_commas(v.substr(1, v.size() - 2), file, line)) {
            auto c = item.find(':');
            if (c == std::string::npos) throw Error(file, line, "map item '" + item + "' has no ':'");
            std::string k = trim(item.substr(0, c));
            if (n.map.count(k)) throw Error(file, line, "key '" + k + "' given twice");
            n.map[k] = parse_value(trim(item.substr(c + 1)), file, line);
            n.order.push_back(k);
        }
    } else {
        n.scalar = v;
        if (n.scalar.size() >= 2 && (n.scalar.front() == '"' || n.scalar.front() == '\''))
            n.scalar = n.scalar.substr(1, n.scalar.size() - 2);
    }
    return n;
}
}  // namespace

YNode parse_yaml_value(const std::string& text, const std::string& file, int line) {
    return parse_value(trim(text), file, line);
}

YNode parse_yaml_lite(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot open '" + path + "'");
    YNode root;
    root.kind = YNode::Map;
    std::string raw;
    int lineno = 0;
    YNode* block = nullptr;  // current block mapping (one level)
    while (std::getline(in, raw)) {
        ++lineno;
        std::string line = raw;
        // strip comments outside quotes
        bool q = false;
        for (size_t i = 0; i < line.size(); ++i) {
            if (line[i] == '"' || line[i] == '\'') q = !q;
            if (line[i] == '#' && !q) { line.resize(i); break; }
        }
        if (trim(line).empty()) continue;
        if (line.find('\t') != std::string::npos) throw Error(path, lineno, "tab in indentation");
        bool indented = line[0] == ' ';
        std::string t = trim(line);
        auto c = t.find(':');
        if (c == std::string::npos) throw Error(path, lineno, "expected 'key: value'");
        std::string key = trim(t.substr(0, c));
        std::string val = trim(t.substr(c + 1));
        if (key.empty()) throw Error(path, lineno, "empty key");
        if (indented) {
            if (!block) throw Error(path, lineno, "indented line outside a block mapping");
            if (block->map.count(key)) throw Error(path, lineno, "key '" + key + "' given twice");
            block->map[key] = parse_value(val, path, lineno);
            block->order.push_back(key);
            continue;
        }
        if (root.map.count(key)) throw Error(path, lineno, "key '" + key + "' given twice");
        root.order.push_back(key);
        if (val.empty()) {
            YNode m;
            m.kind = YNode::Map;
            m.line = lineno;
            root.map[key] = m;
            block = &root.map[key];
        } else {
            root.map[key] = parse_value(val, path, lineno);
            block = nullptr;
        }
    }
    return root;
}
}  // namespace senrec
