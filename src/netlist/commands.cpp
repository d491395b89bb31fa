// Sub-commands of the netlist stage: check-cdl, spice.
#include "commands.h"
#include "netlist/cdl.h"
#include "util/cli.h"
#include "util/error.h"
#include <cstdio>
#include <map>
#include <fstream>
#include <sstream>

using namespace senrec;

int cmd_check_cdl(const std::vector<std::string>& args) {
    if (args.empty()) throw Error("check-cdl needs at least one CDL file");
    for (const auto& f : args) {
        Netlist nl = read_cdl(f);
        for (const auto& [name, s] : nl.subckts) {
            auto devs = nl.flatten(name);
            std::printf("%s: subckt %s: %zu pins, %zu devices\n", f.c_str(), name.c_str(), s.pins.size(), devs.size());
        }
    }
    return 0;
}

static std::string fmt(double um) {
    char b[32];
    std::snprintf(b, sizeof b, "%.4gu", um);
    return b;
}

int cmd_spice(const std::vector<std::string>& args) {
    Options op = parse_options("spice", args, {"--cdl", "--cell", "--out"});
    std::string cdl = op.get("--cdl"), cell = op.get("--cell"), out = op.get("--out");
    if (cdl.empty() || cell.empty()) throw Error("spice needs --cdl FILE --cell NAME");
    Netlist nl = read_cdl(cdl);
    const Subckt& sc = nl.cell(cell);
    std::ostringstream o;
    o << "* " << cell << " from " << cdl << " (senrec spice: M-lines as X-lines; taps are well ties, omitted)\n";
    o << ".subckt " << cell;
    for (const auto& p : sc.pins) o << " " << p;
    o << "\n";
    std::map<std::string, const Device*> written;  // the names written, as ngspice reads them
    for (const auto& d : nl.flatten(cell)) {
        if (!d.is_mos()) continue;
        std::string name = d.name;
        for (auto& c : name) if (c == '/') c = '_';
        auto [w, fresh] = written.emplace(spice_name_key(name), &d);
        if (!fresh)
            throw Error(d.file, d.line, "device '" + d.name + "' would be written as X" + name + ", the name of device '" +
                                            w->second->name + "' (" + w->second->file + ":" + std::to_string(w->second->line) + ")");
        o << "X" << name << " " << d.d << " " << d.g << " " << d.s << " " << d.b << " " << model_name(d.type)
          << " w=" << fmt(d.w) << " l=" << fmt(d.l) << " ng=" << d.ng << " m=" << d.m << "\n";
    }
    o << ".ends " << cell << "\n";
    if (out.empty()) { std::fputs(o.str().c_str(), stdout); return 0; }
    write_file_atomic(out, o.str());
    return 0;
}
