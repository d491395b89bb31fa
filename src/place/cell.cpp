#include "place/cell.h"
#include "util/error.h"
#include "util/template.h"
#include <algorithm>
#include <cmath>

namespace senrec {

std::set<std::string> CellModel::signal_pins() const {
    std::set<std::string> s;
    for (const auto& p : pins)
        if (p != "VDD" && p != "VSS" && !is_pc(p)) s.insert(p);
    return s;
}
bool CellModel::is_pc(const std::string& n) const {
    for (const auto& pc : pcs)
        if (pc.first == n) return true;
    return false;
}

bool CellModel::mirror_ok(int i, int j, bool fi, bool fj) const {
    const PDev& a = devs[i];
    const PDev& b = devs[j];
    if (a.pmos != b.pmos || a.ng != b.ng || std::abs(a.wf - b.wf) > 1e-9 || std::abs(a.l - b.l) > 1e-9) return false;
    if (sigma(a.g) != b.g) return false;
    if (a.ng % 2 == 0 && (fi || fj)) return false;  // even fingers are never flipped
    for (int k = 0; k <= a.ng; ++k)
        if (sigma(a.sd(k, fi)) != b.sd(a.ng - k, fj)) return false;
    return true;
}

CellModel build_cell(const Netlist& nl, const GenInput& gi, const std::string& cell) {
    const Template& T = Template::get();
    const Subckt& sc = nl.cell(cell);
    CellModel m;
    m.name = cell;
    m.pins = gi.pin_order;
    m.pcs = gi.power_clocks;
    m.phases = gi.phases;
    m.min_sites = gi.min_sites;
    m.second_stage = gi.second_stage;
    m.channel_pitch = gi.channel_pitch;
    m.knots = gi.knots;
    // pins: the generator input's order must be the subckt's pin set
    {
        std::set<std::string> a(sc.pins.begin(), sc.pins.end()), b(gi.pin_order.begin(), gi.pin_order.end());
        if (b.size() != gi.pin_order.size()) throw Error(gi.file, gi.pin_order_line, "pin_order lists a pin twice");
        for (const auto& p : a)
            if (!b.count(p)) throw Error(gi.file, gi.pin_order_line, "pin_order lacks pin '" + p + "' of subckt " + cell + " (" + sc.file + ":" + std::to_string(sc.line) + ")");
        for (const auto& p : b)
            if (!a.count(p)) throw Error(gi.file, gi.pin_order_line, "pin_order names '" + p + "', which subckt " + cell + " does not have");
        for (const auto& pc : gi.power_clocks)
            if (!a.count(pc.first)) throw Error(gi.file, 1, "power clock '" + pc.first + "' is not a pin of " + cell);
        if (!a.count("VDD") || !a.count("VSS")) throw Error(sc.file, sc.line, "subckt " + cell + " must have pins VDD and VSS");
        for (const auto& [pn, v] : gi.pin_access_of) {
            bool pc = false;
            for (const auto& q : gi.power_clocks) pc |= q.first == pn;
            if (!a.count(pn) || pc || pn == "VDD" || pn == "VSS")
                throw Error(gi.file, gi.pin_access_line, "pin_access: '" + pn + "' is not a signal pin of " + cell);
        }
        for (const auto& s : m.signal_pins()) m.pin_access[s] = gi.access_of(s);
    }
    const double wmin = T.num("w_min");
    std::set<std::string> seen_override;
    for (const auto& d : nl.flatten(cell)) {
        if (d.type == DevType::Ptap) { ++m.ptaps; continue; }
        if (d.type == DevType::Ntap) { ++m.ntaps; continue; }
        ++m.cdl_devices;
        auto where = [&](const std::string& msg) { return Error(d.file, d.line, msg); };
        bool p = d.type == DevType::Pmos;
        const char* rail = p ? "VDD" : "VSS";
        const char* other = p ? "VSS" : "VDD";
        if (d.b != rail) throw where(std::string("bulk of ") + d.name + " must be " + rail + " (the template's shared " + (p ? "NWell tie" : "substrate tie") + "), got '" + d.b + "'");
        if (d.g == "VDD" || d.g == "VSS") throw where("gate of " + d.name + " is tied to rail " + d.g + "; use a tie structure (the rails run only above/below their own row)");
        if (d.s == other || d.d == other) throw where(std::string(p ? "pmos " : "nmos ") + d.name + " has a source/drain on " + other + ", which its row cannot reach");
        // fingers are the schematic's (ng x m): the kit's LVS compares them, so the layout
        // cannot fold differently; the sizes file may change the total width only
        double w = d.w * d.m;
        int nf = d.ng * d.m;
        auto ov = gi.devices.find(d.name);
        if (ov != gi.devices.end()) {
            seen_override.insert(d.name);
            if (ov->second.w > 0) w = ov->second.w * d.m;
        }
        double fmax = T.num(p ? "finger_max_p" : "finger_max_n");
        double wf = std::round(w / nf * 200.0) / 200.0;  // 5 nm grid
        if (wf + 1e-9 < wmin) throw where("finger width " + std::to_string(wf) + "u of " + d.name + " is below the generator minimum " + std::to_string(wmin) + "u (fewer fingers or wider)");
        if (wf > fmax + 1e-9) throw where("finger width " + std::to_string(wf) + "u of " + d.name + " is above the row limit " + std::to_string(fmax) + "u (give it more fingers: ng= in the CDL)");
        PDev pd;
        pd.name = d.name;
        pd.pmos = p;
        pd.ng = nf;
        pd.wf = wf;
        pd.l = d.l;
        pd.s = d.s; pd.d = d.d; pd.g = d.g;
        pd.file = d.file;
        pd.line = d.line;
        m.devs.push_back(pd);
    }
    for (const auto& [name, o] : gi.devices)
        if (!seen_override.count(name)) throw Error(gi.file, o.line, "device '" + name + "' is not in " + cell);
    // every signal pin must touch a device unless the cell has none (fill)
    std::map<std::string, int> uses;
    for (const auto& d : m.devs) { uses[d.s]++; uses[d.d]++; uses[d.g]++; }
    for (const auto& p : m.pins)
        if (!m.devs.empty() && p != "VDD" && p != "VSS" && !uses.count(p)) throw Error(sc.file, sc.line, "pin '" + p + "' connects to no device");
    for (const auto& d : m.devs)
        if (uses[d.g] == 1 && std::find(m.pins.begin(), m.pins.end(), d.g) == m.pins.end())
            throw Error(d.file, d.line, "gate net '" + d.g + "' of " + d.name + " is floating (no other terminal, not a pin)");
    // twin rails: every net named must be a net of the cell; every device on a twin net needs
    // its mirror image (another device, or itself) so that the placer can mirror the rails
    if (!gi.twins.empty()) {
        for (const auto& [a, b] : gi.twins) {
            for (const auto& n : {a, b}) {
                if (n == "VDD" || n == "VSS" || m.is_pc(n))
                    throw Error(gi.file, gi.twins_line, "twins: '" + n + "' is a rail or power-clock, not a dual-rail signal");
                if (!uses.count(n)) throw Error(gi.file, gi.twins_line, "twins: net '" + n + "' is not in " + cell);
            }
            m.twin[a] = b;
            m.twin[b] = a;
        }
        const int n = (int)m.devs.size();
        m.mirror.assign(n, -1);
        for (int i = 0; i < n; ++i) {
            const auto& d = m.devs[i];
            bool touches = m.twin.count(d.s) || m.twin.count(d.d) || m.twin.count(d.g);
            if (!touches) continue;
            // a partner first (another device), then the device itself on the axis
            for (int j = 0; j < n && m.mirror[i] < 0; ++j) {
                if (j == i || (m.mirror[j] >= 0 && m.mirror[j] != i)) continue;
                for (int f = 0; f < 4; ++f)
                    if (m.mirror_ok(i, j, f & 1, f & 2)) { m.mirror[i] = j; break; }
            }
            for (int f = 0; f < 4 && m.mirror[i] < 0; ++f)
                if (m.mirror_ok(i, i, f & 1, f & 2)) m.mirror[i] = i;
            if (m.mirror[i] < 0)
                throw Error(d.file, d.line, "twins: " + d.name + " has no mirror image (no device of its type and size with its terminals' twins: " +
                                                m.sigma(d.g) + " on the gate, " + m.sigma(d.s) + "/" + m.sigma(d.d) + " on source/drain)");
            if (m.mirror[i] != i) m.mirror[m.mirror[i]] = i;
        }
    }
    return m;
}
}  // namespace senrec
