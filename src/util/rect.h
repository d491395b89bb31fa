#pragma once
// Axis-aligned rectangles in micrometres and the one geometric test the checks need.
#include <algorithm>
#include <numeric>
#include <vector>

namespace senrec {
struct Rect {
    double x1, y1, x2, y2;
    double area() const { return (x2 - x1) * (y2 - y1); }
    bool contains(double x, double y) const { return x >= x1 && x <= x2 && y >= y1 && y <= y2; }
};
// Is r covered by the union of `by`? (subtract each rectangle, keep the leftover pieces)
inline bool covered(const Rect& r, const std::vector<Rect>& by, double eps = 1e-6) {
    std::vector<Rect> left{r};
    for (const auto& c : by) {
        std::vector<Rect> next;
        for (const auto& p : left) {
            if (c.x1 >= p.x2 - eps || c.x2 <= p.x1 + eps || c.y1 >= p.y2 - eps || c.y2 <= p.y1 + eps) {
                next.push_back(p);
                continue;
            }
            if (c.x1 > p.x1 + eps) next.push_back({p.x1, p.y1, c.x1, p.y2});
            if (c.x2 < p.x2 - eps) next.push_back({c.x2, p.y1, p.x2, p.y2});
            double xa = std::max(p.x1, c.x1), xb = std::min(p.x2, c.x2);
            if (c.y1 > p.y1 + eps) next.push_back({xa, p.y1, xb, c.y1});
            if (c.y2 < p.y2 - eps) next.push_back({xa, c.y2, xb, p.y2});
        }
        left.swap(next);
        if (left.empty()) return true;
    }
    return left.empty();
}
// Do a and b touch or overlap (shared edges count)?
inline bool touch(const Rect& a, const Rect& b, double eps = 1e-6) {
    return a.x1 <= b.x2 + eps && b.x1 <= a.x2 + eps && a.y1 <= b.y2 + eps && b.y1 <= a.y2 + eps;
}
// Connected pieces of a set of rectangles (touching ones joined): the piece of every rectangle,
// numbered 0, 1, ... in the order of each piece's first rectangle
inline std::vector<int> pieces_of(const std::vector<Rect>& rs) {
    std::vector<int> par(rs.size());
    std::iota(par.begin(), par.end(), 0);
    auto find = [&](int x) { while (par[x] != x) x = par[x] = par[par[x]]; return x; };
    for (size_t i = 0; i < rs.size(); ++i)
        for (size_t j = i + 1; j < rs.size(); ++j)
            if (touch(rs[i], rs[j])) par[find((int)i)] = find((int)j);
    std::vector<int> num(rs.size(), -1), out(rs.size());
    int n = 0;
    for (size_t i = 0; i < rs.size(); ++i) {
        int& k = num[find((int)i)];
        if (k < 0) k = n++;
        out[i] = k;
    }
    return out;
}
// The same pieces as lists of their rectangles
inline std::vector<std::vector<Rect>> grouped_pieces(const std::vector<Rect>& rs, const std::vector<int>& piece) {
    std::vector<std::vector<Rect>> out;
    for (size_t i = 0; i < rs.size(); ++i) {
        if (piece[i] >= (int)out.size()) out.resize(piece[i] + 1);
        out[piece[i]].push_back(rs[i]);
    }
    return out;
}
}  // namespace senrec
