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
    PlanStats st;
    Placement first, pl;
    int min_cols = 1;
    const int kTriesPerWidth = 6, kExtraSites = 4;
    bool done = false;
    RouteProblem rp;
    RouteResult rr;
    std::string last_why;
    // Stage 0: Metal1/GatPoly channel only. Widths in order: the minimal placement width first;
    // for each width a few placements.
    // Stage 1 (only when stage 0 finds nothing): cross-coupled pairs placed nested, Metal2
    // jumpers on free Metal2 tracks, several Via1s on a power-clock's bar, and the larger
    // routing budget route_det_limit_jumpers; a few placements at the minimal width.
    const int kStage1Tries = 2;
    // (a generator input with `second_stage: true` starts there: stage 0 is known to fail)
    // Stage 2, the knot-aware stage, only for a generator input with `knots: true` (and then
    // only it): the knot-aware placer (fewest enclosed gates), power-clock source/drains joined
    // to their bar in the row (use_bar_vias), jumpers, budget route_det_limit_knots;
    // knot_tries placements at the minimal width (docs/design.md).
    const Template& TT = Template::get();
    const int kTries2 = cm.knots ? (int)TT.num("knot_tries") : 0;
    for (int stage = cm.knots ? 2 : cm.second_stage ? 1 : 0; stage < (cm.knots ? 3 : 2) && !done; ++stage)
    for (int extra = 0; extra <= (stage == 0 ? kExtraSites : 0) && !done; ++extra) {
        auto placer_w = make_cpsat_placer(cm, stage == 1, stage == 2);
        for (int t = 0; t < (stage == 0 ? kTriesPerWidth : stage == 1 ? kStage1Tries : kTries2) && !done; ++t) {
            Placement p;
            // a wider try spreads the devices: at least `extra` more columns than the first
            // placement, so the placer opens diffusion breaks where wires need room
            if (!placer_w->next(p, extra == 0 || st.placements_tried == 0 ? min_cols : first.columns + extra)) break;
            st.place_seconds += p.seconds;
            ++st.placements_tried;
            if (st.placements_tried == 1) first = p;
            int sites = std::max({g.sites_for(p.columns), g.sites_for_pcs((int)cm.pcs.size()), cm.min_sites}) + extra;
            if (sites < 1) sites = 1;
            rp = make_route_problem(cm, p, sites);
            rp.jumpers = stage >= 1;
            if (stage == 2) {
                use_bar_vias(rp);
                rp.det_limit = TT.num("route_det_limit_knots");
            }
            // SENREC_ROUTE_DIAG=N (a debugging aid, docs/design.md): diagnose placements N, N+1, ...
            // (counted over all stages from 1) instead of routing them
            if (const char* dg = std::getenv("SENREC_ROUTE_DIAG")) rp.diagnose = st.placements_tried >= std::max(1, std::atoi(dg));
            rr = router->route(rp);
            st.route_seconds += rr.seconds;
            if (verbose && std::getenv("SENREC_VERBOSE_PLACE"))
                for (size_t i = 0; i < cm.devs.size(); ++i)
                    std::fprintf(stderr, "    %s %s col %d flip %d: %s\n", cm.devs[i].name.c_str(), cm.devs[i].pmos ? "P" : "N",
                                 p.col[i], (int)p.flip[i], [&] { std::string s; for (int k = 0; k <= cm.devs[i].ng; ++k) s += cm.devs[i].sd(k, p.flip[i]) + " "; return s; }().c_str());
            if (verbose)
                std::fprintf(stderr, "  placement %d (stage %d): %d columns, %d sites, %zu tracks%s: %s (%.2f s)\n",
                             st.placements_tried, stage, p.columns, sites, rp.track_y.size(),
                             p.enclosed >= 0 ? (", " + std::to_string(p.enclosed) + " enclosed gates").c_str() : "",
                             rr.ok ? "routed" : rr.why.c_str(), rr.seconds);
            if (rr.ok) { pl = p; done = true; st.sites = sites; }
            else last_why = rr.why;
        }
    }
    if (!done && st.placements_tried == 0) last_why = "the placer found no placement within its budget";
    if (!done) throw Error(cdl + ": cell " + cell + " could not be routed (" + last_why + ") after " +
                           std::to_string(st.placements_tried) + " placements");
    // a min_sites that widens a cell with devices beyond its placement is a choice, not a proof
    const int placed_sites = std::max(g.sites_for(first.columns), g.sites_for_pcs((int)cm.pcs.size()));
    st.width_proved_min = first.width_proved_min && st.sites == std::max(placed_sites, cm.min_sites) &&
                          (cm.devs.empty() || cm.min_sites <= placed_sites);
    mkdir(out.c_str(), 0777);
    auto counts = write_plan(out + "/" + cell + ".plan.json", cm, pl, rp, rr, st);
    for (const auto& [pin, n] : counts) st.min_access = st.min_access < 0 ? n : std::min(st.min_access, n);
    write_plan_stats(out, cell, st, cm.cdl_devices, counts);
    std::printf("%s: %d sites (%s), %zu fingers, placed in %.2f s, routed in %.2f s, %d placement(s), min pin access %d\n",
                cell.c_str(), st.sites, st.width_proved_min ? "proved minimal" : "not proved minimal", pl.col.size(),
                st.place_seconds, st.route_seconds, st.placements_tried, st.min_access);
    return 0;
}

