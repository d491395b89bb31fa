#pragma once
// Generator input (cells/<cell>/<cell>.yaml): pin order, power-clock pins and phases,
// per-device width overrides (the "sizes"; fingers are the CDL's ng x m).
#include <map>
#include <set>
#include <string>
#include <vector>

namespace senrec {
struct DeviceOverride {
    double w = 0;  // total width in um (0 = keep the CDL's)
    int line = 0;
};
struct GenInput {
    std::string file;
    std::string cell;
    std::vector<std::string> pin_order;
    int pin_order_line = 1;
    std::vector<std::pair<std::string, int>> power_clocks;  // in column order: pin, phase
    int phases = 0;
    int min_sites = 1;  // fill cells: the width in sites; a cell that routes only wider
    bool second_stage = false;  // start with the second routing stage (jumpers): stage 0 is known to fail
    // channel_pitch: channel tracks this far apart (um), from the lowest legal y on the
    // manufacturing grid, instead of the Metal1 track grid (0 = the grid). Checked against the
    // template's spacing rules here; a cell whose rows leave one track too few on the grid.
    double channel_pitch = 0;
    // knots: route with the knot-aware third stage only (stages 0 and 1 are known to fail):
    // knot-aware placer, power-clock source/drains joined to their bar in the row, jumpers
    bool knots = false;
    // pin_access: free Metal2 tracks each signal pin must reach (default 2, the users' rule). A
    // part of a composed cell (`parts:`) may ask 1: the composed cell's pins count again (compose)
    int pin_access = 2;
    std::map<std::string, int> pin_access_of;  // per pin, from the map form {pin: N}
    int pin_access_line = 0;
    int access_of(const std::string& pin) const {
        auto it = pin_access_of.find(pin);
        return it == pin_access_of.end() ? pin_access : it->second;
    }
    std::map<std::string, DeviceOverride> devices;
    // parts: [P, Q, ...]: a composed cell (senrec compose): each part is a cell routed on its
    // own (cells/parts/<P>.cdl/.yaml, else the library's cells/<P>/), placed left to right;
    // part_nets: {1: {part pin: net of this cell, ...}, ...} (a pin not named keeps its name)
    std::vector<std::string> parts;
    int parts_line = 0;
    std::map<int, std::map<std::string, std::string>> part_nets;
    std::map<int, int> part_nets_line;
    // mirrored: [2, 4]: those parts are placed mirrored (x -> its width - x)
    std::set<int> mirrored;
    int mirrored_line = 0;
    // twin_parts: [[1, 2], [3, 4]]: with twins, each pair is a part and its mirror image (the same
    // cell, one mirrored) carrying the twin nets; default: part i and part N+1-i
    std::vector<std::pair<int, int>> twin_parts;
    int twin_parts_line = 0;
    // twins: [[in, inb], [out, outb]]: the two rails of each dual-rail signal. The placer
    // mirrors the devices of one rail onto those of the other, the router matches their wires.
    std::vector<std::pair<std::string, std::string>> twins;
    int twins_line = 0;
};
GenInput read_genin(const std::string& path);
// Why a channel track pitch (um) breaks the spacing rules or the grid; "" when it is legal.
std::string channel_pitch_problem(double v);
}  // namespace senrec
