// compose: a cell made of parts, each a cell routed on its own (its plan file), placed left to
// right in one row and joined on Metal3 (docs/design.md, "Composed cells").
//   senrec compose --cdl C.cdl --sizes C.yaml --cell C --cells DIR --build DIR --out DIR
// A net of the cell that appears in several parts gets one horizontal Metal3 wire on a Metal3
// track (y = m1_offset + k * m1_pitch). A signal part pin reaches it by a Metal2 stub on one of
// its free Metal2 tracks (Via1 on the pin's Metal1, Via2 on the wire); a power-clock bar takes a
// Via2 where the wire crosses it. CP-SAT chooses the Metal3 track of every net and the stub track
// of every part pin such that wires of different nets on one Metal3 track, and stubs of different
// nets on one Metal2 track, keep their spacing, no wire comes near a block's power-clock strap
// (tech/template.txt strap_tracks), and every signal pin of the cell keeps at least pin_access (2)
// Metal2 tracks that no Metal2 touches.
#include "commands.h"
#include "netlist/cdl.h"
#include "netlist/genin.h"
#include "plan/plan.h"
#include "route/geom.h"
#include "util/cli.h"
#include "util/error.h"
#include "util/json_lite.h"
#include "util/rect.h"
#include "util/straps.h"
#include "util/template.h"
#include "ortools/sat/cp_model.h"
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <sys/stat.h>

using namespace senrec;
using namespace operations_research::sat;

namespace {
bool exists(const std::string& p) {
    struct stat st;
    return stat(p.c_str(), &st) == 0;
}
const auto num = plan_num;

struct Part {
    std::string name, cdl, plan;
    JValue P;
    const Subckt* sc = nullptr;
    std::map<std::string, std::string> net;  // part pin -> cell net
    double x0 = 0;
    int sites = 0, site0 = 0;
    bool mirror = false;  // placed mirrored: part x -> x0 + width - x
    double w = 0;         // width
    double X(double x) const { return mirror ? x0 + w - x : x0 + x; }
    int J(int j) const { return site0 + (mirror ? sites - 1 - j : j); }  // global Metal2 track of part track j
    // a box [x1, y1, x2, y2] of the part's plan, placed (and mirrored) in the cell
    Rect rect(const JValue& box) const {
        const auto& b = box.array();
        double xa = X(b[0].number()), xb = X(b[2].number());
        return {std::min(xa, xb), b[1].number(), std::max(xa, xb), b[3].number()};
    }
    std::string map(const std::string& n, int idx) const {
        if (n.empty()) return n;
        auto it = net.find(n);
        if (it != net.end()) return it->second;
        return "p" + std::to_string(idx) + "." + n;  // a part's inner net
    }
};

// one place a net's Metal3 wire is joined: a part pin (signal) or a power-clock bar
struct End {
    std::string net, pin;
    int part = 0;
    bool bar = false;
    double bar_x = 0;                      // bar: its Metal2 centre
    std::vector<std::pair<int, double>> opts;  // signal: (global Metal2 track, Via1 y)
};

// device signature for the check that the parts make up the schematic: type, size, gate net,
// source/drain nets (sorted); a cell's inner nets are anonymous
std::string sig(const Device& d, const std::set<std::string>& named, const std::function<std::string(const std::string&)>& f) {
    auto nm = [&](const std::string& n) { std::string m = f(n); return named.count(m) ? m : std::string("*"); };
    std::string a = nm(d.d), b = nm(d.s);
    if (b < a) std::swap(a, b);
    char w[64];
    std::snprintf(w, sizeof w, "%.3f/%.3f/%d", d.w, d.l, d.ng * d.m);
    return std::string(model_name(d.type)) + " " + w + " g=" + nm(d.g) + " sd=" + a + "," + b;
}
}  // namespace

int cmd_compose(const std::vector<std::string>& args) {
    auto t0 = std::chrono::steady_clock::now();
    Options op = parse_options("compose", args, {"--cdl", "--sizes", "--cell", "--cells", "--build", "--out"}, {"--verbose"});
    std::string cdl = op.get("--cdl"), sizes = op.get("--sizes"), cell = op.get("--cell"), cells = op.get("--cells"),
                build = op.get("--build"), out = op.get("--out");
    if (cdl.empty() || sizes.empty() || cell.empty() || cells.empty() || build.empty() || out.empty())
        throw Error("compose needs --cdl FILE --sizes FILE --cell NAME --cells DIR --build DIR --out DIR");
    Netlist nl = read_cdl(cdl);
    GenInput gi = read_genin(sizes);
    if (gi.cell != cell) throw Error(sizes, 1, "cell: '" + gi.cell + "' does not match --cell " + cell);
    if (gi.parts.empty()) throw Error(sizes, 1, "cell " + cell + " has no parts: (compose is for composed cells; place-route lays out the others)");
    const Subckt& top = nl.cell(cell);
    std::set<std::string> top_pins(top.pins.begin(), top.pins.end());
    std::set<std::string> pcs;
    for (const auto& [pc, ph] : gi.power_clocks) {
        if (!top_pins.count(pc)) throw Error(sizes, 1, "power clock " + pc + " is not a pin of " + cell);
        pcs.insert(pc);
    }
    for (const auto& [a, b] : gi.twins)
        for (const auto& n : {a, b})
            if (!top_pins.count(n) || pcs.count(n) || n == "VDD" || n == "VSS")
                throw Error(sizes, gi.twins_line, "twins: '" + n + "' is not a signal pin of " + cell);
    for (int i : gi.mirrored)
        if (i < 1 || i > (int)gi.parts.size())
            throw Error(sizes, gi.mirrored_line, "mirrored: part " + std::to_string(i) + ": there are " + std::to_string(gi.parts.size()) + " parts");
    for (const auto& [i, m] : gi.part_nets)
        if (i < 1 || i > (int)gi.parts.size())
            throw Error(sizes, gi.part_nets_line.at(i), "part_nets " + std::to_string(i) + ": there are " + std::to_string(gi.parts.size()) + " parts");
    Geom g;
    const Template& T = Template::get();
    const double H = g.H;

    // ---- parts: files, plans, net maps ----
    std::vector<Part> parts(gi.parts.size());
    std::vector<Netlist> part_nl(gi.parts.size());
    int site = 0;
    for (size_t i = 0; i < parts.size(); ++i) {
        Part& p = parts[i];
        p.name = gi.parts[i];
        if (exists(cells + "/parts/" + p.name + ".cdl")) {
            p.cdl = cells + "/parts/" + p.name + ".cdl";
            p.plan = build + "/parts/" + p.name + "/" + p.name + ".plan.json";
        } else if (exists(cells + "/" + p.name + "/" + p.name + ".cdl")) {
            p.cdl = cells + "/" + p.name + "/" + p.name + ".cdl";
            p.plan = build + "/" + p.name + "/" + p.name + ".plan.json";
        } else {
            throw Error(sizes, gi.parts_line, "part " + p.name + ": no " + cells + "/parts/" + p.name + ".cdl nor " + cells + "/" + p.name + "/" + p.name + ".cdl");
        }
        if (!exists(p.plan)) throw Error(sizes, gi.parts_line, "part " + p.name + ": plan " + p.plan + " not built (make it first)");
        part_nl[i] = read_cdl(p.cdl);
        p.sc = &part_nl[i].cell(p.name);
        std::set<std::string> ppins(p.sc->pins.begin(), p.sc->pins.end());
        auto pm = gi.part_nets.find((int)i + 1);
        for (const auto& pin : p.sc->pins) p.net[pin] = pin;
        if (pm != gi.part_nets.end())
            for (const auto& [pin, n] : pm->second) {
                if (!ppins.count(pin))
                    throw Error(sizes, gi.part_nets_line.at((int)i + 1), "part_nets " + std::to_string(i + 1) + ": " + pin + " is not a pin of " + p.name + " (" + p.cdl + ")");
                p.net[pin] = n;
            }
        for (const auto& pin : p.sc->pins)
            if ((pin == "VDD" || pin == "VSS") != (p.net[pin] == "VDD" || p.net[pin] == "VSS") || ((pin == "VDD" || pin == "VSS") && p.net[pin] != pin))
                throw Error(sizes, gi.parts_line, "part " + std::to_string(i + 1) + " (" + p.name + "): rail " + pin + " must stay " + pin);
        p.P = read_json(p.plan);
        if (p.P.at("cell").string() != p.name) throw Error(p.plan + ": plan of " + p.P.at("cell").string() + ", not " + p.name);
        p.sites = (int)std::lround(p.P.at("sites").number());
        p.site0 = site;
        p.x0 = site * g.site;
        p.mirror = gi.mirrored.count((int)i + 1) > 0;
        p.w = p.sites * g.site;
        // a part keeps Activ 0.075 from its left side and 0.135 from its right (Act.b across any
        // abutment); mirrored, its right side would keep only 0.075: it takes one empty site more
        // on its right (whole sites keep the Metal2 tracks on the grid)
        site += p.sites + (p.mirror ? 1 : 0);
    }
    const int sites = site;
    const double W = sites * g.site;

    // ---- the parts must make up the schematic (the kit's LVS is the judge; this names a wrong map early) ----
    {
        std::set<std::string> named(top.pins.begin(), top.pins.end());
        std::multiset<std::string> want, have;
        for (const auto& d : nl.flatten(cell)) want.insert(sig(d, named, [](const std::string& n) { return n; }));
        for (size_t i = 0; i < parts.size(); ++i)
            for (const auto& d : part_nl[i].flatten(parts[i].name))
                have.insert(sig(d, named, [&](const std::string& n) { return parts[i].map(n, (int)i + 1); }));
        if (want != have) {
            std::string miss;
            for (const auto& s : want) if (have.count(s) < want.count(s)) { miss = "schematic has '" + s + "' more often than the parts"; break; }
            if (miss.empty())
                for (const auto& s : have) if (want.count(s) < have.count(s)) { miss = "parts have '" + s + "' more often than the schematic"; break; }
            throw Error(sizes, gi.parts_line, "the parts do not make up " + cell + " (" + cdl + "): " + miss);
        }
    }

    // ---- everything the parts draw, moved and renamed ----
    std::vector<PlanShape> sh, pins;
    std::ostringstream devs, steps;
    int nstep = 0;
    int ndev = 0, fingers = 0, transistors = 0;
    double place_s = 0, route_s = 0;
    int tried = 0;
    std::map<std::string, std::vector<int>> net_parts;
    for (size_t i = 0; i < parts.size(); ++i) {
        const Part& p = parts[i];
        for (const auto& d : p.P.at("devices").array()) {
            devs << (ndev++ ? ",\n" : "") << "    {\"name\": \"" << p.name << (i + 1) << "/" << d.at("name").string()
                 << "\", \"pcell\": \"" << d.at("pcell").string() << "\", \"x\": " << num(p.X(d.at("x").number()))
                 << (p.mirror ? ", \"mirror\": true" : "")
                 << ", \"y\": " << num(d.at("y").number()) << ", \"w\": \"" << d.at("w").string() << "\", \"l\": \""
                 << d.at("l").string() << "\", \"ng\": " << (int)d.at("ng").number() << ", \"flip\": " << (d.at("flip").b ? "true" : "false") << "}";
        }

        // a part's width steps (static parts only: the placer makes none in a power-clocked cell)
        if (p.P.has("steps"))
            for (const auto& stp : p.P.at("steps").array()) {
                Rect c = p.rect(stp.at("column")), k = p.rect(stp.at("cut"));
                steps << (nstep++ ? ",\n" : "\n") << "    {\"keep\": \"" << p.name << (i + 1) << "/" << stp.at("keep").string()
                      << "\", \"column\": [" << num(c.x1) << ", " << num(c.y1) << ", " << num(c.x2) << ", " << num(c.y2)
                      << "], \"cut\": [" << num(k.x1) << ", " << num(k.y1) << ", " << num(k.x2) << ", " << num(k.y2) << "]}";
            }
        for (const auto& s : p.P.at("shapes").array()) {
            std::string layer = s.at("layer").string();
            if (layer == "prBoundary") continue;
            Rect r = p.rect(s.at("box"));
            sh.push_back({layer, p.map(s.at("net").string(), (int)i + 1), r.x1, r.y1, r.x2, r.y2});
        }
        for (const auto& s : p.P.at("pins").array()) {
            std::string n = p.map(s.at("name").string(), (int)i + 1);
            Rect r = p.rect(s.at("box"));
            if (top_pins.count(n) && n != "VDD" && n != "VSS") pins.push_back({s.at("layer").string(), n, r.x1, r.y1, r.x2, r.y2});  // rails: add_frame
        }
        for (const auto& pin : p.sc->pins) {
            const std::string& n = p.net.at(pin);
            if (n != "VDD" && n != "VSS") net_parts[n].push_back((int)i);
        }
        const JValue& st = p.P.at("stats");
        fingers += (int)st.at("fingers").number();
        transistors += (int)st.at("transistors").number();
        place_s += st.at("place_seconds").number();
        route_s += st.at("route_seconds").number();
        tried += (int)st.at("placements_tried").number();
    }
    // the template's rails, wells, implants, boundary and taps (taps_json below) over the whole
    // width: the parts' own shapes of these layers are inside them, and an empty site beside a
    // mirrored part needs them too
    add_frame(sites, sh, pins);

    // ---- the ends of every net joined on Metal3 ----
    const double via = g.via, v1_end = g.via_end, v2 = T.num("via2_size"), v2_end = T.num("via2_endcap");
    const double m2s = T.num("m2_space"), m3w = T.num("m3_width"), m3s = T.num("m3_space"), m2_len = T.num("m2_min_area") / g.m2w;
    const int n3 = (int)std::lround(H / g.m1p);  // Metal3 tracks in the cell height
    const Straps& straps = Straps::get();
    auto y3 = [&](int k) { return g.m1o + g.m1p * k; };
    std::vector<End> ends;
    std::map<std::string, std::vector<int>> net_ends;
    std::map<std::string, int> top_access;  // cell pins that keep pin access: net -> required
    for (const auto& pn : top.pins)
        if (pn != "VDD" && pn != "VSS" && !pcs.count(pn)) top_access[pn] = gi.access_of(pn);
    // every part pin's free tracks (the part's pin access: no Metal2 on them), as global tracks
    std::vector<std::map<std::string, std::vector<int>>> pin_free(parts.size());
    // stub options of every part pin: (global track, Via1 y) on any Metal2 track of the part where
    // a Via1 lands on the pin's Metal1; the part's own Metal2 on that track is an obstacle (m2obs)
    std::vector<std::map<std::string, std::vector<std::pair<int, double>>>> pin_opts(parts.size());
    std::vector<Rect> m2obs;
    for (size_t i = 0; i < parts.size(); ++i) {
        const Part& p = parts[i];
        for (const auto& s : p.P.at("shapes").array())
            if (s.at("layer").string() == "Metal2") m2obs.push_back(p.rect(s.at("box")));
        if (!p.P.has("pin_access")) continue;
        const JValue& pa = p.P.at("pin_access");
        for (const auto& pin : pa.keys) {
            for (const auto& jv : pa.at(pin).array()) pin_free[i][pin].push_back(p.J((int)std::lround(jv.number())));
            std::vector<Rect> rects;  // in the part's own coordinates
            for (const auto& s : p.P.at("pins").array())
                if (s.at("name").string() == pin && s.at("layer").string() == "Metal1") {
                    const auto& b = s.at("box").array();
                    rects.push_back({b[0].number(), b[1].number(), b[2].number(), b[3].number()});
                }
            for (int j = 0; j < p.sites; ++j) {
                const double x = g.m2_x(j);
                std::vector<double> ys = via1_landings(x, rects);
                if (ys.empty()) continue;
                // pieces on several channel tracks: the lowest, middle and highest landing, on the
                // manufacturing grid where the Via1 still lands
                std::set<double> cand{g.on_grid(ys.front(), true), g.on_grid(ys[ys.size() / 2], false), g.on_grid(ys.back(), false)};
                for (double y : cand)
                    if (via1_lands(x, y, rects))
                        pin_opts[i][pin].push_back({p.J(j), y});
            }
        }
    }
    for (const auto& [n, ps] : net_parts) {
        if (ps.size() < 2) continue;
        for (int i : ps) {
            const Part& p = parts[i];
            for (const auto& pin : p.sc->pins) {
                if (p.net.at(pin) != n) continue;
                End e;
                e.net = n;
                e.pin = pin;
                e.part = i;
                if (pcs.count(n)) {
                    e.bar = true;
                    e.bar_x = g.m2_x(p.J((int)std::lround(p.P.at("power_clocks").at(pin).at("m2_track").number())));
                } else {
                    auto it = pin_opts[i].find(pin);
                    if (it == pin_opts[i].end() || it->second.empty())
                        throw Error(p.plan + ": pin " + pin + " of part " + std::to_string(i + 1) + " has no Metal2 track to join net " + n);
                    e.opts = it->second;
                }
                net_ends[n].push_back((int)ends.size());
                ends.push_back(e);
            }
        }
    }

    if (op.flags.count("--verbose"))
        for (const auto& e : ends) {
            std::fprintf(stderr, "  end %s part %d%s:", e.net.c_str(), e.part + 1, e.bar ? " (bar)" : "");
            for (const auto& [j, y] : e.opts) std::fprintf(stderr, " %d@%.3f", j, y);
            std::fprintf(stderr, "\n");
        }
    // ---- the model ----
    CpModelBuilder cp;
    const double pc_lo = T.num("pc_pin_y0") + v2 / 2 + v2_end, pc_hi = T.num("pc_pin_y1") - v2 / 2 - v2_end;
    std::map<std::string, std::map<int, BoolVar>> tk;   // net -> Metal3 track -> chosen
    std::map<std::string, std::pair<double, double>> span;  // net -> x extent of its wire (every option)
    for (const auto& [n, es] : net_ends) {
        bool pc = pcs.count(n) > 0;
        double lo = 1e9, hi = -1e9;
        for (int e : es) {
            if (ends[e].bar) { lo = std::min(lo, ends[e].bar_x); hi = std::max(hi, ends[e].bar_x); }
            for (const auto& [j, y] : ends[e].opts) { lo = std::min(lo, g.m2_x(j)); hi = std::max(hi, g.m2_x(j)); }
        }
        span[n] = {lo - v2 / 2 - v2_end, hi + v2 / 2 + v2_end};
        std::vector<BoolVar> all;
        for (int k = 0; k < n3; ++k) {
            if (pc && (y3(k) < pc_lo - 1e-9 || y3(k) > pc_hi + 1e-9)) continue;
            // abutment: a stub keeps half the Metal2 spacing from the cell's top and bottom (a
            // flipped row's cell has its own Metal2 beyond), so the wire's Via2 does too
            if (y3(k) - v2 / 2 - v2_end < m2s / 2 - 1e-9 || y3(k) + v2 / 2 + v2_end > H - m2s / 2 + 1e-9) continue;
            // the block's power-clock straps run on their tracks across every cell (tech/template.txt)
            if (straps.violates(y3(k) - m3w / 2, y3(k) + m3w / 2)) continue;
            tk[n][k] = cp.NewBoolVar();
            all.push_back(tk[n][k]);
        }
        if (all.empty()) throw Error(sizes, gi.parts_line, "net " + n + ": no Metal3 track where its Via2s fit" + (pc ? " off the straps" : ""));
        cp.AddExactlyOne(all);
    }
    // stubs: one option per signal end
    std::vector<std::vector<BoolVar>> uo(ends.size());
    std::map<int, std::vector<std::pair<int, int>>> on_track;  // global Metal2 track -> (end, option)
    for (size_t e = 0; e < ends.size(); ++e) {
        if (ends[e].bar) continue;
        for (size_t o = 0; o < ends[e].opts.size(); ++o) {
            uo[e].push_back(cp.NewBoolVar());
            on_track[ends[e].opts[o].first].push_back({(int)e, (int)o});
            // abutment: the wire's end beyond its Via2 keeps half the Metal3 spacing from the sides
            double x = g.m2_x(ends[e].opts[o].first);
            if (x - v2 / 2 - v2_end < m3s / 2 - 1e-9 || x + v2 / 2 + v2_end > W - m3s / 2 + 1e-9) cp.AddEquality(uo[e].back(), 0);
        }
        cp.AddExactlyOne(uo[e]);
    }
    // wires of different nets on one track keep m3_space. A wire runs between its outermost
    // chosen ends (lo..hi: Metal2 centres in nm, bounded by the ends' chosen stub tracks and bars),
    // so two nets share a track when one wire ends before the other starts
    const auto nm = [](double x) { return (int64_t)std::llround(x * 1000); };
    const int64_t gap = nm(v2 + 2 * v2_end + m3s);
    std::map<std::string, std::pair<IntVar, IntVar>> ext;  // net -> (lo, hi)
    for (const auto& [n, es] : net_ends) {
        const operations_research::Domain dom(nm(span[n].first + v2 / 2 + v2_end), nm(span[n].second - v2 / 2 - v2_end));
        IntVar lo = cp.NewIntVar(dom), hi = cp.NewIntVar(dom);
        for (int e : es) {
            LinearExpr x;
            if (ends[e].bar) x = LinearExpr(nm(ends[e].bar_x));
            else
                for (size_t o = 0; o < uo[e].size(); ++o) x += uo[e][o] * nm(g.m2_x(ends[e].opts[o].first));
            cp.AddLessOrEqual(lo, x);
            cp.AddGreaterOrEqual(hi, x);
        }
        ext.emplace(n, std::make_pair(lo, hi));
    }
    for (auto a = span.begin(); a != span.end(); ++a)
        for (auto b = std::next(a); b != span.end(); ++b) {
            if (!(a->second.first < b->second.second + m3s && b->second.first < a->second.second + m3s)) continue;
            const auto &A = ext.at(a->first), &B = ext.at(b->first);
            BoolVar ab = cp.NewBoolVar(), ba = cp.NewBoolVar();  // a's wire ends before b's starts, or b's before a's
            cp.AddLessOrEqual(A.second + gap, B.first).OnlyEnforceIf(ab);
            cp.AddLessOrEqual(B.second + gap, A.first).OnlyEnforceIf(ba);
            for (const auto& [k, va] : tk[a->first])
                if (tk[b->first].count(k)) cp.AddBoolOr({va.Not(), tk[b->first].at(k).Not(), ab, ba});
        }
    // twin rails (generator input `twins`) with mirrored parts: the join is the mirror image of
    // itself. Each part has a mirror image (the pairs of `twin_parts`, else part N+1-i): the same
    // cell, mirrored the other way, carrying the twin nets on the same pins; every stub has its
    // image (mirror track, same height) on the twin's end, so twin rails in one mirror pair get
    // wires of the same extent (their Metal3 tracks may differ)
    LinearExpr twin_cost;
    if (!gi.twins.empty() && !gi.mirrored.empty()) {
        std::map<std::string, std::string> sigma;
        for (const auto& [a, b] : gi.twins) { sigma[a] = b; sigma[b] = a; }
        auto sg = [&](const std::string& n) { auto it = sigma.find(n); return it == sigma.end() ? n : it->second; };
        const int N = (int)parts.size();
        std::vector<int> img_part(N, -1);  // the part that is each part's mirror image
        const int tl = gi.twin_parts.empty() ? gi.twins_line : gi.twin_parts_line;
        if (gi.twin_parts.empty())
            for (int i = 0; i < N; ++i) img_part[i] = N - 1 - i;
        for (const auto& [a, b] : gi.twin_parts) {
            if (a < 1 || a > N || b < 1 || b > N || a == b || img_part[a - 1] >= 0 || img_part[b - 1] >= 0)
                throw Error(sizes, tl, "twin_parts: [" + std::to_string(a) + ", " + std::to_string(b) + "] must name two other parts of 1.." + std::to_string(N));
            img_part[a - 1] = b - 1;
            img_part[b - 1] = a - 1;
        }
        for (int i = 0; i < N; ++i) {
            if (img_part[i] < 0) throw Error(sizes, tl, "twin_parts: part " + std::to_string(i + 1) + " has no mirror image");
            const Part &p = parts[i], &q = parts[img_part[i]];
            const int qi = img_part[i] + 1;
            if (img_part[i] == i || p.name != q.name || p.mirror == q.mirror)
                throw Error(sizes, tl, "twins with mirrored parts: part " + std::to_string(i + 1) + " (" + p.name +
                            ") needs its mirror image as part " + std::to_string(qi) + " (the same cell, mirrored the other way)");
            for (const auto& pin : p.sc->pins)
                if (q.net.at(pin) != sg(p.net.at(pin)))
                    throw Error(sizes, tl, "twins with mirrored parts: pin " + pin + " of part " + std::to_string(qi) + " carries " +
                                q.net.at(pin) + ", the mirror image of part " + std::to_string(i + 1) + "'s " + p.net.at(pin) + " needs " + sg(p.net.at(pin)));
        }
        std::map<std::pair<int, std::string>, int> end_of;  // (part, pin) -> end
        for (size_t e = 0; e < ends.size(); ++e) end_of[{ends[e].part, ends[e].pin}] = (int)e;
        for (size_t e = 0; e < ends.size(); ++e) {
            if (ends[e].bar) continue;
            const Part &p = parts[ends[e].part], &q = parts[img_part[ends[e].part]];
            int f = end_of.at({img_part[ends[e].part], ends[e].pin});
            for (size_t o = 0; o < ends[e].opts.size(); ++o) {
                // the same track of the part in its image: the mirror position
                int g0 = ends[e].opts[o].first - p.site0, local = p.mirror ? p.sites - 1 - g0 : g0;
                int want = q.J(local), img = -1;
                for (size_t k = 0; k < ends[f].opts.size(); ++k)
                    if (ends[f].opts[k].first == want && std::fabs(ends[f].opts[k].second - ends[e].opts[o].second) < 1e-6) img = (int)k;
                if (img < 0) cp.AddEquality(uo[e][o], 0);
                else cp.AddEquality(uo[e][o], uo[f][img]);
            }
        }
        // neighbours: two wires on neighbouring Metal3 tracks couple along their overlap (about
        // 0.2 fF/um at minimum spacing, measured on the extracted cells, the largest parasitic
        // of a long wire). Nets n and m should be neighbours exactly when their twins are, so that
        // each rail couples to the same nets (or their twins) along the same lengths
        auto adj = [&](const std::string& n, const std::string& m) {
            LinearExpr s;
            for (const auto& [k, vn] : tk[n]) {
                for (int d : {-1, 1}) {
                    auto it = tk[m].find(k + d);
                    if (it == tk[m].end()) continue;
                    BoolVar b = cp.NewBoolVar();
                    cp.AddBoolAnd({vn, it->second}).OnlyEnforceIf(b);
                    cp.AddBoolOr({vn.Not(), it->second.Not()}).OnlyEnforceIf(b.Not());
                    s += b;
                }
            }
            return s;
        };
        std::map<std::pair<std::string, std::string>, LinearExpr> adjx;  // (n < m) -> neighbours 0/1
        auto ovl = [&](const std::string& n, const std::string& m) {
            return std::max(0.0, std::min(span[n].second, span[m].second) - std::max(span[n].first, span[m].first));
        };
        for (auto a = span.begin(); a != span.end(); ++a)
            for (auto b = std::next(a); b != span.end(); ++b)
                if (ovl(a->first, b->first) > 0) adjx[{a->first, b->first}] = adj(a->first, b->first);
        auto A = [&](const std::string& n, const std::string& m) {
            auto it = adjx.find(std::minmax(n, m));
            return it == adjx.end() ? LinearExpr() : it->second;
        };
        std::set<std::pair<std::string, std::string>> done;
        for (auto a = span.begin(); a != span.end(); ++a)
            for (auto b = std::next(a); b != span.end(); ++b) {
                std::string n = a->first, m = b->first, sn = sg(n), sm = sg(m);
                auto key = std::minmax(n, m), skey = std::minmax(sn, sm);
                if (key == skey || done.count(key) || !span.count(sn) || !span.count(sm)) continue;
                done.insert(key);
                done.insert(skey);
                // soft: where the tracks cannot all pair up (nsrb_buf: 11 wires cross the middle of
                // 12 tracks), the least unmatched coupling length
                IntVar d = cp.NewIntVar({0, 2});
                LinearExpr an = A(n, m), as = A(sn, sm);
                cp.AddGreaterOrEqual(d, an - as);
                cp.AddGreaterOrEqual(d, as - an);
                if (ovl(n, m) > 0) twin_cost += d * (int64_t)std::lround(1000 * ovl(n, m));
            }
    }
    auto stub = [&](double yv, double yk) {
        double lo = std::min(yv, yk) - v2 / 2 - std::max(v1_end, v2_end), hi = std::max(yv, yk) + v2 / 2 + std::max(v1_end, v2_end);
        if (hi - lo < m2_len) {  // Metal2 minimum area: grow towards the cell's middle
            if (lo + m2_len <= H - 0.5) hi = lo + m2_len; else lo = hi - m2_len;
        }
        return std::make_pair(g.on_grid(lo, false), g.on_grid(hi, true));
    };
    // a stub keeps m2_space from the parts' own Metal2 (jumpers, power-clock bars)
    for (size_t e = 0; e < ends.size(); ++e)
        for (size_t o = 0; o < uo[e].size(); ++o) {
            double x = g.m2_x(ends[e].opts[o].first);
            for (const auto& [k, v] : tk[ends[e].net]) {
                auto st = stub(ends[e].opts[o].second, y3(k));
                for (const auto& b : m2obs)
                    if (b.x1 < x + g.m2w / 2 + m2s - 1e-6 && b.x2 > x - g.m2w / 2 - m2s + 1e-6 && b.y1 < st.second + m2s - 1e-6 &&
                        b.y2 > st.first - m2s + 1e-6) {
                        cp.AddBoolOr({uo[e][o].Not(), v.Not()});
                        break;
                    }
            }
        }
    for (const auto& [j, list] : on_track)
        for (size_t a = 0; a < list.size(); ++a)
            for (size_t b = a + 1; b < list.size(); ++b) {
                const End &ea = ends[list[a].first], &eb = ends[list[b].first];
                if (ea.net == eb.net) continue;
                double ya = ea.opts[list[a].second].second, yb = eb.opts[list[b].second].second;
                for (const auto& [ka, va] : tk[ea.net])
                    for (const auto& [kb, vb] : tk[eb.net]) {
                        auto sa = stub(ya, y3(ka)), sb = stub(yb, y3(kb));
                        if (sa.first < sb.second + m2s && sb.first < sa.second + m2s)
                            cp.AddBoolOr({uo[list[a].first][list[a].second].Not(), uo[list[b].first][list[b].second].Not(), va.Not(), vb.Not()});
                    }
            }
    // a track carrying any stub is not free; every cell pin keeps its access
    std::map<int, BoolVar> used;
    for (const auto& [j, list] : on_track) {
        used[j] = cp.NewBoolVar();
        std::vector<BoolVar> us;
        for (const auto& [e, o] : list) { cp.AddImplication(uo[e][o], used[j]); us.push_back(uo[e][o]); }
        cp.AddBoolOr(us).OnlyEnforceIf(used[j]);
    }
    std::set<int> freeset;  // tracks some part pin counts as free: a stub there costs access
    for (const auto& pf : pin_free)
        for (const auto& [pin, js] : pf) freeset.insert(js.begin(), js.end());
    std::map<std::string, std::vector<int>> top_tracks;  // cell pin -> its tracks (all parts)
    for (size_t i = 0; i < parts.size(); ++i)
        for (const auto& [pin, js] : pin_free[i]) {
            std::string n = parts[i].map(pin, (int)i + 1);
            if (!top_access.count(n)) continue;
            for (int j : js) top_tracks[n].push_back(j);
        }
    std::vector<std::pair<std::string, BoolVar>> access_lit;
    for (const auto& [n, need] : top_access) {
        LinearExpr free_;
        int fixed = 0;
        for (int j : top_tracks[n]) {
            if (used.count(j)) free_ += 1 - used[j];
            else ++fixed;
        }
        // an assumption per pin: when the join is infeasible, the solver names the pins whose
        // access conflicts (an infeasible core)
        BoolVar lit = cp.NewBoolVar();
        cp.AddGreaterOrEqual(free_ + fixed, need).OnlyEnforceIf(lit);
        access_lit.push_back({n, lit});
    }
    // wires near their pins: the Metal3 track close to the mean Via1 height of its ends
    LinearExpr cost;
    for (const auto& [n, ks] : tk) {
        double ym = 0;
        int cnt = 0;
        for (int e : net_ends[n])
            for (const auto& [j, y] : ends[e].opts) { ym += y; ++cnt; }
        if (!cnt) ym = H / 2; else ym /= cnt;
        for (const auto& [k, v] : ks) cost += v * (int64_t)std::lround(100 * std::fabs(y3(k) - ym));
    }
    for (size_t e = 0; e < ends.size(); ++e)  // short stubs: a track towards the middle of the options
        for (size_t o = 0; o < uo[e].size(); ++o) cost += uo[e][o] * (int64_t)(freeset.count(ends[e].opts[o].first) ? 50 : 0);
    cp.Minimize(cost + twin_cost);
    SatParameters prm;
    prm.set_num_workers(1);
    prm.set_max_deterministic_time(T.num("compose_det_limit"));
    prm.set_random_seed(1);
    for (const auto& [n, lit] : access_lit) cp.AddAssumption(lit);
    CpSolverResponse r = SolveWithParameters(cp.Build(), prm);
    if (r.status() != CpSolverStatus::OPTIMAL && r.status() != CpSolverStatus::FEASIBLE) {
        std::string why = "no solution within compose_det_limit";
        if (r.status() == CpSolverStatus::INFEASIBLE) {
            std::string pins_;
            for (int idx : r.sufficient_assumptions_for_infeasibility())
                for (const auto& [n, lit] : access_lit)
                    if (lit.index() == idx) pins_ += (pins_.empty() ? "" : ", ") + n;
            why = pins_.empty() ? "proved infeasible: Metal3 tracks" : "proved infeasible: pin access of " + pins_ + " (" +
                  std::to_string(gi.pin_access) + " free Metal2 tracks each) together";
        }
        throw Error(sizes + ": cell " + cell + ": the parts cannot be joined on Metal3 (" + why + ")");
    }

    // ---- the joining shapes ----
    std::set<int> taken;
    for (const auto& [n, es] : net_ends) {
        int k = -1;
        for (const auto& [kk, v] : tk[n]) if (SolutionBooleanValue(r, v)) k = kk;
        double yk = y3(k), lo = 1e9, hi = -1e9;
        for (int e : es) {
            const End& en = ends[e];
            double x;
            if (en.bar) x = en.bar_x;
            else {
                int o = 0;
                for (size_t q = 0; q < uo[e].size(); ++q) if (SolutionBooleanValue(r, uo[e][q])) o = (int)q;
                int j = en.opts[o].first;
                double yv = en.opts[o].second;
                x = g.m2_x(j);
                taken.insert(j);
                auto s = stub(yv, yk);
                sh.push_back({"Via1", n, x - via / 2, yv - via / 2, x + via / 2, yv + via / 2});
                sh.push_back({"Metal2", n, x - g.m2w / 2, s.first, x + g.m2w / 2, s.second});
            }
            sh.push_back({"Via2", n, x - v2 / 2, yk - v2 / 2, x + v2 / 2, yk + v2 / 2});
            lo = std::min(lo, x);
            hi = std::max(hi, x);
        }
        sh.push_back({"Metal3", n, lo - v2 / 2 - v2_end, yk - m3w / 2, hi + v2 / 2 + v2_end, yk + m3w / 2});
    }

    // ---- the plan ----
    std::map<std::string, std::vector<int>> access;
    for (const auto& [n, need] : top_access) {
        for (int j : top_tracks[n]) if (!taken.count(j)) access[n].push_back(j);
        std::sort(access[n].begin(), access[n].end());
    }
    std::ostringstream o;
    o << "{\n  \"cell\": \"" << cell << "\",\n  \"width\": " << num(W) << ",\n  \"height\": " << num(H) << ",\n  \"sites\": " << sites
      << ",\n  \"pin_order\": [";
    for (size_t i = 0; i < top.pins.size(); ++i) o << (i ? ", " : "") << "\"" << top.pins[i] << "\"";
    o << "],\n  \"power_clocks\": {";
    for (size_t i = 0; i < gi.power_clocks.size(); ++i) {
        const std::string& pc = gi.power_clocks[i].first;
        o << (i ? ", " : "") << "\"" << pc << "\": {\"phase\": " << gi.power_clocks[i].second << ", \"m2_tracks\": [";
        bool f = true;
        for (size_t q = 0; q < parts.size(); ++q)
            for (const auto& pin : parts[q].sc->pins)
                if (parts[q].net.at(pin) == pc) {
                    o << (f ? "" : ", ") << parts[q].J((int)std::lround(parts[q].P.at("power_clocks").at(pin).at("m2_track").number()));
                    f = false;
                }
        o << "]}";
    }
    o << "},\n  \"pin_use\": {";
    const auto flat = nl.flatten(cell);
    for (size_t i = 0; i < top.pins.size(); ++i) {
        const std::string& pn = top.pins[i];
        o << (i ? ", " : "") << "\"" << pn << "\": \"" << pin_use(pn, pcs.count(pn) > 0, flat) << "\"";
    }
    o << "},\n  \"parts\": [";
    for (size_t i = 0; i < parts.size(); ++i)
        o << (i ? ", " : "") << "{\"cell\": \"" << parts[i].name << "\", \"x\": " << num(parts[i].x0) << ", \"sites\": " << parts[i].sites
          << ", \"mirrored\": " << (parts[i].mirror ? "true" : "false") << "}";
    o << "],\n  \"devices\": [\n" << devs.str() << "\n  ],\n  \"steps\": [" << steps.str() << (nstep ? "\n" : "")
      << "  ],\n  \"taps\": [\n" << taps_json(sites) << "  ],\n  \"shapes\": [\n"
      << shapes_json(sh) << "  ],\n  \"pins\": [\n" << pins_json(pins) << "  ],\n  \"pin_access\": {";
    PlanStats st;
    st.sites = sites;
    st.place_seconds = place_s;
    st.placements_tried = tried;
    std::map<std::string, int> counts;
    bool first = true;
    for (const auto& [n, js] : access) {
        o << (first ? "" : ", ") << "\"" << n << "\": [";
        for (size_t q = 0; q < js.size(); ++q) o << (q ? ", " : "") << js[q];
        o << "]";
        first = false;
        counts[n] = (int)js.size();
    }
    st.min_access = least_access(counts);
    // the parts' routing time and this join's (a composed width is never proved minimal)
    st.route_seconds = route_s + std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    o << "},\n  \"stats\": {\"transistors\": " << transistors << ", \"fingers\": " << fingers << ", \"sites\": " << sites
      << ", \"width_proved_min\": false, \"place_seconds\": " << num(place_s) << ", \"route_seconds\": " << num(st.route_seconds)
      << ", \"placements_tried\": " << tried << ", \"min_access\": " << st.min_access << "}\n}\n";
    mkdir(out.c_str(), 0777);
    write_file_atomic(out + "/" + cell + ".plan.json", o.str());
    write_plan_stats(out, cell, st, transistors, counts, "parts " + std::to_string(parts.size()) + "\n");
    std::printf("%s: %d sites from %zu parts, %zu nets joined on Metal3, min pin access %d\n", cell.c_str(), sites, parts.size(),
                net_ends.size(), st.min_access);
    return 0;
}
