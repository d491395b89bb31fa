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
// Writes the plan (JSON): PCell instances, taps, shapes by layer and net, pins, pin access.
// Returns the pin-access count of every signal pin, measured on the pin shapes written.
std::map<std::string, int> write_plan(const std::string& path, const CellModel& c, const Placement& p, const RouteProblem& rp,
                const RouteResult& rr, const PlanStats& st);
}  // namespace senrec
