// report-cells: reports/cells.md from the run folders; verdict: the pass/fail gate of `make test`.
#include "commands.h"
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
std::string first_line(const std::string& path) {
    std::ifstream in(path);
    std::string l;
    if (!in || !std::getline(in, l)) return "";
    return l;
}
std::map<std::string, int> read_counts(const std::string& path) {
    std::ifstream in(path);
    std::map<std::string, int> m;
    std::string name;
    int n;
    std::string rest;
    while (in >> name >> n) { m[name] = n; std::getline(in, rest); }
    return m;
}
struct Row {
    std::string cell;
    std::map<std::string, std::string> st;
    std::string drc, lvs;
    int drc_errors = -1;
    std::map<std::string, int> pins, solver;
    bool pins_ok = false;
};
Row load_row(const std::string& build, const std::string& cell) {
    Row r;
    r.cell = cell;
    std::string dir = build + "/" + cell + "/";
    r.st = read_kv(dir + cell + ".stats");
    r.drc = first_line(dir + "drc.result");
    if (!r.drc.empty()) r.drc_errors = std::atoi(r.drc.c_str());
    r.lvs = first_line(dir + "lvs.result");
    r.pins = read_counts(dir + "pins.result");
    r.solver = read_counts(dir + cell + ".pins.solver");
    r.pins_ok = r.pins == r.solver;
    for (const auto& [p, n] : r.pins) r.pins_ok &= n >= 2;
    return r;
}
// the fewest free tracks of any pin (-1: no pins)
int min_pins(const std::map<std::string, int>& pins) {
    int m = -1;
    for (const auto& [p, n] : pins) m = m < 0 ? n : std::min(m, n);
    return m;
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
            std::string d = first_line(dir + "drc.result"), l = first_line(dir + "lvs.result");
            if (!d.empty()) drc = std::to_string(std::atoi(d.c_str()));
            if (!l.empty()) lvs = l;
            auto got = read_counts(dir + "pins.result"), want = read_counts(dir + cell + ".pins.solver");
            if (!got.empty()) pins = "min " + std::to_string(min_pins(got)) + (got == want ? " (equal)" : " (DIFFERS)");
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
        int mp = min_pins(r.pins);
        o << "| " << c << " | " << r.st["sites"] << " | " << r.st["width_um"] << " | " << r.st["area_um2"] << " | "
          << r.st["transistors"] << " | " << (r.drc_errors < 0 ? "not run" : std::to_string(r.drc_errors)) << " | "
          << (r.lvs.empty() ? "not run" : r.lvs) << " | " << (mp < 0 ? "no signal pin" : std::to_string(mp)) << " | "
          << (r.pins_ok ? "yes" : "NO") << " | " << r.st["place_seconds"] << " | " << r.st["route_seconds"] << " | "
          << r.st["placements_tried"] << " | " << (r.st.count("stage") ? r.st["stage"] : "composed") << " | "
          << (r.st["width_proved_min"] == "1" ? "yes" : "no") << " |\n";
    }
    char buf[128];
    std::snprintf(buf, sizeof buf, "| **library (%zu cells)** | | | %.2f | %d | | | | | | | | | |\n", cells.size(), total_area, total_t);
    o << buf;
    if (!op.get("--outside").empty()) o << outside_section(op.get("--outside"), op.get("--cells-dir"), build, cells);
    if (!abut.empty()) o << "\nAbutment array (every cell beside every other, four orientations, rows sharing rails): DRC errors "
                         << first_line(abut) << ".\n";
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
        bool ok = r.drc_errors == 0 && (r.lvs == "match" || r.lvs == "empty-ok") && r.pins_ok;
        int mp = min_pins(r.pins);
        std::printf("%-12s %-8s %-9s %-10s %s%s\n", c.c_str(), r.drc_errors == 0 ? "clean" : r.drc.c_str(),
                    r.lvs.empty() ? "not-run" : r.lvs.c_str(), mp < 0 ? "-" : std::to_string(mp).c_str(),
                    r.pins == r.solver ? "yes" : "NO", ok ? "" : "   <-- FAIL");
        bad += !ok;
    }
    if (!abut.empty()) {
        std::string a = first_line(abut);
        bool ok = !a.empty() && std::atoi(a.c_str()) == 0 && a[0] == '0';
        std::printf("abutment array DRC: %s%s\n", a.empty() ? "not run" : a.c_str(), ok ? "" : "   <-- FAIL");
        bad += !ok;
    }
    if (bad) { std::fprintf(stderr, "verdict: %d failure(s)\n", bad); return 1; }
    std::printf("verdict: all %zu cells pass\n", cells.size());
    return 0;
}
