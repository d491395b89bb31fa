#include "netlist/genin.h"
#include "netlist/cdl.h"
#include "util/error.h"
#include "util/template.h"
#include "util/yaml_lite.h"
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>

namespace senrec {

// an integer written as `s` on line `line` (a scalar, a list element or a map key)
static int to_int(const std::string& s, int line, const std::string& file, const std::string& what) {
    char* end = nullptr;
    long v = std::strtol(s.c_str(), &end, 10);
    if (end == s.c_str() || *end) throw Error(file, line, what + " must be an integer, got '" + s + "'");
    return (int)v;
}
static int to_int(const YNode& n, const std::string& file, const std::string& what) {
    if (n.kind != YNode::Scalar) throw Error(file, n.line, what + " must be an integer, got '" + n.scalar + "'");
    return to_int(n.scalar, n.line, file, what);
}

std::string channel_pitch_problem(double v) {
    const Template& T = Template::get();
    // neighbouring tracks: Metal1 trunks keep M1.b, a contact pad keeps Gat.b from a GatPoly
    // wire of another net on the next track; no wider than the Metal1 grid
    const double lo = std::max(T.num("trunk_width") + T.num("m1_space"),
                               (T.num("poly_pad") + T.num("gate_length")) / 2 + T.num("poly_space"));
    const double grid = T.num("mfg_grid");
    char b[96];
    std::snprintf(b, sizeof b, "%.3f .. %.3f", lo, T.num("m1_pitch"));
    if (!(v >= lo - 1e-9 && v <= T.num("m1_pitch") + 1e-9)) return std::string("is outside ") + b + " (spacing rules, Metal1 pitch)";
    if (std::fabs(v / grid - std::round(v / grid)) > 1e-6) return "is not on the manufacturing grid";
    return "";
}

GenInput read_genin(const std::string& path) {
    YNode root = parse_yaml_lite(path);
    GenInput g;
    g.file = path;
    for (const auto& key : root.order) {
        const YNode& n = root.map.at(key);
        if (key == "cell") {
            g.cell = n.scalar;
        } else if (key == "pin_order") {
            if (n.kind != YNode::List) throw Error(path, n.line, "pin_order must be a list [a, b, ...]");
            g.pin_order = n.list;
            g.pin_order_line = n.line;
        } else if (key == "power_clocks") {
            if (n.kind != YNode::Map) throw Error(path, n.line, "power_clocks must be a map {PC: phase}");
            for (const auto& pc : n.order) {
                int ph = to_int(n.map.at(pc), path, "phase of " + pc);
                if (ph < 1 || ph > 6) throw Error(path, n.line, "phase of " + pc + " must be 1..6");
                g.power_clocks.push_back({pc, ph});
            }
        } else if (key == "phases") {
            g.phases = to_int(n, path, "phases");
            if (g.phases != 4 && g.phases != 6 && g.phases != 0) throw Error(path, n.line, "phases must be 4 or 6");
        } else if (key == "min_sites") {
            g.min_sites = to_int(n, path, "min_sites");
            if (g.min_sites < 1 || g.min_sites > 64) throw Error(path, n.line, "min_sites must be 1..64");
        } else if (key == "second_stage") {
            if (n.scalar != "true" && n.scalar != "false") throw Error(path, n.line, "second_stage must be true or false");
            g.second_stage = n.scalar == "true";
        } else if (key == "knots") {
            if (n.scalar != "true" && n.scalar != "false") throw Error(path, n.line, "knots must be true or false");
            g.knots = n.scalar == "true";
        } else if (key == "pin_access") {
            g.pin_access_line = n.line;
            // pin_access: N (every signal pin) or {pin: N, ...} (the pins named; others 2)
            if (n.kind == YNode::Map) {
                for (const auto& pn : n.order) {
                    int v = to_int(n.map.at(pn), path, "pin_access of " + pn);
                    if (v < 1 || v > 4) throw Error(path, n.line, "pin_access of " + pn + " must be 1..4");
                    g.pin_access_of[pn] = v;
                }
            } else {
                g.pin_access = to_int(n, path, "pin_access");
                if (g.pin_access < 1 || g.pin_access > 4) throw Error(path, n.line, "pin_access must be 1..4");
            }
        } else if (key == "channel_pitch") {
            char* end = nullptr;
            double v = std::strtod(n.scalar.c_str(), &end);
            if (n.kind != YNode::Scalar || end == n.scalar.c_str() || *end)
                throw Error(path, n.line, "channel_pitch must be a number (um), got '" + n.scalar + "'");
            const std::string bad = channel_pitch_problem(v);
            if (!bad.empty()) throw Error(path, n.line, "channel_pitch " + n.scalar + " " + bad);
            g.channel_pitch = v;
        } else if (key == "parts") {
            if (n.kind != YNode::List || n.list.empty()) throw Error(path, n.line, "parts must be a list [cell, cell, ...]");
            for (const auto& p : n.list)
                if (p.find_first_of("[]{}: /") != std::string::npos) throw Error(path, n.line, "parts: '" + p + "' is not a cell name");
            g.parts = n.list;
            g.parts_line = n.line;
        } else if (key == "mirrored") {
            if (n.kind != YNode::List) throw Error(path, n.line, "mirrored must be a list of part numbers [2, 4]");
            for (const auto& v : n.list) g.mirrored.insert(to_int(v, n.line, path, "mirrored part"));
            g.mirrored_line = n.line;
        } else if (key == "twin_parts") {
            if (n.kind != YNode::List || n.list.empty()) throw Error(path, n.line, "twin_parts must be a list of pairs [[1, 2], [3, 4]]");
            for (const auto& item : n.list) {
                YNode pr = parse_yaml_value(item, path, n.line);
                if (pr.kind != YNode::List || pr.list.size() != 2) throw Error(path, n.line, "twin_parts: '" + item + "' is not a pair [i, j]");
                g.twin_parts.push_back({to_int(pr.list[0], n.line, path, "twin_parts"), to_int(pr.list[1], n.line, path, "twin_parts")});
            }
            g.twin_parts_line = n.line;
        } else if (key == "part_nets") {
            if (n.kind != YNode::Map) throw Error(path, n.line, "part_nets must be a block mapping (1: {pin: net, ...})");
            for (const auto& pk : n.order) {
                const YNode& m = n.map.at(pk);
                int i = to_int(pk, m.line, path, "part_nets key");
                if (m.kind != YNode::Map) throw Error(path, m.line, "part_nets " + pk + " must be a map {pin: net, ...}");
                for (const auto& pin : m.order) {
                    const YNode& v = m.map.at(pin);
                    if (v.kind != YNode::Scalar || v.scalar.empty()) throw Error(path, m.line, "part_nets " + pk + ": " + pin + " needs a net name");
                    g.part_nets[i][pin] = v.scalar;
                }
                g.part_nets_line[i] = m.line;
            }
        } else if (key == "devices") {
            if (n.kind != YNode::Map) throw Error(path, n.line, "devices must be a block mapping");
            for (const auto& dn : n.order) {
                const YNode& d = n.map.at(dn);
                if (d.kind != YNode::Map) throw Error(path, d.line, "device " + dn + " needs a map {w: ..}");
                DeviceOverride o;
                o.line = d.line;
                for (const auto& k : d.order) {
                    if (k == "w") {
                        bool ok = false;
                        o.w = parse_si(d.map.at(k).scalar + (d.map.at(k).scalar.find_first_of("un") == std::string::npos ? "u" : ""), &ok);
                        if (!ok || o.w <= 0) throw Error(path, d.line, "malformed w of " + dn);
                    } else {
                        throw Error(path, d.line, "unknown device key '" + k + "' (w; fingers are the CDL's ng)");
                    }
                }
                g.devices[dn] = o;
            }
        } else if (key == "twins") {
            if (n.kind != YNode::List || n.list.empty())
                throw Error(path, n.line, "twins must be a list of pairs [[a, ab], [b, bb], ...]");
            g.twins_line = n.line;
            std::set<std::string> seen;
            for (const auto& item : n.list) {
                YNode pr = parse_yaml_value(item, path, n.line);
                if (pr.kind != YNode::List || pr.list.size() != 2)
                    throw Error(path, n.line, "twins: '" + item + "' is not a pair [a, ab]");
                for (const auto& net : pr.list) {
                    if (net.empty() || net.find_first_of("[]{}:") != std::string::npos)
                        throw Error(path, n.line, "twins: '" + net + "' is not a net name");
                    if (!seen.insert(net).second) throw Error(path, n.line, "twins: net '" + net + "' named twice");
                }
                g.twins.push_back({pr.list[0], pr.list[1]});
            }
        } else if (key == "description" || key == "load_ff" || key == "notes") {
            // free text for people and benches
        } else {
            throw Error(path, n.line, "unknown key '" + key + "'");
        }
    }
    if (g.cell.empty()) throw Error(path, 1, "missing 'cell:'");
    if (g.pin_order.empty()) throw Error(path, 1, "missing 'pin_order:'");
    if (!g.power_clocks.empty() && g.phases == 0) throw Error(path, 1, "power_clocks given but no 'phases:'");
    return g;
}
}  // namespace senrec
