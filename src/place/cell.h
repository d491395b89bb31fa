#pragma once
// The cell as the solvers see it: folded MOS devices in two rows, nets, pins.
#include "netlist/cdl.h"
#include "netlist/genin.h"
#include <map>
#include <set>
#include <string>
#include <vector>

namespace senrec {

struct PDev {
    std::string name;
    bool pmos = false;
    int ng = 1;          // fingers (after folding)
    double wf = 0;       // width of one finger, um
    double l = 0.13;
    std::string s, d, g;
    std::string file;
    int line = 0;
    // net on S/D column k (0..ng) of the device, given its flip
    const std::string& sd(int k, bool flip) const { return ((k % 2 == 0) != flip) ? s : d; }
};

struct CellModel {
    std::string name;
    std::vector<PDev> devs;
    std::vector<std::string> pins;                   // pin order
    std::vector<std::pair<std::string, int>> pcs;    // power-clock pins, column order, phase
    int phases = 0;
    std::set<std::string> signal_pins() const;       // pins that are not rails or power-clocks
    bool is_pc(const std::string& n) const;
    int ntaps = 0, ptaps = 0;                        // tap devices named in the CDL
    int min_sites = 1;                               // from the generator input (fill cells)
    bool second_stage = false;                       // from the generator input: skip routing stage 0
    double channel_pitch = 0;                        // from the generator input: channel track pitch (0: Metal1 grid)
    std::map<std::string, int> pin_access;           // signal pin -> free Metal2 tracks it must reach (generator input)
    bool knots = false;                              // from the generator input: knot-aware third stage only
    int cdl_devices = 0;                             // MOS devices as written (before folding)
    // Twin rails (generator input `twins`): sigma maps each rail to its twin (both ways; nets
    // not named map to themselves). mirror[i] is the device that mirrors device i: another
    // device (its terminals are i's under sigma), i itself (it maps onto itself and sits on
    // the axis), or -1 (no twin net on it: placed freely).
    std::map<std::string, std::string> twin;
    std::vector<int> mirror;
    bool has_twins() const { return !twin.empty(); }
    std::string sigma(const std::string& n) const {
        auto it = twin.find(n);
        return it == twin.end() ? n : it->second;
    }
    // flips (fi, fj) under which device j, mirrored, is device i under sigma: column k of i
    // holds sigma of column ng-k of j
    bool mirror_ok(int i, int j, bool fi, bool fj) const;
};

// Builds and validates the cell: rails only on their own row's source/drain, bulks on the
// rails, no gate on a rail, every non-pin net on two terminals or more, fingers that fit.
CellModel build_cell(const Netlist& nl, const GenInput& gi, const std::string& cell);

}  // namespace senrec
