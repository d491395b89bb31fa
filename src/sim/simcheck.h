#pragma once
// Schematic-bench harness maths (senrec sim-check): wave tables, hold-window
// classification, comparison with the Verilog model, net energy flow.
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace senrec {
namespace sim {

struct Table {                       // ngspice wrdata, one time scale
    std::string path;                // the file read (for errors)
    std::vector<std::string> names;  // names[0] == "time"
    std::vector<std::vector<double>> cols;
    int col(const std::string& name) const;
};

struct PowerLine {
    std::string vcol, icol;  // node voltage and the source's branch current
};
struct Window {
    int cycle = 0;
    double t0 = 0, t1 = 0;
    std::vector<std::string> pins;
};
struct Windows {
    std::string bench, cell, corner, fault = "none", mode = "compare";
    double vdd = 1.2, period = 0;
    int cycles = 0, skip = 1;
    double e_t0 = 0, e_t1 = 0;  // energy: whole periods from e_t0 to e_t1
    int e_cycles = 0;           // ... that many cycles
    std::vector<PowerLine> power;
    std::vector<std::vector<std::string>> outputs;
    std::vector<Window> windows;
};
struct Result {
    int windows = 0, failures = 0, ones = 0;
    double hi_min = 1e9, lo_max = -1e9;  // worst high / low level in the hold windows
    double energy_per_cycle = 0;         // J
    std::vector<std::pair<std::string, double>> energy_by_line;
    std::vector<std::string> messages;
};

Table read_wrdata(const std::string& path);
Windows read_windows(const std::string& path);
std::map<std::pair<int, std::string>, char> read_verilog(const std::string& path);
std::vector<double> net_energy(const Table& t, const std::vector<PowerLine>& power);
Result check(const Table& t, const Windows& w, const std::map<std::pair<int, std::string>, char>* vlog);

}  // namespace sim
}  // namespace senrec
