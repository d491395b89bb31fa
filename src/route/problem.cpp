#include "route/router.h"
#include "util/error.h"
#include "util/template.h"
#include <algorithm>

namespace senrec {

void via_window(const Geom& g, double x, int* lo, int* hi) {
    // trunk covers [X(L) - endcap, X(R) + endcap]; the via needs [x - via/2 - via_end, x + via/2 + via_end]
    double need = g.via / 2 + g.via_end - g.trunk_end;
    *lo = (int)std::floor((x - need - g.X(0)) / g.half + 1e-9);
    *hi = (int)std::ceil((x + need - g.X(0)) / g.half - 1e-9);
}

RouteProblem make_route_problem(const CellModel& c, const Placement& p, int sites) {
    Geom g;
    RouteProblem rp;
    rp.cell = &c;
    rp.place = &p;
    rp.sites = sites;
    std::map<std::string, std::set<std::pair<int, int>>> locs;  // net -> (row*2+gate, h)
    double ntop = g.ny0, ptop = g.py1, nact = g.ny0, pact = g.py1;
    for (size_t i = 0; i < c.devs.size(); ++i) {
        const auto& d = c.devs[i];
        int base = 2 * p.col[i];
        for (int k = 0; k <= d.ng; ++k) {
            const std::string& net = d.sd(k, p.flip[i]);
            rp.terms.push_back({net, d.pmos, false, base + 2 * k, (int)i});
            locs[net].insert({(d.pmos ? 2 : 0), base + 2 * k});
        }
        for (int k = 0; k < d.ng; ++k) {
            rp.terms.push_back({d.g, d.pmos, true, base + 2 * k + 1, (int)i});
            locs[d.g].insert({(d.pmos ? 2 : 0) + 1, base + 2 * k + 1});
        }
        if (d.pmos) { pact = std::min(pact, g.py1 - d.wf); ptop = std::min(ptop, g.py1 - g.strip_len(d.wf)); }
        else { nact = std::max(nact, g.ny0 + d.wf); ntop = std::max(ntop, g.ny0 + g.strip_len(d.wf)); }
    }
    for (const auto& pc : c.pcs) locs[pc.first];
    for (const auto& s : c.signal_pins()) locs[s];
    for (const auto& [net, l] : locs) {
        if (net == "VDD" || net == "VSS") continue;
        bool pin = c.signal_pins().count(net) > 0;
        if (l.size() >= 2 || pin || c.is_pc(net)) rp.nets.push_back(net);
        if (pin) rp.pin_nets.insert(net);
    }
    if (c.has_twins() && p.mirror2 >= 0) {
        rp.mirror2 = p.mirror2;
        rp.mirror_lo = p.mirror2 / 2;
        for (const auto& t : rp.terms)
            if (c.mirror[t.dev] >= 0 && c.mirror[t.dev] != t.dev) rp.mirror_lo = std::min(rp.mirror_lo, t.h);
        std::set<std::string> routed(rp.nets.begin(), rp.nets.end()), shared;
        for (size_t i = 0; i < c.devs.size(); ++i) {
            int j = c.mirror[i];
            if (j < 0 || j == (int)i) continue;
            for (const std::string* n : {&c.devs[i].s, &c.devs[i].d, &c.devs[i].g})
                if (!c.twin.count(*n)) shared.insert(*n);
        }
        for (const auto& n : rp.nets) {
            if (!c.twin.count(n) && shared.count(n)) rp.mirror_nets.push_back({n, n});
            else if (c.twin.count(n) && n < c.sigma(n) && routed.count(c.sigma(n))) rp.mirror_nets.push_back({n, c.sigma(n)});
        }
    }
    int k = 0;
    for (const auto& pc : c.pcs) rp.pc_track[pc.first] = g.pc_track(k++);
    for (int j = 0; j < sites; ++j) {
        bool taken = false;
        for (const auto& [n, t] : rp.pc_track) taken |= t == j;
        if (!taken) rp.free_m2.push_back(j);
    }
    for (int t = 0; g.track_y(t) < g.H; ++t) {
        double y = g.track_y(t);
        bool lo_ok = y - g.trunk_w / 2 - g.m1s >= ntop - 1e-9 && y - g.pad / 2 - 0.07 >= nact - 1e-9 &&
                     y - g.cont / 2 - 0.14 >= nact - 1e-9;
        bool hi_ok = y + g.trunk_w / 2 + g.m1s <= ptop + 1e-9 && y + g.pad / 2 + 0.07 <= pact + 1e-9 &&
                     y + g.cont / 2 + 0.14 <= pact + 1e-9;
        if (lo_ok && hi_ok) rp.track_y.push_back(y);
    }
    return rp;
}
}  // namespace senrec
