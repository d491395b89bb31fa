// senrec measure / fit: energy per cycle, recovery, delay, balance and the E(T) = a/T + b fit.
#include "measure/measure.h"

#include "util/error.h"
#include "util/keyfile.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>

namespace senrec {
namespace measure {

Spec read_spec(const std::string& path) {
    Spec s;
    s.path = path;
    std::map<std::string, int> seen;            // single-valued key -> its line
    std::map<std::string, int> vcols, icols, pins, cycles_at;  // -> the line that gave it
    int n = read_key_lines(path, "measure spec", [&](const KeyLine& kl) {
        const std::string& key = kl.key;
        std::istringstream& ss = kl.ss;
        auto need = [&](bool ok) { kl.need(ok); };
        // a name given on two lines: the second would count twice or replace the first unseen
        auto once = [&](std::map<std::string, int>& at, const std::string& name, const std::string& what) {
            auto it = at.emplace(name, kl.n);
            if (!it.second)
                kl.fail(what + " '" + name + "' given twice (first on line " + std::to_string(it.first->second) + ")");
        };
        if (key != "line" && key != "output" && key != "cycledata") once(seen, key, "key");
        if (key == "cell") need((bool)(ss >> s.cell));
        else if (key == "corner") need((bool)(ss >> s.corner));
        else if (key == "fault") need((bool)(ss >> s.fault));
        else if (key == "vdd") need((bool)(ss >> s.vdd) && s.vdd > 0);
        else if (key == "T") need((bool)(ss >> s.T) && s.T > 0);
        else if (key == "period_T") need((bool)(ss >> s.P) && s.P > 0);
        else if (key == "hold_T") need((bool)(ss >> s.H) && s.H > 0);
        else if (key == "cycles") need((bool)(ss >> s.cycles) && s.cycles > 0);
        else if (key == "skip") need((bool)(ss >> s.skip) && s.skip >= 0);
        else if (key == "edge") need((bool)(ss >> s.edge0 >> s.edge_period) && s.edge0 >= 0 && s.edge_period > 0);
        else if (key == "line") {
            Line l;
            l.n = kl.n;
            std::string kind;
            need((bool)(ss >> l.vcol >> l.icol >> kind));
            if (kind == "ramp") {
                need((bool)(ss >> l.phase >> l.role) && (l.role == "pc" || l.role == "in"));
                l.ramp = true;  // both roles count as clock charge
            } else if (kind != "static") {
                kl.fail("line kind must be 'ramp K pc|in' or 'static'");
            }
            // one line per supply: the same source's current (or the same net) on two lines
            // would count its energy twice
            once(icols, l.icol, "the current column");
            once(vcols, l.vcol, "the voltage column");
            s.lines.push_back(l);
        } else if (key == "output") {
            Output o;
            o.n = kl.n;
            std::string p;
            need((bool)(ss >> o.phase));
            while (ss >> p) {
                once(pins, p, "the output pin");
                o.pins.push_back(p);
            }
            need(!o.pins.empty());
            s.outputs.push_back(o);
        } else if (key == "cycledata") {
            int c;
            std::string bits;
            need((bool)(ss >> c >> bits) && c >= 0 && bits.find_first_not_of("01") == std::string::npos);
            once(cycles_at, std::to_string(c), "the cycle");
            if (!s.cycledata.empty() && s.cycledata.begin()->second.size() != bits.size())
                kl.fail("cycledata " + std::to_string(c) + " has " + std::to_string(bits.size()) + " bits, cycledata " +
                        std::to_string(s.cycledata.begin()->first) + " has " + std::to_string(s.cycledata.begin()->second.size()));
            s.cycledata[c] = bits;
        } else {
            kl.fail("unknown key '" + key + "'");
        }
    });
    for (const char* k : {"cell", "corner", "vdd", "T", "cycles"})
        if (!seen.count(k)) throw Error(path, n, std::string("no '") + k + "' line");
    if (s.cycles <= s.skip) throw Error(path, n, "cycles must exceed skip");
    if (s.lines.empty()) throw Error(path, n, "no 'line' entries");
    // phase K ramps up over T, holds H T and ramps down over T within its period of P T
    if (s.H + 2 > s.P)
        throw Error(path, seen.count("hold_T") ? seen["hold_T"] : n, "hold_T " + std::to_string(s.H) + " leaves no room for the ramps "
                    "up and down in period_T " + std::to_string(s.P) + " (hold_T + 2 <= period_T)");
    // phases name times on the period grid (phase K of cycle C ramps up at (K + (C+1)P) T): a
    // power-clock is one of the period's phases 0..P (0: the previous period's phase P, as
    // spice/pclock.inc's k = 0); an input is driven like the phase before its stage, 0..P, or like
    // the next period's phase 1 (P + 1: an input following the last stage's output, as
    // block/sim/rev_chain6.yaml's z). An output is evaluated by one of the period's phases 0..P,
    // and where the bench drives power-clocks, by one of theirs; a static bench (an edge line)
    // has no clock phase: its outputs are 0.
    const std::string period = " (period_T " + std::to_string(s.P) + ")";
    std::set<int> clocks;
    for (const auto& l : s.lines) {
        if (!l.ramp) continue;
        const int top = l.role == "pc" ? s.P : s.P + 1;
        if (l.phase < 0 || l.phase > top)
            throw Error(path, l.n, "ramp phase " + std::to_string(l.phase) + " of " +
                        (l.role == "pc" ? "a power-clock ('pc')" : "an input ('in')") + " outside 0.." +
                        std::to_string(top) + period);
        if (l.role == "pc") clocks.insert(l.phase);
    }
    for (const auto& o : s.outputs) {
        const std::string ph = "output phase " + std::to_string(o.phase);
        if (s.edge0 >= 0 && o.phase != 0) throw Error(path, o.n, ph + " in a static bench (an 'edge' line): it must be 0");
        if (s.edge0 >= 0) continue;
        if (o.phase < 0 || o.phase > s.P) throw Error(path, o.n, ph + " outside 0.." + std::to_string(s.P) + period);
        if (!clocks.empty() && !clocks.count(o.phase)) {
            std::string have;
            for (int k : clocks) have += (have.empty() ? "" : " ") + std::to_string(k);
            throw Error(path, o.n, ph + ": no power-clock line ('ramp K pc') of that phase; the spec's are " + have);
        }
    }
    return s;
}

namespace {
// cumulative trapezoid integral of y over the time column; value at any time by interpolation
struct Cumulative {
    const std::vector<double>* t;
    std::vector<double> c;
    Cumulative(const std::vector<double>& tt, const std::vector<double>& y) : t(&tt), c(tt.size(), 0.0) {
        for (size_t k = 1; k < tt.size(); ++k) c[k] = c[k - 1] + 0.5 * (y[k] + y[k - 1]) * (tt[k] - tt[k - 1]);
    }
    double at(double x) const {
        const auto& tt = *t;
        if (x < tt.front() - 1e-15 || x > tt.back() + 1e-15) throw Error("measure: time beyond the simulated time");
        auto it = std::lower_bound(tt.begin(), tt.end(), x);
        if (it == tt.begin()) return c.front();
        if (it == tt.end()) return c.back();
        size_t i = it - tt.begin();
        double f = (x - tt[i - 1]) / (tt[i] - tt[i - 1]);
        return c[i - 1] + f * (c[i] - c[i - 1]);
    }
    double over(double a, double b) const { return at(b) - at(a); }
};

// first crossing of level by column v within [a, b]; dir +1 rising, -1 falling, 0 either
double crossing(const std::vector<double>& t, const std::vector<double>& v, double a, double b, double level,
                int dir) {
    auto it = std::lower_bound(t.begin(), t.end(), a);
    size_t i = std::max<size_t>(1, it - t.begin());
    for (; i < t.size() && t[i - 1] <= b; ++i) {
        double v0 = v[i - 1] - level, v1 = v[i] - level;
        bool up = v0 < 0 && v1 >= 0, down = v0 > 0 && v1 <= 0;
        if ((dir >= 0 && up) || (dir <= 0 && down)) {
            double x = t[i - 1] + (t[i] - t[i - 1]) * (v0 / (v0 - v1));
            if (x >= a && x <= b) return x;
        }
    }
    return -1;
}
}  // namespace

Result measure(const sim::Table& tab, const Spec& s) {
    Result r;
    const auto& t = tab.cols[0];
    double period = s.P * s.T;
    int nc = s.cycles - s.skip;
    // steady-state cycles skip..cycles-1; cycle c spans [(c+1)P T, (c+2)P T]
    double ta = (s.skip + 1) * period, tb = (s.cycles + 1) * period;
    // the wave must hold every window read: the cycles, the last ramp up of each ramped line and
    // the last delay window of each output (below)
    double need = tb;
    for (const auto& l : s.lines)
        if (l.ramp) need = std::max(need, (l.phase + s.cycles * s.P + 1) * s.T);
    for (const auto& o : s.outputs)
        need = std::max(need, s.edge0 >= 0 ? s.edge0 + (s.cycles - 0.5) * s.edge_period
                                           : (o.phase + s.cycles * s.P + 1 + s.H) * s.T);
    if (t.front() > ta + 1e-15 || t.back() < need - 1e-15) {
        std::ostringstream m;
        m << "the wave spans " << t.front() << " .. " << t.back() << " s, the spec's windows " << ta << " .. " << need
          << " s (" << s.path << "): time beyond the simulated time";
        throw Error(tab.path, 1, m.str());
    }
    std::map<int, double> qc, ec;  // per cycle: ramped-line charge, net energy
    std::map<int, std::map<int, double>> qk;  // per phase, per cycle: charge of that phase's lines
    for (const auto& l : s.lines) {
        int cv = tab.col(l.vcol), ci = tab.col(l.icol);
        std::vector<double> p(t.size()), pin(t.size()), i_in(t.size());
        // ngspice's branch current flows into the source's + node: the source delivers -v*i
        for (size_t k = 0; k < t.size(); ++k) {
            i_in[k] = -tab.cols[ci][k];
            p[k] = tab.cols[cv][k] * i_in[k];
            pin[k] = std::max(p[k], 0.0);
        }
        Cumulative E(t, p), Ein(t, pin), Q(t, i_in);
        LineEnergy le;
        le.name = l.vcol.size() > 3 && l.vcol.compare(0, 2, "v(") == 0 ? l.vcol.substr(2, l.vcol.size() - 3) : l.vcol;
        le.ramp = l.ramp;
        le.net = E.over(ta, tb) / nc;
        le.in = Ein.over(ta, tb) / nc;
        r.e_cycle += le.net;
        r.e_in += le.in;
        for (int c = s.skip; c < s.cycles; ++c) ec[c] += E.over((c + 1) * period, (c + 2) * period);
        if (!l.ramp) {
            r.e_static += le.net;
            r.by_line.push_back(le);
            continue;
        }
        // the net energy of the measured cycles split by the line's own state: ramp up, hold (H T),
        // ramp down, low; each cycle window holds one of each (some cut at its edges), so the
        // parts add up to the net exactly
        auto part = [&](double a, double b) { return std::max(a, ta) < std::min(b, tb) ? E.over(std::max(a, ta), std::min(b, tb)) : 0.0; };
        for (int j = s.skip - 2 - l.phase / s.P; j <= s.cycles; ++j) {
            double u = (l.phase + (j + 1) * s.P) * s.T, h = u + s.T, d = h + s.H * s.T, w = d + s.T, e = u + period;
            le.up += part(u, h) / nc;
            le.hold += part(h, d) / nc;
            le.down -= part(d, w) / nc;
            le.low += part(w, e) / nc;
        }
        for (int c = s.skip; c < s.cycles; ++c) {
            double up0 = (l.phase + (c + 1) * s.P) * s.T, h0 = up0 + s.T;
            // every ramped line counts: the cell's power-clocks and, through the inputs, the previous stage's
            double q = Q.over(up0, h0);
            r.q_pc += q / nc;
            qc[c] += q;
            qk[l.phase][c] += q;
        }
        r.e_up += le.up;
        r.e_hold += le.hold;
        r.e_down += le.down;
        r.e_low += le.low;
        r.by_line.push_back(le);
    }
    r.recovered = r.e_in > 0 ? 1 - r.e_cycle / r.e_in : 0;
    r.ramp_return = r.e_up > 0 ? r.e_down / r.e_up : 0;

    // delay: ramp midpoint of the output's phase to the rising rail crossing Vdd/2 (adiabatic);
    // input edge (50%) to the output crossing Vdd/2 either way (static CMOS benches)
    double sum = 0;
    for (const auto& o : s.outputs) {
        for (const auto& pin : o.pins) {
            const auto& v = tab.cols[tab.col("v(" + pin + ")")];
            for (int c = s.skip; c < s.cycles; ++c) {
                double x = -1, from = 0;
                if (s.edge0 >= 0) {
                    from = s.edge0 + c * s.edge_period;
                    x = crossing(t, v, from, from + 0.5 * s.edge_period, 0.5 * s.vdd, 0);
                } else {
                    double up0 = (o.phase + (c + 1) * s.P) * s.T;
                    from = up0 + 0.5 * s.T;
                    x = crossing(t, v, up0, up0 + (1 + s.H) * s.T, 0.5 * s.vdd, +1);
                }
                if (x < 0) continue;
                double d = x - from;
                sum += d;
                r.delay_count++;
                r.delay_max = std::max(r.delay_max, d);
            }
        }
    }
    if (r.delay_count) r.delay_mean = sum / r.delay_count;

    // balance: the input value must not show in the power-clock charge. The charge also depends
    // on the previous cycle (a rail that stayed high from the previous evaluation needs less), so
    // cycles are grouped by (previous inputs > inputs) and compared within a history class: the
    // cycles whose inputs repeat the previous ones, and the cycles whose inputs changed.
    for (int c = s.skip; c < s.cycles; ++c) {
        r.q_per_cycle.push_back({c, qc[c]});
        r.e_per_cycle.push_back({c, ec[c]});
        auto it = s.cycledata.find(c), prev = s.cycledata.find(c - 1);
        if (it == s.cycledata.end() || prev == s.cycledata.end()) continue;
        std::string key = prev->second + ">" + it->second;
        auto& acc = r.by_data[key];
        acc.first += qc[c];
        acc.second += ec[c];
        r.by_data_n[key]++;
    }
    for (auto& kv : r.by_data) {
        int n = r.by_data_n[kv.first];
        kv.second.first /= n;
        kv.second.second /= n;
    }
    // the spread is taken per clock phase: the lines of one phase (a power-clock, or the
    // dual-rail inputs driven by the previous stage's clock) are one supply net an observer
    // can probe; the figure is the worst phase and history class
    for (const auto& ph : qk) {
        std::map<std::string, std::pair<double, int>> g;  // key -> (sum, n)
        for (int c = s.skip; c < s.cycles; ++c) {
            auto it = s.cycledata.find(c), prev = s.cycledata.find(c - 1);
            if (it == s.cycledata.end() || prev == s.cycledata.end()) continue;
            auto& x = g[prev->second + ">" + it->second];
            x.first += ph.second.count(c) ? ph.second.at(c) : 0.0;
            x.second++;
        }
        std::map<bool, std::vector<double>> means;  // repeat? -> group means
        for (const auto& kv : g) {
            size_t gt = kv.first.find('>');
            means[kv.first.substr(0, gt) == kv.first.substr(gt + 1)].push_back(kv.second.first / kv.second.second);
        }
        for (const auto& m : means) {
            double mean = 0;
            for (double x : m.second) mean += x;
            mean /= m.second.size();
            (m.first ? r.spread_repeat : r.spread_change) += mean;
            if (m.second.size() < 2 || (std::isfinite(mean) && mean <= 0)) continue;
            double lo = *std::min_element(m.second.begin(), m.second.end());
            double hi = *std::max_element(m.second.begin(), m.second.end());
            double b = (hi - lo) / mean;
            // a charge out of range (inf, NaN) makes the figure NaN, and a NaN never compares
            // greater: kept here, so that the bound's check sees it and fails (cmd_measure)
            for (double x : m.second)
                if (!std::isfinite(x)) b = std::numeric_limits<double>::quiet_NaN();
            if (!std::isfinite(b)) {
                r.balance = std::numeric_limits<double>::quiet_NaN();
                r.balance_phase = ph.first;
            } else if (!std::isnan(r.balance) && b > r.balance) {
                r.balance = b;
                r.balance_phase = ph.first;
            }
        }
    }
    return r;
}

Fit fit(const std::vector<FitPoint>& pts, double vdd) {
    if (pts.size() < 3) throw Error("fit: needs at least three ramp times, got " + std::to_string(pts.size()));
    // least squares of E = a x + b with x = 1/T, weighted by 1/E (relative deviations)
    double sw = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (const auto& p : pts) {
        if (!(p.T > 0 && p.E > 0)) throw Error("fit: ramp times and energies must be positive");
        double w = 1.0 / (p.E * p.E), x = 1.0 / p.T;
        sw += w; sx += w * x; sy += w * p.E; sxx += w * x * x; sxy += w * x * p.E;
    }
    double det = sw * sxx - sx * sx;
    if (std::fabs(det) < 1e-300) throw Error("fit: ramp times are not distinct");
    Fit f;
    f.a = (sw * sxy - sx * sy) / det;
    f.b = (sy - f.a * sx) / sw;
    double ss = 0;
    for (const auto& p : pts) {
        double d = std::fabs(f.a / p.T + f.b - p.E) / p.E;
        // std::max would drop a NaN (it compares false): a point that cannot be fitted makes the
        // residual NaN, and the bound's check fails on it (cmd_fit)
        f.residual = std::isnan(d) || std::isnan(f.residual) ? d + f.residual : std::max(f.residual, d);
        ss += d * d;
    }
    f.rms = std::sqrt(ss / pts.size());
    auto slow = *std::max_element(pts.begin(), pts.end(), [](const FitPoint& x, const FitPoint& y) { return x.T < y.T; });
    f.C = slow.q / vdd;
    if (f.C > 0) {
        f.R = f.a / (f.C * f.C * vdd * vdd);
        f.Vt = f.b > 0 ? std::sqrt(2 * f.b / f.C) : 0;
    }
    return f;
}

}  // namespace measure
}  // namespace senrec
