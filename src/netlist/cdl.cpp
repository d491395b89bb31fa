#include "netlist/cdl.h"
#include "util/error.h"
#include "util/template.h"
#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <functional>
#include <sstream>

namespace senrec {

const char* model_name(DevType t) {
    switch (t) {
        case DevType::Nmos: return "sg13_lv_nmos";
        case DevType::Pmos: return "sg13_lv_pmos";
        case DevType::Ptap: return "ptap1";
        case DevType::Ntap: return "ntap1";
    }
    return "?";
}

static std::string lower(std::string s) {
    for (auto& c : s) c = (char)std::tolower((unsigned char)c);
    return s;
}

std::string spice_name_key(const std::string& name) { return lower(name); }

// Returns the value in micrometres. "0.6u" = 0.6; "740.00n" = 0.74; "6e-7" = 0.6.
double parse_si(const std::string& v, bool* ok) {
    *ok = false;
    if (v.empty()) return 0;
    const char* s = v.c_str();
    char* end = nullptr;
    double x = std::strtod(s, &end);
    if (end == s) return 0;
    std::string suf = lower(end);
    double mult;
    if (suf.empty()) mult = 1e6;
    else if (suf == "u" || suf == "um") mult = 1;
    else if (suf == "n" || suf == "nm") mult = 1e-3;
    else if (suf == "p") mult = 1e-6;
    else if (suf == "m") mult = 1e3;
    else return 0;
    *ok = std::isfinite(x);
    return x * mult;
}

namespace {
struct Line { std::string text; int line; };

std::vector<Line> logical_lines(const std::string& path, int* physical) {
    std::ifstream in(path);
    if (!in) throw Error("cannot open CDL file '" + path + "'");
    std::vector<Line> out;
    std::string raw;
    int n = 0;
    while (std::getline(in, raw)) {
        ++n;
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        std::string t = raw;
        size_t a = t.find_first_not_of(" \t");
        if (a == std::string::npos) continue;
        t = t.substr(a);
        if (t[0] == '*' || t[0] == '$') continue;
        auto dollar = t.find(" $");
        if (dollar != std::string::npos) t.resize(dollar);
        if (t[0] == '+') {
            if (out.empty()) throw Error(path, n, "continuation line '+' with nothing to continue");
            out.back().text += " " + t.substr(1);
            continue;
        }
        out.push_back({t, n});
    }
    *physical = n;
    return out;
}

std::vector<std::string> tokens(const std::string& s) {
    // split on blanks, and keep "k = v" together as "k=v"
    std::istringstream ss(s);
    std::vector<std::string> raw, out;
    std::string t;
    while (ss >> t) raw.push_back(t);
    for (size_t i = 0; i < raw.size(); ++i) {
        if (raw[i] == "=" && !out.empty() && i + 1 < raw.size()) { out.back() += "=" + raw[++i]; continue; }
        if (!raw[i].empty() && raw[i].back() == '=' && i + 1 < raw.size()) {
            out.push_back(raw[i] + raw[i + 1]);
            ++i;
            continue;
        }
        if (!raw[i].empty() && raw[i][0] == '=' && !out.empty()) { out.back() += raw[i]; continue; }
        out.push_back(raw[i]);
    }
    return out;
}

bool is_mos_model(const std::string& m, DevType* t) {
    std::string l = lower(m);
    if (l == "sg13_lv_nmos") { *t = DevType::Nmos; return true; }
    if (l == "sg13_lv_pmos") { *t = DevType::Pmos; return true; }
    return false;
}
bool is_tap_model(const std::string& m, DevType* t) {
    std::string l = lower(m);
    if (l == "ptap1") { *t = DevType::Ptap; return true; }
    if (l == "ntap1") { *t = DevType::Ntap; return true; }
    return false;
}

void parse_mos(const std::vector<std::string>& tok, size_t model_at, DevType type, Device& d,
               const std::string& path, int line) {
    if (model_at != 5)
        throw Error(path, line, "device '" + tok[0] + "' has " + std::to_string(model_at - 1) +
                                    " nets; a MOS device needs exactly 4 (d g s b)");
    d.type = type;
    d.d = tok[1]; d.g = tok[2]; d.s = tok[3]; d.b = tok[4];
    bool have_w = false, have_l = false;
    for (size_t i = model_at + 1; i < tok.size(); ++i) {
        auto eq = tok[i].find('=');
        if (eq == std::string::npos) throw Error(path, line, "parameter '" + tok[i] + "' is not key=value");
        std::string k = lower(tok[i].substr(0, eq)), v = tok[i].substr(eq + 1);
        bool ok = false;
        if (k == "w" || k == "l") {
            double x = parse_si(v, &ok);
            if (!ok || x <= 0) throw Error(path, line, "malformed " + k + "='" + v + "' on device '" + d.name + "'");
            (k == "w" ? d.w : d.l) = x;
            (k == "w" ? have_w : have_l) = true;
        } else if (k == "ng" || k == "nf" || k == "m") {
            char* end = nullptr;
            long n = std::strtol(v.c_str(), &end, 10);
            if (end == v.c_str() || *end || n < 1 || n > 64)
                throw Error(path, line, "malformed " + k + "='" + v + "' on device '" + d.name + "' (integer 1..64)");
            (k == "m" ? d.m : d.ng) = (int)n;
        } else if (k == "as" || k == "ad" || k == "ps" || k == "pd" || k == "nrd" || k == "nrs" || k == "ws") {
            // geometry annotations: accepted, not used
        } else {
            throw Error(path, line, "unknown parameter '" + k + "' on device '" + d.name + "'");
        }
    }
    if (!have_w) throw Error(path, line, "device '" + d.name + "' has no width (W=)");
    if (!have_l) throw Error(path, line, "device '" + d.name + "' has no length (L=)");
    const Template& T = Template::get();
    const double kit_wmin = 0.15;  // sg13_lv_nmos/pmos minimum width in the kit
    if (d.w + 1e-9 < kit_wmin)
        throw Error(path, line, "device '" + d.name + "' W=" + std::to_string(d.w) + "u is below the kit minimum 0.15u");
    bool l_ok = false;
    for (double a : T.list("l_allowed")) l_ok |= std::fabs(a - d.l) < 1e-6;
    if (!l_ok) throw Error(path, line, "device '" + d.name + "' L=" + std::to_string(d.l) + "u is not an allowed length (tech/template.txt l_allowed)");
}

// Names as SPICE reads them (spice_name_key)
struct Names {
    struct First { std::string spelling; int line; };
    std::map<std::string, First> seen;
    // nullptr when the name is new; otherwise the first spelling and its line
    const First* add(const std::string& name, int line) {
        auto [it, fresh] = seen.emplace(spice_name_key(name), First{name, line});
        return fresh ? nullptr : &it->second;
    }
};

// " as 'Name'" when the first spelling differs in case
std::string spelt(const std::string& name, const Names::First& f) {
    return f.spelling == name ? "" : " as '" + f.spelling + "'";
}
const char* const kIgnoreCase = "SPICE names ignore case";
}  // namespace

Netlist read_cdl(const std::string& path) {
    Netlist nl;
    nl.path = path;
    Subckt* cur = nullptr;
    Names subckt_names, inst_names, net_names;
    auto add_net = [&](const std::string& net, int line) {
        const Names::First* f = net_names.add(net, line);
        if (f && f->spelling != net)
            throw Error(path, line, "net '" + net + "' and net '" + f->spelling + "' of line " + std::to_string(f->line) +
                                        " differ only in case: SPICE reads them as one net");
    };
    auto add_inst = [&](const char* what, const std::string& name, int line) {
        if (const Names::First* f = inst_names.add(name, line))
            throw Error(path, line, std::string(what) + " '" + name + "' already defined at line " + std::to_string(f->line) +
                                        spelt(name, *f) + " in subckt '" + cur->name + "' (instance names are unique in a subckt" +
                                        (f->spelling == name ? "" : std::string("; ") + kIgnoreCase) + ")");
    };
    for (const auto& ln : logical_lines(path, &nl.lines)) {
        auto tok = tokens(ln.text);
        std::string head = lower(tok[0]);
        if (head == ".subckt") {
            if (cur) throw Error(path, ln.line, ".SUBCKT inside .SUBCKT '" + cur->name + "' (missing .ENDS)");
            if (tok.size() < 2) throw Error(path, ln.line, ".SUBCKT without a name");
            if (const Names::First* f = subckt_names.add(tok[1], ln.line))
                throw Error(path, ln.line, "duplicate subckt '" + tok[1] + "' (first at line " + std::to_string(f->line) +
                                               spelt(tok[1], *f) + (f->spelling == tok[1] ? "" : std::string("; ") + kIgnoreCase) + ")");
            Subckt s;
            s.name = tok[1];
            s.file = path;
            s.line = ln.line;
            inst_names = Names();
            net_names = Names();
            for (size_t i = 2; i < tok.size(); ++i) {
                if (tok[i].find('=') != std::string::npos) break;
                // the pins are the subckt's first nets: a pin already among them is listed twice
                if (const Names::First* f = net_names.add(tok[i], ln.line))
                    throw Error(path, ln.line, "pin '" + tok[i] + "' listed twice" +
                                                   (f->spelling == tok[i] ? "" : spelt(tok[i], *f) + " (" + kIgnoreCase + ")"));
                s.pins.push_back(tok[i]);
            }
            nl.subckts[s.name] = s;
            cur = &nl.subckts[s.name];
        } else if (head == ".ends") {
            if (!cur) throw Error(path, ln.line, ".ENDS without .SUBCKT");
            cur = nullptr;
        } else if (head[0] == '.') {
            if (head == ".end" || head == ".global" || head == ".param" || head == ".include") continue;
            throw Error(path, ln.line, "unsupported card '" + tok[0] + "'");
        } else {
            if (!cur) throw Error(path, ln.line, "device line outside .SUBCKT");
            Device d;
            d.name = tok[0];
            d.file = path;
            d.line = ln.line;
            // model = first token after the name that is not a net: find the last token without '='
            size_t model_at = 0;
            for (size_t i = 1; i < tok.size(); ++i)
                if (tok[i].find('=') == std::string::npos) model_at = i;
            if (model_at < 2) throw Error(path, ln.line, "device line '" + tok[0] + "' has no nets or no model");
            const std::string& model = tok[model_at];
            DevType t;
            char kind = (char)std::toupper((unsigned char)tok[0][0]);
            add_inst(kind == 'X' && !is_mos_model(model, &t) && !is_tap_model(model, &t) ? "instance" : "device", tok[0], ln.line);
            for (size_t i = 1; i < model_at; ++i) add_net(tok[i], ln.line);
            if (kind == 'M' || (kind == 'X' && is_mos_model(model, &t))) {
                if (!is_mos_model(model, &t))
                    throw Error(path, ln.line, "unknown device model '" + model + "' (expected sg13_lv_nmos or sg13_lv_pmos)");
                parse_mos(tok, model_at, t, d, path, ln.line);
                cur->devices.push_back(d);
            } else if (kind == 'R' || (kind == 'X' && is_tap_model(model, &t))) {
                if (!is_tap_model(model, &t))
                    throw Error(path, ln.line, "unknown device model '" + model + "' (an R line must be a ptap1 or ntap1 tap)");
                if (model_at != 3) throw Error(path, ln.line, "tap '" + d.name + "' needs exactly 2 nets");
                d.type = t;
                d.d = tok[1];
                d.s = tok[2];
                cur->devices.push_back(d);
            } else if (kind == 'X') {
                Instance inst;
                inst.name = tok[0];
                inst.of = model;
                inst.nets.assign(tok.begin() + 1, tok.begin() + model_at);
                inst.line = ln.line;
                cur->instances.push_back(inst);
            } else {
                throw Error(path, ln.line, "unknown device line '" + tok[0] + "' (expected M, X or R)");
            }
        }
    }
    if (cur) throw Error(path, cur->line, "subckt '" + cur->name + "' has no .ENDS");
    if (nl.subckts.empty()) throw Error(path, std::max(nl.lines, 1), "no .SUBCKT in the file");
    // instances must refer to known subckts with the right net count
    for (auto& [name, s] : nl.subckts)
        for (auto& inst : s.instances) {
            auto it = nl.subckts.find(inst.of);
            if (it == nl.subckts.end())
                throw Error(path, inst.line, "instance '" + inst.name + "' of unknown subckt or model '" + inst.of + "'");
            if (it->second.pins.size() != inst.nets.size())
                throw Error(path, inst.line, "instance '" + inst.name + "' has " + std::to_string(inst.nets.size()) +
                                                 " nets; subckt '" + inst.of + "' has " + std::to_string(it->second.pins.size()) + " pins");
        }
    return nl;
}

const Subckt& Netlist::cell(const std::string& name) const {
    auto it = subckts.find(name);
    if (it != subckts.end()) return it->second;
    std::string have;
    for (const auto& [n, s] : subckts) have += (have.empty() ? "" : ", ") + n;
    throw Error(path, std::max(lines, 1), "no .SUBCKT '" + name + "' in the file (it defines " + have + ")");
}

std::vector<Device> Netlist::flatten(const std::string& cell_name) const {
    const Subckt& top = cell(cell_name);
    std::vector<Device> out;
    std::function<void(const Subckt&, const std::string&, const std::map<std::string, std::string>&, int)> rec =
        [&](const Subckt& s, const std::string& prefix, const std::map<std::string, std::string>& map, int depth) {
            if (depth > 16) throw Error(s.file, s.line, "subckt nesting deeper than 16 (recursive?)");
            auto net = [&](const std::string& n) {
                if (n.empty()) return n;
                auto m = map.find(n);
                if (m != map.end()) return m->second;
                if (n == "VDD" || n == "VSS") return n;  // global rails
                return prefix.empty() ? n : prefix + "/" + n;
            };
            for (auto d : s.devices) {
                d.name = prefix.empty() ? d.name : prefix + "/" + d.name;
                d.d = net(d.d); d.g = net(d.g); d.s = net(d.s); d.b = net(d.b);
                out.push_back(d);
            }
            for (const auto& inst : s.instances) {
                const Subckt& sub = subckts.at(inst.of);
                std::map<std::string, std::string> m2;
                for (size_t i = 0; i < sub.pins.size(); ++i) m2[sub.pins[i]] = net(inst.nets[i]);
                rec(sub, prefix.empty() ? inst.name : prefix + "/" + inst.name, m2, depth + 1);
            }
        };
    rec(top, "", {}, 0);
    // the hierarchical names joined by '/' must stay distinct (a device named 'X1/M1' beside an
    // instance X1 holding M1 would give two devices one name)
    Names flat;
    for (const auto& d : out)
        if (const Names::First* f = flat.add(d.name, d.line))
            throw Error(d.file, d.line, "flattening " + cell_name + " gives two devices named '" + d.name + "': this one and the one of line " +
                                            std::to_string(f->line) + spelt(d.name, *f) + " (hierarchical names are joined by '/')");
    return out;
}

}  // namespace senrec
