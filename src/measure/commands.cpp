// senrec measure: one post-layout bench's energy figures; senrec fit: E(T) = a/T + b over a sweep.
// Exit status: 0 within bounds, 3 a stated bound broken (balance or fit residual), 1 bad input.
#include "commands.h"
#include "measure/measure.h"
#include "util/cli.h"
#include "util/error.h"

#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

using namespace senrec;

static double number(const std::string& s, const std::string& what) {
    try {
        size_t k = 0;
        double v = std::stod(s, &k);
        if (k == s.size()) return v;
    } catch (const std::exception&) {
    }
    throw Error(what + ": '" + s + "' is not a number");
}

int cmd_measure(const std::vector<std::string>& args) {
    auto o = parse_options("measure", args, {"--spec", "--wave", "--out", "--max-balance"});
    if (o.get("--spec").empty() || o.get("--wave").empty() || o.get("--out").empty() || !o.positional.empty())
        throw Error("measure: usage --spec F --wave F --out F [--max-balance X]");
    auto s = measure::read_spec(o.get("--spec"));
    auto t = sim::read_wrdata(o.get("--wave"));
    auto r = measure::measure(t, s);
    if (!o.get("--max-balance").empty()) {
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
        << "\ne_static " << r.e_static << "\nrecovered " << r.recovered << "\nq_pc " << r.q_pc
        << "\ndelay_mean " << r.delay_mean << "\ndelay_max " << r.delay_max << "\ndelay_count " << r.delay_count
        << "\nbalance " << r.balance << "\nbalance_phase " << r.balance_phase << "\nq_repeat " << r.spread_repeat << "\nq_change " << r.spread_change << "\n";
    for (const auto& kv : r.by_data)
        out << "data " << kv.first << " " << kv.second.first << " " << kv.second.second << " " << r.by_data_n.at(kv.first)
            << "\n";
    for (size_t i = 0; i < r.q_per_cycle.size(); ++i)
        out << "cycle " << r.q_per_cycle[i].first << " " << r.q_per_cycle[i].second << " " << r.e_per_cycle[i].second
            << "\n";
    write_file_atomic(o.get("--out"), out.str());
    std::printf("%s %s %s T=%g: E/cycle %.3f fJ (up %.3f, returned %.3f, recovered %.1f %%, static %.3f), "
                "delay %.1f ps, balance %s\n",
                s.cell.c_str(), s.corner.c_str(), s.fault.c_str(), s.T, r.e_cycle * 1e15, r.e_up * 1e15,
                r.e_down * 1e15, 100 * r.recovered, r.e_static * 1e15, r.delay_mean * 1e12,
                r.balance < 0 ? "n/a" : (std::to_string(100 * r.balance) + " %").c_str());
    if (!o.get("--max-balance").empty()) {
        double bound = number(o.get("--max-balance"), "measure --max-balance");
        if (r.balance < 0) throw Error("measure: " + o.get("--spec") + " has no history class with two input combinations to balance");
        if (r.balance > bound) {
            std::printf("BALANCE BROKEN %s %s %s: %.3f %% > bound %.3f %%\n", s.cell.c_str(), s.corner.c_str(),
                        s.fault.c_str(), 100 * r.balance, 100 * bound);
            return 3;
        }
        std::printf("balance ok: %.3f %% <= %.3f %%\n", 100 * r.balance, 100 * bound);
    }
    return 0;
}

// a result file of `senrec measure`: key value lines
static std::map<std::string, std::string> read_result(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot open measure result '" + path + "'");
    std::map<std::string, std::string> kv;
    std::string line;
    int n = 0;
    while (std::getline(in, line)) {
        ++n;
        std::istringstream ss(line);
        std::string k, v;
        if (!(ss >> k)) continue;
        if (!(ss >> v)) throw Error(path, n, "key '" + k + "' has no value");
        if (!kv.count(k)) kv[k] = v;
    }
    for (const char* k : {"T", "e_cycle", "q_pc", "vdd", "cell"})
        if (!kv.count(k)) throw Error(path, n, std::string("no '") + k + "' line");
    return kv;
}

int cmd_fit(const std::vector<std::string>& args) {
    auto o = parse_options("fit", args, {"--out", "--max-residual"});
    if (o.get("--out").empty() || o.positional.empty())
        throw Error("fit: usage --out F [--max-residual X] RESULT...");
    std::vector<measure::FitPoint> pts;
    double vdd = 0;
    std::string cell;
    for (const auto& p : o.positional) {
        auto kv = read_result(p);
        if (!cell.empty() && kv["cell"] != cell) throw Error(p + ": cell " + kv["cell"] + ", expected " + cell);
        cell = kv["cell"];
        vdd = number(kv["vdd"], p);
        pts.push_back({number(kv["T"], p), number(kv["e_cycle"], p), number(kv["q_pc"], p)});
    }
    auto f = measure::fit(pts, vdd);
    std::ostringstream out;
    out << "cell " << cell << "\npoints " << pts.size() << "\na " << f.a << "\nb " << f.b << "\nC " << f.C << "\nR " << f.R
        << "\nVt " << f.Vt << "\nresidual " << f.residual << "\nrms " << f.rms << "\n";
    for (const auto& p : pts) out << "point " << p.T << " " << p.E << " " << (f.a / p.T + f.b) << "\n";
    write_file_atomic(o.get("--out"), out.str());
    std::printf("fit %s: E = %.4g/T + %.4g  (C %.3g F, R %.3g ohm, Vt %.3f V), max residual %.2f %%\n", cell.c_str(),
                f.a, f.b, f.C, f.R, f.Vt, 100 * f.residual);
    if (!o.get("--max-residual").empty()) {
        double bound = number(o.get("--max-residual"), "fit --max-residual");
        if (f.residual > bound) {
            std::printf("FIT RESIDUAL BROKEN %s: %.2f %% > bound %.2f %%\n", cell.c_str(), 100 * f.residual, 100 * bound);
            return 3;
        }
    }
    return 0;
}
