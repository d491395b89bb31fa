#pragma once
// Routing stage: one Metal1 trunk per net on a channel track between the rows, Metal1
// source/drain branches, GatPoly gate branches with a contact on the trunk, Metal2 power-clock
// pins in their fixed columns. Routers sit behind this interface.
#include "place/cell.h"
#include "place/placer.h"
#include "route/geom.h"
#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

namespace senrec {

struct Term {
    std::string net;
    bool prow = false;   // PMOS row
    bool gate = false;   // gate (GatPoly branch) or source/drain (Metal1 branch)
    int h = 0;           // half-column
    int dev = 0;         // device index
};

struct RouteProblem {
    const CellModel* cell = nullptr;
    const Placement* place = nullptr;
    int sites = 0;
    std::vector<Term> terms;
    std::vector<std::string> nets;        // nets that get a trunk
    std::set<std::string> pin_nets;       // signal pins: need >= min_access free Metal2 tracks
    std::map<std::string, int> min_access;  // signal pin -> free Metal2 tracks (the generator input's pin_access)
    std::map<std::string, int> pc_track;  // power-clock pin -> Metal2 track index
    std::vector<double> track_y;          // usable channel tracks, bottom to top
    std::vector<int> free_m2;             // Metal2 tracks not taken by power-clock pins
    bool jumpers = false;                 // allow Metal2 jumpers on free Metal2 tracks
    // diagnosis: do not route; name a deletion-minimal set of requirements and rule classes that
    // cannot hold together (RouteResult::conflict, conflict_rules; why = "diagnosis only"),
    // printed on stderr too when SENREC_ROUTE_DIAG is set
    bool diagnose = false;
    double det_limit = 0;                 // feasibility budget (0: route_det_limit, or _jumpers with jumpers)
    // twin rails: half-column h mirrors onto mirror2 - h; the router prices every piece of
    // net a whose mirror image is not net b, for each pair (a, b) here: the twin rails
    // (a, its twin) and the nets shared by a mirrored device pair (a, a)
    int mirror2 = -1;
    int mirror_lo = 0;                    // twin region: half-columns mirror_lo .. mirror2 - mirror_lo
    std::vector<std::pair<std::string, std::string>> mirror_nets;
    // Power-clock source/drains joined to their pin's Metal2 bar by a Via1 inside the row (the
    // bar runs over both rows): no branch into the channel. See use_bar_vias().
    std::vector<Term> bar_terms;
};

// A routed piece on the channel grid (half-column h, track k). k = -1 is the NMOS row
// (a branch from the device up to track 0), k = T is the PMOS row.
struct Seg {
    std::string net;
    enum Kind { M1H, M1V, POV, POH, CONT, M1NODE, VIA1, M2V, M2NODE } kind;
    int h, k;     // start (M1H: h..h+1 on track k; M1V/POV: track k..k+1 in column h);
                  // VIA1, M2V, M2NODE: h is the Metal2 track j
};

struct RouteResult {
    bool ok = false;
    std::string why;
    std::vector<Seg> segs;
    std::map<std::string, std::vector<int>> pc_track_k;  // power-clock -> channel tracks of its Via1s on its bar
    std::set<int> m2_used;                           // free Metal2 tracks taken by jumpers
    double seconds = 0;
    // the feasibility solve's verdict: proved unroutable, or out of its budget (neither when routed)
    bool infeasible = false, out_of_budget = false;
    // diagnosis (rp.diagnose): a deletion-minimal set of requirements that cannot hold together
    // ("connect y", "access a", "column PC1") and the rule classes that conflict needs; empty
    // when the diagnosis could not prove a conflict within its budget
    std::vector<std::string> conflict, conflict_rules;
};

// The channel tracks (y, bottom to top) between the cell's rows, which its devices' widths set:
// on the Metal1 grid, or channel_pitch apart from the lowest legal y on the manufacturing grid.
std::vector<double> channel_track_y(const CellModel& c, double channel_pitch = 0);
// channel_pitch: channel tracks that far apart from the lowest legal y on the manufacturing grid
// (place-route's narrow-channel rungs, or the generator input's channel_pitch); 0: the Metal1 grid
RouteProblem make_route_problem(const CellModel& c, const Placement& p, int sites, double channel_pitch = 0);

// Knot-aware stage: a power-clock source/drain whose column lies within bar_reach of its pin's
// Metal2 bar is joined to the bar by a Via1 on a Metal1 pad inside the row; those terminals leave
// rp.terms for rp.bar_terms, and a power-clock left with no terminal leaves rp.nets.
void use_bar_vias(RouteProblem& rp);
// y of that Via1 (on the manufacturing grid) for a device of the given row and finger width
double bar_via_y(const Geom& g, bool pmos, double wf);

class Router {
public:
    virtual ~Router() = default;
    virtual RouteResult route(const RouteProblem& rp) = 0;
};
std::unique_ptr<Router> make_cpsat_router();

// Half-column window of a Via1 on Metal2 track x: a trunk [L, R] holds it when L <= lo and R >= hi.
void via_window(const Geom& g, double x, int* lo, int* hi);

}  // namespace senrec
