#include "util/straps.h"
#include "util/error.h"
#include "util/template.h"
#include <cmath>
#include <cstdio>
#include <set>

namespace senrec {

const Straps& Straps::get() {
    static Straps s = [] {
        const Template& T = Template::get();
        Straps r;
        const double m1o = T.num("m1_offset"), m1p = T.num("m1_pitch"), H = T.num("cell_height");
        const double v2 = T.num("via2_size"), v2e = T.num("via2_endcap"), y0 = T.num("pc_pin_y0"), y1 = T.num("pc_pin_y1");
        r.width = T.num("strap_width");
        r.keep = T.num("m3_space");
        r.land_half_y = v2 / 2 + v2e;
        r.land_half_x = v2 / 2 + T.num("via2_enclosure");
        std::set<int> seen;
        const int ln = T.line("strap_tracks");
        for (double v : T.list("strap_tracks")) {
            int k = (int)std::lround(v);
            if (std::fabs(v - k) > 1e-9 || !seen.insert(k).second) {
                char b[32];
                std::snprintf(b, sizeof b, "%g", v);
                throw Error(T.path(), ln, std::string("strap_tracks: '") + b + "' is not a distinct whole Metal3 track");
            }
            double y = m1o + m1p * k;
            if (y - r.width / 2 < 0 || y + r.width / 2 > H)
                throw Error(T.path(), ln, "strap_tracks: track " + std::to_string(k) + " is outside the cell height");
            if (y - r.land_half_y < y0 - 1e-9 || y + r.land_half_y > y1 + 1e-9)
                throw Error(T.path(), ln, "strap_tracks: track " + std::to_string(k) + ": its Via2 does not land on the power-clock bar pc_pin_y0..pc_pin_y1");
            r.tracks.push_back(k);
            r.y.push_back(y);
        }
        return r;
    }();
    return s;
}

int Straps::violates(double y1, double y2) const {
    for (size_t p = 0; p < y.size(); ++p) {
        const double lo = y[p] - width / 2 - keep, hi = y[p] + width / 2 + keep;
        if (y1 < hi - 1e-6 && y2 > lo + 1e-6) return (int)p + 1;
    }
    return 0;
}

Rect Straps::landing(int phase, double x) const {
    const double yc = y.at(phase - 1);
    return {x - land_half_x, yc - land_half_y, x + land_half_x, yc + land_half_y};
}

bool is_power_clock(const std::string& pin) {
    return pin == "PC" || (pin.size() == 3 && pin[0] == 'P' && pin[1] == 'C' && pin[2] >= '1' && pin[2] <= '9');
}

std::vector<std::string> strap_problems(const std::string& where, const std::vector<Rect>& m3,
                                        const std::map<std::string, std::vector<std::vector<Rect>>>& pc_pieces) {
    const Straps& s = Straps::get();
    std::vector<std::string> out;
    char buf[256];
    for (const auto& r : m3)
        if (int p = s.violates(r.y1, r.y2)) {
            std::snprintf(buf, sizeof buf, "%s: Metal3 %.3f %.3f %.3f %.3f within %.3f um of the phase-%d strap (Metal3 track %d, y %.3f +- %.3f)",
                          where.c_str(), r.x1, r.y1, r.x2, r.y2, s.keep, p, s.tracks[p - 1], s.y[p - 1], s.width / 2);
            out.push_back(buf);
        }
    for (const auto& [pin, pieces] : pc_pieces)
        for (const auto& piece : pieces) {
            double lo = 1e9, hi = -1e9;
            for (const auto& r : piece) { lo = std::min(lo, r.x1); hi = std::max(hi, r.x2); }
            for (size_t p = 1; p <= s.y.size(); ++p) {
                Rect l = s.landing((int)p, (lo + hi) / 2);
                if (!covered(l, piece)) {
                    std::snprintf(buf, sizeof buf, "%s: power-clock %s's Metal2 at x %.3f..%.3f does not cover the Via2 landing %.3f %.3f %.3f %.3f of the phase-%zu strap",
                                  where.c_str(), pin.c_str(), lo, hi, l.x1, l.y1, l.x2, l.y2, p);
                    out.push_back(buf);
                }
            }
        }
    return out;
}
}  // namespace senrec
