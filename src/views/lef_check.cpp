// lef-check: every LEF pin rectangle against the GDS shapes of that pin (both ways), the macro
// SIZE against the GDS boundary, and SYMMETRY: a macro the LEF lets a placer flip about the y axis
// (Y: FN or S beside an unflipped neighbour, where two left or two right sides meet) must keep its
// Activ off the tap strips half of Act.b (template activ_space) from both sides; and the block's
// power-clock straps (tech/template.txt strap_tracks): no Metal3 of a macro (OBS or pin) within
// m3_space of a strap track, and every power-clock pin's Metal2 covering each strap's Via2 landing.
// Reads the LEF text and the GDS.
#include "commands.h"
#include "util/cli.h"
#include "util/error.h"
#include "util/rect.h"
#include "util/straps.h"
#include "util/template.h"
#include "views/gds.h"
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

using namespace senrec;

namespace {
struct LefMacro {
    double w = 0, h = 0;
    bool flip_y = false;  // SYMMETRY names Y
    int sym_line = 0;     // line of its SYMMETRY (0: none, no flip allowed)
    std::map<std::string, std::map<std::string, std::vector<Rect>>> pins;  // pin -> layer -> rects
    std::map<std::string, std::vector<Rect>> obs;                          // layer -> OBS rects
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
            if (!std::isfinite(out[macro].w) || !std::isfinite(out[macro].h)) throw Error(path, n, "SIZE is not a finite number");
        } else if (k == "SYMMETRY" && !macro.empty()) {
            if (out[macro].sym_line) throw Error(path, n, "a second SYMMETRY in MACRO " + macro + " (the first at line " + std::to_string(out[macro].sym_line) + ")");
            out[macro].sym_line = n;
            std::string t;
            bool end = false;
            while (ss >> t) {
                if (t == ";") { end = true; break; }
                if (t == "Y") out[macro].flip_y = true;
                else if (t != "X") throw Error(path, n, "SYMMETRY '" + t + "' in MACRO " + macro + ": a senrec cell takes X and Y only (R90 would turn it across the rows)");
            }
            if (!end) throw Error(path, n, "SYMMETRY without its ';'");
        } else if (k == "PIN" && !macro.empty()) { ss >> pin; }
        else if (k == "PORT") { in_port = true; }
        else if (k == "OBS") { in_obs = true; }
        else if (k == "END") {
            std::string what;
            ss >> what;
            if (what.empty()) { in_port = false; in_obs = false; }
            else if (what == macro) macro.clear();
        } else if (k == "LAYER") { ss >> layer; }
        else if (k == "RECT" && (in_port || in_obs) && !macro.empty()) {
            Rect r;
            if (!(ss >> r.x1 >> r.y1 >> r.x2 >> r.y2)) throw Error(path, n, "malformed RECT");
            if (!std::isfinite(r.x1) || !std::isfinite(r.y1) || !std::isfinite(r.x2) || !std::isfinite(r.y2))
                throw Error(path, n, "RECT is not a finite number");
            if (in_obs) out[macro].obs[layer].push_back(r);
            else out[macro].pins[pin][layer].push_back(r);
        }
    }
    return out;
}
}  // namespace

int cmd_lef_check(const std::vector<std::string>& args) {
    Options op = parse_options("lef-check", args, {"--lef", "--build"}, {"--straps-only"});
    std::string lef = op.get("--lef"), build = op.get("--build");
    const bool straps_only = op.flags.count("--straps-only") > 0;  // the LEF alone: its strap room
    const std::vector<std::string> cells = straps_only ? std::vector<std::string>() : op.positional;
    if (lef.empty() || (!straps_only && (build.empty() || cells.empty())))
        throw Error("lef-check needs --lef FILE --build DIR CELL... (or --lef FILE --straps-only)");
    auto macros = read_lef(lef);
    const std::map<std::string, int> pin_layer{{"Metal1", 8}, {"Metal2", 10}};  // GDS layer of each LEF pin layer
    int bad = 0, checked = 0, flippable = 0;
    for (const auto& c : cells) {
        auto it = macros.find(c);
        if (it == macros.end()) { std::fprintf(stderr, "lef-check: %s: no MACRO %s\n", lef.c_str(), c.c_str()); ++bad; continue; }
        GdsCell g = read_gds_cell(build + "/" + c + "/" + c + ".gds", c);
        const auto& bnd = g.shapes[{189, 0}];
        if (bnd.empty()) { std::fprintf(stderr, "lef-check: %s: no prBoundary in the GDS\n", c.c_str()); ++bad; continue; }
        // a coordinate that is no finite number (a broken database unit) would slip through every
        // geometric test below (each comparison with NaN is false): refused here
        bool finite = true;
        for (const auto& [ld, rs] : g.shapes)
            for (const auto& r : rs) finite &= std::isfinite(r.x1) && std::isfinite(r.y1) && std::isfinite(r.x2) && std::isfinite(r.y2);
        if (!finite) { std::fprintf(stderr, "lef-check: %s: a GDS coordinate is not a finite number\n", c.c_str()); ++bad; continue; }
        // written as !(difference <= tolerance): a size that is no finite number differs
        if (!(std::fabs(bnd[0].x2 - bnd[0].x1 - it->second.w) <= 1e-4) || !(std::fabs(bnd[0].y2 - bnd[0].y1 - it->second.h) <= 1e-4)) {
            std::fprintf(stderr, "lef-check: %s: SIZE %.3f x %.3f differs from the GDS boundary\n", c.c_str(), it->second.w, it->second.h);
            ++bad;
        }
        if (it->second.flip_y) {
            // the Activ off the tap strips (0.5 tap_height about each rail, running across both sides)
            const double half_tap = Template::get().num("tap_height") / 2, need = Template::get().num("activ_space") / 2;
            const Rect& b = bnd[0];
            double left = 1e9, right = 1e9;
            auto act = g.shapes.find({1, 0});
            if (act != g.shapes.end())
                for (const auto& r : act->second)
                    if (r.y2 > b.y1 + half_tap + 1e-6 && r.y1 < b.y2 - half_tap - 1e-6) {
                        left = std::min(left, r.x1 - b.x1);
                        right = std::min(right, b.x2 - r.x2);
                    }
            for (const auto& [side, m] : {std::make_pair("left", left), std::make_pair("right", right)})
                if (m < need - 1e-6) {
                    std::fprintf(stderr, "lef-check: %s: SYMMETRY (%s:%d) lets a placer flip it about the y axis, but its Activ keeps %.3f um from its %s side, under half of Act.b (%.3f): flipped beside an unflipped neighbour, two %s sides stand %.3f apart\n",
                                 c.c_str(), lef.c_str(), it->second.sym_line, m, side, need, side, 2 * m);
                    ++bad;
                }
            ++flippable;
        }
        for (const auto& [layer, ld] : pin_layer) {
            std::map<std::string, std::vector<Rect>> gds_pin;  // label -> every rectangle of its pieces
            for (const auto& [pin, ps] : labelled_pieces(g, ld))
                for (const auto& v : ps) gds_pin[pin].insert(gds_pin[pin].end(), v.begin(), v.end());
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
    // the straps, on the LEF alone (what a block's strap script sees)
    for (const auto& [name, m] : macros) {
        std::vector<Rect> m3 = m.obs.count("Metal3") ? m.obs.at("Metal3") : std::vector<Rect>();
        std::map<std::string, std::vector<std::vector<Rect>>> pc;
        for (const auto& [p, lv] : m.pins) {
            if (lv.count("Metal3")) m3.insert(m3.end(), lv.at("Metal3").begin(), lv.at("Metal3").end());
            if (!is_power_clock(p) || !lv.count("Metal2")) continue;
            const auto& rs = lv.at("Metal2");  // the pin's Metal2, by connected piece
            pc[p] = grouped_pieces(rs, pieces_of(rs));
        }
        for (const auto& msg : strap_problems("MACRO " + name, m3, pc)) {
            std::fprintf(stderr, "lef-check: %s (%s:%d)\n", msg.c_str(), lef.c_str(), m.line);
            ++bad;
        }
    }
    if (bad) { std::fprintf(stderr, "lef-check: %d problem(s)\n", bad); return 1; }
    if (!straps_only)
        std::printf("lef-check: %zu cells, %d pin rectangles, all on their GDS shapes; %d cells flippable about the y axis (SYMMETRY Y), each with its Activ half of Act.b from both sides\n",
                    cells.size(), checked, flippable);
    std::printf("lef-check: %zu macros leave the %zu strap tracks free of Metal3, every power-clock bar lands their Via2\n",
                macros.size(), Straps::get().tracks.size());
    return 0;
}
