#pragma once
#include "place/cell.h"
#include "place/placer.h"
#include "route/router.h"
#include <map>
#include <string>

namespace senrec {
struct PlanStats {
    int sites = 0;
    bool width_proved_min = false;
    double place_seconds = 0, route_seconds = 0;
    int placements_tried = 0;
    int min_access = -1;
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
// Writes the plan (JSON): PCell instances, taps, shapes by layer and net, pins, pin access.
// Returns the pin-access count of every signal pin, measured on the pin shapes written.
std::map<std::string, int> write_plan(const std::string& path, const CellModel& c, const Placement& p, const RouteProblem& rp,
                const RouteResult& rr, const PlanStats& st);
}  // namespace senrec
