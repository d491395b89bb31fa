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
#include <cmath>
#include <cstdio>

using namespace senrec;

namespace {
std::vector<std::string> check_gds(const std::string& path, const std::string& cell) {
    GdsCell g = read_gds_cell(path, cell);
    std::vector<Rect> m3 = g.shapes[{30, 0}];
    for (const auto& r : g.shapes[{30, 2}]) m3.push_back(r);
    std::map<std::string, std::vector<std::vector<Rect>>> pieces;  // the power-clock pins' Metal2
    for (auto& [pin, ps] : labelled_pieces(g, 10))
        if (is_power_clock(pin)) pieces[pin] = ps;
    // a coordinate that is no finite number (a broken database unit) would pass every keep-out and
    // landing test (each comparison with NaN is false): a problem of its own
    auto finite = [](const Rect& r) { return std::isfinite(r.x1) && std::isfinite(r.y1) && std::isfinite(r.x2) && std::isfinite(r.y2); };
    bool ok = true;
    for (const auto& r : m3) ok &= finite(r);
    for (const auto& [pin, ps] : pieces)
        for (const auto& piece : ps)
            for (const auto& r : piece) ok &= finite(r);
    if (!ok) return {cell + ": a Metal2 or Metal3 coordinate in " + path + " is not a finite number"};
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
