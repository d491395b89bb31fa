#pragma once
// A small JSON reader for the project's own files (plan files): objects, arrays, strings,
// numbers, true/false/null. Errors name the file and line.
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace senrec {
struct JValue {
    enum Kind { Null, Bool, Num, Str, Arr, Obj } kind = Null;
    bool b = false;
    double num = 0;
    std::string str;
    std::vector<JValue> arr;
    std::map<std::string, JValue> obj;
    std::vector<std::string> keys;  // object key order
    int line = 0;
    // member access that names the file on a missing key or a wrong kind
    const JValue& at(const std::string& key) const;
    bool has(const std::string& key) const { return obj.count(key) > 0; }
    double number() const;
    const std::string& string() const;
    const std::vector<JValue>& array() const;
    std::string file;
};
JValue read_json(const std::string& path);
}  // namespace senrec
