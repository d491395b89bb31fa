#pragma once
// Placement stage: devices into the NMOS and PMOS rows, with diffusion sharing and flipping.
// Placers sit behind this interface so that another solver can be tried.
#include "place/cell.h"
#include <memory>
#include <vector>

namespace senrec {

struct Placement {
    std::vector<int> col;      // first S/D column of each device (PDev order)
    std::vector<bool> flip;    // false: S on column 0
    int columns = 0;           // S/D columns used (max over rows of col+ng) + 1
    bool width_proved_min = false;
    double seconds = 0;
    long wirelength = 0;       // sum of net spans in half-columns
    int mirror2 = -1;          // twin rails: half-column h mirrors onto mirror2 - h (-1: no twins)
    int enclosed = -1;         // gates enclosed by other nets' branches (knot-aware placer only)
};

class Placer {
public:
    virtual ~Placer() = default;
    // Next-best placement: minimal columns (>= min_columns), then wire length; placements
    // previously returned are excluded. Returns false when none is left.
    virtual bool next(Placement& out, int min_columns) = 0;
};

// nest_cross_coupled: the two nets of every cross-coupled pair (single-finger devices of one
// row, the gate of each on a source/drain of the other) nest instead of interleaving, which
// keeps the pair's shared diffusion outside the crossing (the second routing stage).
// knots (the knot-aware third routing stage, generator input `knots: true`): a power-clock
// source/drain within reach of its pin's Metal2 bar joins the bar in the row (use_bar_vias) and
// adds nothing to the net's span; after the fewest columns, within `knot_slack` more columns,
// minimise the gates enclosed by other nets' source/drain branches (no neighbour a rail, the
// gate's own net, a power-clock on its bar, or the device's end with an empty column beyond),
// then the columns again, then the wire length.
std::unique_ptr<Placer> make_cpsat_placer(const CellModel& cell, bool nest_cross_coupled = false, bool knots = false);

}  // namespace senrec
