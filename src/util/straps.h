#pragma once
// The block's power-clock straps as the template names them (tech/template.txt: strap_tracks,
// strap_width): one Metal3 strap per phase along every row, on Metal3 track strap_tracks[p-1]
// (y = m1_offset + k * m1_pitch), joined by a Via2 to every power-clock bar of that phase.
// Every cell keeps its Metal3 m3_space away from every strap, and every power-clock bar covers
// every strap's Via2 landing (the Via2 with via2_endcap of Metal2 above and below).
#include "util/rect.h"
#include <map>
#include <string>
#include <vector>

namespace senrec {
struct Straps {
    std::vector<int> tracks;   // Metal3 track of phase 1, 2, ...
    std::vector<double> y;     // their centre lines
    double width = 0, keep = 0;  // strap width; a cell's Metal3 keeps `keep` (m3_space) from its edges
    double land_half_y = 0;    // Via2 landing: half height of the Metal2 a bar needs (via2/2 + via2_endcap)
    double land_half_x = 0;    //   and half width (via2/2 + via2_enclosure, V2.c)
    // read and validated from the template: tracks integral, distinct, within the cell, and each
    // strap's Via2 landing inside the bar pc_pin_y0..pc_pin_y1 (template error otherwise)
    static const Straps& get();
    // does a Metal3 shape spanning y1..y2 come closer than `keep` to a strap? returns the phase
    // (1-based) of the first strap it violates, 0 if none
    int violates(double y1, double y2) const;
    // the Metal2 a bar centred at x needs for the Via2 of phase p's strap
    Rect landing(int phase, double x) const;
};
// One cell's strap problems, as messages: every Metal3 rectangle `m3` that comes within the keep-out
// of a strap, and every power-clock pin piece (pin -> connected pieces, each its rectangles) that
// does not cover every strap's Via2 landing at its centre. `where` names the cell (and view).
std::vector<std::string> strap_problems(const std::string& where, const std::vector<Rect>& m3,
                                        const std::map<std::string, std::vector<std::vector<Rect>>>& pc_pieces);
// a power-clock pin name: PC or PC1..PC9 (cells/README.md)
bool is_power_clock(const std::string& pin);
}  // namespace senrec
