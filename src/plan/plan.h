#pragma once
#include "place/cell.h"
#include "place/placer.h"
#include "route/router.h"
#include "util/rect.h"
#include <map>
#include <string>
#include <vector>

namespace senrec {
struct PlanStats {
    int sites = 0;
    bool width_proved_min = false;
    double place_seconds = 0, route_seconds = 0;
    int placements_tried = 0;
    int min_access = -1;
    std::string stage;   // the routing ladder's rung that routed the cell (place-route; docs/design.md)
    std::string ladder;  // every rung tried, its placements and why it did not route
    double pitch = 0;    // channel track pitch used (0: the Metal1 grid)
};
// The LEF use of a pin, for the plan's "pin_use": a pin on a source/drain drives (OUTPUT), one on
// gates only is an INPUT; power-clocks are clock inputs; the rails are power and ground. Devs:
// any devices with source/drain nets s and d.
template <class Devs>
std::string pin_use(const std::string& pn, bool power_clock, const Devs& devs) {
    if (pn == "VDD") return "INOUT POWER";
    if (pn == "VSS") return "INOUT GROUND";
    if (power_clock) return "INPUT CLOCK";
    for (const auto& d : devs)
        if (d.s == pn || d.d == pn) return "OUTPUT SIGNAL";
    return "INPUT SIGNAL";
}
// The fewest free Metal2 tracks of any signal pin (specification §2.3) in a pin -> count map: the
// one least of every report and log that gives it; -1 for a cell without signal pins.
int least_access(const std::map<std::string, int>& counts);
// One rectangle of a plan (um): a shape or a pin, its layer and net.
struct PlanShape { std::string layer, net; double x1, y1, x2, y2; };
// A plan file's number ("%.3f").
std::string plan_num(double v);
// The template's frame of a cell `sites` wide: the VSS/VDD rails (also as pins), NWell, the pSD
// bands and prBoundary.
void add_frame(int sites, std::vector<PlanShape>& shapes, std::vector<PlanShape>& pins);
// The plan's "taps" entries: one ptap1 and one ntap1 PCell per site (0.48 um each, one contact
// 0.16 um from each end), so that contacts keep Cnt.b across every abutment whatever the width.
std::string taps_json(int sites);
// The plan's "shapes" and "pins" entries.
std::string shapes_json(const std::vector<PlanShape>& shapes);
std::string pins_json(const std::vector<PlanShape>& pins);
// Whether a Via1 at (x, y) lands inside `rects` with its Metal1 enclosure (pin access: where a
// router's Via1 fits on a pin's Metal1), and the heights where it does at x (5 nm steps over the
// rectangles' extent).
bool via1_lands(double x, double y, const std::vector<Rect>& rects);
std::vector<double> via1_landings(double x, const std::vector<Rect>& rects);
// The solver's pin-access counts (DIR/CELL.pins.solver, compared with the GDS checker's) and the
// stats row (DIR/CELL.stats, read by report-cells); `extra` lines are appended to the stats.
void write_plan_stats(const std::string& dir, const std::string& cell, const PlanStats& st, int transistors,
                      const std::map<std::string, int>& counts, const std::string& extra = "");
// Writes the plan (JSON): PCell instances, taps, shapes by layer and net, pins, pin access.
// Returns the pin-access count of every signal pin, measured on the pin shapes written.
std::map<std::string, int> write_plan(const std::string& path, const CellModel& c, const Placement& p, const RouteProblem& rp,
                const RouteResult& rr, const PlanStats& st);
}  // namespace senrec
