#include "views/gds.h"
#include "util/error.h"
#include <cmath>
#include <fstream>
#include <set>

namespace senrec {
namespace {
int32_t be32(const unsigned char* p) { return (int32_t)((p[0] << 24) | (p[1] << 16) | (p[2] << 8) | p[3]); }
int16_t be16(const unsigned char* p) { return (int16_t)((p[0] << 8) | p[1]); }
double real8(const unsigned char* p) {
    int sign = p[0] & 0x80 ? -1 : 1;
    int exp = (p[0] & 0x7f) - 64;
    double mant = 0;
    for (int i = 1; i < 8; ++i) mant = mant * 256 + p[i];
    return sign * mant / std::pow(2.0, 56) * std::pow(16.0, exp);
}
// split a rectilinear polygon into rectangles: slabs between consecutive distinct y values
std::vector<Rect> to_rects(const std::vector<std::pair<double, double>>& pts, const std::string& path) {
    std::set<double> ys;
    for (const auto& p : pts) ys.insert(p.second);
    std::vector<double> yv(ys.begin(), ys.end());
    std::vector<Rect> out;
    size_t n = pts.size();
    for (size_t i = 0; i < n; ++i) {
        const auto& a = pts[i];
        const auto& b = pts[(i + 1) % n];
        if (std::fabs(a.first - b.first) > 1e-9 && std::fabs(a.second - b.second) > 1e-9)
            throw Error(path + ": non-rectilinear polygon (not written by senrec?)");
    }
    for (size_t s = 0; s + 1 < yv.size(); ++s) {
        double ym = (yv[s] + yv[s + 1]) / 2;
        std::vector<double> xs;  // crossings of vertical edges with the slab's mid line
        for (size_t i = 0; i < n; ++i) {
            const auto& a = pts[i];
            const auto& b = pts[(i + 1) % n];
            if (std::fabs(a.first - b.first) > 1e-9) continue;
            double lo = std::min(a.second, b.second), hi = std::max(a.second, b.second);
            if (ym > lo && ym < hi) xs.push_back(a.first);
        }
        std::sort(xs.begin(), xs.end());
        for (size_t k = 0; k + 1 < xs.size(); k += 2) out.push_back({xs[k], yv[s], xs[k + 1], yv[s + 1]});
    }
    return out;
}
}  // namespace

GdsCell read_gds_cell(const std::string& path, const std::string& cell) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot open GDS '" + path + "'");
    std::vector<unsigned char> buf((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    double uu = 0.001;  // database unit in user units (um)
    GdsCell out;
    bool in_cell = false, found = false;
    int layer = 0, dtype = 0, kind = 0;  // kind: 1 boundary, 2 text
    std::vector<std::pair<double, double>> xy;
    std::string str;
    for (size_t pos = 0; pos + 4 <= buf.size();) {
        int len = (buf[pos] << 8) | buf[pos + 1];
        int rec = buf[pos + 2];
        if (len < 4 || pos + len > buf.size()) throw Error(path + ": corrupt GDS record at byte " + std::to_string(pos));
        const unsigned char* d = &buf[pos + 4];
        int dl = len - 4;
        switch (rec) {
            case 0x03: if (dl >= 16) uu = real8(d + 8) / 1e-6; break;  // UNITS: metres per dbu -> um
            case 0x06: {                                                  // STRNAME
                std::string nm((const char*)d, dl);
                while (!nm.empty() && nm.back() == '\0') nm.pop_back();
                in_cell = nm == cell;
                found |= in_cell;
                if (in_cell) out.name = nm;
                break;
            }
            case 0x07: in_cell = false; break;  // ENDSTR
            case 0x08: kind = 1; xy.clear(); break;  // BOUNDARY
            case 0x0C: kind = 2; xy.clear(); str.clear(); break;  // TEXT
            case 0x0A: case 0x0B:                // SREF / AREF
                if (in_cell) throw Error(path + ": cell " + cell + " has references (expected a flat cell)");
                kind = 0;
                break;
            case 0x09: case 0x2D: kind = 0; break;  // PATH, BOX: not written by senrec
            case 0x0D: layer = be16(d); break;
            case 0x0E: case 0x16: dtype = be16(d); break;  // DATATYPE, TEXTTYPE
            case 0x10:
                for (int i = 0; i + 8 <= dl; i += 8) xy.push_back({be32(d + i) * uu, be32(d + i + 4) * uu});
                break;
            case 0x19: str.assign((const char*)d, dl); while (!str.empty() && str.back() == '\0') str.pop_back(); break;
            case 0x11:  // ENDEL
                if (in_cell && kind == 1 && xy.size() >= 4) {
                    xy.pop_back();  // closing point
                    auto rs = to_rects(xy, path);
                    auto& v = out.shapes[{layer, dtype}];
                    v.insert(v.end(), rs.begin(), rs.end());
                } else if (in_cell && kind == 2 && !xy.empty()) {
                    out.texts.push_back({layer, dtype, str, xy[0].first, xy[0].second});
                }
                kind = 0;
                break;
            default: break;
        }
        pos += len;
    }
    if (!found) throw Error(path + ": no cell '" + cell + "'");
    return out;
}
std::map<std::string, std::vector<std::vector<Rect>>> labelled_pieces(const GdsCell& g, int layer) {
    std::map<std::string, std::vector<std::vector<Rect>>> out;
    auto it = g.shapes.find({layer, 2});
    if (it == g.shapes.end()) return out;
    const std::vector<Rect>& rs = it->second;
    const std::vector<int> piece = pieces_of(rs);
    const std::vector<std::vector<Rect>> grouped = grouped_pieces(rs, piece);
    std::map<std::string, std::set<int>> named;  // label -> the pieces it falls on
    for (const auto& t : g.texts)
        if (t.layer == layer && t.datatype == 25)
            for (size_t i = 0; i < rs.size(); ++i)
                if (rs[i].contains(t.x, t.y)) named[t.text].insert(piece[i]);
    for (const auto& [name, ks] : named)
        for (int k : ks) out[name].push_back(grouped[k]);
    return out;
}

}  // namespace senrec
