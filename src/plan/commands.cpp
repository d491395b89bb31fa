// place-route: CDL + generator input -> placement -> routing -> plan file.
#include "commands.h"
#include "netlist/cdl.h"
#include "netlist/genin.h"
#include "plan/plan.h"
#include "util/cli.h"
#include "util/error.h"
#include "util/template.h"
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <sys/stat.h>

using namespace senrec;



int cmd_place_route(const std::vector<std::string>& args) {
    Options op = parse_options("place-route", args, {"--cdl", "--sizes", "--cell", "--out"}, {"--verbose"});
    std::string cdl = op.get("--cdl"), sizes = op.get("--sizes"), cell = op.get("--cell"), out = op.get("--out");
    bool verbose = op.flags.count("--verbose") > 0;
    if (cdl.empty() || sizes.empty() || cell.empty() || out.empty())
        throw Error("place-route needs --cdl FILE --sizes FILE --cell NAME --out DIR");
    Netlist nl = read_cdl(cdl);
    GenInput gi = read_genin(sizes);
    if (gi.cell != cell) throw Error(sizes, 1, "cell: '" + gi.cell + "' does not match --cell " + cell);
    if (!gi.parts.empty())
        throw Error(sizes, gi.parts_line, "cell " + cell + " is composed of parts: lay it out with senrec compose");
    CellModel cm = build_cell(nl, gi, cell);

    Geom g;
    auto router = make_cpsat_router();
    const Template& TT = Template::get();
    PlanStats st;
    Placement first, pl;
    bool done = false;
    RouteProblem rp;
    RouteResult rr;
    const int min_cols = 1;
    // The routing ladder (docs/design.md): rungs in a fixed order, each with a count of
    // placements; the next rung runs only when every placement of this one was proved
    // unroutable or ran out of its routing budget (or the placer had no more).
    // The rungs at the minimal width come before the wider ones, except that stage 0 one site
    // wider comes before the stages that add Metal2 (jumpers, bar vias): a dual-rail cell's
    // balance rests on its rails' parasitics, and the former ecrl_inv's stage-0 layout one site
    // wider measured 6.0 % where its knots layout at the minimal width measured 18.6 % (bound 10 %).
    //   plain         stage 0: Metal1/GatPoly channel only, the minimal width, 6 placements
    //   plain-narrow  as plain with the channel tracks channel_pitch_narrow apart (only when that
    //                 gives more tracks than the Metal1 grid)
    //   plain+1       as plain, one site wider (the placement must use a column more), 6
    //   jumpers       stage 1: cross-coupled pairs nested, Metal2 jumpers, several Via1s on a
    //                 power-clock's bar, budget route_det_limit_jumpers; 2 placements
    //   knots         stage 2, knot-aware: the placer avoids enclosed gates, power-clock
    //                 source/drains join their bar in the row, budget route_det_limit_knots;
    //                 knot_tries placements
    //   knots-narrow  as knots with the narrow channel (only when it gives more tracks)
    //   plain+2..4    as plain, 2 to 4 sites wider, 6 placements per width
    //   knots-wider   as knots (narrow channel when it has more tracks), one site wider;
    //                 ladder_wider_tries placements
    // A generator input's `second_stage: true` starts the ladder at jumpers, `knots: true` at
    // knots (experiments: no library cell needs them); its `channel_pitch` holds on every rung.
    struct Rung { const char* name; int stage; bool narrow; int extra_lo, extra_hi, tries, extra_sites; };
    const int kTries2 = (int)TT.num("knot_tries");
    const std::vector<Rung> ladder = {
        {"plain", 0, false, 0, 0, 6, 0},
        {"plain-narrow", 0, true, 0, 0, 6, 0},
        {"plain+1", 0, false, 1, 1, 6, 0},
        {"jumpers", 1, false, 0, 0, 2, 0},
        {"knots", 2, false, 0, 0, kTries2, 0},
        {"knots-narrow", 2, true, 0, 0, kTries2, 0},
        {"plain+2..4", 0, false, 2, 4, 6, 0},
        {"knots-wider", 2, true, 0, 0, (int)TT.num("ladder_wider_tries"), 1},
    };
    const size_t start = cm.knots ? 4 : cm.second_stage ? 3 : 0;
    const double narrow = TT.num("channel_pitch_narrow");
    if (const std::string bad = channel_pitch_problem(narrow); !bad.empty())
        throw Error(TT.path(), TT.line("channel_pitch_narrow"), "channel_pitch_narrow " + plan_num(narrow) + " " + bad);
    const size_t grid_tracks = channel_track_y(cm, cm.channel_pitch).size(),
                 narrow_tracks = cm.channel_pitch > 0 ? 0 : channel_track_y(cm, narrow).size();
    struct RungLog { std::string name, note; int placements = 0, unroutable = 0, budget = 0; bool routed = false; };
    std::vector<RungLog> trail;
    // the first placement the plain rung proved unroutable: diagnosed when nothing routes
    Placement diag_p;
    int diag_sites = 0, diag_n = 0;
    for (size_t ri = start; ri < ladder.size() && !done; ++ri) {
        const Rung& R = ladder[ri];
        RungLog lg;
        lg.name = R.name;
        double pitch = cm.channel_pitch;
        if (R.narrow && cm.channel_pitch == 0 && narrow_tracks > grid_tracks) pitch = narrow;
        // twin rails (generator input `twins`): the router mirrors stage 0's Metal1 and GatPoly,
        // not the Metal2 jumpers and bar vias of stages 1 and 2 (tests/check_twins.py found an
        // unmirrored jumper window on lpal_inv), so a cell with twins climbs the plain rungs only
        if (cm.has_twins() && R.stage > 0) {
            lg.note = "skipped: twin rails are mirrored on plain rungs only";
            trail.push_back(lg);
            continue;
        }
        if (R.narrow && !R.extra_sites) {
            if (cm.channel_pitch > 0) lg.note = "skipped: the generator input sets channel_pitch";
            else if (narrow_tracks <= grid_tracks) lg.note = "skipped: no more channel tracks than the Metal1 grid";
            if (!lg.note.empty()) { trail.push_back(lg); continue; }
        }
        const int stage = R.stage;
        for (int extra = R.extra_lo; extra <= R.extra_hi && !done; ++extra) {
            auto placer_w = make_cpsat_placer(cm, stage == 1, stage == 2);
            for (int t = 0; t < R.tries && !done; ++t) {
                Placement p;
                // a wider try spreads the devices: at least `extra` more columns than the first
                // placement, so the placer opens diffusion breaks where wires need room
                if (!placer_w->next(p, extra == 0 || st.placements_tried == 0 ? min_cols : first.columns + extra)) break;
                st.place_seconds += p.seconds;
                ++st.placements_tried;
                ++lg.placements;
                if (st.placements_tried == 1) first = p;
                int sites = std::max({g.sites_for(p.columns), g.sites_for_pcs((int)cm.pcs.size()), cm.min_sites}) + extra +
                            R.extra_sites;
                if (sites < 1) sites = 1;
                rp = make_route_problem(cm, p, sites, pitch);
                rp.jumpers = stage >= 1;
                if (stage == 2) {
                    use_bar_vias(rp);
                    rp.det_limit = TT.num("route_det_limit_knots");
                }
                // SENREC_ROUTE_DIAG=N (a debugging aid, docs/design.md): diagnose placements N, N+1, ...
                // (counted over all rungs from 1) instead of routing them
                if (const char* dg = std::getenv("SENREC_ROUTE_DIAG")) rp.diagnose = st.placements_tried >= std::max(1, std::atoi(dg));
                rr = router->route(rp);
                st.route_seconds += rr.seconds;
                if (verbose && std::getenv("SENREC_VERBOSE_PLACE"))
                    for (size_t i = 0; i < cm.devs.size(); ++i)
                        std::fprintf(stderr, "    %s %s col %d flip %d: %s\n", cm.devs[i].name.c_str(), cm.devs[i].pmos ? "P" : "N",
                                     p.col[i], (int)p.flip[i], [&] { std::string s; for (int k = 0; k <= cm.devs[i].ng; ++k) s += cm.devs[i].sd(k, p.flip[i]) + " "; return s; }().c_str());
                if (verbose)
                    std::fprintf(stderr, "  placement %d (%s): %d columns, %d sites, %zu tracks%s: %s (%.2f s)\n",
                                 st.placements_tried, R.name, p.columns, sites, rp.track_y.size(),
                                 p.enclosed >= 0 ? (", " + std::to_string(p.enclosed) + " enclosed gates").c_str() : "",
                                 rr.ok ? "routed" : rr.why.c_str(), rr.seconds);
                if (rr.ok) {
                    pl = p;
                    done = true;
                    st.sites = sites;
                    st.pitch = pitch;
                    lg.routed = true;
                } else {
                    lg.unroutable += rr.infeasible;
                    lg.budget += rr.out_of_budget;
                    if (ri == 0 && rr.infeasible && diag_n == 0) { diag_p = p; diag_sites = sites; diag_n = st.placements_tried; }
                }
            }
        }
        trail.push_back(lg);
    }
    // the trail: which rung routed and why the earlier ones did not
    std::string ladder_txt;
    for (const auto& lg : trail) {
        std::string t = lg.name + " ";
        if (!lg.note.empty()) t += "(" + lg.note + ")";
        else {
            t += "(" + std::to_string(lg.placements) + " placement" + (lg.placements == 1 ? "" : "s");
            if (lg.unroutable) t += ", " + std::to_string(lg.unroutable) + " proved unroutable";
            if (lg.budget) t += ", " + std::to_string(lg.budget) + " out of budget";
            if (lg.placements == 0) t += ": the placer found none within its budget";
            t += lg.routed ? ", routed)" : ")";
        }
        ladder_txt += (ladder_txt.empty() ? "" : "; ") + t;
    }
    if (!done) {
        const Subckt& sc = nl.subckts.at(cell);
        std::string msg = "cell " + cell + " could not be routed; rungs tried: " + ladder_txt;
        if (diag_n > 0) {
            // the pins and nets in conflict: the router's diagnosis of the first placement the
            // plain rung proved unroutable
            RouteProblem dp = make_route_problem(cm, diag_p, diag_sites, cm.channel_pitch);
            dp.diagnose = true;
            RouteResult dr = router->route(dp);
            if (!dr.conflict.empty()) {
                msg += "; in conflict at placement " + std::to_string(diag_n) + " (" + std::to_string(diag_sites) + " sites):";
                for (size_t i = 0; i < dr.conflict.size(); ++i) msg += (i ? ", " : " ") + dr.conflict[i];
                if (!dr.conflict_rules.empty()) {
                    msg += " against the rules";
                    for (size_t i = 0; i < dr.conflict_rules.size(); ++i) msg += (i ? ", " : " ") + dr.conflict_rules[i];
                }
            }
        }
        throw Error(sc.file, sc.line, msg);
    }
    st.stage = trail.back().name;
    st.ladder = ladder_txt;
    // a min_sites that widens a cell with devices beyond its placement is a choice, not a proof
    const int placed_sites = std::max(g.sites_for(first.columns), g.sites_for_pcs((int)cm.pcs.size()));
    st.width_proved_min = first.width_proved_min && st.sites == std::max(placed_sites, cm.min_sites) &&
                          (cm.devs.empty() || cm.min_sites <= placed_sites);
    mkdir(out.c_str(), 0777);
    auto counts = write_plan(out + "/" + cell + ".plan.json", cm, pl, rp, rr, st);
    st.min_access = least_access(counts);
    write_plan_stats(out, cell, st, cm.cdl_devices, counts);
    std::printf("%s: %d sites (%s), %zu fingers, placed in %.2f s, routed in %.2f s, %d placement(s), rung %s, min pin access %d\n",
                cell.c_str(), st.sites, st.width_proved_min ? "proved minimal" : "not proved minimal", pl.col.size(),
                st.place_seconds, st.route_seconds, st.placements_tried, st.stage.c_str(), st.min_access);
    return 0;
}

