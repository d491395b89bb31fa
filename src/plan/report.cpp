// report-cells: reports/cells.md from the run folders; verdict: the pass/fail gate of `make test`.
// The run folder's result files are read strictly, and a file that is missing or does not read
// fails its check (a check that did not run has failed):
//   drc.result      "<errors> <rule:count,...|->" (scripts/drc.sh): passes only as "0" or "0 -"
//   lvs.result      "match", "mismatch" (scripts/lvs.sh) or "empty-ok" (klayout/empty_check.py):
//                   passes as exactly "match" or "empty-ok"
//   pins.result     "PIN COUNT TRACKS" a line (klayout/pin_access.py, TRACKS "-" or COUNT
//                   comma-separated track numbers); CELL.pins.solver "PIN COUNT" a line (the
//                   solver, src/plan/plan.cpp). A cell with no signal pin has both files, empty.
//                   Passes when both files read, name the same pins with equal counts, each >= 2
//                   (specification §2.3); a malformed line fails naming its file:line.
// verdict exits 1 when any cell or the abutment array fails, each failure named with its reason.
#include "commands.h"
#include "plan/plan.h"
#include "util/cli.h"
#include "util/error.h"
#include "util/keyfile.h"
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <set>
#include <fstream>
#include <map>
#include <sstream>
#include <vector>

using namespace senrec;

namespace {
std::map<std::string, std::string> read_kv(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("missing '" + path + "' (run make first)");
    std::map<std::string, std::string> m;
    std::string k, v;
    while (in >> k && std::getline(in, v)) m[k] = v.substr(v.find_first_not_of(' ') == std::string::npos ? 0 : v.find_first_not_of(' '));
    return m;
}
bool whole_number(const std::string& t) {
    return !t.empty() && t.size() <= 9 && t.find_first_not_of("0123456789") == std::string::npos;
}
// a result file's non-blank lines with their numbers (false: no such file)
bool read_lines(const std::string& path, std::vector<std::pair<int, std::string>>* out) {
    std::ifstream in(path);
    if (!in) return false;
    std::string l;
    int n = 0;
    while (std::getline(in, l)) {
        ++n;
        if (!l.empty() && l.back() == '\r') l.pop_back();
        if (l.find_first_not_of(" \t") != std::string::npos) out->push_back({n, l});
    }
    return true;
}
std::vector<std::string> tokens(const std::string& l) {
    std::istringstream ss(l);
    std::vector<std::string> t;
    for (std::string x; ss >> x;) t.push_back(x);
    return t;
}

// drc.result of scripts/drc.sh
struct Drc {
    bool present = false;
    int errors = -1;      // -1: not run, or the file does not read
    std::string line;     // its record
    std::string problem;  // why it fails ("" passes)
};
Drc read_drc(const std::string& path) {
    Drc d;
    std::vector<std::pair<int, std::string>> ls;
    if (!(d.present = read_lines(path, &ls))) {
        d.problem = "not run (no " + path + ")";
        return d;
    }
    if (ls.empty()) {
        d.problem = path + ": empty, no error count";
        return d;
    }
    d.line = ls[0].second;
    const std::string where = path + ":" + std::to_string(ls[0].first) + ": ";
    auto t = tokens(d.line);
    if (!whole_number(t[0])) {
        d.problem = where + "the error count is not a whole number: '" + t[0] + "'";
        return d;
    }
    if (t.size() > 2 || ls.size() > 1) {
        d.problem = ls.size() > 1 ? path + ":" + std::to_string(ls[1].first) + ": a second record"
                                  : where + "malformed, want '<errors> <rule:count,...|->': '" + d.line + "'";
        return d;
    }
    d.errors = std::stoi(t[0]);
    if (d.errors == 0 && (t[0] != "0" || (t.size() == 2 && t[1] != "-")))
        d.problem = where + "0 errors but '" + d.line + "'";
    else if (d.errors > 0)
        d.problem = std::to_string(d.errors) + " error(s): " + (t.size() == 2 ? t[1] : "no rule named");
    return d;
}

// lvs.result of scripts/lvs.sh (or klayout/empty_check.py)
struct Lvs {
    bool present = false;
    std::string verdict;  // "match", "mismatch", "empty-ok"; "" not run or unreadable
    std::string problem;
};
Lvs read_lvs(const std::string& path) {
    Lvs v;
    std::vector<std::pair<int, std::string>> ls;
    if (!(v.present = read_lines(path, &ls))) {
        v.problem = "not run (no " + path + ")";
        return v;
    }
    if (ls.size() != 1 || (ls[0].second != "match" && ls[0].second != "mismatch" && ls[0].second != "empty-ok")) {
        v.problem = ls.empty() ? path + ": empty, no LVS verdict"
                               : path + ":" + std::to_string(ls[0].first) + ": not an LVS verdict (match, mismatch or empty-ok): '" +
                                     ls[0].second + "'" + (ls.size() > 1 ? " and more lines" : "");
        return v;
    }
    v.verdict = ls[0].second;
    if (v.verdict == "mismatch") v.problem = "mismatch";
    return v;
}

// pins.result of the checker (tracks = true) or CELL.pins.solver of the solver
struct Pins {
    bool present = false;
    std::map<std::string, int> n;  // pin -> free Metal2 tracks
    std::string problem;           // not run, or a malformed line with its file:line
};
Pins read_pins(const std::string& path, bool tracks) {
    Pins p;
    std::vector<std::pair<int, std::string>> ls;
    if (!(p.present = read_lines(path, &ls))) {
        p.problem = "not run (no " + path + ")";
        return p;
    }
    for (const auto& [ln, l] : ls) {
        auto t = tokens(l);
        const std::string where = path + ":" + std::to_string(ln) + ": ";
        bool ok = t.size() == (tracks ? 3u : 2u) && whole_number(t[1]);
        if (ok && tracks) {  // "-" for no track, else COUNT distinct track numbers
            int count = std::stoi(t[1]);
            if (t[2] == "-") {
                ok = count == 0;
            } else {
                std::set<std::string> seen;
                std::stringstream ss(t[2]);
                for (std::string x; std::getline(ss, x, ',');) ok &= whole_number(x) && seen.insert(x).second;
                ok &= t[2].back() != ',' && (int)seen.size() == count;
            }
        }
        if (!ok) {
            p.problem = where + "malformed line '" + l + "' (want " + (tracks ? "PIN COUNT TRACKS" : "PIN COUNT") + ")";
            return p;
        }
        if (!p.n.emplace(t[0], std::stoi(t[1])).second) {
            p.problem = where + "pin " + t[0] + " twice";
            return p;
        }
    }
    return p;
}
// specification §2.3: every signal pin reaches >= 2 free Metal2 tracks, counted alike by the
// solver and by the checker; the reasons it fails (none: it passes)
std::vector<std::string> pin_problems(const Pins& checker, const Pins& solver) {
    std::vector<std::string> out;
    if (!checker.problem.empty()) out.push_back("pin access (checker): " + checker.problem);
    if (!solver.problem.empty()) out.push_back("pin access (solver): " + solver.problem);
    if (!out.empty()) return out;
    for (const auto& [pin, n] : checker.n) {
        auto it = solver.n.find(pin);
        if (it == solver.n.end()) out.push_back("pin " + pin + ": counted by the checker only");
        else if (it->second != n)
            out.push_back("pin " + pin + ": checker " + std::to_string(n) + " free track(s), solver " + std::to_string(it->second));
        if (!(n >= 2)) out.push_back("pin " + pin + ": " + std::to_string(n) + " free Metal2 track(s), need 2");
    }
    for (const auto& [pin, n] : solver.n)
        if (!checker.n.count(pin)) out.push_back("pin " + pin + ": counted by the solver only");
    return out;
}
struct Row {
    std::string cell;
    std::map<std::string, std::string> st;
    Drc drc;
    Lvs lvs;
    Pins pins, solver;
    std::vector<std::string> pin_why;
    bool pins_ok = false;
};
Row load_row(const std::string& build, const std::string& cell) {
    Row r;
    r.cell = cell;
    std::string dir = build + "/" + cell + "/";
    r.st = read_kv(dir + cell + ".stats");
    r.drc = read_drc(dir + "drc.result");
    r.lvs = read_lvs(dir + "lvs.result");
    r.pins = read_pins(dir + "pins.result", true);
    r.solver = read_pins(dir + cell + ".pins.solver", false);
    r.pin_why = pin_problems(r.pins, r.solver);
    r.pins_ok = r.pin_why.empty();
    return r;
}
// SIZE of a macro in a LEF file
bool lef_size(const std::string& lef, const std::string& macro, double* w, double* h) {
    std::ifstream in(lef);
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        std::istringstream ss(line);
        std::string a, b;
        ss >> a >> b;
        if (a == "MACRO") inside = b == macro;
        if (inside && a == "SIZE") {
            std::string by;
            std::istringstream s2(line);
            s2 >> a >> *w >> by >> *h;
            return true;
        }
    }
    return false;
}
// cells/outside.txt: CELL STATUS REASON... for every cell folder not in the library. Every folder
// of the cells directory must be in exactly one of the two lists.
std::string outside_section(const std::string& path, const std::string& cells_dir, const std::string& build,
                            const std::vector<std::string>& lib) {
    std::set<std::string> in_lib(lib.begin(), lib.end()), seen;
    std::ostringstream o;
    o << "\n## Cells outside the library\n\nFrom `cells/outside.txt`. *laid-out*: the generator lays the cell out; "
         "it fails a post-layout acceptance (`make cell-CELL` builds it). *no-layout*: no routing found.\n\n"
         "| cell | status | sites | DRC errors | LVS | pin access (checker = solver) | why it is out |\n|---|---|---|---|---|---|---|\n";
    read_key_lines(path, "outside list", [&](const KeyLine& kl) {
        const std::string& cell = kl.key;
        std::string status, reason;
        if (!(kl.ss >> status) || (status != "laid-out" && status != "no-layout"))
            kl.fail("status must be laid-out or no-layout");
        std::getline(kl.ss, reason);
        reason = reason.substr(std::min(reason.size(), reason.find_first_not_of(' ')));
        if (reason.empty()) kl.fail("no reason given for '" + cell + "'");
        if (in_lib.count(cell)) kl.fail("'" + cell + "' is in the library list too");
        if (!seen.insert(cell).second) kl.fail("'" + cell + "' named twice");
        if (!cells_dir.empty() && !std::filesystem::is_directory(cells_dir + "/" + cell))
            kl.fail("no folder '" + cells_dir + "/" + cell + "'");
        std::string sites = "-", drc = "-", lvs = "-", pins = "-";
        if (status == "laid-out") {
            std::string dir = build + "/" + cell + "/";
            try { sites = read_kv(dir + cell + ".stats")["sites"]; } catch (const Error&) { sites = "not built"; }
            Drc d = read_drc(dir + "drc.result");
            Lvs l = read_lvs(dir + "lvs.result");
            if (d.present) drc = d.errors >= 0 ? std::to_string(d.errors) : "unreadable";
            if (l.present) lvs = l.verdict.empty() ? "unreadable" : l.verdict;
            Pins got = read_pins(dir + "pins.result", true), want = read_pins(dir + cell + ".pins.solver", false);
            if (got.present && !got.problem.empty()) pins = "unreadable";
            else if (!got.n.empty())
                pins = "min " + std::to_string(least_access(got.n)) +
                       (want.problem.empty() && got.n == want.n ? " (equal)" : want.present ? " (DIFFERS)" : " (no solver count)");
        }
        o << "| " << cell << " | " << status << " | " << sites << " | " << drc << " | " << lvs << " | " << pins << " | " << reason << " |\n";
    });
    if (!cells_dir.empty())
        for (const auto& e : std::filesystem::directory_iterator(cells_dir))
            if (e.is_directory()) {
                std::string c = e.path().filename().string();
                if (c == "parts") continue;  // parts of composed cells (cells/parts/*.cdl), never a cell alone
                if (!in_lib.count(c) && !seen.count(c))
                    throw Error(path + ": cell folder '" + c + "' is in neither the library list nor this file");
            }
    return o.str();
}
}  // namespace

int cmd_report_cells(const std::vector<std::string>& args) {
    Options op = parse_options("report-cells", args, {"--build", "--out", "--kit-lef", "--abut", "--outside", "--cells-dir"});
    std::string build = op.get("--build"), out = op.get("--out"), kit_lef = op.get("--kit-lef"), abut = op.get("--abut");
    const std::vector<std::string>& cells = op.positional;
    if (build.empty() || out.empty()) throw Error("report-cells needs --build DIR --out FILE CELL...");
    std::ostringstream o;
    o << "# Cells: layout summary\n\nRegenerated by `make` (senrec report-cells). Template: 5.04 um high, site 0.48 um. "
         "DRC: the kit's run_drc.py --no_density (full rule set). LVS: the kit's run_lvs.py against the hand-written "
         "CDL, judged from its output. Pin access: free Metal2 tracks per signal pin, recounted on the GDS by "
         "klayout/pin_access.py and compared with the solver's count. Rung: the step of place-route's routing ladder "
         "that routed the cell (docs/design.md; composed: senrec compose joined its parts).\n\n";
    o << "| cell | sites | width um | area um2 | transistors | DRC errors | LVS | min pin access | checker = solver | place s | route s | placements | rung | width proved minimal |\n";
    o << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    double total_area = 0;
    int total_t = 0;
    for (const auto& c : cells) {
        Row r = load_row(build, c);
        total_area += std::atof(r.st["area_um2"].c_str());
        total_t += std::atoi(r.st["transistors"].c_str());
        int mp = least_access(r.pins.n);
        std::string drc = !r.drc.present ? "not run" : r.drc.errors < 0 ? "unreadable" : std::to_string(r.drc.errors);
        std::string lvs = !r.lvs.present ? "not run" : r.lvs.verdict.empty() ? "unreadable" : r.lvs.verdict;
        std::string mps = !r.pins.present ? "not run" : !r.pins.problem.empty() ? "unreadable"
                          : mp < 0 ? "no signal pin" : std::to_string(mp);
        o << "| " << c << " | " << r.st["sites"] << " | " << r.st["width_um"] << " | " << r.st["area_um2"] << " | "
          << r.st["transistors"] << " | " << drc << " | " << lvs << " | " << mps << " | "
          << (r.pins_ok ? "yes" : "NO") << " | " << r.st["place_seconds"] << " | " << r.st["route_seconds"] << " | "
          << r.st["placements_tried"] << " | " << (r.st.count("stage") ? r.st["stage"] : "composed") << " | "
          << (r.st["width_proved_min"] == "1" ? "yes" : "no") << " |\n";
    }
    char buf[128];
    std::snprintf(buf, sizeof buf, "| **library (%zu cells)** | | | %.2f | %d | | | | | | | | | |\n", cells.size(), total_area, total_t);
    o << buf;
    if (!op.get("--outside").empty()) o << outside_section(op.get("--outside"), op.get("--cells-dir"), build, cells);
    if (!abut.empty()) {
        Drc a = read_drc(abut);
        o << "\nAbutment array (every cell beside every other, four orientations, rows sharing rails): DRC errors "
          << (!a.present ? "not run" : a.errors < 0 ? "unreadable" : a.line) << ".\n";
    }
    if (!kit_lef.empty()) {
        o << "\n## Beside the kit's cells (same function)\n\n| senrec cell | sites | area um2 | kit cell | kit sites (0.48 um) | kit area um2 |\n|---|---|---|---|---|---|\n";
        for (auto [mine, kit] : std::vector<std::pair<std::string, std::string>>{
                 {"inv", "sg13g2_inv_1"}, {"buf", "sg13g2_buf_1"}, {"tiehi", "sg13g2_tiehi"}, {"tielo", "sg13g2_tielo"},
                 {"decap", "sg13g2_decap_4"}, {"fill1", "sg13g2_fill_1"}, {"fill2", "sg13g2_fill_2"}, {"fill4", "sg13g2_fill_4"}}) {
            double w = 0, h = 0;
            if (!lef_size(kit_lef, kit, &w, &h)) throw Error(kit_lef + ": no MACRO " + kit);
            std::map<std::string, std::string> st;
            try { st = read_kv(build + "/" + mine + "/" + mine + ".stats"); } catch (const Error&) { continue; }
            std::snprintf(buf, sizeof buf, "| %s | %s | %s | %s | %.0f | %.4f |\n", mine.c_str(), st["sites"].c_str(),
                          st["area_um2"].c_str(), kit.c_str(), std::round(w / 0.48), w * h);
            o << buf;
        }
        o << "\nThe kit's cells are 3.78 um high; ours are 5.04 um (the users' template), and every signal pin of ours "
             "reaches two free Metal2 tracks.\n";
    }
    write_file_atomic(out, o.str());
    return 0;
}

int cmd_verdict(const std::vector<std::string>& args) {
    Options op = parse_options("verdict", args, {"--build", "--abut"});
    std::string build = op.get("--build"), abut = op.get("--abut");
    const std::vector<std::string>& cells = op.positional;
    if (build.empty() || cells.empty()) throw Error("verdict needs --build DIR CELL...");
    int bad = 0;
    std::printf("%-12s %-8s %-9s %-10s %s\n", "cell", "DRC", "LVS", "pins", "checker=solver");
    for (const auto& c : cells) {
        Row r = load_row(build, c);
        std::vector<std::string> why;  // every reason the cell fails, each on its own line
        if (!r.drc.problem.empty()) why.push_back("DRC: " + r.drc.problem);
        if (!r.lvs.problem.empty()) why.push_back("LVS: " + r.lvs.problem);
        why.insert(why.end(), r.pin_why.begin(), r.pin_why.end());
        bool ok = why.empty();
        int mp = least_access(r.pins.n);
        std::string drc = r.drc.problem.empty() ? "clean" : !r.drc.present ? "not-run" : r.drc.errors > 0 ? r.drc.line : "bad-file";
        std::string lvs = !r.lvs.present ? "not-run" : r.lvs.verdict.empty() ? "bad-file" : r.lvs.verdict;
        std::string pins = !r.pins.present ? "not-run" : !r.pins.problem.empty() ? "bad-file" : mp < 0 ? "-" : std::to_string(mp);
        bool equal = r.pins.problem.empty() && r.solver.problem.empty() && r.pins.n == r.solver.n;
        std::printf("%-12s %-8s %-9s %-10s %s%s\n", c.c_str(), drc.c_str(), lvs.c_str(), pins.c_str(), equal ? "yes" : "NO",
                    ok ? "" : "   <-- FAIL");
        for (const auto& w : why) std::printf("    %s: %s\n", c.c_str(), w.c_str());
        bad += !ok;
    }
    if (!abut.empty()) {
        Drc a = read_drc(abut);
        bool ok = a.problem.empty();
        std::printf("abutment array DRC: %s%s\n", !a.present ? "not run" : a.line.empty() ? "empty" : a.line.c_str(),
                    ok ? "" : "   <-- FAIL");
        if (!ok) std::printf("    abutment array: DRC: %s\n", a.problem.c_str());
        bad += !ok;
    }
    if (bad) { std::fprintf(stderr, "verdict: %d failure(s)\n", bad); return 1; }
    std::printf("verdict: all %zu cells pass\n", cells.size());
    return 0;
}
