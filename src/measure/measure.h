#pragma once
// senrec measure / fit: the energy maths of a post-layout bench.
//
// A bench (spice/bench.py) writes a measure spec beside its ngspice deck:
//   cell NAME | corner C | fault F | vdd V | T SECONDS | period_T P | hold_T H | cycles N | skip S
//   line VCOL ICOL ramp K pc|in   a line shaped like phase K (the cell's own power-clock, or a
//                                 dual-rail input driven like the previous phase)
//   line VCOL ICOL static         a DC supply or a static CMOS input
//   output K PIN [PIN]            output pins evaluated by phase K
//   cycledata C BITS              the input bits the cell sees in cycle C
//   edge T0 PERIOD                static CMOS benches: input edge times T0 + c*PERIOD (delay origin)
// Timing: phase K of cycle C ramps up over [(K + (C+1)P) T, +T], holds H*T, ramps down over T.
// read_spec refuses (file:line) a spec it cannot use as one bench: a key other than line, output
// and cycledata given twice; two lines of one current or voltage column (a supply counted twice);
// an output pin or a cycle's data given twice; cycledata bits other than 0/1 or of unequal width;
// no cell, corner, vdd, T or cycles line; hold_T + 2 > period_T; a power-clock phase outside
// 0..period_T, an input's outside 0..period_T + 1; an output phase outside 0..period_T, or
// without a power-clock line of its phase where the spec has power-clock lines, or other than 0
// in a static bench (an edge line). spice/second.py's parse_spec refuses the same.
#include <map>
#include <string>
#include <vector>

#include "sim/simcheck.h"

namespace senrec {
namespace measure {

struct Line {
    std::string vcol, icol;
    bool ramp = false;
    int phase = 0;
    std::string role;  // a ramped line's: pc (a power-clock) or in (a dual-rail input)
    int n = 0;         // its line in the spec
};
struct Output {
    int phase = 0;
    int n = 0;
    std::vector<std::string> pins;
};
struct Spec {
    std::string path, cell, corner, fault = "none";
    double vdd = 1.2, T = 0;
    int P = 4, H = 1, cycles = 0, skip = 1;
    double edge0 = -1, edge_period = 0;  // static CMOS benches
    std::vector<Line> lines;
    std::vector<Output> outputs;
    std::map<int, std::string> cycledata;
};
Spec read_spec(const std::string& path);

// one line's energy per steady-state cycle, J: net, drawn (the positive part of v*i), and for a
// ramped line the net energy in each part of its own phase (up + hold - down + low = net)
struct LineEnergy {
    std::string name;  // the line's voltage column without v( )
    bool ramp = false;
    double net = 0, in = 0, up = 0, hold = 0, down = 0, low = 0;
};
struct Result {
    double e_cycle = 0;       // net energy into the cell per steady-state cycle (all lines), J
    double e_in = 0;          // energy drawn: per line, the integral of the positive part of v*i, per cycle
    double e_up = 0;          // delivered on the ramps up (ramped lines), per cycle
    double e_down = 0;        // returned on the ramps down (ramped lines), per cycle
    double e_hold = 0;        // net, while the ramped lines hold high, per cycle
    double e_low = 0;         // net, while the ramped lines are low, per cycle
    double e_static = 0;      // from static lines, per cycle
    double recovered = 0;     // 1 - e_cycle / e_in (specification §5.5; Ye & Roy §6)
    double ramp_return = 0;   // e_down / e_up: returned over delivered on the ramps alone
    std::vector<LineEnergy> by_line;
    double q_pc = 0;          // charge the ramped lines (power-clocks and dual-rail inputs) deliver on
                              // their ramps up, per cycle, C: what the clock network sees
    double delay_mean = -1, delay_max = -1;  // s; -1: no output crossing measured
    int delay_count = 0;
    // per (previous inputs > inputs): mean power-clock charge and energy per cycle
    std::map<std::string, std::pair<double, double>> by_data;  // bits -> (q, e)
    std::map<std::string, int> by_data_n;
    // per clock phase and history class (inputs repeated / changed): (max - min) / mean of the
    // group charges; balance is the worst; -1: no class has two input combinations; NaN: a class's
    // charge is out of range (not finite), which no bound passes
    double balance = -1;
    int balance_phase = -1;                       // the phase where it was found
    double spread_repeat = 0, spread_change = 0;  // mean charge of the repeat / change classes
    std::vector<std::pair<int, double>> q_per_cycle, e_per_cycle;
};
Result measure(const sim::Table& t, const Spec& s);

struct FitPoint {
    double T, E, q;  // ramp time, energy per cycle, ramped-line charge per cycle
};
struct Fit {
    double a = 0, b = 0;         // E = a/T + b
    double C = 0, R = 0, Vt = 0;  // a = R C^2 Vdd^2, b = C Vt^2 / 2, C = q / Vdd (slowest point)
    double residual = 0;          // max |E_fit - E| / E over the points
    double rms = 0;               // rms of the relative deviations
};
Fit fit(const std::vector<FitPoint>& pts, double vdd);

}  // namespace measure
}  // namespace senrec
