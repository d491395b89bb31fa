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

CellModel build_cell(const Netlist& nl, const GenInput& gi, const std::string& cell) {
    const Template& T = Template::get();
    auto it = nl.subckts.find(cell);
    if (it == nl.subckts.end()) throw Error("the CDL has no subckt '" + cell + "'");
    const Subckt& sc = it->second;
    CellModel m;
    m.name = cell;
    m.pins = gi.pin_order;
    m.pcs = gi.power_clocks;
    m.phases = gi.phases;
    m.min_sites = gi.min_sites;
    m.second_stage = gi.second_stage;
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
    return m;
}
}  // namespace senrec
