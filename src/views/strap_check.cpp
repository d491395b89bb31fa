// strap-check: a cell's GDS leaves the block's power-clock straps room (tech/template.txt:
// strap_tracks, strap_width): no Metal3 within m3_space of a strap track, and every power-clock
// pin's Metal2 (each labelled piece) covers the Via2 landing of every strap. Reads the GDS alone.
//   senrec strap-check --build DIR CELL...     (DIR/CELL/CELL.gds)
//   senrec strap-check --gds FILE --cell NAME
#include "commands.h"
#include "util/cli.h"
#include "util/error.h"
#include "util/straps.h"
#include "views/gds.h"
#include <cstdio>

using namespace senrec;

namespace {
std::vector<std::string> check_gds(const std::string& path, const std::string& cell) {
    GdsCell g = read_gds_cell(path, cell);
    std::vector<Rect> m3 = g.shapes[{30, 0}];
    for (const auto& r : g.shapes[{30, 2}]) m3.push_back(r);
    // labelled pieces of Metal2.pin (touching rectangles joined)
    const auto& rs = g.shapes[{10, 2}];
    const std::vector<int> piece = pieces_of(rs);
    std::map<std::string, std::map<int, std::vector<Rect>>> by_root;
    for (const auto& t : g.texts) {
        if (t.layer != 10 || t.datatype != 25 || !is_power_clock(t.text)) continue;
        for (size_t i = 0; i < rs.size(); ++i)
            if (rs[i].contains(t.x, t.y)) by_root[t.text][piece[i]];
    }
    std::map<std::string, std::vector<std::vector<Rect>>> pieces;
    for (auto& [pin, roots] : by_root) {
        for (size_t i = 0; i < rs.size(); ++i) {
            auto it = roots.find(piece[i]);
            if (it != roots.end()) it->second.push_back(rs[i]);
        }
        for (auto& [root, v] : roots) pieces[pin].push_back(v);
    }
    return strap_problems(cell, m3, pieces);
}
}  // namespace

int cmd_strap_check(const std::vector<std::string>& args) {
    Options op = parse_options("strap-check", args, {"--build", "--gds", "--cell"});
    std::vector<std::pair<std::string, std::string>> todo;  // (gds, cell)
    if (!op.get("--gds").empty()) {
        if (op.get("--cell").empty() || !op.positional.empty() || !op.get("--build").empty())
            throw Error("strap-check --gds FILE needs --cell NAME and nothing else");
        todo.push_back({op.get("--gds"), op.get("--cell")});
    } else {
        if (op.get("--build").empty() || op.positional.empty()) throw Error("strap-check needs --build DIR CELL... or --gds FILE --cell NAME");
        for (const auto& c : op.positional) todo.push_back({op.get("--build") + "/" + c + "/" + c + ".gds", c});
    }
    const Straps& s = Straps::get();
    int bad = 0;
    for (const auto& [gds, cell] : todo) {
        auto probs = check_gds(gds, cell);
        for (const auto& p : probs) std::fprintf(stderr, "strap-check: %s\n", p.c_str());
        bad += (int)probs.size();
    }
    if (bad) { std::fprintf(stderr, "strap-check: %d problem(s)\n", bad); return 1; }
    std::printf("strap-check: %zu cell(s) leave the %zu strap tracks (", todo.size(), s.tracks.size());
    for (size_t i = 0; i < s.tracks.size(); ++i) std::printf("%s%d", i ? " " : "", s.tracks[i]);
    std::printf(") free and land a Via2 on every power-clock bar\n");
    return 0;
}
