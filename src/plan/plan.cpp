#include "plan/plan.h"
#include "util/cli.h"
#include "util/error.h"
#include "util/rect.h"
#include "util/template.h"
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace senrec {
std::string plan_num(double v) {
    char b[32];
    std::snprintf(b, sizeof b, "%.3f", v + 0.0);
    return b;
}
int least_access(const std::map<std::string, int>& counts) {
    int least = -1;
    for (const auto& [pin, n] : counts)
        if (least < 0 || n < least) least = n;
    return least;
}
namespace {
const auto num = plan_num;
std::string box(const PlanShape& s) {
    return "[" + num(s.x1) + ", " + num(s.y1) + ", " + num(s.x2) + ", " + num(s.y2) + "]";
}
}  // namespace

void add_frame(int sites, std::vector<PlanShape>& sh, std::vector<PlanShape>& pins) {
    Geom g;
    const Template& T = Template::get();
    const double W = sites * g.site, H = g.H, rw = T.num("rail_width");
    sh.push_back({"Metal1", "VSS", 0, -rw / 2, W, rw / 2});
    sh.push_back({"Metal1", "VDD", 0, H - rw / 2, W, H + rw / 2});
    pins.push_back(sh[sh.size() - 2]);
    pins.push_back(sh.back());
    const double nwx = T.num("nwell_side_ext"), psx = T.num("ptap_psd_side_ext"), psh = T.num("ptap_psd_half");
    sh.push_back({"NWell", "", -nwx, T.num("well_edge"), W + nwx, H + T.num("ntap_nwell_ext")});
    sh.push_back({"pSD", "", -psx, -psh, W + psx, psh});
    sh.push_back({"pSD", "", 0, T.num("well_edge"), W, T.num("psd_top")});
    sh.push_back({"prBoundary", "", 0, 0, W, H});
}

std::string taps_json(int sites) {
    Geom g;
    const double th = Template::get().num("tap_height");
    std::ostringstream o;
    for (int i = 0; i < sites; ++i)
        for (const std::string pc : {"ptap1", "ntap1"})
            o << "    {\"pcell\": \"" << pc << "\", \"x\": " << num(i * g.site) << ", \"y\": "
              << num(pc == "ptap1" ? -th / 2 : g.H - th / 2) << ", \"w\": \"" << num(g.site) << "u\", \"l\": \"" << num(th)
              << "u\"}" << (i + 1 < sites || pc == "ptap1" ? "," : "") << "\n";
    return o.str();
}

std::string shapes_json(const std::vector<PlanShape>& sh) {
    std::ostringstream o;
    for (size_t i = 0; i < sh.size(); ++i)
        o << "    {\"layer\": \"" << sh[i].layer << "\", \"net\": \"" << sh[i].net << "\", \"box\": " << box(sh[i]) << "}"
          << (i + 1 < sh.size() ? "," : "") << "\n";
    return o.str();
}

std::string pins_json(const std::vector<PlanShape>& pins) {
    std::ostringstream o;
    for (size_t i = 0; i < pins.size(); ++i)
        o << "    {\"name\": \"" << pins[i].net << "\", \"layer\": \"" << pins[i].layer << "\", \"box\": " << box(pins[i])
          << "}" << (i + 1 < pins.size() ? "," : "") << "\n";
    return o.str();
}

bool via1_lands(double x, double y, const std::vector<Rect>& rects) {
    static const Geom g;
    const double vx = g.via / 2 + g.via_end, vy = g.via / 2 + 0.01;
    return covered({x - vx, y - vy, x + vx, y + vy}, rects);
}

std::vector<double> via1_landings(double x, const std::vector<Rect>& rects) {
    double ylo = 1e9, yhi = -1e9;
    for (const auto& r : rects) {
        ylo = std::min(ylo, r.y1);
        yhi = std::max(yhi, r.y2);
    }
    std::vector<double> ys;
    for (int step = 0; ylo + step * 0.005 <= yhi + 1e-9; ++step) {
        double y = ylo + step * 0.005;
        if (via1_lands(x, y, rects)) ys.push_back(y);
    }
    return ys;
}

void write_plan_stats(const std::string& dir, const std::string& cell, const PlanStats& st, int transistors,
                      const std::map<std::string, int>& counts, const std::string& extra) {
    Geom g;
    std::string rows;
    for (const auto& [pin, n] : counts) rows += pin + " " + std::to_string(n) + "\n";
    write_file_atomic(dir + "/" + cell + ".pins.solver", rows);
    char buf[512];
    std::snprintf(buf, sizeof buf,
                  "cell %s\nsites %d\nwidth_um %.3f\narea_um2 %.4f\ntransistors %d\nwidth_proved_min %d\n"
                  "place_seconds %.2f\nroute_seconds %.2f\nplacements_tried %d\nmin_access %d\n",
                  cell.c_str(), st.sites, st.sites * g.site, st.sites * g.site * g.H, transistors,
                  st.width_proved_min ? 1 : 0, st.place_seconds, st.route_seconds, st.placements_tried, st.min_access);
    std::string lad;
    if (!st.stage.empty()) lad = "stage " + st.stage + "\nladder " + st.ladder + "\nchannel_pitch " + (st.pitch > 0 ? plan_num(st.pitch) : "grid") + "\n";
    write_file_atomic(dir + "/" + cell + ".stats", buf + lad + extra);
}

std::map<std::string, int> write_plan(const std::string& path, const CellModel& c, const Placement& p, const RouteProblem& rp,
                const RouteResult& rr, const PlanStats& st) {
    Geom g;
    const Template& T_ = Template::get();
    const double W = rp.sites * g.site, H = g.H;
    std::vector<PlanShape> sh, pins;
    add_frame(rp.sites, sh, pins);
    const int T = (int)rp.track_y.size();
    auto Y = [&](int k) { return rp.track_y.at(k); };
    const double hw = 0.08, tw = g.trunk_w / 2, pw = g.glen / 2;
    std::set<std::string> routed;
    for (const auto& n : rp.nets) routed.insert(n);
    for (const auto& t : rp.terms) {
        const PDev& d = c.devs[t.dev];
        double x = g.X(t.h);
        double act0 = d.pmos ? g.py1 - d.wf : g.ny0, act1 = d.pmos ? g.py1 : g.ny0 + d.wf;
        bool r = routed.count(t.net) > 0;
        if (!t.gate) {
            if (t.net == "VSS") sh.push_back({"Metal1", "VSS", x - hw, 0, x + hw, act1});
            else if (t.net == "VDD") sh.push_back({"Metal1", "VDD", x - hw, act0, x + hw, H});
            else if (r && !d.pmos) sh.push_back({"Metal1", t.net, x - hw, act0, x + hw, Y(0)});
            else if (r) sh.push_back({"Metal1", t.net, x - hw, Y(T - 1), x + hw, act1});
            else if (!d.pmos) sh.push_back({"Metal1", t.net, x - hw, act0, x + hw, act0 + g.strip_len(d.wf)});
            else sh.push_back({"Metal1", t.net, x - hw, act1 - g.strip_len(d.wf), x + hw, act1});
        } else {
            if (!r) throw Error("internal: gate net " + t.net + " is not routed");
            if (!d.pmos) sh.push_back({"GatPoly", t.net, x - pw, act1, x + pw, Y(0)});
            else sh.push_back({"GatPoly", t.net, x - pw, Y(T - 1), x + pw, act0});
        }
    }
    // knot-aware stage: power-clock source/drains on their bar: the strip (grown to the Metal1
    // minimum area, on the manufacturing grid), a Metal1 pad under the bar and a Via1
    for (const auto& t : rp.bar_terms) {
        const PDev& d = c.devs[t.dev];
        double x = g.X(t.h), xb = g.m2_x(rp.pc_track.at(t.net));
        double act0 = d.pmos ? g.py1 - d.wf : g.ny0, act1 = d.pmos ? g.py1 : g.ny0 + d.wf;
        const double len = g.on_grid(g.strip_len(d.wf), true);
        if (!d.pmos) sh.push_back({"Metal1", t.net, x - hw, act0, x + hw, act0 + len});
        else sh.push_back({"Metal1", t.net, x - hw, act1 - len, x + hw, act1});
        double yv = bar_via_y(g, d.pmos, d.wf), ph = g.via_pad_half(), pv = g.via / 2 + g.via_end;
        sh.push_back({"Metal1", t.net, xb - ph, yv - pv, xb + ph, yv + pv});
        sh.push_back({"Via1", t.net, xb - g.via / 2, yv - g.via / 2, xb + g.via / 2, yv + g.via / 2});
    }
    for (const auto& sg : rr.segs) {
        double x = g.X(sg.h), y = Y(sg.k);
        switch (sg.kind) {
            case Seg::M1NODE: sh.push_back({"Metal1", sg.net, x - g.trunk_end, y - tw, x + g.trunk_end, y + tw}); break;
            case Seg::M1H: sh.push_back({"Metal1", sg.net, x, y - tw, g.X(sg.h + 1), y + tw}); break;
            case Seg::M1V: sh.push_back({"Metal1", sg.net, x - hw, y, x + hw, Y(sg.k + 1)}); break;
            case Seg::POV: sh.push_back({"GatPoly", sg.net, x - pw, y, x + pw, Y(sg.k + 1)}); break;
            case Seg::POH: sh.push_back({"GatPoly", sg.net, x - pw, y - pw, g.X(sg.h + 1) + pw, y + pw}); break;
            case Seg::CONT:
                sh.push_back({"GatPoly", sg.net, x - g.pad / 2, y - g.pad / 2, x + g.pad / 2, y + g.pad / 2});
                sh.push_back({"Cont", sg.net, x - g.cont / 2, y - g.cont / 2, x + g.cont / 2, y + g.cont / 2});
                break;
            case Seg::VIA1:
                x = g.m2_x(sg.h);
                sh.push_back({"Via1", sg.net, x - g.via / 2, y - g.via / 2, x + g.via / 2, y + g.via / 2});
                break;
            case Seg::M2NODE: {
                x = g.m2_x(sg.h);
                double e = g.via / 2 + g.m2_end;
                sh.push_back({"Metal2", sg.net, x - g.m2w / 2, y - e, x + g.m2w / 2, y + e});
                break;
            }
            case Seg::M2V:
                x = g.m2_x(sg.h);
                sh.push_back({"Metal2", sg.net, x - g.m2w / 2, y, x + g.m2w / 2, Y(sg.k + 1)});
                break;
        }
    }
    // signal pin shapes: the net's Metal1 on the channel (nodes and horizontal edges)
    for (const auto& sg : rr.segs) {
        if (!rp.pin_nets.count(sg.net)) continue;
        double x = g.X(sg.h), y = Y(sg.k);
        if (sg.kind == Seg::M1NODE) pins.push_back({"Metal1", sg.net, x - g.trunk_end, y - tw, x + g.trunk_end, y + tw});
        if (sg.kind == Seg::M1H) pins.push_back({"Metal1", sg.net, x, y - tw, g.X(sg.h + 1), y + tw});
        if (sg.kind == Seg::M1V) pins.push_back({"Metal1", sg.net, x - hw, y, x + hw, Y(sg.k + 1)});
    }
    for (const auto& [pc, j] : rp.pc_track) {
        double x = g.m2_x(j);
        auto ks = rr.pc_track_k.find(pc);  // none when every terminal joins the bar in the rows
        if (ks != rr.pc_track_k.end())
        for (int k : ks->second) {
            double y = Y(k);
            sh.push_back({"Via1", pc, x - g.via / 2, y - g.via / 2, x + g.via / 2, y + g.via / 2});
        }
        PlanShape m2{"Metal2", pc, x - 0.10, T_.num("pc_pin_y0"), x + 0.10, T_.num("pc_pin_y1")};
        sh.push_back(m2);
        pins.push_back(m2);
    }
    std::ostringstream o;
    o << "{\n  \"cell\": \"" << c.name << "\",\n  \"width\": " << num(W) << ",\n  \"height\": " << num(H)
      << ",\n  \"sites\": " << rp.sites << ",\n  \"pin_order\": [";
    for (size_t i = 0; i < c.pins.size(); ++i) o << (i ? ", " : "") << "\"" << c.pins[i] << "\"";
    o << "],\n  \"power_clocks\": {";
    for (size_t i = 0; i < c.pcs.size(); ++i)
        o << (i ? ", " : "") << "\"" << c.pcs[i].first << "\": {\"phase\": " << c.pcs[i].second
          << ", \"m2_track\": " << rp.pc_track.at(c.pcs[i].first) << "}";
    o << "},\n  \"pin_use\": {";
    for (size_t i = 0; i < c.pins.size(); ++i) {
        const std::string& pn = c.pins[i];
        o << (i ? ", " : "") << "\"" << pn << "\": \"" << pin_use(pn, c.is_pc(pn), c.devs) << "\"";
    }
    o << "},\n  \"devices\": [\n";
    for (size_t i = 0; i < c.devs.size(); ++i) {
        const auto& d = c.devs[i];
        double x = g.x0 + g.colp * p.col[i], y = d.pmos ? g.py1 - d.wf : g.ny0;
        char w[32];
        std::snprintf(w, sizeof w, "%.3fu", d.wf * d.ng);
        o << "    {\"name\": \"" << d.name << "\", \"pcell\": \"" << (d.pmos ? "pmos" : "nmos") << "\", \"x\": " << num(x)
          << ", \"y\": " << num(y) << ", \"w\": \"" << w << "\", \"l\": \"" << num(d.l) << "u\", \"ng\": " << d.ng
          << ", \"flip\": " << (p.flip[i] ? "true" : "false") << "}" << (i + 1 < c.devs.size() ? "," : "") << "\n";
    }
    // width steps: two devices of different finger widths sharing a diffusion column. The
    // wider one's diffusion steps back by step_depth from the narrower one's gate side beyond
    // the narrower width (Gat.d: the narrower gate's endcap and branch keep 0.07 from Activ; the
    // kit's cells put the step 0.15 from that gate), and the column keeps the narrower device's
    // contacts only (the wider one's would overlap them, and those beyond the step would lose
    // their Activ enclosure). klayout/assemble.py cuts and drops them.
    o << "  ],\n  \"steps\": [";
    {
        const double depth = T_.num("step_depth"), sdw = g.sdw;
        bool f = true;
        for (size_t i = 0; i < c.devs.size(); ++i)
            for (size_t j = 0; j < c.devs.size(); ++j) {
                const PDev &a = c.devs[i], &b = c.devs[j];
                if (i == j || a.pmos != b.pmos || p.col[j] != p.col[i] + a.ng || std::fabs(a.wf - b.wf) < 1e-9) continue;
                const bool left_narrow = a.wf < b.wf;  // device i (left of the column) is the narrower
                const PDev& n = left_narrow ? a : b;
                const PDev& w = left_narrow ? b : a;
                const double xc = g.x0 + g.colp * p.col[j];
                const double cx1 = left_narrow ? xc : xc + sdw - depth, cx2 = left_narrow ? xc + depth : xc + sdw;
                const double y1 = n.pmos ? g.py1 - w.wf : g.ny0 + n.wf, y2 = n.pmos ? g.py1 - n.wf : g.ny0 + w.wf;
                const double wy1 = w.pmos ? g.py1 - w.wf : g.ny0, wy2 = w.pmos ? g.py1 : g.ny0 + w.wf;
                o << (f ? "\n" : ",\n") << "    {\"keep\": \"" << n.name << "\", \"column\": [" << num(xc) << ", " << num(wy1) << ", "
                  << num(xc + sdw) << ", " << num(wy2) << "], \"cut\": [" << num(cx1) << ", " << num(y1) << ", " << num(cx2)
                  << ", " << num(y2) << "]}";
                f = false;
            }
        if (!f) o << "\n";
    }
    o << "  ],\n  \"taps\": [\n" << taps_json(rp.sites) << "  ],\n  \"shapes\": [\n" << shapes_json(sh)
      << "  ],\n  \"pins\": [\n" << pins_json(pins);
    // pin access, measured on the pin shapes written here: free Metal2 tracks (not a
    // power-clock column) where a Via1 with its Metal1 enclosure fits inside the pin's Metal1
    o << "  ],\n  \"pin_access\": {";
    bool first = true;
    std::map<std::string, int> counts;
    for (const auto& pin : rp.pin_nets) {
        std::vector<Rect> rects;
        for (const auto& p : pins)
            if (p.net == pin && p.layer == "Metal1") rects.push_back({p.x1, p.y1, p.x2, p.y2});
        std::vector<int> js;
        for (int j : rp.free_m2)  // a jumper's track is not free
            if (!rr.m2_used.count(j) && !via1_landings(g.m2_x(j), rects).empty()) js.push_back(j);
        o << (first ? "" : ", ") << "\"" << pin << "\": [";
        for (size_t k = 0; k < js.size(); ++k) o << (k ? ", " : "") << js[k];
        o << "]";
        first = false;
        counts[pin] = (int)js.size();
    }
    o << "},\n";
    // twin rails: the pairs, the mirrored devices, the axis and the band where the rails cross
    // it (tests/check_twins.py checks the mirror on the written shapes)
    if (rp.mirror2 >= 0) {
        o << "  \"twins\": {\"pairs\": [";
        bool f1 = true;
        for (const auto& [a, b] : c.twin)
            if (a < b) { o << (f1 ? "" : ", ") << "[\"" << a << "\", \"" << b << "\"]"; f1 = false; }
        o << "], \"mirror\": {";
        f1 = true;
        for (size_t i = 0; i < c.devs.size(); ++i)
            if (c.mirror[i] >= 0) { o << (f1 ? "" : ", ") << "\"" << c.devs[i].name << "\": \"" << c.devs[c.mirror[i]].name << "\""; f1 = false; }
        o << "}, \"axis_x\": " << num(g.X(0) + g.half * rp.mirror2 / 2.0) << ", \"band_um\": "
          << num(g.half * T_.num("route_mirror_band")) << "},\n";
    }
    o << "  \"stats\": {\"transistors\": " << c.cdl_devices << ", \"fingers\": " << [&] {
        int f = 0;
        for (const auto& d : c.devs) f += d.ng;
        return f;
    }() << ", \"sites\": " << st.sites << ", \"width_proved_min\": " << (st.width_proved_min ? "true" : "false")
      << ", \"place_seconds\": " << num(st.place_seconds) << ", \"route_seconds\": " << num(st.route_seconds)
      << ", \"placements_tried\": " << st.placements_tried << ", \"min_access\": " << least_access(counts);
    if (!st.stage.empty())
        o << ", \"stage\": \"" << st.stage << "\", \"ladder\": \"" << st.ladder << "\", \"channel_pitch\": "
          << (st.pitch > 0 ? plan_num(st.pitch) : "\"grid\"");
    o << "}\n}\n";
    write_file_atomic(path, o.str());
    return counts;
}
}  // namespace senrec
