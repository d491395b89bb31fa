// senrec measure: one post-layout bench's energy figures; senrec fit: E(T) = a/T + b over a sweep.
// Exit status: 0 within bounds, 3 a stated bound broken (balance or fit residual), 1 bad input.
// Every bound and every number read (options, result files) must be finite, or it is bad input
// (exit 1, naming the option or file:line). A figure computed from finite inputs that is not
// finite itself (a balance or a fit out of range) can be judged against no bound: the check has
// failed, exit 3, with a line saying which figure. Every comparison with a bound is written so that
// a NaN fails it: !(figure <= bound) is a failure.
#include "commands.h"
#include "measure/measure.h"
#include "util/cli.h"
#include "util/error.h"
#include "util/keyfile.h"
#include "util/number.h"

#include <cmath>
#include <cstdio>
#include <map>
#include <fstream>
#include <set>
#include <sstream>
#include <vector>

using namespace senrec;

// an option's value: "WHAT: 'x' is not a number", or "WHAT is not a finite number: 'nan'" (nan,
// inf, 1e999: strtod reads an overflow as inf)
static double number(const std::string& s, const std::string& what) {
    double v;
    NumberRead r = read_number(s, &v);
    if (r == NumberRead::not_a_number) throw Error(what + ": '" + s + "' is not a number");
    if (r == NumberRead::not_finite) throw Error(what + " is not a finite number: '" + s + "'");
    return v;
}

int cmd_measure(const std::vector<std::string>& args) {
    auto o = parse_options("measure", args, {"--spec", "--wave", "--out", "--max-balance"});
    if (o.get("--spec").empty() || o.get("--wave").empty() || o.get("--out").empty() || !o.positional.empty())
        throw Error("measure: usage --spec F --wave F --out F [--max-balance X]");
    RemovedOnError out_file(o.get("--out"));
    // the bound first: a bad bound is refused before anything is measured or written
    const bool check_balance = !o.get("--max-balance").empty();
    const double bound = check_balance ? number(o.get("--max-balance"), "measure --max-balance") : 0.0;
    auto s = measure::read_spec(o.get("--spec"));
    auto t = sim::read_wrdata(o.get("--wave"));
    auto r = measure::measure(t, s);
    if (check_balance) {
        // the balance bound speaks for every input combination only if each one is measured
        std::set<std::string> seen;
        size_t bits = 0;
        for (int c = s.skip; c < s.cycles; ++c) {
            auto it = s.cycledata.find(c);
            if (it == s.cycledata.end() || !s.cycledata.count(c - 1)) continue;
            seen.insert(it->second);
            bits = it->second.size();
        }
        if (bits > 0 && bits <= 8) {
            std::string missing;
            for (unsigned v = 0; v < (1u << bits); ++v) {
                std::string k;
                for (size_t b = 0; b < bits; ++b) k += ((v >> (bits - 1 - b)) & 1) ? '1' : '0';
                if (!seen.count(k)) missing += (missing.empty() ? "" : " ") + k;
            }
            if (!missing.empty())
                throw Error("measure: " + o.get("--spec") + ": the balance bound needs every input combination in a "
                            "measured cycle (from cycle " + std::to_string(s.skip) + "); missing: " + missing);
        }
    }
    std::ostringstream out;
    out << "cell " << s.cell << "\ncorner " << s.corner << "\nfault " << s.fault << "\nT " << s.T
        << "\nvdd " << s.vdd << "\ne_cycle " << r.e_cycle << "\ne_up " << r.e_up << "\ne_down " << r.e_down
        << "\ne_hold " << r.e_hold << "\ne_low " << r.e_low << "\ne_static " << r.e_static << "\ne_in " << r.e_in
        << "\nrecovered " << r.recovered << "\nramp_return " << r.ramp_return << "\nq_pc " << r.q_pc
        << "\ndelay_mean " << r.delay_mean << "\ndelay_max " << r.delay_max << "\ndelay_count " << r.delay_count
        << "\nbalance " << r.balance << "\nbalance_phase " << r.balance_phase << "\nq_repeat " << r.spread_repeat << "\nq_change " << r.spread_change << "\n";
    // per line: net, drawn, and (ramped lines) up, hold, returned on the ramp down, low
    for (const auto& le : r.by_line)
        out << "line " << le.name << " " << le.net << " " << le.in << " " << le.up << " " << le.hold << " " << le.down
            << " " << le.low << "\n";
    for (const auto& kv : r.by_data)
        out << "data " << kv.first << " " << kv.second.first << " " << kv.second.second << " " << r.by_data_n.at(kv.first)
            << "\n";
    for (size_t i = 0; i < r.q_per_cycle.size(); ++i)
        out << "cycle " << r.q_per_cycle[i].first << " " << r.q_per_cycle[i].second << " " << r.e_per_cycle[i].second
            << "\n";
    write_file_atomic(o.get("--out"), out.str());
    // no output crossing measured (delay_mean -1 in the result): no delay figure
    char delay[64] = "delay n/a (no output crossing)";
    if (r.delay_count > 0) std::snprintf(delay, sizeof delay, "delay %.1f ps", r.delay_mean * 1e12);
    std::printf("%s %s %s T=%g: E/cycle %.3f fJ (drawn %.3f, recovered %.1f %%; ramps up %.3f, returned %.3f "
                "(%.1f %%), holds %.3f, lows %.3f, static %.3f), %s, balance %s\n",
                s.cell.c_str(), s.corner.c_str(), s.fault.c_str(), s.T, r.e_cycle * 1e15, r.e_in * 1e15,
                100 * r.recovered, r.e_up * 1e15, r.e_down * 1e15, 100 * r.ramp_return, r.e_hold * 1e15,
                r.e_low * 1e15, r.e_static * 1e15, delay,
                r.balance < 0 ? "n/a" : (std::to_string(100 * r.balance) + " %").c_str());
    if (check_balance) {
        if (r.balance < 0) throw Error("measure: " + o.get("--spec") + " has no history class with two input combinations to balance");
        if (!std::isfinite(r.balance)) {  // measure() keeps a NaN of any phase or class (measure.h)
            std::printf("BALANCE BROKEN %s %s %s: the balance figure is not a finite number (%g): the clock charge "
                        "per input combination is out of range\n",
                        s.cell.c_str(), s.corner.c_str(), s.fault.c_str(), r.balance);
            return 3;
        }
        if (!(r.balance <= bound)) {
            std::printf("BALANCE BROKEN %s %s %s: %.3f %% > bound %.3f %%\n", s.cell.c_str(), s.corner.c_str(),
                        s.fault.c_str(), 100 * r.balance, 100 * bound);
            return 3;
        }
        std::printf("balance ok: %.3f %% <= %.3f %%\n", 100 * r.balance, 100 * bound);
    }
    return 0;
}

// a result file of `senrec measure`: key value lines, every key the fit needs present, once
static KeyValues read_result(const std::string& path) {
    auto r = read_key_values(path, "measure result");
    for (const char* k : {"cell", "corner", "fault", "vdd", "T", "e_cycle", "q_pc"}) {
        r.get(k);
        r.once(k);
    }
    return r;
}

// senrec agree: the same figures from two code paths (e.g. `senrec measure` and ngspice's own
// measurements combined by spice/second.py, or two extractions) within a relative tolerance:
// |a - b| <= within * max(|a|, |b|), or |a - b| <= floor (--floor, default 0: for figures that are
// physically nil, a leakage energy of 1e-19 J, whose relative difference means nothing). --keys
// names single-value keys (the first value of each), each KEY or KEY:FLOOR (its own floor);
// --rows K names rows "K NAME V1 V2 .." (a measure result's `data CLASS Q E N`): the same NAMEs in
// both files, each value of each row within the tolerance, a NAME in one file alone disagrees.
// Exit 0 all agree, 3 any key or row disagrees, 1 bad input (a value or --within not a finite
// number among them, a row with no values, or rows of different lengths).
// A relative difference that is not finite (two values out of range) disagrees: 3.
namespace {
using Rows = std::map<std::string, std::pair<std::vector<double>, int>>;  // name -> (values, line)
Rows read_rows(const std::string& path, const std::string& key) {
    Rows r;
    read_key_lines(path, "result", [&](const KeyLine& kl) {
        if (kl.key != key) return;
        std::string name, v;
        if (!(kl.ss >> name)) kl.fail("a '" + key + "' row without a name");
        std::vector<double> vals;
        while (kl.ss >> v) {
            double x;
            NumberRead nr = read_number(v, &x);
            if (nr == NumberRead::not_a_number) kl.fail("row '" + key + " " + name + "': '" + v + "' is not a number");
            if (nr == NumberRead::not_finite) kl.fail("row '" + key + " " + name + "': '" + v + "' is not a finite number");
            vals.push_back(x);
        }
        if (vals.empty()) kl.fail("row '" + key + " " + name + "' has no value");
        if (r.count(name)) kl.fail("row '" + key + " " + name + "' given twice");
        r[name] = {vals, kl.n};
    });
    return r;
}
}  // namespace

int cmd_agree(const std::vector<std::string>& args) {
    auto o = parse_options("agree", args, {"--within", "--keys", "--rows", "--floor"});
    if (o.get("--within").empty() || (o.get("--keys").empty() && o.get("--rows").empty()) || o.positional.size() != 2)
        throw Error("agree: usage --within X [--floor ABS] --keys K[:FLOOR][,K..] [--rows K[,K..]] A B");
    double within = number(o.get("--within"), "agree --within");
    if (!(within > 0 && within < 1)) throw Error("agree: --within must lie between 0 and 1, got " + o.get("--within"));
    const double floor = o.get("--floor").empty() ? 0.0 : number(o.get("--floor"), "agree --floor");
    if (!(floor >= 0)) throw Error("agree: --floor must not be negative, got " + o.get("--floor"));
    auto split = [](const std::string& s) {
        std::vector<std::string> out;
        std::stringstream ks(s);
        for (std::string k; std::getline(ks, k, ',');)
            if (!k.empty()) out.push_back(k);
        return out;
    };
    int bad = 0;
    // one comparison: a line per pair of values
    auto compare = [&](const std::string& what, double x, double y, double nil_within) {
        double m = std::max(std::fabs(x), std::fabs(y));
        double rel = m > 0 ? std::fabs(x - y) / m : 0.0;
        if (!std::isfinite(rel)) {
            ++bad;
            std::printf("DISAGREE %s: %.6g against %.6g, their relative difference is not a finite number (within %.2f %%)\n",
                        what.c_str(), x, y, 100 * within);
            return;
        }
        bool ok = rel <= within;  // false for a NaN too (caught above with its own line)
        bool nil = !ok && std::fabs(x - y) <= nil_within;
        bad += !(ok || nil);
        if (nil)
            std::printf("agree %s: %.6g against %.6g, %.3g apart (within the floor %.3g)\n", what.c_str(), x, y,
                        std::fabs(x - y), nil_within);
        else
            std::printf("%s %s: %.6g against %.6g, %.2f %% apart (within %.2f %%)\n", ok ? "agree" : "DISAGREE", what.c_str(),
                        x, y, 100 * rel, 100 * within);
    };
    auto keys = split(o.get("--keys"));
    if (!keys.empty()) {
        auto a = read_key_values(o.positional[0], "result"), b = read_key_values(o.positional[1], "result");
        for (const auto& kf : keys) {
            // KEY or KEY:FLOOR, the key's own floor in place of --floor
            size_t colon = kf.find(':');
            std::string k = kf.substr(0, colon);
            double f = floor;
            if (colon != std::string::npos) {
                f = number(kf.substr(colon + 1), "agree --keys " + kf + ": the floor");
                if (!(f >= 0)) throw Error("agree: --keys " + kf + ": the floor must not be negative");
            }
            compare(k, a.num(k), b.num(k), f);
        }
    }
    // a row in one file alone
    auto alone = [&](const std::string& k, const std::string& name, int line, const std::string& in, const std::string& not_in) {
        ++bad;
        std::printf("DISAGREE %s %s: in %s (line %d), not in %s\n", k.c_str(), name.c_str(), in.c_str(), line, not_in.c_str());
    };
    for (const auto& k : split(o.get("--rows"))) {
        auto a = read_rows(o.positional[0], k), b = read_rows(o.positional[1], k);
        for (const auto& ra : a) {
            auto rb = b.find(ra.first);
            if (rb == b.end()) {
                alone(k, ra.first, ra.second.second, o.positional[0], o.positional[1]);
                continue;
            }
            const auto &va = ra.second.first, &vb = rb->second.first;
            if (va.size() != vb.size())
                throw Error(o.positional[1], rb->second.second, "row '" + k + " " + ra.first + "' has " + std::to_string(vb.size()) +
                            " values, " + o.positional[0] + ":" + std::to_string(ra.second.second) + " has " + std::to_string(va.size()));
            for (size_t i = 0; i < va.size(); ++i)
                compare(k + " " + ra.first + " [" + std::to_string(i + 1) + "]", va[i], vb[i], floor);
        }
        for (const auto& rb : b)
            if (!a.count(rb.first)) alone(k, rb.first, rb.second.second, o.positional[1], o.positional[0]);
        if (a.empty() && b.empty()) std::printf("agree %s: no rows in either\n", k.c_str());
    }
    return bad ? 3 : 0;
}

int cmd_fit(const std::vector<std::string>& args) {
    auto o = parse_options("fit", args, {"--out", "--max-residual"});
    if (o.get("--out").empty() || o.positional.empty())
        throw Error("fit: usage --out F [--max-residual X] RESULT...");
    RemovedOnError out_file(o.get("--out"));
    const bool check_residual = !o.get("--max-residual").empty();
    const double bound = check_residual ? number(o.get("--max-residual"), "fit --max-residual") : 0.0;
    // a sweep is one cell at one corner, fault and Vdd, one result per ramp time: each result is
    // held to the first one, and a ramp time given twice is refused
    std::vector<measure::FitPoint> pts;
    std::map<double, std::string> at_T;  // ramp time -> the result that gave it
    KeyValues first;
    double vdd = 0;
    for (const auto& p : o.positional) {
        auto kv = read_result(p);  // num(): file:line when a value is not a finite number
        const double v = kv.num("vdd"), T = kv.num("T");
        if (!(v > 0)) throw Error(p, kv.kv.at("vdd").second, "vdd must be above 0, got '" + kv.get("vdd") + "'");
        if (pts.empty()) first = kv, vdd = v;
        for (const char* k : {"cell", "corner", "fault", "vdd"}) {
            bool same = std::string(k) == "vdd" ? v == vdd : kv.get(k) == first.get(k);
            if (!same)
                throw Error(p, kv.kv.at(k).second, std::string(k) + " " + kv.get(k) + ", but " + first.path + ":" +
                            std::to_string(first.kv.at(k).second) + " has " + first.get(k) +
                            ": a fit is over one cell at one corner, fault and vdd");
        }
        auto seen = at_T.emplace(T, p);
        if (!seen.second)
            throw Error(p, kv.kv.at("T").second, "T " + kv.get("T") + " given already by " + seen.first->second +
                        ": a fit takes one result per ramp time");
        pts.push_back({T, kv.num("e_cycle"), kv.num("q_pc")});
    }
    const std::string cell = first.get("cell");
    auto f = measure::fit(pts, vdd);
    if (!std::isfinite(f.a) || !std::isfinite(f.b) || !std::isfinite(f.residual)) {
        std::printf("FIT RESIDUAL BROKEN %s: the fit is not a finite number (a %g, b %g, max residual %g): the energies "
                    "are out of range\n", cell.c_str(), f.a, f.b, f.residual);
        return 3;
    }
    std::ostringstream out;
    out << "cell " << cell << "\npoints " << pts.size() << "\na " << f.a << "\nb " << f.b << "\nC " << f.C << "\nR " << f.R
        << "\nVt " << f.Vt << "\nresidual " << f.residual << "\nrms " << f.rms << "\n";
    for (const auto& p : pts) out << "point " << p.T << " " << p.E << " " << (f.a / p.T + f.b) << "\n";
    write_file_atomic(o.get("--out"), out.str());
    std::printf("fit %s: E = %.4g/T + %.4g  (C %.3g F, R %.3g ohm, Vt %.3f V), max residual %.2f %%\n", cell.c_str(),
                f.a, f.b, f.C, f.R, f.Vt, 100 * f.residual);
    if (check_residual) {
        if (!(f.residual <= bound)) {
            std::printf("FIT RESIDUAL BROKEN %s: %.2f %% > bound %.2f %%\n", cell.c_str(), 100 * f.residual, 100 * bound);
            return 3;
        }
    }
    return 0;
}
