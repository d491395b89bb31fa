// senrec sim-check: the schematic-bench harness.
// Reads an ngspice wrdata table (single time scale, vector names in the header),
// the bench's window file (written by spice/bench.py) and, in compare mode, the
// Icarus output of the Verilog model driven by the same input sequence. It
//  - classifies every output rail in every hold window: '1' when its minimum is
//    >= 0.9 Vdd, '0' when its maximum is <= 0.1 Vdd, 'x' otherwise (a level that is not a
//    finite number is 'x': it passes neither bound); every failing rail is named in its own line;
//  - compare mode: every rail must equal the Verilog model's value bit for bit
//    (a model that is undefined in a sampled window is a failure too);
//    resolve mode: every dual-rail pair must be a full-swing complementary pair;
//  - integrates the net energy flow E(t) = sum over supply, power-clock and
//    input lines of the integral of v*i delivered into the cell, and reports
//    the energy per cycle averaged over the steady-state cycles.
// Exit status: 0 pass, 3 functional failure (swing or mismatch), 1 bad input (among them a vdd in
// the window file that is not a finite number above 0, and a wave value that is not finite).
#include "sim/simcheck.h"

#include "util/error.h"
#include "util/keyfile.h"
#include "util/number.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

namespace senrec {
namespace sim {

Table read_wrdata(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot open wave file '" + path + "'");
    Table t;
    t.path = path;
    std::string line;
    if (!std::getline(in, line)) throw Error(path, 1, "empty wave file");
    {
        std::istringstream ss(line);
        std::string name;
        while (ss >> name) t.names.push_back(name);
    }
    if (t.names.size() < 2 || t.names[0] != "time")
        throw Error(path, 1, "expected a header 'time v(..) ...' (ngspice: set wr_singlescale, set wr_vecnames)");
    t.cols.assign(t.names.size(), {});
    int n = 1;
    while (std::getline(in, line)) {
        ++n;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream ss(line);
        for (size_t c = 0; c < t.names.size(); ++c) {
            std::string tok;
            if (!(ss >> tok)) throw Error(path, n, "expected " + std::to_string(t.names.size()) + " numbers");
            double v;
            NumberRead r = read_number(tok, &v);
            if (r == NumberRead::not_a_number)
                throw Error(path, n, "expected " + std::to_string(t.names.size()) + " numbers, got '" + tok + "'");
            // ngspice writes nan when a run diverged: no level or energy can be judged from it
            if (r == NumberRead::not_finite) throw Error(path, n, t.names[c] + " is not a finite number: '" + tok + "'");
            t.cols[c].push_back(v);
        }
    }
    if (t.cols[0].size() < 2) throw Error(path, n, "fewer than two time points");
    for (size_t i = 1; i < t.cols[0].size(); ++i)
        if (t.cols[0][i] < t.cols[0][i - 1]) throw Error(path, (int)i + 2, "time goes backwards");
    return t;
}

int Table::col(const std::string& name) const {
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return (int)i;
    if (path.empty()) throw Error("wave table has no column '" + name + "'");
    throw Error(path, 1, "the wave has no column '" + name + "'");
}

Windows read_windows(const std::string& path) {
    Windows w;
    int n = read_key_lines(path, "window file", [&](const KeyLine& kl) {
        const std::string& key = kl.key;
        std::istringstream& ss = kl.ss;
        auto need = [&](bool ok) { kl.need(ok); };
        if (key == "bench") need((bool)(ss >> w.bench));
        else if (key == "cell") need((bool)(ss >> w.cell));
        else if (key == "corner") need((bool)(ss >> w.corner));
        else if (key == "fault") need((bool)(ss >> w.fault));
        else if (key == "mode") {
            need((bool)(ss >> w.mode));
            if (w.mode != "compare" && w.mode != "resolve") kl.fail("mode must be compare or resolve");
        } else if (key == "vdd") {
            // the levels' bounds are 0.9 and 0.1 of it: it must be a finite number above 0
            std::string tok;
            need((bool)(ss >> tok));
            NumberRead r = read_number(tok, &w.vdd);
            if (r == NumberRead::not_a_number) kl.fail("vdd is not a number: '" + tok + "'");
            if (r == NumberRead::not_finite) kl.fail("vdd is not a finite number: '" + tok + "'");
            if (!(w.vdd > 0)) kl.fail("vdd must be above 0, got '" + tok + "'");
        }
        else if (key == "period") need((bool)(ss >> w.period) && w.period > 0);
        else if (key == "cycles") need((bool)(ss >> w.cycles) && w.cycles > 0);
        else if (key == "skip") need((bool)(ss >> w.skip) && w.skip >= 0);
        else if (key == "energy") need((bool)(ss >> w.e_t0 >> w.e_t1 >> w.e_cycles) && w.e_t1 > w.e_t0 && w.e_cycles > 0);
        else if (key == "power") {
            PowerLine p;
            need((bool)(ss >> p.vcol >> p.icol));
            w.power.push_back(p);
        } else if (key == "output") {
            std::vector<std::string> pins;
            std::string p;
            while (ss >> p) pins.push_back(p);
            need(!pins.empty() && pins.size() <= 2);
            w.outputs.push_back(pins);
        } else if (key == "window") {
            Window x;
            need((bool)(ss >> x.cycle >> x.t0 >> x.t1) && x.t1 > x.t0);
            std::string p;
            while (ss >> p) x.pins.push_back(p);
            need(!x.pins.empty());
            w.windows.push_back(x);
        } else {
            kl.fail("unknown key '" + key + "'");
        }
    });
    if (w.windows.empty()) throw Error(path, n, "no windows");
    if (w.e_cycles == 0) throw Error(path, n, "no 'energy T0 T1 CYCLES' line");
    return w;
}

std::map<std::pair<int, std::string>, char> read_verilog(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot open Verilog output '" + path + "'");
    std::map<std::pair<int, std::string>, char> out;
    std::string line;
    int n = 0;
    while (std::getline(in, line)) {
        ++n;
        std::istringstream ss(line);
        std::string key, pin, val;
        int c;
        if (!(ss >> key) || key != "sample") continue;
        if (!(ss >> c >> pin >> val) || val.size() != 1) throw Error(path, n, "expected 'sample CYCLE PIN VALUE'");
        char v = (char)std::tolower(val[0]);
        if (v != '0' && v != '1' && v != 'x' && v != 'z') throw Error(path, n, "bad value '" + val + "'");
        out[{c, pin}] = v;
    }
    return out;
}

// min and max of column c over [t0, t1] (samples inside, plus the interpolated ends)
static void window_range(const Table& t, int c, double t0, double t1, double* lo, double* hi) {
    const auto& tt = t.cols[0];
    const auto& v = t.cols[c];
    auto at = [&](double x) {
        auto it = std::lower_bound(tt.begin(), tt.end(), x);
        if (it == tt.begin()) return v.front();
        if (it == tt.end()) return v.back();
        size_t i = it - tt.begin();
        double f = (x - tt[i - 1]) / (tt[i] - tt[i - 1]);
        return v[i - 1] + f * (v[i] - v[i - 1]);
    };
    if (t1 > tt.back() || t0 < tt.front()) throw Error("window beyond the simulated time");
    *lo = *hi = at(t0);
    double e = at(t1);
    *lo = std::min(*lo, e);
    *hi = std::max(*hi, e);
    for (auto it = std::upper_bound(tt.begin(), tt.end(), t0); it != tt.end() && *it < t1; ++it) {
        double x = v[it - tt.begin()];
        *lo = std::min(*lo, x);
        *hi = std::max(*hi, x);
    }
}

std::vector<double> net_energy(const Table& t, const std::vector<PowerLine>& power) {
    const auto& tt = t.cols[0];
    std::vector<double> e(tt.size(), 0.0);
    for (const auto& p : power) {
        int cv = t.col(p.vcol), ci = t.col(p.icol);
        // ngspice's branch current flows into the source's + node: the power the
        // source delivers into the circuit is -v*i.
        for (size_t k = 1; k < tt.size(); ++k) {
            double p0 = -t.cols[cv][k - 1] * t.cols[ci][k - 1];
            double p1 = -t.cols[cv][k] * t.cols[ci][k];
            e[k] += 0.5 * (p0 + p1) * (tt[k] - tt[k - 1]);
        }
    }
    for (size_t k = 1; k < e.size(); ++k) e[k] += e[k - 1];
    return e;
}

static double interp(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (at < x.front() || at > x.back()) throw Error("energy sample time beyond the simulated time");
    auto it = std::lower_bound(x.begin(), x.end(), at);
    if (it == x.begin()) return y.front();
    size_t i = it - x.begin();
    double f = (at - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + f * (y[i] - y[i - 1]);
}

Result check(const Table& t, const Windows& w, const std::map<std::pair<int, std::string>, char>* vlog) {
    Result r;
    double hi_th = 0.9 * w.vdd, lo_th = 0.1 * w.vdd;
    for (const auto& win : w.windows) {
        std::vector<char> cls;
        std::vector<double> los, his;
        for (const auto& pin : win.pins) {
            double lo, hi;
            window_range(t, t.col("v(" + pin + ")"), win.t0, win.t1, &lo, &hi);
            los.push_back(lo);
            his.push_back(hi);
            // '1' only when the minimum passes the high bound, '0' only when the maximum passes
            // the low bound: a NaN passes neither and is 'x'
            cls.push_back(std::isfinite(lo) && lo >= hi_th ? '1' : std::isfinite(hi) && hi <= lo_th ? '0' : 'x');
        }
        std::string got(cls.begin(), cls.end());
        std::string want;
        bool ok = true;
        std::string why;
        std::vector<std::string> rail_msgs;  // one line per failing rail, naming it
        if (w.mode == "compare") {
            if (!vlog) throw Error("compare mode needs the Verilog output");
            for (size_t i = 0; i < win.pins.size(); ++i) {
                auto it = vlog->find({win.cycle, win.pins[i]});
                if (it == vlog->end())
                    throw Error("Verilog output has no sample for cycle " + std::to_string(win.cycle) + " pin " +
                                win.pins[i]);
                want += it->second;
            }
            for (size_t i = 0; i < win.pins.size(); ++i) {
                std::string rwhy;
                char lv[160];
                if (want[i] != '0' && want[i] != '1') {
                    rwhy = "Verilog model undefined";
                } else if (got[i] != want[i] && got[i] == 'x' && want[i] == '1') {
                    std::snprintf(lv, sizeof lv, "swing below bound: minimum %.4f V, high needs >= 0.9 Vdd = %.4f V", los[i], hi_th);
                    rwhy = lv;
                } else if (got[i] != want[i] && got[i] == 'x') {
                    std::snprintf(lv, sizeof lv, "swing below bound: maximum %.4f V, low needs <= 0.1 Vdd = %.4f V", his[i], lo_th);
                    rwhy = lv;
                } else if (got[i] != want[i]) {
                    rwhy = "value differs from Verilog";
                }
                if (!rwhy.empty()) {
                    ok = false;
                    why = rwhy;
                    char buf[512];
                    std::snprintf(buf, sizeof buf, "cycle %d [%.3g, %.3g] %s: spice %c (min %.3f/max %.3f V) want %c: %s",
                                  win.cycle, win.t0, win.t1, win.pins[i].c_str(), got[i], los[i], his[i], want[i],
                                  rwhy.c_str());
                    rail_msgs.push_back(buf);
                }
                if (want[i] == '1') r.hi_min = std::min(r.hi_min, los[i]);
                if (want[i] == '0') r.lo_max = std::max(r.lo_max, his[i]);
            }
        } else {  // resolve: a full-swing complementary pair
            if (win.pins.size() != 2) throw Error("resolve mode needs dual-rail outputs");
            ok = (got == "10" || got == "01");
            if (!ok) why = "not a full-swing complementary pair";
            for (size_t i = 0; i < 2; ++i) {
                bool high = los[i] + his[i] > los[1 - i] + his[1 - i];
                if (high) r.hi_min = std::min(r.hi_min, los[i]);
                else r.lo_max = std::max(r.lo_max, his[i]);
            }
            if (got == "10") r.ones++;
            want = "10|01";
        }
        r.windows++;
        if (!ok && !rail_msgs.empty()) {
            r.failures++;
            r.messages.insert(r.messages.end(), rail_msgs.begin(), rail_msgs.end());
        } else if (!ok) {  // resolve mode: the pair, every rail with its levels
            r.failures++;
            std::string levels;
            for (size_t i = 0; i < win.pins.size(); ++i) {
                char lv[128];
                std::snprintf(lv, sizeof lv, "%s%s %c (min %.3f/max %.3f V)", i ? ", " : "", win.pins[i].c_str(), got[i],
                              los[i], his[i]);
                levels += lv;
            }
            char buf[512];
            std::snprintf(buf, sizeof buf, "cycle %d [%.3g, %.3g] %s: spice %s want %s: %s", win.cycle, win.t0, win.t1,
                          levels.c_str(), got.c_str(), want.c_str(), why.c_str());
            r.messages.push_back(buf);
        }
    }
    auto e = net_energy(t, w.power);
    double ta = w.e_t0, tb = w.e_t1;
    r.energy_per_cycle = (interp(t.cols[0], e, tb) - interp(t.cols[0], e, ta)) / w.e_cycles;
    for (const auto& p : w.power) {
        auto e1 = net_energy(t, {p});
        r.energy_by_line.push_back(
            {p.vcol, (interp(t.cols[0], e1, tb) - interp(t.cols[0], e1, ta)) / w.e_cycles});
    }
    return r;
}

}  // namespace sim

static std::string opt(const std::vector<std::string>& args, const std::string& name, bool required) {
    for (size_t i = 0; i + 1 < args.size(); ++i)
        if (args[i] == name) return args[i + 1];
    if (required) throw Error("missing " + name);
    return "";
}

}  // namespace senrec

int cmd_sim_check(const std::vector<std::string>& args) {
    using namespace senrec;
    for (size_t i = 0; i < args.size(); i += 2) {
        const std::string& a = args[i];
        if (a != "--windows" && a != "--wave" && a != "--verilog" && a != "--result")
            throw Error("unknown option '" + a + "' (--windows F --wave F [--verilog F] [--result F])");
        if (i + 1 >= args.size()) throw Error("option " + a + " needs a value");
    }
    auto w = sim::read_windows(opt(args, "--windows", true));
    auto t = sim::read_wrdata(opt(args, "--wave", true));
    std::map<std::pair<int, std::string>, char> vlog;
    std::string vf = opt(args, "--verilog", false);
    if (w.mode == "compare") {
        if (vf.empty()) throw Error("compare mode needs --verilog");
        vlog = sim::read_verilog(vf);
    }
    auto r = sim::check(t, w, w.mode == "compare" ? &vlog : nullptr);
    bool pass = r.failures == 0 && r.windows > 0;
    for (const auto& m : r.messages) std::printf("  %s\n", m.c_str());
    std::printf("%s %s %s fault=%s: %d windows, %d failing; high >= %.4f V, low <= %.4f V; E/cycle %.3f fJ",
                pass ? "PASS" : "FAIL", w.bench.c_str(), w.corner.c_str(), w.fault.c_str(), r.windows, r.failures,
                r.hi_min, r.lo_max, r.energy_per_cycle * 1e15);
    if (w.mode == "resolve") std::printf("; ones %d of %d", r.ones, r.windows);
    std::printf("\n");
    std::string rf = opt(args, "--result", false);
    if (!rf.empty()) {
        std::ofstream o(rf);
        if (!o) throw Error("cannot write '" + rf + "'");
        o << "bench " << w.bench << "\ncell " << w.cell << "\ncorner " << w.corner << "\nfault " << w.fault
          << "\npass " << (pass ? 1 : 0) << "\nwindows " << r.windows << "\nfailures " << r.failures
          << "\nhigh_min " << r.hi_min << "\nlow_max " << r.lo_max << "\nenergy_per_cycle " << r.energy_per_cycle
          << "\nones " << r.ones << "\n";
        for (const auto& e : r.energy_by_line) o << "energy_line " << e.first << " " << e.second << "\n";
    }
    return pass ? 0 : 3;
}
