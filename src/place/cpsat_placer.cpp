// CP-SAT placer: per row an ordering with shared or broken diffusion between neighbours.
#include "place/placer.h"
#include "route/geom.h"
#include "util/error.h"
#include "util/template.h"
#include "ortools/sat/cp_model.h"
#include "ortools/sat/sat_parameters.pb.h"
#include <chrono>
#include <cmath>
#include <map>

namespace senrec {
using namespace operations_research::sat;
using operations_research::Domain;

namespace {
struct PairLits { int i, j; BoolVar share_ij, gap_ij, share_ji, gap_ji; };

class CpSatPlacer : public Placer {
public:
    CpSatPlacer(const CellModel& c, bool nest, bool knots)
        : cell_(c), nest_(c.devs.size() > 0 && nest), knots_(knots),
          knot_slack_(knots ? (int)Template::get().num("knot_slack") : 0) {
        static_cmos_ = c.pcs.empty();
        for (const auto& pn : c.pins)
            for (const auto& q : c.pins)
                if (q == pn + "b") static_cmos_ = false;
    }

    bool next(Placement& out, int min_columns) override {
        auto t0 = std::chrono::steady_clock::now();
        const auto& devs = cell_.devs;
        const int n = (int)devs.size();
        if (n == 0) {
            if (!nogoods_.empty()) return false;
            nogoods_.push_back({});
            out = Placement{};
            out.columns = 0;
            out.width_proved_min = true;
            return true;
        }
        int kmax = 1;
        for (int r = 0; r < 2; ++r) {
            int k = 0;
            for (const auto& d : devs) if (d.pmos == (r == 1)) k += d.ng + 1;
            kmax = std::max(kmax, k + 1);
        }
        // Stage 1: fewest columns.  Stage 2: shortest wires at that width.
        CpModelBuilder cp;
        std::vector<IntVar> p;
        std::vector<BoolVar> f;
        for (int i = 0; i < n; ++i) {
            p.push_back(cp.NewIntVar(Domain(0, kmax)));
            f.push_back(cp.NewBoolVar());
            if (devs[i].ng % 2 == 0) cp.FixVariable(f[i], false);  // both ends are S: flip is a mirror only
        }
        std::vector<PairLits> pairs;
        for (int i = 0; i < n; ++i)
            for (int j = i + 1; j < n; ++j) {
                if (devs[i].pmos != devs[j].pmos) continue;
                PairLits pl{i, j, cp.NewBoolVar(), cp.NewBoolVar(), cp.NewBoolVar(), cp.NewBoolVar()};
                cp.AddExactlyOne({pl.share_ij, pl.gap_ij, pl.share_ji, pl.gap_ji});
                add_order(cp, p, f, i, j, pl.share_ij, pl.gap_ij);
                add_order(cp, p, f, j, i, pl.share_ji, pl.gap_ji);
                pairs.push_back(pl);
            }
        // cross-coupled pairs (the gate of each on a source/drain of the other): nest their
        // two nets instead of interleaving them
        if (nest_)
        for (int i = 0; i < n; ++i)
            for (int j = i + 1; j < n; ++j) {
                const auto& a = devs[i];
                const auto& b = devs[j];
                if (a.pmos != b.pmos || a.ng != 1 || b.ng != 1 || a.g == b.g) continue;
                if ((a.s != b.g && a.d != b.g) || (b.s != a.g && b.d != a.g)) continue;
                if (a.s == a.d || b.s == b.d) continue;
                bool xa0 = a.sd(0, false) == b.g, yb0 = b.sd(0, false) == a.g;
                // X on the left of i: xa0 != f[i]; Y on the left of j: yb0 != f[j]; nested when equal
                if (xa0 == yb0) cp.AddEquality(f[i], f[j]);
                else cp.AddEquality(f[i], f[j].Not());
            }
        // twin rails: the devices of one rail mirror those of the other about one axis
        // (column c <-> axis - c, the same axis in both rows); a device that is its own mirror
        // image sits on the axis; devices without twin nets are free
        // (no axis variable without twins: the other cells' models stay as they were)
        IntVar axis;
        if (cell_.has_twins()) axis = cp.NewIntVar(Domain(0, 2 * kmax));
        if (cell_.has_twins())
            for (int i = 0; i < n; ++i) {
                int j = cell_.mirror[i];
                if (j < i) continue;
                cp.AddEquality(p[i] + p[j] + devs[i].ng, axis);
                for (int q = 0; q < 4; ++q) {
                    bool fi = q & 1, fj = q & 2;
                    if (i == j && fi != fj) continue;
                    if (cell_.mirror_ok(i, j, fi, fj)) continue;
                    if (i == j) cp.AddBoolOr({fi ? f[i].Not() : f[i]});
                    else cp.AddBoolOr({fi ? f[i].Not() : f[i], fj ? f[j].Not() : f[j]});
                }
            }
        IntVar kend = cp.NewIntVar(Domain(0, kmax));
        for (int i = 0; i < n; ++i) cp.AddLessOrEqual(p[i] + devs[i].ng, kend);
        cp.AddGreaterOrEqual(kend, min_columns - 1);
        // exclude placements returned before (same orders and flips)
        for (const auto& ng : nogoods_) {
            std::vector<BoolVar> clause;
            for (const auto& [idx, val] : ng) {
                BoolVar v = lit_of(pairs, f, idx);
                clause.push_back(val ? v.Not() : v);
            }
            cp.AddBoolOr(clause);
        }
        // wire length: span of every non-rail net over its terminals, in half-columns
        std::map<std::string, std::vector<LinearExpr>> lo_terms, hi_terms;
        for (int i = 0; i < n; ++i) {
            const auto& d = devs[i];
            for (const std::string* net : {&d.s, &d.d}) {
                if (*net == "VDD" || *net == "VSS") continue;
                int a0 = first_col(d, *net, false), a1 = first_col(d, *net, true);
                int b0 = last_col(d, *net, false), b1 = last_col(d, *net, true);
                if (a0 < 0 && a1 < 0) continue;
                if (a0 < 0) { a0 = a1; b0 = b1; }
                if (a1 < 0) { a1 = a0; b1 = b0; }
                // knots: a power-clock source/drain in a column within reach of its pin's bar
                // joins the bar by a Via1 in the row (use_bar_vias): it adds nothing to the span
                if (knots_ && cell_.is_pc(*net) && a0 == b0 && a1 == b1) {
                    Geom g;
                    const double xb = g.m2_x(g.pc_track(pc_index(*net)));
                    const int hb = std::max(0, (int)std::lround((xb - g.X(0)) / g.half));
                    std::vector<int64_t> reach;
                    for (int c = 0; c <= kmax; ++c)
                        if (std::fabs(g.X(2 * c) - xb) <= g.bar_reach() + 1e-9) reach.push_back(c);
                    if (!reach.empty()) {
                        LinearExpr col = p[i] + a0 + (a1 - a0) * LinearExpr(f[i]);
                        BoolVar on = cp.NewBoolVar();
                        cp.AddLinearConstraint(col, Domain::FromValues(reach)).OnlyEnforceIf(on);
                        IntVar t = cp.NewIntVar(Domain(0, 2 * kmax + 2));
                        cp.AddEquality(t, hb).OnlyEnforceIf(on);
                        cp.AddEquality(t, 2 * col).OnlyEnforceIf(on.Not());
                        lo_terms[*net].push_back(t);
                        hi_terms[*net].push_back(t);
                        continue;
                    }
                }
                lo_terms[*net].push_back(2 * (p[i] + a0) + 2 * (a1 - a0) * LinearExpr(f[i]));
                hi_terms[*net].push_back(2 * (p[i] + b0) + 2 * (b1 - b0) * LinearExpr(f[i]));
            }
            lo_terms[d.g].push_back(2 * p[i] + 1);
            hi_terms[d.g].push_back(2 * p[i] + 2 * (d.ng - 1) + 1);
        }
        // a power-clock also reaches its Metal2 pin column (the fixed column rule)
        {
            Geom g;
            int k = 0;
            for (const auto& pc : cell_.pcs) {
                int j = g.pc_track(k++);
                int h = std::max(0, (int)std::lround((g.m2_x(j) - g.X(0)) / g.half));
                lo_terms[pc.first].push_back(LinearExpr(h));
                hi_terms[pc.first].push_back(LinearExpr(h));
            }
        }
        LinearExpr wl;
        for (auto& [net, los] : lo_terms) {
            if (los.size() < 2 && hi_terms[net].size() < 2) continue;
            IntVar lo = cp.NewIntVar(Domain(0, 2 * kmax + 2)), hi = cp.NewIntVar(Domain(0, 2 * kmax + 2));
            cp.AddMinEquality(lo, los);
            cp.AddMaxEquality(hi, hi_terms[net]);
            // a power-clock's span to its fixed pin column weighs more: the router needs its
            // source/drain or gates beside the column, or the pin's Via1 window blocks the rest
            wl += (cell_.is_pc(net) ? 8 : 1) * (LinearExpr(hi) - LinearExpr(lo));
        }
        SatParameters params;
        params.set_num_workers(1);            // deterministic: the committed LEF must regenerate equal
        params.set_random_seed(1);
        params.set_max_deterministic_time(20.0);
        cp.Minimize(kend);
        CpSolverResponse r1 = SolveWithParameters(cp.Build(), params);
        if (r1.status() != CpSolverStatus::OPTIMAL && r1.status() != CpSolverStatus::FEASIBLE) return false;
        int best = (int)SolutionIntegerValue(r1, kend);
        bool proved = r1.status() == CpSolverStatus::OPTIMAL;
        if (knots_) {
            // fewest enclosed gates within knot_slack more columns, then the fewest columns again
            std::vector<BoolVar> stuck = enclosed_gates(cp, p, f, pairs, kend, kmax);
            cp.AddLessOrEqual(kend, best + knot_slack_);
            cp.Minimize(LinearExpr::Sum(stuck));
            CpSolverResponse rk = SolveWithParameters(cp.Build(), params);
            if (rk.status() != CpSolverStatus::OPTIMAL && rk.status() != CpSolverStatus::FEASIBLE) return false;
            out.enclosed = (int)std::lround(rk.objective_value());
            cp.AddLessOrEqual(LinearExpr::Sum(stuck), out.enclosed);
            cp.Minimize(kend);
            CpSolverResponse rk2 = SolveWithParameters(cp.Build(), params);
            if (rk2.status() != CpSolverStatus::OPTIMAL && rk2.status() != CpSolverStatus::FEASIBLE) return false;
            proved = proved && best == (int)SolutionIntegerValue(rk2, kend);
            best = (int)SolutionIntegerValue(rk2, kend);
        }
        cp.AddEquality(kend, best);
        cp.Minimize(wl);
        CpSolverResponse r2 = SolveWithParameters(cp.Build(), params);
        if (r2.status() != CpSolverStatus::OPTIMAL && r2.status() != CpSolverStatus::FEASIBLE) return false;
        out.col.assign(n, 0);
        out.flip.assign(n, false);
        for (int i = 0; i < n; ++i) {
            out.col[i] = (int)SolutionIntegerValue(r2, p[i]);
            out.flip[i] = SolutionBooleanValue(r2, f[i]);
        }
        out.columns = best + 1;
        out.mirror2 = cell_.has_twins() ? 2 * (int)SolutionIntegerValue(r2, axis) : -1;
        out.width_proved_min = proved;  // optimal under this call's exclusions and bound
        out.wirelength = (long)r2.objective_value();
        // remember this one: its pair orders and flips
        std::vector<std::pair<int, bool>> ng;
        for (size_t k = 0; k < pairs.size(); ++k)
            for (int q = 0; q < 4; ++q) ng.push_back({(int)(n + 4 * k + q), pair_lit(pairs[k], q, r2)});
        for (int i = 0; i < n; ++i) ng.push_back({i, out.flip[i]});
        nogoods_.push_back(ng);
        out.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
        return true;
    }

private:
    int pc_index(const std::string& net) const {
        int k = 0;
        while (cell_.pcs[k].first != net) ++k;
        return k;
    }
    // A gate whose two neighbouring source/drains both carry other routed nets is enclosed: its
    // GatPoly cannot reach a contact beside them until one of the branches ends (docs/design.md,
    // knot-aware stage). A neighbour frees the gate when it is a rail (no branch into the
    // channel), the gate's own net, a power-clock on its bar (use_bar_vias), or the device's end
    // with an empty column beyond (el/er: no neighbour sharing or abutting that side). One
    // literal per gate finger that no neighbour frees.
    std::vector<BoolVar> enclosed_gates(CpModelBuilder& cp, const std::vector<IntVar>& p, const std::vector<BoolVar>& f,
                                        const std::vector<PairLits>& pairs, IntVar kend, int kmax) {
        const auto& devs = cell_.devs;
        const int n = (int)devs.size();
        Geom g;
        std::vector<BoolVar> el(n), er(n);
        for (int i = 0; i < n; ++i) {
            el[i] = cp.NewBoolVar();
            er[i] = cp.NewBoolVar();
            cp.AddGreaterOrEqual(p[i], 1).OnlyEnforceIf(el[i]);
            cp.AddLessOrEqual(p[i] + devs[i].ng + 1, kend).OnlyEnforceIf(er[i]);
        }
        for (const auto& pl : pairs) {
            const int i = pl.i, j = pl.j;  // share_ij / gap_ij: i left of j; share_ji / gap_ji: j left of i
            cp.AddImplication(er[i], pl.share_ij.Not());
            cp.AddImplication(el[j], pl.share_ij.Not());
            cp.AddGreaterOrEqual(p[j], p[i] + devs[i].ng + 2).OnlyEnforceIf({er[i], pl.gap_ij});
            cp.AddGreaterOrEqual(p[j], p[i] + devs[i].ng + 2).OnlyEnforceIf({el[j], pl.gap_ij});
            cp.AddImplication(er[j], pl.share_ji.Not());
            cp.AddImplication(el[i], pl.share_ji.Not());
            cp.AddGreaterOrEqual(p[i], p[j] + devs[j].ng + 2).OnlyEnforceIf({er[j], pl.gap_ji});
            cp.AddGreaterOrEqual(p[i], p[j] + devs[j].ng + 2).OnlyEnforceIf({el[i], pl.gap_ji});
        }
        std::vector<BoolVar> stuck;
        for (int i = 0; i < n; ++i) {
            const auto& d = devs[i];
            const bool can_flip = d.ng % 2 != 0;
            for (int k = 0; k < d.ng; ++k) {
                std::vector<BoolVar> opts;
                for (int side = 0; side < 2; ++side) {
                    const int pos = k + side;
                    for (int fl = 0; fl < (can_flip ? 2 : 1); ++fl) {
                        const std::string& net = d.sd(pos, fl);
                        BoolVar fv = fl ? f[i] : f[i].Not();
                        if (net == "VDD" || net == "VSS" || net == d.g) { opts.push_back(can_flip ? fv : cp.TrueVar()); continue; }
                        if (!cell_.is_pc(net)) continue;
                        const double xb = g.m2_x(g.pc_track(pc_index(net)));
                        std::vector<int64_t> reach;
                        for (int c = 0; c <= kmax; ++c)
                            if (std::fabs(g.X(2 * (c + pos)) - xb) <= g.bar_reach() + 1e-9) reach.push_back(c);
                        if (reach.empty()) continue;
                        BoolVar o = cp.NewBoolVar();
                        if (can_flip) cp.AddImplication(o, fv);
                        cp.AddLinearConstraint(LinearExpr(p[i]), Domain::FromValues(reach)).OnlyEnforceIf(o);
                        opts.push_back(o);
                    }
                }
                if (k == 0) opts.push_back(el[i]);
                if (k + 1 == d.ng) opts.push_back(er[i]);
                BoolVar ok = cp.NewBoolVar();
                cp.AddBoolOr(opts).OnlyEnforceIf(ok);
                stuck.push_back(ok.Not());
            }
        }
        return stuck;
    }
    static int first_col(const PDev& d, const std::string& net, bool flip) {
        for (int k = 0; k <= d.ng; ++k) if (d.sd(k, flip) == net) return k;
        return -1;
    }
    static int last_col(const PDev& d, const std::string& net, bool flip) {
        for (int k = d.ng; k >= 0; --k) if (d.sd(k, flip) == net) return k;
        return -1;
    }
    // i left of j: either sharing the diffusion column (nets must agree) or with a break.
    void add_order(CpModelBuilder& cp, const std::vector<IntVar>& p, const std::vector<BoolVar>& f, int i, int j,
                   BoolVar share, BoolVar gap) {
        const auto& a = cell_.devs[i];
        const auto& b = cell_.devs[j];
        cp.AddEquality(p[j], p[i] + a.ng).OnlyEnforceIf(share);
        cp.AddGreaterOrEqual(p[j], p[i] + a.ng + 1).OnlyEnforceIf(gap);
        // devices of one gate length share a diffusion column; of two finger widths only in a
        // static CMOS cell (no power-clock, no dual-rail pin pair x/xb): the plan writer steps the
        // wider one's diffusion away from the narrower one's gate there (write_plan: "steps"), as
        // the kit's cells do. A dual-rail cell's balance rests on its rails' parasitics:
        // conv_dr2c (inputs a/ab) with three width steps (7 sites) measured 15.5 % extracted,
        // 6.0 % without (9 sites; bound 10 %).
        const bool same_w = std::abs(a.wf - b.wf) < 1e-9;
        if (std::abs(a.l - b.l) > 1e-9 || (!same_w && !static_cmos_)) { cp.FixVariable(share, false); return; }
        for (int fa = 0; fa < 2; ++fa)
            for (int fb = 0; fb < 2; ++fb)
                if (a.sd(a.ng, fa) != b.sd(0, fb))
                    cp.AddBoolOr({share.Not(), fa ? f[i].Not() : f[i], fb ? f[j].Not() : f[j]});
    }
    static bool pair_lit(const PairLits& pl, int q, const CpSolverResponse& r) {
        const BoolVar v[4] = {pl.share_ij, pl.gap_ij, pl.share_ji, pl.gap_ji};
        return SolutionBooleanValue(r, v[q]);
    }
    BoolVar lit_of(const std::vector<PairLits>& pairs, const std::vector<BoolVar>& f, int idx) {
        int n = (int)f.size();
        if (idx < n) return f[idx];
        int k = (idx - n) / 4, q = (idx - n) % 4;
        const BoolVar v[4] = {pairs[k].share_ij, pairs[k].gap_ij, pairs[k].share_ji, pairs[k].gap_ji};
        return v[q];
    }
    const CellModel& cell_;
    bool nest_ = false;
    bool knots_ = false;
    bool static_cmos_ = true;  // no power-clock, no dual-rail pin pair: width steps allowed
    int knot_slack_ = 0;
    std::vector<std::vector<std::pair<int, bool>>> nogoods_;
};
}  // namespace

std::unique_ptr<Placer> make_cpsat_placer(const CellModel& cell, bool nest_cross_coupled, bool knots) {
    return std::make_unique<CpSatPlacer>(cell, nest_cross_coupled, knots);
}

}  // namespace senrec
