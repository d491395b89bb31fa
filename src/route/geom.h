#pragma once
// Geometry shared by the router and the plan writer, all derived from tech/template.txt.
#include "util/template.h"
#include <cmath>

namespace senrec {
struct Geom {
    double H, site, x0, xr, colp, half, sdw, goff, glen, ny0, py1, m1p, m1o, m2p, m2o, trunk_w, trunk_end, pad, cont, via,
        via_end, m1s, area, m2w, m2_end, grid;
    int pc_first, pc_step;
    Geom() {
        const Template& T = Template::get();
        H = T.num("cell_height"); site = T.num("site_width"); x0 = T.num("x_margin"); xr = T.num("x_margin_right");
        colp = T.num("col_pitch"); half = colp / 2; sdw = T.num("sd_width"); goff = T.num("gate_offset");
        glen = T.num("gate_length"); ny0 = T.num("nmos_y0"); py1 = T.num("pmos_y1");
        m1p = T.num("m1_pitch"); m1o = T.num("m1_offset"); m2p = T.num("m2_pitch"); m2o = T.num("m2_offset");
        trunk_w = T.num("trunk_width"); trunk_end = T.num("trunk_endcap"); pad = T.num("poly_pad");
        cont = T.num("cont_size"); via = T.num("via1_size"); via_end = T.num("via1_endcap");
        m1s = T.num("m1_space"); area = T.num("m1_min_area");
        m2w = T.num("m2_width"); m2_end = T.num("m2_jumper_endcap");
        grid = T.num("mfg_grid");
        pc_first = (int)T.num("pc_first_track"); pc_step = (int)T.num("pc_track_step");
    }
    // v on the manufacturing grid, rounded up or down
    double on_grid(double v, bool up) const {
        return (up ? std::ceil(v / grid - 1e-6) : std::floor(v / grid + 1e-6)) * grid;
    }
    // the fixed column rule: Metal2 track of power-clock pin k
    int pc_track(int k) const { return pc_first + k * pc_step; }
    // cells must be wide enough for n power-clock pins
    int sites_for_pcs(int n) const { return n == 0 ? 1 : pc_track(n - 1) + 1; }
    // x of half-column h: even h = S/D contact column h/2, odd h = gate between columns
    double X(int h) const { return x0 + sdw / 2 + half * h; }
    double track_y(int k) const { return m1o + m1p * k; }
    double m2_x(int j) const { return m2o + m2p * j; }
    // cell width in sites for a placement of `columns` S/D columns
    int sites_for(int columns) const {
        if (columns <= 0) return 1;
        double right = x0 + colp * (columns - 1) + sdw + xr;
        return (int)std::ceil(right / site - 1e-9);
    }
    // largest half-column a trunk may reach in a cell of `sites`
    int h_max(int sites) const { return (int)std::floor((sites * site - 0.09 - trunk_end - X(0)) / half + 1e-9); }
    // Metal1 pad holding a Via1 (sides: Via1 + 2 x 0.01 = trunk width)
    double via_pad_half() const { return trunk_w / 2; }
    // largest offset of a power-clock bar from a source/drain column for a Via1 pad on the bar
    // that keeps M1.b from the neighbouring source/drain strips (0.16 wide, one column away)
    double bar_reach() const { return colp - 0.08 - m1s - via_pad_half(); }
    // strip top of an S/D region that must grow to the Metal1 minimum area
    double strip_len(double w) const { return std::max(w, area / 0.16); }
};
}  // namespace senrec
