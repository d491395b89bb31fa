#pragma once
// CDL reader: .SUBCKT/.ENDS, M and X device lines (w, l, ng/nf, m), R tap lines (ptap1/ntap1),
// '+' continuations, '*' comments. Every error names file:line. Names are compared as SPICE
// reads them, without regard to case: device and instance names are unique in a subckt, subckt
// names in the file, and two nets of a subckt may not differ only in case.
#include <map>
#include <string>
#include <vector>

namespace senrec {

enum class DevType { Nmos, Pmos, Ptap, Ntap };

struct Device {
    std::string name;
    DevType type = DevType::Nmos;
    std::string d, g, s, b;    // MOS terminals; taps use d (tie) and s (substrate/well)
    double w = 0, l = 0;       // um; w is the total width of all fingers
    int ng = 1, m = 1;
    std::string file;
    int line = 0;
    bool is_mos() const { return type == DevType::Nmos || type == DevType::Pmos; }
};

struct Instance {
    std::string name, of;
    std::vector<std::string> nets;
    int line = 0;
};

struct Subckt {
    std::string name;
    std::vector<std::string> pins;
    std::vector<Device> devices;
    std::vector<Instance> instances;
    std::string file;
    int line = 0;
};

struct Netlist {
    std::map<std::string, Subckt> subckts;
    std::string path;  // the file read
    int lines = 0;     // its physical lines
    // The subckt of that name; an error naming the file and what it defines when there is none.
    const Subckt& cell(const std::string& name) const;
    // Flattened devices of a cell (instances of other subckts expanded, names joined by '/').
    std::vector<Device> flatten(const std::string& cell) const;
};

Netlist read_cdl(const std::string& path);
const char* model_name(DevType t);
double parse_si(const std::string& v, bool* ok);
// A name as SPICE compares it: ngspice folds a deck to lower case and the kit's LVS reads a CDL
// without regard to case, so two names with one key are one name.
std::string spice_name_key(const std::string& name);  // "0.6u" -> 0.6 (um); plain numbers are metres

}  // namespace senrec
