#include "route/router.h"
#include "util/error.h"
#include "util/template.h"
#include <algorithm>
#include <cmath>

namespace senrec {

void via_window(const Geom& g, double x, int* lo, int* hi) {
    // trunk covers [X(L) - endcap, X(R) + endcap]; the via needs [x - via/2 - via_end, x + via/2 + via_end]
    double need = g.via / 2 + g.via_end - g.trunk_end;
    *lo = (int)std::floor((x - need - g.X(0)) / g.half + 1e-9);
    *hi = (int)std::ceil((x + need - g.X(0)) / g.half - 1e-9);
}

double bar_via_y(const Geom& g, bool pmos, double wf) {
    const Template& T = Template::get();
    const double m2_end = 0.05;  // M2.c1: Metal2 beyond a Via1 at its end
    // mid-finger, but inside the pin bar with M2.c1 beyond the Via1
    if (!pmos) return g.on_grid(std::max(g.ny0 + wf / 2, T.num("pc_pin_y0") + g.via / 2 + m2_end), true);
    return g.on_grid(std::min(g.py1 - wf / 2, T.num("pc_pin_y1") - g.via / 2 - m2_end), false);
}

void use_bar_vias(RouteProblem& rp) {
    Geom g;
    std::vector<Term> keep;
    std::map<std::string, int> left;
    for (const auto& t : rp.terms) {
        auto pc = rp.pc_track.find(t.net);
        if (pc != rp.pc_track.end() && !t.gate && std::fabs(g.X(t.h) - g.m2_x(pc->second)) <= g.bar_reach() + 1e-9) {
            rp.bar_terms.push_back(t);
            continue;
        }
        if (pc != rp.pc_track.end()) left[t.net]++;
        keep.push_back(t);
    }
    if (rp.bar_terms.empty()) return;
    rp.terms = keep;
    std::vector<std::string> nets;
    for (const auto& n : rp.nets)
        if (!rp.pc_track.count(n) || left[n] > 0) nets.push_back(n);
    rp.nets = nets;
}

std::vector<double> channel_track_y(const CellModel& c, double channel_pitch) {
    Geom g;
    std::vector<double> ys;
    double ntop = g.ny0, ptop = g.py1, nact = g.ny0, pact = g.py1;
    for (const auto& d : c.devs) {
        if (d.pmos) { pact = std::min(pact, g.py1 - d.wf); ptop = std::min(ptop, g.py1 - g.strip_len(d.wf)); }
        else { nact = std::max(nact, g.ny0 + d.wf); ntop = std::max(ntop, g.ny0 + g.strip_len(d.wf)); }
    }
    // a channel track keeps its trunk M1.b from the source/drain strips, its contact pad Gat.d
    // (0.07) and its contact Cnt.e (0.14) from the Activ of both rows
    auto lo_ok = [&](double y) {
        return y - g.trunk_w / 2 - g.m1s >= ntop - 1e-9 && y - g.pad / 2 - 0.07 >= nact - 1e-9 &&
               y - g.cont / 2 - 0.14 >= nact - 1e-9;
    };
    auto hi_ok = [&](double y) {
        return y + g.trunk_w / 2 + g.m1s <= ptop + 1e-9 && y + g.pad / 2 + 0.07 <= pact + 1e-9 &&
               y + g.cont / 2 + 0.14 <= pact + 1e-9;
    };
    if (channel_pitch > 0) {
        // a channel pitch: from the lowest legal y on the manufacturing grid
        const double y0 = g.on_grid(std::max({ntop + g.trunk_w / 2 + g.m1s, nact + g.pad / 2 + 0.07, nact + g.cont / 2 + 0.14}), true);
        for (int t = 0;; ++t) {
            const double y = std::round((y0 + t * channel_pitch) / g.grid) * g.grid;
            if (!hi_ok(y)) break;
            if (lo_ok(y)) ys.push_back(y);
        }
        return ys;
    }
    for (int t = 0; g.track_y(t) < g.H; ++t) {
        double y = g.track_y(t);
        if (lo_ok(y) && hi_ok(y)) ys.push_back(y);
    }
    return ys;
}

RouteProblem make_route_problem(const CellModel& c, const Placement& p, int sites, double channel_pitch) {
    Geom g;
    RouteProblem rp;
    rp.min_access = c.pin_access;
    rp.cell = &c;
    rp.place = &p;
    rp.sites = sites;
    std::map<std::string, std::set<std::pair<int, int>>> locs;  // net -> (row*2+gate, h)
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
    rp.track_y = channel_track_y(c, channel_pitch);
    return rp;
}
}  // namespace senrec
