// senrec targets: the specification's targets of a set of runs, each met or not, against the
// list of the targets known to be unmet (specification §9.1).
//
// A targets file (block/sim/targets.txt) has one target a line, three fields split by '|':
//   ID DESIGN function RUN                      | §N | the specification's words
//   ID DESIGN RUN:KEY [/ RUN:KEY] OP LIMIT      | §N | the specification's words
// RUN is PATH.CORNER.T, the run folder RUNS/DESIGN/sim/PATH.CORNER.T/ (spice/run_block_bench.sh):
// `function` reads its verdict file `function` (PASS is met), RUN:KEY a value of its
// measure.result; OP is <=, <, >= or >. The words must be the specification's own (the test that
// reads both compares them, tests/run_block_sim.sh).
// The unmet list (block/sim/unmet.txt) names the IDs not met today, one a line.
// Exit 0: every target is met or listed, every listed one is unmet; 3: a target not met and not
// listed, a listed one met (stale), a run missing or its figure unreadable (DID-NOT-RUN: a check
// that did not run has failed; a value that is not a finite number is unreadable), or a ratio of
// two read figures that is not finite (NOT-FINITE), listed or not: a NaN meets and misses no
// limit; 1: bad input (file:line; a limit that is not a finite number among them). --out writes the
// unmet rows with their measured figures.
#include "commands.h"
#include "util/cli.h"
#include "util/error.h"
#include "util/keyfile.h"
#include "util/number.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <vector>

using namespace senrec;

namespace {

struct Term {
    std::string run, key;
};
struct Target {
    std::string id, design, op, section, words;
    bool function = false;
    Term a, b;
    bool ratio = false;
    double limit = 0;
    int line = 0;
};

std::string trim(const std::string& s) {
    size_t a = s.find_first_not_of(" \t\r"), b = s.find_last_not_of(" \t\r");
    return a == std::string::npos ? "" : s.substr(a, b - a + 1);
}

Term term(const std::string& tok, const std::string& path, int n) {
    size_t c = tok.find(':');
    if (c == std::string::npos || c == 0 || c + 1 == tok.size())
        throw Error(path, n, "expected RUN:KEY (PATH.CORNER.T:key), got '" + tok + "'");
    Term t{tok.substr(0, c), tok.substr(c + 1)};
    if (std::count(t.run.begin(), t.run.end(), '.') < 2) throw Error(path, n, "run '" + t.run + "' is not PATH.CORNER.T");
    return t;
}

std::vector<Target> read_targets(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot open targets file '" + path + "'");
    std::vector<Target> out;
    std::set<std::string> ids;
    std::string line;
    int n = 0;
    while (std::getline(in, line)) {
        ++n;
        std::string s = trim(line);
        if (s.empty() || s[0] == '#') continue;
        std::vector<std::string> f;
        std::stringstream ss(s);
        for (std::string x; std::getline(ss, x, '|');) f.push_back(trim(x));
        if (f.size() != 3 || f[1].empty() || f[2].empty())
            throw Error(path, n, "expected: ID DESIGN EXPRESSION | §SECTION | the specification's words");
        Target t;
        t.line = n;
        t.section = f[1];
        t.words = f[2];
        std::istringstream e(f[0]);
        std::vector<std::string> tok;
        for (std::string x; e >> x;) tok.push_back(x);
        if (tok.size() < 3) throw Error(path, n, "expected: ID DESIGN EXPRESSION");
        t.id = tok[0];
        t.design = tok[1];
        if (!ids.insert(t.id).second) throw Error(path, n, "target " + t.id + " twice");
        if (tok[2] == "function") {
            if (tok.size() != 4) throw Error(path, n, "expected: ID DESIGN function PATH.CORNER.T");
            t.function = true;
            t.a = term(tok[3] + ":function", path, n);
        } else {
            size_t k = 2;
            t.a = term(tok[k++], path, n);
            if (k < tok.size() && tok[k] == "/") {
                if (k + 1 >= tok.size()) throw Error(path, n, "'/' without a second term");
                t.ratio = true;
                t.b = term(tok[k + 1], path, n);
                k += 2;
            }
            if (k + 2 != tok.size()) throw Error(path, n, "expected: RUN:KEY [/ RUN:KEY] OP LIMIT");
            t.op = tok[k];
            if (t.op != "<=" && t.op != "<" && t.op != ">=" && t.op != ">")
                throw Error(path, n, "operator must be <=, <, >= or >, got '" + t.op + "'");
            const std::string& lt = tok[k + 1];
            NumberRead r = read_number(lt, &t.limit);
            if (r == NumberRead::not_a_number) throw Error(path, n, "limit '" + lt + "' is not a number");
            if (r == NumberRead::not_finite) throw Error(path, n, "limit is not a finite number: '" + lt + "'");
        }
        out.push_back(t);
    }
    if (out.empty()) throw Error(path, n, "no targets");
    return out;
}

}  // namespace

int cmd_targets(const std::vector<std::string>& args) {
    auto o = parse_options("targets", args, {"--targets", "--runs", "--unmet", "--out"});
    if (o.get("--targets").empty() || o.get("--runs").empty() || o.get("--unmet").empty() || !o.positional.empty())
        throw Error("targets: usage --targets F --runs DIR --unmet F [--out F]");
    auto targets = read_targets(o.get("--targets"));
    std::map<std::string, int> listed;  // id -> line
    {
        const std::string& p = o.get("--unmet");
        std::set<std::string> known;
        for (const auto& t : targets) known.insert(t.id);
        read_key_lines(p, "unmet list", [&](const KeyLine& kl) {
            std::string extra;
            if ((kl.ss >> extra) && extra[0] != '#') kl.fail("expected one target ID a line");
            if (!known.count(kl.key)) kl.fail("no target " + kl.key + " in " + o.get("--targets"));
            if (!listed.emplace(kl.key, kl.n).second) kl.fail("target " + kl.key + " listed twice");
        });
    }
    const std::string runs = o.get("--runs");
    auto file = [&](const Target& t, const Term& x, const std::string& name) {
        return runs + "/" + t.design + "/sim/" + x.run + "/" + name;
    };
    int bad = 0;
    std::ostringstream rows;
    for (const auto& t : targets) {
        bool met = false, ran = true, not_finite = false;
        std::string figure;
        if (t.function) {
            std::string v;
            std::ifstream in(file(t, t.a, "function"));
            ran = (bool)(in >> v) && (v == "PASS" || v == "FAIL");
            met = v == "PASS";
            figure = ran ? v : "no run";
            if (ran && !met) {
                std::ifstream cl(file(t, t.a, "check.log"));
                std::string l, last;
                while (std::getline(cl, l))
                    if (!l.empty()) last = l;
                figure = trim(last);
            }
        } else {
            // a figure of a run's measure.result; false if the run or its result is missing ("no
            // run") or the figure is missing or not a finite number (why: the reader's file:line)
            std::string why = "no run";
            auto num = [&](const Term& x, double* out) {
                const std::string f = file(t, x, "measure.result");
                if (!std::ifstream(f)) return false;
                try {
                    *out = read_key_values(f, "measure result").num(x.key);  // finite, or it throws
                } catch (const Error& e) {
                    why = e.what();
                    return false;
                }
                return true;
            };
            double a = 0, b = 1;
            ran = num(t.a, &a) && (!t.ratio || num(t.b, &b));
            double x = t.ratio ? a / b : a;
            if (ran && !std::isfinite(x)) {
                not_finite = true;  // a ratio out of range, or over 0
                char buf[200];
                std::snprintf(buf, sizeof buf, "not a finite number (%.4g / %.4g)", a, b);
                figure = buf;
            } else if (ran) {
                met = t.op == "<=" ? x <= t.limit : t.op == "<" ? x < t.limit : t.op == ">=" ? x >= t.limit : x > t.limit;
                char buf[200];
                if (t.ratio)
                    std::snprintf(buf, sizeof buf, "%.4g (%.4g / %.4g)", x, a, b);
                else
                    std::snprintf(buf, sizeof buf, "%.4g", x);
                figure = buf;
            } else {
                figure = why;
            }
        }
        const char* verdict;
        bool is_listed = listed.count(t.id) > 0;
        if (!ran) {
            verdict = "DID-NOT-RUN";
            ++bad;
        } else if (not_finite) {
            verdict = "NOT-FINITE";
            ++bad;
        } else if (met && is_listed) {
            verdict = "STALE";  // listed unmet but met: the list is out of date
            ++bad;
        } else if (!met && !is_listed) {
            verdict = "UNMET-UNLISTED";
            ++bad;
        } else {
            verdict = met ? "met" : "unmet";
        }
        char lim[40];
        std::snprintf(lim, sizeof lim, "%g", t.limit);
        std::string expr = t.function ? "function " + t.a.run
                                      : t.a.run + ":" + t.a.key + (t.ratio ? " / " + t.b.run + ":" + t.b.key : "") + " " + t.op +
                                            " " + lim;
        std::printf("%-15s %s (%s): %s, measured %s [%s %s]\n", verdict, t.id.c_str(), t.design.c_str(), expr.c_str(),
                    figure.c_str(), t.section.c_str(), t.words.c_str());
        if (!met || !ran || not_finite)
            rows << t.id << " (" << t.design << ", specification " << t.section << " \"" << t.words << "\"): measured "
                 << figure << "\n";
    }
    if (!o.get("--out").empty()) write_file_atomic(o.get("--out"), rows.str());
    std::printf("targets: %zu, %s\n", targets.size(), bad ? "INCONSISTENT with the unmet list" : "consistent with the unmet list");
    return bad ? 3 : 0;
}
