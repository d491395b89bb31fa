// lef-check: every LEF pin rectangle against the GDS shapes of that pin (both ways), and the
// macro SIZE against the GDS boundary. Reads the LEF text and the GDS directly.
#include "commands.h"
#include "util/cli.h"
#include "util/error.h"
#include "util/rect.h"
#include "views/gds.h"
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

using namespace senrec;

namespace {
struct LefMacro {
    double w = 0, h = 0;
    std::map<std::string, std::map<std::string, std::vector<Rect>>> pins;  // pin -> layer -> rects
    int line = 0;
};
std::map<std::string, LefMacro> read_lef(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot open LEF '" + path + "'");
    std::map<std::string, LefMacro> out;
    std::string line, macro, pin, layer;
    bool in_port = false, in_obs = false;
    int n = 0;
    while (std::getline(in, line)) {
        ++n;
        std::istringstream ss(line);
        std::string k;
        if (!(ss >> k)) continue;
        if (k == "MACRO") { ss >> macro; out[macro].line = n; }
        else if (k == "SIZE" && !macro.empty()) {
            std::string by;
            if (!(ss >> out[macro].w >> by >> out[macro].h)) throw Error(path, n, "malformed SIZE");
        } else if (k == "PIN" && !macro.empty()) { ss >> pin; }
        else if (k == "PORT") { in_port = true; }
        else if (k == "OBS") { in_obs = true; }
        else if (k == "END") {
            std::string what;
            ss >> what;
            if (what.empty()) { in_port = false; in_obs = false; }
            else if (what == macro) macro.clear();
        } else if (k == "LAYER") { ss >> layer; }
        else if (k == "RECT" && in_port && !in_obs && !macro.empty()) {
            Rect r;
            if (!(ss >> r.x1 >> r.y1 >> r.x2 >> r.y2)) throw Error(path, n, "malformed RECT");
            out[macro].pins[pin][layer].push_back(r);
        }
    }
    return out;
}
bool touch(const Rect& a, const Rect& b) { return a.x1 <= b.x2 + 1e-6 && b.x1 <= a.x2 + 1e-6 && a.y1 <= b.y2 + 1e-6 && b.y1 <= a.y2 + 1e-6; }
}  // namespace

int cmd_lef_check(const std::vector<std::string>& args) {
    Options op = parse_options("lef-check", args, {"--lef", "--build"});
    std::string lef = op.get("--lef"), build = op.get("--build");
    const std::vector<std::string>& cells = op.positional;
    if (lef.empty() || build.empty() || cells.empty()) throw Error("lef-check needs --lef FILE --build DIR CELL...");
    auto macros = read_lef(lef);
    const std::map<std::string, std::pair<int, int>> pin_layer{{"Metal1", {8, 2}}, {"Metal2", {10, 2}}};
    const std::map<std::string, int> text_layer{{"Metal1", 8}, {"Metal2", 10}};
    int bad = 0, checked = 0;
    for (const auto& c : cells) {
        auto it = macros.find(c);
        if (it == macros.end()) { std::fprintf(stderr, "lef-check: %s: no MACRO %s\n", lef.c_str(), c.c_str()); ++bad; continue; }
        GdsCell g = read_gds_cell(build + "/" + c + "/" + c + ".gds", c);
        const auto& bnd = g.shapes[{189, 0}];
        if (bnd.empty()) { std::fprintf(stderr, "lef-check: %s: no prBoundary in the GDS\n", c.c_str()); ++bad; continue; }
        if (std::fabs(bnd[0].x2 - bnd[0].x1 - it->second.w) > 1e-4 || std::fabs(bnd[0].y2 - bnd[0].y1 - it->second.h) > 1e-4) {
            std::fprintf(stderr, "lef-check: %s: SIZE %.3f x %.3f differs from the GDS boundary\n", c.c_str(), it->second.w, it->second.h);
            ++bad;
        }
        for (const auto& [layer, ld] : pin_layer) {
            const auto& rs = g.shapes[ld];
            // connected pieces of the pin layer (union-find over touching rectangles)
            std::vector<int> par(rs.size());
            for (size_t i = 0; i < rs.size(); ++i) par[i] = (int)i;
            std::function<int(int)> find = [&](int x) { return par[x] == x ? x : par[x] = find(par[x]); };
            for (size_t i = 0; i < rs.size(); ++i)
                for (size_t j = i + 1; j < rs.size(); ++j)
                    if (touch(rs[i], rs[j])) par[find((int)i)] = find((int)j);
            std::map<std::string, std::vector<Rect>> gds_pin;
            std::map<std::string, std::set<int>> roots;
            for (const auto& t : g.texts) {
                if (t.layer != text_layer.at(layer) || t.datatype != 25) continue;
                for (size_t i = 0; i < rs.size(); ++i)
                    if (rs[i].contains(t.x, t.y)) roots[t.text].insert(find((int)i));
            }
            for (const auto& [pin, rt] : roots)
                for (size_t i = 0; i < rs.size(); ++i)
                    if (rt.count(find((int)i))) gds_pin[pin].push_back(rs[i]);
            std::set<std::string> names;
            for (const auto& [p, v] : gds_pin) names.insert(p);
            for (const auto& [p, lv] : it->second.pins)
                if (lv.count(layer)) names.insert(p);
            for (const auto& p : names) {
                const auto& L = it->second.pins[p][layer];
                const auto& G = gds_pin[p];
                for (const auto& r : L) {
                    ++checked;
                    if (!covered(r, G)) {
                        std::fprintf(stderr, "lef-check: %s pin %s: LEF %s RECT %.3f %.3f %.3f %.3f is not on the pin's GDS shapes\n",
                                     c.c_str(), p.c_str(), layer.c_str(), r.x1, r.y1, r.x2, r.y2);
                        ++bad;
                    }
                }
                for (const auto& r : G)
                    if (!covered(r, L)) {
                        std::fprintf(stderr, "lef-check: %s pin %s: GDS %s shape %.3f %.3f %.3f %.3f is missing from the LEF\n",
                                     c.c_str(), p.c_str(), layer.c_str(), r.x1, r.y1, r.x2, r.y2);
                        ++bad;
                    }
            }
        }
    }
    if (bad) { std::fprintf(stderr, "lef-check: %d problem(s)\n", bad); return 1; }
    std::printf("lef-check: %zu cells, %d pin rectangles, all on their GDS shapes\n", cells.size(), checked);
    return 0;
}
