#include "util/json_lite.h"
#include "util/error.h"
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace senrec {
namespace {
struct Reader {
    const std::string& s;
    const std::string& file;
    size_t i = 0;
    int line = 1;
    void ws() {
        while (i < s.size() && (s[i] == ' ' || s[i] == '\t' || s[i] == '\r' || s[i] == '\n')) {
            if (s[i] == '\n') ++line;
            ++i;
        }
    }
    [[noreturn]] void fail(const std::string& m) { throw Error(file, line, m); }
    void expect(char c) {
        ws();
        if (i >= s.size() || s[i] != c) fail(std::string("expected '") + c + "'");
        ++i;
    }
    std::string str() {
        expect('"');
        std::string o;
        while (i < s.size() && s[i] != '"') {
            if (s[i] == '\n') fail("unterminated string");
            if (s[i] == '\\') {
                if (++i >= s.size()) fail("unterminated string");
                char c = s[i];
                o += c == 'n' ? '\n' : c == 't' ? '\t' : c;
            } else o += s[i];
            ++i;
        }
        if (i >= s.size()) fail("unterminated string");
        ++i;
        return o;
    }
    JValue value() {
        ws();
        JValue v;
        v.file = file;
        v.line = line;
        if (i >= s.size()) fail("unexpected end of file");
        char c = s[i];
        if (c == '{') {
            v.kind = JValue::Obj;
            ++i;
            ws();
            if (i < s.size() && s[i] == '}') { ++i; return v; }
            for (;;) {
                std::string k = str();
                expect(':');
                if (v.obj.count(k)) fail("key '" + k + "' given twice");
                v.obj[k] = value();
                v.keys.push_back(k);
                ws();
                if (i < s.size() && s[i] == ',') { ++i; continue; }
                expect('}');
                return v;
            }
        }
        if (c == '[') {
            v.kind = JValue::Arr;
            ++i;
            ws();
            if (i < s.size() && s[i] == ']') { ++i; return v; }
            for (;;) {
                v.arr.push_back(value());
                ws();
                if (i < s.size() && s[i] == ',') { ++i; continue; }
                expect(']');
                return v;
            }
        }
        if (c == '"') { v.kind = JValue::Str; v.str = str(); return v; }
        auto word = [&](const char* w) { size_t n = std::string(w).size(); if (s.compare(i, n, w) == 0) { i += n; return true; } return false; };
        if (word("true")) { v.kind = JValue::Bool; v.b = true; return v; }
        if (word("false")) { v.kind = JValue::Bool; return v; }
        if (word("null")) return v;
        char* end = nullptr;
        v.num = std::strtod(s.c_str() + i, &end);
        if (end == s.c_str() + i) fail(std::string("unexpected character '") + c + "'");
        v.kind = JValue::Num;
        i = end - s.c_str();
        return v;
    }
};
}  // namespace

const JValue& JValue::at(const std::string& key) const {
    if (kind != Obj) throw Error(file, line, "expected an object with '" + key + "'");
    auto it = obj.find(key);
    if (it == obj.end()) throw Error(file, line, "missing key '" + key + "'");
    return it->second;
}
double JValue::number() const {
    if (kind != Num) throw Error(file, line, "expected a number");
    return num;
}
const std::string& JValue::string() const {
    if (kind != Str) throw Error(file, line, "expected a string");
    return str;
}
const std::vector<JValue>& JValue::array() const {
    if (kind != Arr) throw Error(file, line, "expected an array");
    return arr;
}

JValue read_json(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot read");
    std::stringstream ss;
    ss << in.rdbuf();
    std::string text = ss.str();
    Reader r{text, path};
    JValue v = r.value();
    r.ws();
    if (r.i != text.size()) r.fail("trailing characters after the JSON value");
    return v;
}
}  // namespace senrec
