// CP-SAT grid router for the channel between the NMOS and PMOS rows.
//
// Grid: half-columns h (x = Geom::X(h); even h = source/drain columns, odd h = gate columns)
// by channel tracks k. Layers: Metal1 and GatPoly, both horizontal and vertical anywhere in
// the channel, joined by contacts (the node rules below keep both layers DRC-clean). Each net owns Boolean node and edge
// variables; a single-commodity flow from one terminal to every used node keeps each net in
// one piece (terminals and pin-access windows are the demands). Design rules as constraints: one net per node and layer; no two nets on
// neighbouring half-columns of one track (Metal1 spacing 0.18 at a 0.255 pitch; GatPoly likewise); no two
// contact pads of different nets on neighbouring tracks of one gate column (GatPoly spacing);
// every used Metal1 node has a Metal1 edge (minimum area). Every signal pin spans the Via1
// windows of two free Metal2 tracks on one track; every power-clock spans its pin's column.
#include "route/router.h"
#include "util/error.h"
#include "util/template.h"
#include "ortools/sat/cp_model.h"
#include "ortools/sat/sat_parameters.pb.h"
#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>

namespace senrec {
using namespace operations_research::sat;
using operations_research::Domain;

namespace {

// Deterministic-time budget of one routing solve (CP-SAT work units, machine independent),
// from tech/template.txt: the result is the same on every machine.
double route_det_limit() { return Template::get().num("route_det_limit"); }

struct NetVars {
    std::string name;
    int hlo = 0, hhi = 0;                        // column window of this net's variables
    std::map<std::pair<int, int>, BoolVar> m1;   // (h, k) Metal1 node
    std::map<std::pair<int, int>, BoolVar> po;   // (h, k) GatPoly node
    std::map<std::pair<int, int>, BoolVar> poh;  // (h, k): GatPoly edge h..h+1 on track k
    std::map<std::pair<int, int>, BoolVar> m1h;  // (h, k): edge h..h+1 on track k
    std::map<std::pair<int, int>, BoolVar> m1v;  // (h, k): edge k..k+1 in column h
    std::map<std::pair<int, int>, BoolVar> pov;  // (h, k): edge k..k+1 in column h
    std::map<std::pair<int, int>, BoolVar> ct;   // (h, k): contact
    std::map<std::pair<int, int>, BoolVar> acc;  // (j, k): Via1 window of Metal2 track j on track k
    // Metal2 jumpers on free Metal2 tracks: node (j, k) = Metal2 at channel track k on track j,
    // m2e (j, k) = Metal2 from track k to k+1, v1 (j, k) = Via1 onto the Metal1 window there
    std::map<std::pair<int, int>, BoolVar> m2, m2e, v1;
};

// Diagnosis: which requirements (net connected, pin access, power-clock column) and which rule
// classes conflict. Deletion-minimal set of the requirements with every rule on, then the rule
// classes whose removal alone makes the routing feasible, then a deletion-minimal set of rule
// classes that still conflicts with that requirement set. "Minimal" within the budget: a
// deletion whose solve ends UNKNOWN keeps the element.
// One diagnosis solve: the literals in `on` are fixed true in a copy of the model (not passed as
// assumptions: presolve stays on and proves infeasibility as fast as the real solve does); the
// others are free. 0 infeasible, 1 feasible, 2 unknown within route_diag_limit.
int diag_solve(const CpModelProto& base, const std::vector<BoolVar>& on) {
    CpModelProto m = base;
    for (const auto& b : on) {
        auto* d = m.mutable_variables(b.index())->mutable_domain();
        d->Clear();
        d->Add(1);
        d->Add(1);
    }
    SatParameters params;
    params.set_num_workers(1);
    params.set_random_seed(1);
    params.set_max_deterministic_time(Template::get().num("route_diag_limit"));
    CpSolverResponse r = SolveWithParameters(m, params);
    if (r.status() == CpSolverStatus::INFEASIBLE) return 0;
    if (r.status() == CpSolverStatus::FEASIBLE || r.status() == CpSolverStatus::OPTIMAL) return 1;
    return 2;
}
void diagnose(CpModelBuilder& cp, const std::vector<BoolVar>& rule_on, const char* const* rule_name,
              const std::vector<std::pair<std::string, BoolVar>>& reqs, RouteResult& res) {
    const bool print = std::getenv("SENREC_ROUTE_DIAG") != nullptr;
    const CpModelProto base = cp.Build();
    std::vector<BoolVar> all = rule_on;
    for (const auto& [n, b] : reqs) all.push_back(b);
    int st = diag_solve(base, all);
    const char* sname[] = {"INFEASIBLE", "FEASIBLE", "UNKNOWN"};
    if (print) std::fprintf(stderr, "  diag: %d requirements, all rules on: %s\n", (int)reqs.size(), sname[st]);
    res.why = "diagnosis only";
    if (st != 0) return;
    // requirements: delete one at a time, keep it when the rest is no longer proved infeasible
    std::vector<size_t> keep;
    for (size_t i = 0; i < reqs.size(); ++i) keep.push_back(i);
    for (size_t q = 0; q < keep.size();) {
        std::vector<BoolVar> on = rule_on;
        for (size_t r = 0; r < keep.size(); ++r) if (r != q) on.push_back(reqs[keep[r]].second);
        if (diag_solve(base, on) == 0) keep.erase(keep.begin() + q);
        else ++q;
    }
    for (size_t i : keep) res.conflict.push_back(reqs[i].first);
    if (print) {
        std::fprintf(stderr, "  diag: minimal conflicting requirements (every rule on):");
        for (size_t i : keep) std::fprintf(stderr, " [%s]", reqs[i].first.c_str());
        std::fprintf(stderr, "\n");
        // rule classes, with every requirement on: which single relaxation routes?
        for (size_t q = 0; q < rule_on.size(); ++q) {
            std::vector<BoolVar> on;
            for (size_t r = 0; r < rule_on.size(); ++r) if (r != q) on.push_back(rule_on[r]);
            for (const auto& [n, b] : reqs) on.push_back(b);
            std::fprintf(stderr, "  diag: without rule %-15s %s\n", rule_name[q], sname[diag_solve(base, on)]);
        }
    }
    // minimal set of rule classes in conflict with the minimal requirement set
    std::vector<size_t> rk;
    for (size_t q = 0; q < rule_on.size(); ++q) rk.push_back(q);
    for (size_t q = 0; q < rk.size();) {
        std::vector<BoolVar> on;
        for (size_t r = 0; r < rk.size(); ++r) if (r != q) on.push_back(rule_on[rk[r]]);
        for (size_t i : keep) on.push_back(reqs[i].second);
        if (diag_solve(base, on) == 0) rk.erase(rk.begin() + q);
        else ++q;
    }
    for (size_t q : rk) res.conflict_rules.push_back(rule_name[q]);
    if (print) {
        std::fprintf(stderr, "  diag: rule classes needed for that conflict:");
        for (size_t q : rk) std::fprintf(stderr, " %s", rule_name[q]);
        std::fprintf(stderr, "\n");
    }
}

class CpSatGridRouter : public Router {
public:
    RouteResult route(const RouteProblem& rp) override {
        auto t0 = std::chrono::steady_clock::now();
        Geom g;
        RouteResult res;
        const int T = (int)rp.track_y.size();
        const int hmax = g.h_max(rp.sites);
        if (rp.nets.empty()) { res.ok = true; return res; }
        if (T == 0) { res.why = "no channel track between the rows"; res.infeasible = true; return res; }
        CpModelBuilder cp;
        // Diagnosis (rp.diagnose, SENREC_ROUTE_DIAG): every rule class and every net's requirement
        // gets an enforcement literal, and the solver names a small set of them that cannot hold
        // together. Without it the model is built exactly as before (no extra literals).
        const bool diag = rp.diagnose;
        static const char* kRule[] = {"m1-node", "poly-node", "Cnt.b", "m1-neighbour", "poly-neighbour",
                                      "pad-vertical", "pad-diagonal", "M1.d-min-area", "side-keepout", "m2-rules",
                                      "twin-mirror", "V1.b"};
        const int kRules = 12;
        std::vector<BoolVar> rule_on;
        if (diag) for (int q = 0; q < kRules; ++q) rule_on.push_back(cp.NewBoolVar());
        auto amo = [&](const std::vector<BoolVar>& v, int cls) {
            if (!diag) { cp.AddAtMostOne(v); return; }
            cp.AddLessOrEqual(LinearExpr::Sum(v), 1).OnlyEnforceIf(rule_on[cls]);
        };
        std::vector<std::pair<std::string, BoolVar>> reqs;  // requirement name -> literal (diag)
        // a requirement's constraint, enforced by its own literal in diagnosis mode only
        auto req = [&](Constraint c, const std::string& name) {
            if (!diag) return;
            BoolVar b = cp.NewBoolVar();
            reqs.push_back({name, b});
            c.OnlyEnforceIf(b);
        };
        std::vector<NetVars> nv(rp.nets.size());
        std::map<std::string, int> idx;
        for (size_t i = 0; i < rp.nets.size(); ++i) idx[rp.nets[i]] = (int)i;
        // terminals per net, deduplicated by (row/kind, h)
        struct TermAt { bool prow, gate; int h; };
        std::vector<std::vector<TermAt>> terms(nv.size());
        {
            std::set<std::tuple<std::string, bool, bool, int>> seen;
            for (const auto& t : rp.terms) {
                if (!idx.count(t.net)) continue;
                if (!seen.insert({t.net, t.prow, t.gate, t.h}).second) continue;
                if (t.h > hmax) { res.why = "terminal outside the cell"; res.infeasible = true; return res; }
                terms[idx[t.net]].push_back({t.prow, t.gate, t.h});
            }
        }
        for (size_t a = 0; a < nv.size(); ++a) {
            NetVars& n = nv[a];
            n.name = rp.nets[a];
            bool wide = rp.pin_nets.count(n.name) || rp.pc_track.count(n.name);
            int lo = hmax, hi = 0;
            for (const auto& t : terms[a]) { lo = std::min(lo, t.h); hi = std::max(hi, t.h); }
            if (terms[a].empty()) { lo = 0; hi = hmax; }
            // column window: a few half-columns around the terminals; pins and power-clocks
            // get more room for their Metal2 access windows (and the power-clock's column)
            int margin = wide ? 8 : 4;
            auto pc = rp.pc_track.find(n.name);
            if (pc != rp.pc_track.end()) {
                int wlo, whi;
                via_window(g, g.m2_x(pc->second), &wlo, &whi);
                lo = std::min(lo, wlo);
                hi = std::max(hi, whi);
            }
            n.hlo = std::max(0, lo - margin);
            n.hhi = std::min(hmax, hi + margin);
            for (int h = n.hlo; h <= n.hhi; ++h)
                for (int k = 0; k < T; ++k) {
                    n.m1[{h, k}] = cp.NewBoolVar();
                    n.po[{h, k}] = cp.NewBoolVar();
                    n.ct[{h, k}] = cp.NewBoolVar();
                    // a contact pad (0.30 GatPoly) keeps half the GatPoly spacing (0.09) from
                    // both cell sides, so that pads facing across an abutment, mirrored or not,
                    // keep Gat.b: none on the first half-column, none too near the right side
                    if (g.X(h) - g.pad / 2 < 0.09 - 1e-9 || g.X(h) + g.pad / 2 > rp.sites * g.site - 0.09 + 1e-9)
                        { if (diag) cp.AddImplication(rule_on[8], n.ct[{h, k}].Not()); else cp.FixVariable(n.ct[{h, k}], false); }
                    if (h < n.hhi) { n.m1h[{h, k}] = cp.NewBoolVar(); n.poh[{h, k}] = cp.NewBoolVar(); }
                    if (k + 1 < T) { n.pov[{h, k}] = cp.NewBoolVar(); n.m1v[{h, k}] = cp.NewBoolVar(); }
                }
        }
        // ---- pin access and power-clock columns ----
        auto window_edges = [&](NetVars& n, int j, int k, std::vector<BoolVar>* out) {
            int lo, hi;
            via_window(g, g.m2_x(j), &lo, &hi);
            if (lo < n.hlo || hi > n.hhi || lo < 0) return false;
            for (int h = lo; h < hi; ++h) out->push_back(n.m1h.at({h, k}));
            return true;
        };
        for (auto& n : nv) {
            bool pin = rp.pin_nets.count(n.name) > 0;
            auto pc = rp.pc_track.find(n.name);
            if (!pin && pc == rp.pc_track.end()) continue;
            std::vector<int> js = pin ? rp.free_m2 : std::vector<int>{pc->second};
            std::vector<BoolVar> all;
            for (int j : js) {
                std::vector<BoolVar> per_j;
                for (int k = 0; k < T; ++k) {
                    std::vector<BoolVar> es;
                    if (!window_edges(n, j, k, &es)) break;
                    BoolVar acc = cp.NewBoolVar();
                    for (auto& e : es) cp.AddImplication(acc, e);
                    n.acc[{j, k}] = acc;
                    per_j.push_back(acc);
                }
                if (!per_j.empty() && (pin || !rp.jumpers)) cp.AddAtMostOne(per_j);
                all.insert(all.end(), per_j.begin(), per_j.end());
            }
            if (pin) req(cp.AddGreaterOrEqual(LinearExpr::Sum(all), rp.min_access.at(n.name)), "access " + n.name);
            else if (all.empty()) { res.why = "power-clock " + n.name + " column has no room for its Via1"; res.infeasible = true; return res; }
            else if (rp.jumpers) req(cp.AddGreaterOrEqual(LinearExpr::Sum(all), 1), "column " + n.name);  // Via1s anywhere on its bar
            else if (!diag) cp.AddEquality(LinearExpr::Sum(all), 1);
            else { cp.AddLessOrEqual(LinearExpr::Sum(all), 1); req(cp.AddGreaterOrEqual(LinearExpr::Sum(all), 1), "column " + n.name); }
        }
        // ---- Metal2 jumpers: vertical Metal2 on a free Metal2 track between two Via1s ----
        // A track that carries any jumper is no longer free: no pin may count it.
        std::map<int, BoolVar> m2_used;
        if (rp.jumpers) {
            for (int j : rp.free_m2) m2_used[j] = cp.NewBoolVar();
            for (auto& n : nv) {
                if (rp.pc_track.count(n.name)) continue;  // a power-clock has its own bar
                for (int j : rp.free_m2) {
                    int lo, hi;
                    via_window(g, g.m2_x(j), &lo, &hi);
                    if (lo < n.hlo || hi > n.hhi || lo < 0) continue;
                    for (int k = 0; k < T; ++k) {
                        n.m2[{j, k}] = cp.NewBoolVar();
                        n.v1[{j, k}] = cp.NewBoolVar();
                        if (k + 1 < T) n.m2e[{j, k}] = cp.NewBoolVar();
                        cp.AddImplication(n.m2[{j, k}], m2_used[j]);
                        std::vector<BoolVar> es;
                        window_edges(n, j, k, &es);
                        for (auto& e : es) cp.AddImplication(n.v1[{j, k}], e);
                        cp.AddImplication(n.v1[{j, k}], n.m2[{j, k}]);
                    }
                    for (int k = 0; k < T; ++k) {
                        BoolVar node = n.m2[{j, k}], via = n.v1[{j, k}];
                        std::vector<BoolVar> up, down;
                        if (k + 1 < T) { cp.AddImplication(n.m2e[{j, k}], node); cp.AddImplication(n.m2e[{j, k}], n.m2[{j, k + 1}]); }
                        // a node ends in a Via1 or passes through; a Via1 has Metal2 leaving it
                        // (no lone Via1 pad: Metal2 area)
                        std::vector<BoolVar> nb;
                        if (k > 0) nb.push_back(n.m2e[{j, k - 1}]);
                        if (k + 1 < T) nb.push_back(n.m2e[{j, k}]);
                        if (nb.empty()) { cp.FixVariable(node, false); continue; }
                        cp.AddBoolOr(nb).OnlyEnforceIf(via);
                        if (k > 0) cp.AddBoolOr({via, n.m2e[{j, k - 1}]}).OnlyEnforceIf(node);
                        else cp.AddImplication(node, via);
                        if (k + 1 < T) cp.AddBoolOr({via, n.m2e[{j, k}]}).OnlyEnforceIf(node);
                        else cp.AddImplication(node, via);
                    }
                }
            }
            // one net per Metal2 node; different nets on one track keep a channel track between
            // their ends (0.42 pitch less the Via1 pads is under M2.b)
            for (int j : rp.free_m2)
                for (int k = 0; k < T; ++k) {
                    std::vector<BoolVar> here;
                    for (auto& n : nv) { auto it = n.m2.find({j, k}); if (it != n.m2.end()) here.push_back(it->second); }
                    if (here.size() > 1) amo(here, 9);
                    for (size_t a = 0; a < nv.size(); ++a) {
                        auto it = nv[a].m2.find({j, k});
                        if (it == nv[a].m2.end()) continue;
                        std::vector<BoolVar> nbr{it->second};
                        for (size_t b = 0; b < nv.size(); ++b) {
                            auto jt = nv[b].m2.find({j, k + 1});
                            if (b != a && jt != nv[b].m2.end()) nbr.push_back(jt->second);
                        }
                        if (nbr.size() > 1) amo(nbr, 9);
                    }
                }
            // pin access counts free tracks only
            for (auto& n : nv)
                if (rp.pin_nets.count(n.name))
                    for (auto& [jk, lit] : n.acc) {
                        auto u = m2_used.find(jk.first);
                        if (u != m2_used.end()) cp.AddImplication(lit, u->second.Not());
                    }
        }
        // ---- Via1 on neighbouring channel tracks of one Metal2 track ----
        // At the Metal1 grid (0.42) two Via1s there keep V1.b; a generator input's tighter
        // channel_pitch does not: then at most one Via1 (jumper ends, a power-clock's Via1s on
        // its bar) on any two neighbouring tracks of a Metal2 track. Pin-access windows are
        // not drawn. (Not added at the grid pitch: those cells' models stay as they were.)
        if (T >= 2 && rp.track_y[1] - rp.track_y[0] < g.via + Template::get().num("via1_space") - 1e-9) {
            std::map<int, std::vector<std::vector<BoolVar>>> vias;  // Metal2 track -> channel track -> Via1s
            auto add = [&](int j, int k, const BoolVar& b) {
                auto& v = vias[j];
                if (v.empty()) v.resize(T);
                v[k].push_back(b);
            };
            for (auto& n : nv) {
                for (auto& [jk, b] : n.v1) add(jk.first, jk.second, b);
                auto pc = rp.pc_track.find(n.name);
                if (pc != rp.pc_track.end())
                    for (auto& [jk, b] : n.acc)
                        if (jk.first == pc->second) add(jk.first, jk.second, b);
            }
            for (auto& [j, v] : vias)
                for (int k = 0; k + 1 < T; ++k) {
                    std::vector<BoolVar> two = v[k];
                    two.insert(two.end(), v[k + 1].begin(), v[k + 1].end());
                    if (two.size() > 1) amo(two, 11);
                }
        }
        // ---- flow connectivity per net ----
        std::vector<IntVar> flows;  // hinted from the first solve (a complete hint)
        for (size_t a = 0; a < nv.size(); ++a) {
            NetVars& n = nv[a];
            // nodes: grid nodes + one virtual node per terminal; edges with their Boolean
            std::vector<BoolVar> node_used;
            std::map<std::string, int> node_id;
            auto add_node = [&](const std::string& key, BoolVar u) {
                node_id[key] = (int)node_used.size();
                node_used.push_back(u);
            };
            auto key = [](char L, int h, int k) { return std::string(1, L) + std::to_string(h) + "," + std::to_string(k); };
            for (auto& [hk, v] : n.m1) add_node(key('m', hk.first, hk.second), v);
            for (auto& [hk, v] : n.po) add_node(key('p', hk.first, hk.second), v);
            struct E { int u, v; BoolVar b; };
            std::vector<E> edges;
            for (auto& [hk, v] : n.m1h) edges.push_back({node_id[key('m', hk.first, hk.second)], node_id[key('m', hk.first + 1, hk.second)], v});
            for (auto& [hk, v] : n.m1v) edges.push_back({node_id[key('m', hk.first, hk.second)], node_id[key('m', hk.first, hk.second + 1)], v});
            for (auto& [hk, v] : n.poh) edges.push_back({node_id[key('p', hk.first, hk.second)], node_id[key('p', hk.first + 1, hk.second)], v});
            for (auto& [hk, v] : n.pov) edges.push_back({node_id[key('p', hk.first, hk.second)], node_id[key('p', hk.first, hk.second + 1)], v});
            for (auto& [hk, v] : n.ct) edges.push_back({node_id[key('p', hk.first, hk.second)], node_id[key('m', hk.first, hk.second)], v});
            for (auto& [jk, v] : n.m2) add_node(key('w', jk.first, jk.second), v);
            for (auto& [jk, v] : n.m2e) edges.push_back({node_id[key('w', jk.first, jk.second)], node_id[key('w', jk.first, jk.second + 1)], v});
            for (auto& [jk, v] : n.v1) {
                int lo, hi;
                via_window(g, g.m2_x(jk.first), &lo, &hi);
                edges.push_back({node_id[key('w', jk.first, jk.second)], node_id[key('m', lo, jk.second)], v});
            }
            // terminals: virtual node, forced used, fixed edge into the grid
            BoolVar one = cp.TrueVar();
            for (const auto& t : terms[a]) {
                int k = t.prow ? T - 1 : 0;
                char L = t.gate ? 'p' : 'm';
                std::string gk = key(L, t.h, k);
                if (!node_id.count(gk)) { res.why = "internal: terminal outside its window"; return res; }
                cp.FixVariable(node_used[node_id[gk]], true);
                add_node("t" + std::to_string(node_used.size()), one);
                edges.push_back({(int)node_used.size() - 1, node_id[gk], one});
            }
            for (const auto& e : edges) {
                cp.AddImplication(e.b, node_used[e.u]);
                cp.AddImplication(e.b, node_used[e.v]);
            }
            // access windows: a virtual node per (track j, channel track k) on the window's
            // first Metal1 node, reached when the access literal is true
            std::vector<std::pair<int, BoolVar>> acc_nodes;
            for (auto& [jk, lit] : n.acc) {
                int lo, hi;
                via_window(g, g.m2_x(jk.first), &lo, &hi);
                add_node("a" + std::to_string(node_used.size()), lit);
                edges.push_back({(int)node_used.size() - 1, node_id[key('m', lo, jk.second)], lit});
                acc_nodes.push_back({(int)node_used.size() - 1, lit});
            }
            // a power-clock's Metal2 bar spans the whole channel: every Via1 on it joins the
            // bar, so the bar itself carries the net between its windows (N row to P row)
            if (rp.jumpers && rp.pc_track.count(n.name) && !acc_nodes.empty()) {
                add_node("bar", cp.TrueVar());
                const int bar = (int)node_used.size() - 1;
                for (auto& [id, lit] : acc_nodes) edges.push_back({id, bar, lit});
            }
            const int N = (int)node_used.size();
            // root: the first terminal's virtual node (a pin with no terminal needs none)
            int root = -1;
            std::vector<int> term_nodes;
            for (const auto& [k2, id] : node_id) if (k2[0] == 't') term_nodes.push_back(id);
            std::sort(term_nodes.begin(), term_nodes.end());
            if (term_nodes.empty()) continue;
            root = term_nodes.front();
            // single-commodity flow: the root supplies one unit to every other terminal and to
            // every access window in use; an edge carries flow only when it is used
            const int M = (int)term_nodes.size() - 1 + (int)acc_nodes.size();
            std::vector<LinearExpr> inflow(N), outflow(N), demand(N);
            for (size_t q = 1; q < term_nodes.size(); ++q) demand[term_nodes[q]] += 1;
            for (auto& [id, lit] : acc_nodes) demand[id] += lit;
            for (const auto& e : edges) {
                IntVar f1 = cp.NewIntVar(Domain(0, M)), f2 = cp.NewIntVar(Domain(0, M));
                flows.push_back(f1);
                flows.push_back(f2);
                cp.AddLessOrEqual(f1, M * LinearExpr(e.b));
                cp.AddLessOrEqual(f2, M * LinearExpr(e.b));
                outflow[e.u] += f1; inflow[e.v] += f1;
                outflow[e.v] += f2; inflow[e.u] += f2;
            }
            LinearExpr total;
            std::vector<Constraint> conn;
            for (int v = 0; v < N; ++v)
                if (v != root) {
                    conn.push_back(cp.AddEquality(inflow[v] - outflow[v], demand[v]));
                    total += demand[v];
                }
            conn.push_back(cp.AddEquality(outflow[root] - inflow[root], total));
            if (diag) {
                BoolVar b = cp.NewBoolVar();
                reqs.push_back({"connect " + n.name, b});
                for (auto& c : conn) c.OnlyEnforceIf(b);
            }
        }
        // ---- design rules across nets ----
        auto get = [](std::map<std::pair<int, int>, BoolVar>& m, int h, int k, BoolVar* out) {
            auto it = m.find({h, k});
            if (it == m.end()) return false;
            *out = it->second;
            return true;
        };
        for (int h = 0; h <= hmax; ++h)
            for (int k = 0; k < T; ++k) {
                std::vector<BoolVar> m1s, pos;
                for (auto& n : nv) {
                    BoolVar b;
                    if (get(n.m1, h, k, &b)) m1s.push_back(b);
                    if (get(n.po, h, k, &b)) pos.push_back(b);
                }
                if (m1s.size() > 1) amo(m1s, 0);
                if (pos.size() > 1) amo(pos, 1);
                // contacts on neighbouring half-columns of a track, of any nets: Cnt.b
                {
                    std::vector<BoolVar> cts;
                    for (auto& n : nv) {
                        BoolVar b;
                        if (get(n.ct, h, k, &b)) cts.push_back(b);
                        if (get(n.ct, h + 1, k, &b)) cts.push_back(b);
                    }
                    if (cts.size() > 1) amo(cts, 2);
                }
                // neighbouring half-columns on one track: one net only
                for (size_t a = 0; a < nv.size(); ++a) {
                    BoolVar x;
                    if (!get(nv[a].m1, h, k, &x)) continue;
                    std::vector<BoolVar> others{x};
                    for (size_t b = 0; b < nv.size(); ++b) {
                        BoolVar y;
                        if (b != a && get(nv[b].m1, h + 1, k, &y)) others.push_back(y);
                    }
                    if (others.size() > 1) amo(others, 3);
                    BoolVar px;
                    if (get(nv[a].po, h, k, &px)) {
                        std::vector<BoolVar> po_others{px};
                        for (size_t b = 0; b < nv.size(); ++b) {
                            BoolVar y;
                            if (b != a && get(nv[b].po, h + 1, k, &y)) po_others.push_back(y);
                        }
                        if (po_others.size() > 1) amo(po_others, 4);
                    }
                    // contact pads of different nets on neighbouring tracks of one gate column
                    BoolVar c;
                    if (get(nv[a].ct, h, k, &c)) {
                        std::vector<BoolVar> pads{c};
                        for (size_t b = 0; b < nv.size(); ++b) {
                            BoolVar d;
                            if (b != a && get(nv[b].ct, h, k + 1, &d)) pads.push_back(d);
                        }
                        if (pads.size() > 1) amo(pads, 5);
                        for (int dh : {-1, 1}) {  // diagonal neighbours, of any net: 0.30 pads overlap in x
                            std::vector<BoolVar> dg{c};
                            for (size_t b = 0; b < nv.size(); ++b) {
                                BoolVar d;
                                if (get(nv[b].ct, h + dh, k + 1, &d)) dg.push_back(d);
                            }
                            if (dg.size() > 1) amo(dg, 6);
                        }
                    }
                }
            }
        // terminal claims: a row branch reaches track 0 (or T-1) in its column; no other net
        // may use that column's node there (covered by AtMostOne), nor pass its poly/metal
        // through a foreign terminal's column on the row side (nothing lies below track 0).
        // Metal1 minimum area: every used Metal1 node has a Metal1 edge or a row branch.
        for (size_t a = 0; a < nv.size(); ++a) {
            NetVars& n = nv[a];
            std::set<std::pair<int, int>> branch;
            for (const auto& t : terms[a]) if (!t.gate) branch.insert({t.h, t.prow ? T - 1 : 0});
            for (auto& [hk, u] : n.m1) {
                if (branch.count(hk)) continue;
                auto [h, k] = hk;
                std::vector<BoolVar> inc;
                BoolVar b;
                if (get(n.m1h, h, k, &b)) inc.push_back(b);
                if (get(n.m1h, h - 1, k, &b)) inc.push_back(b);
                if (get(n.m1v, h, k, &b)) inc.push_back(b);
                if (get(n.m1v, h, k - 1, &b)) inc.push_back(b);
                if (inc.empty()) { if (diag) cp.AddImplication(rule_on[7], u.Not()); else cp.FixVariable(u, false); }
                else if (diag) cp.AddBoolOr(inc).OnlyEnforceIf({u, rule_on[7]});
                else cp.AddBoolOr(inc).OnlyEnforceIf(u);
            }
        }
        // ---- objective: short wires, few contacts ----
        LinearExpr cost;
        for (auto& n : nv) {
            for (auto& [hk, b] : n.m1h) cost += 2 * LinearExpr(b);
            for (auto& [hk, b] : n.m1v) cost += 3 * LinearExpr(b);
            for (auto& [hk, b] : n.pov) cost += 2 * LinearExpr(b);
            for (auto& [hk, b] : n.poh) cost += 3 * LinearExpr(b);
            for (auto& [hk, b] : n.ct) cost += LinearExpr(b);
            for (auto& [jk, b] : n.m2e) cost += 2 * LinearExpr(b);
            for (auto& [jk, b] : n.v1) cost += 4 * LinearExpr(b);
        }
        // ---- twin rails (generator input `twins`; rp.mirror2 >= 0) ----
        // Half-column h mirrors onto S - h (S = rp.mirror2; a horizontal edge h..h+1 onto
        // S-h-1..S-h), same channel track, same layer. The twin rails (a, b) are exact mirror
        // images of each other everywhere except in the band of half-columns around the axis
        // (|2h - S| <= 2 route_mirror_band) where they cross it: a rail cannot cross the axis
        // onto its own mirror image, which is its twin's. A net shared by mirrored devices
        // (a, a) is its own mirror image inside the twin region [rp.mirror_lo, S - rp.mirror_lo]
        // outside that band, and free beyond it (where it reaches devices without a mirror
        // image). So each rail sees the same wires of the shared nets and of the other
        // rails beside it, except in the band.
        const bool mirrored = rp.mirror2 >= 0 && !rp.mirror_nets.empty();
        std::set<std::string> twin_rail;
        for (const auto& [an, bn] : rp.mirror_nets)
            if (an != bn) { twin_rail.insert(an); twin_rail.insert(bn); }
        if (mirrored) {
            const int S = rp.mirror2, L = rp.mirror_lo;
            const int band = (int)Template::get().num("route_mirror_band");
            using VarMap = std::map<std::pair<int, int>, BoolVar>;
            using Key = std::pair<int, int>;
            auto in_band = [&](int h, int dh) { return std::abs(2 * h + dh - S) <= 2 * band; };
            auto in_region = [&](int h, int dh) { return h >= L && h + dh <= S - L; };
            auto mirror = [&](const Key& hk, int dh) { return Key{S - hk.first - dh, hk.second}; };
            // dh = 1 for horizontal edges (key h is the edge h..h+1)
            auto mirror_hard = [&](const VarMap& A, const VarMap& B, bool same, int dh) {
                for (const auto& [hk, x] : A) {
                    if (in_band(hk.first, dh) || (same && !in_region(hk.first, dh))) continue;
                    auto it = B.find(mirror(hk, dh));
                    if (it == B.end()) {  // its image lies outside the twin's window
                        if (diag) cp.AddImplication(rule_on[10], x.Not()); else cp.FixVariable(x, false);
                    } else if (!same || hk < it->first) {
                        if (diag) cp.AddEquality(x, it->second).OnlyEnforceIf(rule_on[10]); else cp.AddEquality(x, it->second);
                    }
                }
            };
            for (const auto& [an, bn] : rp.mirror_nets) {
                auto ia = idx.find(an), ib = idx.find(bn);
                if (ia == idx.end() || ib == idx.end()) continue;
                NetVars& a = nv[ia->second];
                NetVars& b = nv[ib->second];
                const bool same = an == bn;
                for (int dir = 0; dir < (same ? 1 : 2); ++dir) {
                    NetVars& x = dir ? b : a;
                    NetVars& y = dir ? a : b;
                    mirror_hard(x.m1, y.m1, same, 0);
                    mirror_hard(x.po, y.po, same, 0);
                    mirror_hard(x.ct, y.ct, same, 0);
                    mirror_hard(x.m1v, y.m1v, same, 0);
                    mirror_hard(x.pov, y.pov, same, 0);
                    mirror_hard(x.m1h, y.m1h, same, 1);
                    mirror_hard(x.poh, y.poh, same, 1);
                }
            }
        }
        if (diag) { diagnose(cp, rule_on, kRule, reqs, res); return res; }
        // Two solves: first any routing (no objective: the search goes straight for a feasible
        // one), then shorter wires from that routing as a hint, each within its budget.
        SatParameters params;
        params.set_num_workers(1);  // deterministic: the committed LEF must regenerate equal
        params.set_random_seed(1);
        params.set_max_deterministic_time(rp.det_limit > 0 ? rp.det_limit
                                          : rp.jumpers ? Template::get().num("route_det_limit_jumpers") : route_det_limit());
        CpSolverResponse r = SolveWithParameters(cp.Build(), params);
        if (r.status() == CpSolverStatus::OPTIMAL || r.status() == CpSolverStatus::FEASIBLE) {
            std::vector<BoolVar> all;
            for (auto& n : nv)
                for (auto* m : {&n.m1, &n.po, &n.m1h, &n.m1v, &n.poh, &n.pov, &n.ct, &n.acc, &n.m2, &n.m2e, &n.v1})
                    for (auto& [hk, b] : *m) all.push_back(b);
            for (auto& b : all) cp.AddHint(b, SolutionBooleanValue(r, b));
            // the mirror constraints leave the solver little room to complete a partial hint:
            // the flows too (only there, so that the other cells keep their layouts)
            if (mirrored)
                for (auto& f : flows) cp.AddHint(f, SolutionIntegerValue(r, f));
            cp.Minimize(cost);
            params.set_max_deterministic_time(route_det_limit() / 2);
            CpSolverResponse r2 = SolveWithParameters(cp.Build(), params);
            if (r2.status() == CpSolverStatus::OPTIMAL || r2.status() == CpSolverStatus::FEASIBLE) r = r2;
        }
        res.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
        if (r.status() != CpSolverStatus::OPTIMAL && r.status() != CpSolverStatus::FEASIBLE) {
            res.infeasible = r.status() == CpSolverStatus::INFEASIBLE;
            res.out_of_budget = !res.infeasible;
            res.why = res.infeasible ? "infeasible" : "no routing found within the budget";
            return res;
        }
        res.ok = true;
        auto val = [&](BoolVar b) { return SolutionBooleanValue(r, b); };
        for (size_t a = 0; a < nv.size(); ++a) {
            NetVars& n = nv[a];
            // Prune what a time-limited solve may leave: pieces not connected to the net's
            // terminals or access windows, and dead-end branches. Removing shapes of one net
            // never breaks a rule between nets.
            using Node = std::tuple<char, int, int>;  // layer ('m'/'p'), h, k
            std::map<Node, std::vector<std::pair<Node, Seg>>> adj;
            auto link = [&](Node u, Node v, Seg sg) { adj[u].push_back({v, sg}); adj[v].push_back({u, sg}); };
            for (auto& [hk, b] : n.m1h) if (val(b)) link({'m', hk.first, hk.second}, {'m', hk.first + 1, hk.second}, {n.name, Seg::M1H, hk.first, hk.second});
            for (auto& [hk, b] : n.m1v) if (val(b)) link({'m', hk.first, hk.second}, {'m', hk.first, hk.second + 1}, {n.name, Seg::M1V, hk.first, hk.second});
            for (auto& [hk, b] : n.pov) if (val(b)) link({'p', hk.first, hk.second}, {'p', hk.first, hk.second + 1}, {n.name, Seg::POV, hk.first, hk.second});
            for (auto& [hk, b] : n.poh) if (val(b)) link({'p', hk.first, hk.second}, {'p', hk.first + 1, hk.second}, {n.name, Seg::POH, hk.first, hk.second});
            for (auto& [hk, b] : n.ct) if (val(b)) link({'p', hk.first, hk.second}, {'m', hk.first, hk.second}, {n.name, Seg::CONT, hk.first, hk.second});
            for (auto& [jk, b] : n.m2e) if (val(b)) link({'w', jk.first, jk.second}, {'w', jk.first, jk.second + 1}, {n.name, Seg::M2V, jk.first, jk.second});
            // a Via1 links its Metal2 node to every Metal1 node of its window: pruning keeps
            // the whole enclosure or drops the jumper with it
            for (auto& [jk, b] : n.v1)
                if (val(b)) {
                    int lo, hi;
                    via_window(g, g.m2_x(jk.first), &lo, &hi);
                    for (int h = lo; h <= hi; ++h) link({'w', jk.first, jk.second}, {'m', h, jk.second}, {n.name, Seg::VIA1, jk.first, jk.second});
                }
            std::set<Node> need;
            for (const auto& t : terms[a]) need.insert({t.gate ? 'p' : 'm', t.h, t.prow ? T - 1 : 0});
            for (auto& [jk, b] : n.acc)
                if (val(b)) {
                    int lo, hi;
                    via_window(g, g.m2_x(jk.first), &lo, &hi);
                    for (int h = lo; h <= hi; ++h) need.insert({'m', h, jk.second});
                }
            // a twin rail keeps its pieces outside the band whether they lead anywhere or not:
            // they are the mirror image of its twin's (a pin's access stub, say), and pruning
            // one side only would undo the mirror
            if (mirrored && twin_rail.count(n.name)) {
                const int band = (int)Template::get().num("route_mirror_band");
                for (auto& [hk, b] : n.m1)
                    if (val(b) && std::abs(2 * hk.first - rp.mirror2) > 2 * band) need.insert({'m', hk.first, hk.second});
                for (auto& [hk, b] : n.po)
                    if (val(b) && std::abs(2 * hk.first - rp.mirror2) > 2 * band) need.insert({'p', hk.first, hk.second});
            }
            // keep the component(s) holding required nodes
            std::set<Node> keep;
            std::vector<Node> stack(need.begin(), need.end());
            while (!stack.empty()) {
                Node u = stack.back();
                stack.pop_back();
                if (!keep.insert(u).second) continue;
                for (auto& [v, sg] : adj[u]) stack.push_back(v);
            }
            // drop dead ends: nodes of degree 1 that are not required, until none is left
            std::map<Node, int> deg;
            for (const auto& u : keep) for (auto& [v, sg] : adj[u]) if (keep.count(v)) deg[u]++;
            bool changed = true;
            while (changed) {
                changed = false;
                for (auto it = keep.begin(); it != keep.end();) {
                    if (!need.count(*it) && deg[*it] <= 1) {
                        for (auto& [v, sg] : adj[*it]) if (keep.count(v)) deg[v]--;
                        it = keep.erase(it);
                        changed = true;
                    } else {
                        ++it;
                    }
                }
            }
            std::set<std::tuple<int, int, int>> emitted;
            for (const auto& u : keep) {
                if (std::get<0>(u) == 'm') res.segs.push_back({n.name, Seg::M1NODE, std::get<1>(u), std::get<2>(u)});
                if (std::get<0>(u) == 'w') { res.segs.push_back({n.name, Seg::M2NODE, std::get<1>(u), std::get<2>(u)}); res.m2_used.insert(std::get<1>(u)); }
                for (auto& [v, sg] : adj[u])
                    if (keep.count(v) && emitted.insert({sg.kind, sg.h, sg.k}).second) res.segs.push_back(sg);
            }
            auto pc = rp.pc_track.find(n.name);
            if (pc != rp.pc_track.end())
                for (auto& [jk, b] : n.acc)
                    if (jk.first == pc->second && val(b)) res.pc_track_k[n.name].push_back(jk.second);
        }
        return res;
    }
};
}  // namespace

std::unique_ptr<Router> make_cpsat_router() { return std::make_unique<CpSatGridRouter>(); }
}  // namespace senrec
