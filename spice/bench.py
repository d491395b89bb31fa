#!/usr/bin/env python3
"""Generate one schematic bench: an ngspice deck, an Icarus testbench and the
window file that `senrec sim-check` reads.

usage: bench.py SPEC --corner CORNER --out DIR [--fault none|swap|iso|dummy|cut]
       [--senrec BIN] [--T 10n] [--netlist EXTRACTED.sp] [--next-netlist EXTRACTED.sp] [--data BITS ..]

CORNER is a section of the kit's cornerMOSlv.lib (mos_tt, mos_ss: Vdd 1.2 V at ngspice's default
temperature) or a corner of specification §3 (tech/corners.txt: its models, Vdd and temperature).

A spec with `next:` loads the cell with the cell it drives, one phase later (the pair bench):
  next: {cell: CELL, pins: {ITS_INPUT: OUR_NET, ..}, inputs: [{pins: [..], data: ".."}],
         outputs: [[ITS_OUT, ITS_OUTB]]}
The driven cell's pins are named n_<pin> in the deck (its power-clocks n_PC.. on their own
sources, one phase after ours, so that its energy is counted line by line); inputs of its that
none of our nets drives are dual-rail lines shaped like our outputs' phase. Its outputs carry the
load and are checked by the harness beside ours (the Verilog testbench instantiates both).
--next-netlist gives its extracted netlist when it is another cell than ours.

With --netlist the cell is the extracted (post-layout) netlist instead of the
schematic; its pins are read from its .subckt line. Faults that name schematic
devices (iso, dummy, cut) find the extracted devices by their connections
(model, gate, drain/source) and edit those lines:
  iso    the isolation devices' gates tied off (spec `iso: {DEV: NET}`)
  dummy  the devices of one constant-capacitance (dummy) branch deleted (`dummy: [DEV..]`)
  cut    one terminal of some devices moved to a floating node (`cut: {DEV: d|g|s}`)
Besides deck.sp, tb.v and windows.txt it writes measure.txt for `senrec measure`; the deck has
ngspice measure the same figures itself into meas.txt (spice/second.py, the second code path).
--data gives the data inputs' bits in place of the spec's (one --data per data input, in the spec's
order; an input that follows another takes its bits) and one cycle per bit: the specification §6
runs give the cell the same data as the kit's cell (spice/Makefile KIT6).

SPEC is spice/benches/<bench>.yaml. The cell's netlist is converted by
`senrec spice` (never by this script); the power-clock waveforms come from
spice/pclock.inc. Timing (in units of the ramp time T):
  four-phase: period 4, phase k ramps up at k, holds [k+1, k+2], low [k+3, k+4]
  six-phase:  period 6, phase k ramps up at k, holds [k+1, k+3], low [k+4, k+6]
Cycle c adds c*period. Inputs of phase p carry bit c in cycle c.
"""
import argparse
import math
import os
import random
import re
import subprocess
import sys

import yaml

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import second  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
VDD = 1.2          # the kit sections' benches (mos_tt, mos_ss)
MOS_SECTIONS = ('mos_tt', 'mos_ss', 'mos_ff', 'mos_sf', 'mos_fs')


def corner_of(name):
    """(models, vdd, temperature or None) of a kit section or a specification §3 corner."""
    if name in MOS_SECTIONS:
        return name, VDD, None
    import blockspec          # the corner table's reader (file:line errors)
    table = blockspec.corners()
    if name not in table:
        sys.exit('bench.py: unknown corner %s (a cornerMOSlv.lib section or one of tech/corners.txt: %s)'
                 % (name, ', '.join(table)))
    c = table[name]
    return c['mos'], c['vdd'], c['temp']


def bounds(path=os.path.join(HERE, 'bounds.txt')):
    """The bounds of the post-layout measurements (spice/bounds.txt, `NAME = number` lines, the
    make syntax spice/Makefile includes): name -> finite number; a line that is not one is refused
    with its file:line."""
    out = {}
    for n, line in enumerate(open(path), 1):
        t = line.split('#', 1)[0].strip()
        if not t:
            continue
        m = re.match(r'^(\w+)\s*=\s*(\S+)$', t)
        try:
            v = float(m.group(2)) if m else float('nan')
        except ValueError:
            v = float('nan')
        if not math.isfinite(v):
            sys.exit('%s:%d: expected NAME = a finite number' % (path, n))
        out[m.group(1)] = v
    return out


def si(s):
    """A SPICE number with its scale suffix: f p n u m, k, meg."""
    s = str(s).strip()
    if s.lower().endswith('meg'):
        return float(s[:-3]) * 1e6
    mult = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3}
    if s and s[-1] in mult:
        return float(s[:-1]) * mult[s[-1]]
    return float(s)


class Timing:
    def __init__(self, phases, T):
        self.N = phases
        self.T = T
        self.P = 4 if phases == 4 else 6      # period / T
        self.H = 1 if phases == 4 else 2      # hold length / T
        self.L = 1 if phases == 4 else 2      # low length / T

    # data cycle c occupies [(c+1)P, (c+2)P]: one warm-up period first, so the
    # pulses of every phase (also those before the own phase, e.g. Phi(k-2))
    # exist for cycle 0 with PULSE delays k*T >= 0.
    def hold(self, k, c):
        t0 = (k + 1 + (c + 1) * self.P) * self.T
        return t0, t0 + self.H * self.T

    def en_edge(self, k, c):
        """when the data of cycle c for a phase-k line may be set (mid low)."""
        return (k + (c + 1) * self.P - self.L / 2.0) * self.T


def load_cell_yaml(cell):
    with open(os.path.join(ROOT, 'cells', cell, cell + '.yaml')) as f:
        return yaml.safe_load(f)


def subckt_pins(path, name):
    """The ports of `.subckt NAME` in a netlist or CDL (any case of .SUBCKT)."""
    with open(path) as f:
        for line in f:
            t = line.split()
            if len(t) > 1 and t[0].lower() == '.subckt' and t[1] == name:
                return t[2:]
    sys.exit('%s: no .subckt %s' % (path, name))


def schematic_devices(cdl, cell):
    """name -> (model, d, g, s) of the cell's transistors in the CDL."""
    devs, inside = {}, False
    for line in open(cdl):
        t = line.split()
        if not t:
            continue
        if t[0].upper() == '.SUBCKT':
            inside = len(t) > 1 and t[1] == cell
        elif t[0].upper() == '.ENDS':
            inside = False
        elif inside and t[0][:1].upper() == 'M' and len(t) >= 6:
            devs[t[0]] = (t[5], t[1], t[2], t[3])
    return devs


def net_map(devs, xdevs, pins):
    """Schematic net -> netlist net. Pins map to themselves; an inner net of the schematic
    (unnamed in the layout) is found through a device whose other terminals are already
    known and which has exactly one kind of match among the netlist's devices."""
    m = {p: p for p in pins}
    changed = True
    while changed:
        changed = False
        for name, (model, d, g, s_) in devs.items():
            if all(n in m for n in (d, g, s_)):
                continue
            found = set()
            for t in xdevs:
                if t[5] != model:
                    continue
                for (xd, xs) in ((t[1], t[3]), (t[3], t[1])):
                    pairs = ((d, xd), (g, t[2]), (s_, xs))
                    ok = all((m[a] == x) if a in m else (x not in pins and x not in m.values())
                             for a, x in pairs)
                    # the same schematic net twice must map to the same netlist net
                    seen = {}
                    for a, x in pairs:
                        if seen.setdefault(a, x) != x:
                            ok = False
                    if ok:
                        found.add(tuple(sorted((a, x) for a, x in pairs if a not in m)))
            if len(found) == 1:
                for a, x in next(iter(found)):
                    m[a] = x
                changed = True
    return m


def edit_devices(sub, cdl, cell, fault, what):
    """Apply a device fault to the X-lines of SUB. Devices are named as in the
    schematic (MN1, ...); each is found by model, gate and {drain, source}, with the
    schematic's inner nets mapped onto the netlist's (net_map); in an extracted netlist
    every finger of the device is edited. A device that is not found is an error: a
    fault that edits nothing would pass for the wrong reason."""
    devs = schematic_devices(cdl, cell)
    lines = open(sub).read().split('\n')
    pins = set(subckt_pins(cdl, cell))
    xdevs = [l.split() for l in lines if l.split() and l.split()[0][:1].upper() == 'X' and len(l.split()) >= 6]
    m = net_map(devs, xdevs, pins)
    for name, arg in what.items():
        if name not in devs:
            sys.exit('bench.py: %s fault: no device %s in %s' % (fault, name, cdl))
        model, d0, g0, s0 = devs[name]
        if not all(n in m for n in (d0, g0, s0)):
            sys.exit('bench.py: %s fault: the nets of %s (%s %s %s) are not all found in %s' % (fault, name, d0, g0, s0, sub))
        d, g, s_ = m[d0], m[g0], m[s0]
        hits = 0
        for i, line in enumerate(lines):
            t = line.split()
            if len(t) < 6 or t[0][:1].upper() != 'X' or t[5] != model:
                continue
            if t[2] != g or {t[1], t[3]} != {d, s_}:
                continue
            hits += 1
            if fault == 'iso':
                t[2] = m.get(arg, arg)
            elif fault == 'dummy':
                t = ['*', 'deleted:'] + t
            elif fault == 'cut':
                k = 2
                if arg in ('d', 's'):
                    k = 1 if t[1] == (d if arg == 'd' else s_) else 3
                t[k] = 'cut_%s_%d' % (name, hits)
            lines[i] = ' '.join(t)
        if hits == 0:
            sys.exit('bench.py: %s fault: device %s (%s d=%s g=%s s=%s) not found in %s' % (fault, name, model, d, g, s_, sub))
    open(sub, 'w').write('\n'.join(lines))


def tstop_of(cycles, tm, outputs, T):
    last_phase = max(int(o['phase']) for o in outputs)
    return ((cycles + 1) * tm.P + last_phase + 1 + tm.H) * T


def noise_source(pin, nz, tstop):
    """A transient noise current into `pin`: Gaussian samples of `rms` every `step`, joined
    linearly (as ngspice's trnoise), from a fixed `seed`, so that every run of a bench sees the
    same noise (ngspice seeds trnoise from its process id; no option here fixed it)."""
    if not isinstance(nz, dict) or not {'rms', 'step', 'seed'} <= set(nz):
        sys.exit('bench.py: noise on %s needs {rms, step, seed}' % pin)
    rng = random.Random(int(nz['seed']))
    rms, step = si(nz['rms']), si(nz['step'])
    n = int(tstop / step) + 2
    pts = ['%.4g %.4g' % (k * step, rng.gauss(0.0, rms)) for k in range(n)]
    lines = ['INOISE_%s %s 0 PWL(' % (pin, pin)]
    for k in range(0, n, 8):
        lines.append('+ ' + ' '.join(pts[k:k + 8]))
    lines.append('+ )')
    return lines


def steps(values, edges, rise=50e-12):
    """PWL points of a level that takes values[i] from edges[i] on (values[0] from time 0), each
    change a ramp of `rise`."""
    pts = [(0.0, values[0])]
    for v, t in zip(values[1:], edges[1:]):
        if v != pts[-1][1]:
            pts.append((t, pts[-1][1]))
            pts.append((t + rise, v))
    return pts


def bits(data):
    return [ch for ch in str(data) if ch in '01-']


def data_inputs(inputs):
    """The inputs whose bits are the data the cell computes on (measure.txt's cycledata): the
    dual-rail inputs that follow no other, or without any, the static CMOS ones."""
    duals = [i for i in inputs if i.get('kind', 'dual') == 'dual' and 'follows' not in i and 'next' not in i]
    return duals or [i for i in inputs if i.get('kind') == 'cmos']


def override_data(spec, path, datas):
    """--data: the data inputs get the given sequences (in the spec's order), an input that follows
    one gets its leader's, and the bench runs one cycle per bit."""
    if spec.get('next'):
        sys.exit('bench.py: %s: --data is for a bench of one cell, not a pair bench' % path)
    inputs = spec.get('inputs', [])
    targets = data_inputs(inputs)
    if len(datas) != len(targets):
        sys.exit('bench.py: %s: %d --data for %d data inputs (%s)' % (
            path, len(datas), len(targets), ', '.join('/'.join(i['pins']) for i in targets)))
    for d in datas:
        if not d or set(d) - set('01'):
            sys.exit('bench.py: --data %r: a sequence of the bits 0 and 1' % d)
    if len({len(d) for d in datas}) != 1:
        sys.exit('bench.py: --data: the sequences differ in length (%s)' % ' '.join(datas))
    for inp, d in zip(targets, datas):
        inp['data'] = d
    for inp in inputs:
        if 'follows' in inp:
            lead = [i for i in inputs if inp['follows'] in i['pins']]
            if lead:
                inp['data'] = lead[0]['data']
        elif inp not in targets and 'data' in inp:
            n = len(inp['data']) if inp.get('kind') == 'amp' else len(bits(inp['data']))
            if n < len(datas[0]):
                sys.exit('bench.py: %s: --data gives %d cycles, but input %s has %d of its own'
                         % (path, len(datas[0]), '/'.join(inp['pins']), n))
    spec['cycles'] = len(datas[0])


def write_netlist(cell, netlist, path, senrec):
    """Write the cell's netlist to PATH, the extracted NETLIST (its pins checked against the
    schematic's) or the schematic converted by `senrec spice`; return its .subckt pin order."""
    cdl = os.path.join(ROOT, 'cells', cell, cell + '.cdl')
    if not netlist:
        env = dict(os.environ, SENREC_TEMPLATE=os.path.join(ROOT, 'tech', 'template.txt'))
        subprocess.run([senrec, 'spice', '--cdl', cdl, '--cell', cell, '--out', os.path.abspath(path)],
                       check=True, cwd=ROOT, env=env)
        return subckt_pins(cdl, cell)
    pins = subckt_pins(netlist, cell)
    if sorted(pins) != sorted(subckt_pins(cdl, cell)):
        sys.exit('bench.py: %s: pins %s differ from the schematic %s' % (netlist, pins, subckt_pins(cdl, cell)))
    with open(netlist) as f:
        text = f.read()
    with open(path, 'w') as f:
        f.write(text)
    return pins


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('spec')
    ap.add_argument('--corner', default='mos_tt')
    ap.add_argument('--out', required=True)
    ap.add_argument('--fault', default='none', choices=['none', 'swap', 'iso', 'dummy', 'cut'])
    ap.add_argument('--senrec', default=os.path.join(ROOT, 'build', 'cmake', 'senrec'))
    ap.add_argument('--T', default='10n')
    ap.add_argument('--netlist', default=None)
    ap.add_argument('--next-netlist', default=None)
    ap.add_argument('--data', action='append', default=[],
                    help="the data inputs' bits instead of the spec's, one --data per input in the spec's "
                         "order; the bench runs one cycle per bit")
    a = ap.parse_args()
    global VDD
    mos, VDD, temp = corner_of(a.corner)

    with open(a.spec) as f:
        spec = yaml.safe_load(f)
    cell = spec['cell']
    module = spec.get('module', cell)
    cy = load_cell_yaml(cell)
    phases = int(spec.get('phases', cy.get('phases') or 4))
    T = si(a.T)
    tm = Timing(phases, T)
    if a.data:
        override_data(spec, a.spec, a.data)
    cycles = int(spec['cycles'])
    skip = int(spec.get('skip', 1))
    # energy over whole periods of the steady-state cycles skip..cycles-1
    e_from, e_to, e_cycles = (skip + 1) * tm.P * T, (cycles + 1) * tm.P * T, cycles - skip
    cdl = os.path.join(ROOT, 'cells', cell, cell + '.cdl')
    os.makedirs(a.out, exist_ok=True)

    # netlist of the cell: the schematic converted by senrec, or the extracted one
    sub = os.path.join(a.out, cell + '.sp')
    pins = write_netlist(cell, a.netlist, sub, a.senrec)
    if a.fault in ('iso', 'dummy', 'cut'):
        what = spec.get(a.fault)
        if not what:
            sys.exit('bench.py: %s has no %s: entry, the %s fault is not defined for it' % (a.spec, a.fault, a.fault))
        if a.fault == 'dummy':
            what = {d: None for d in what}
        edit_devices(sub, cdl, cell, a.fault, what)

    pc_pins = {}
    for p, k in (cy.get('power_clocks') or {}).items():
        pc_pins[p] = int(k)
    inputs = spec.get('inputs', [])
    for inp in inputs:
        for p in inp['pins']:
            pc_pins.pop(p, None)
    outputs = [dict(o) for o in spec['outputs']]
    load = spec.get('load', '10f')
    loads = spec.get('loads', {}) or {}

    # the driven cell (pair bench): its pins, power-clocks one phase after ours, its other inputs
    nxt = spec.get('next')
    nconn, nmodule, nsub = {}, None, None
    if nxt:
        ncell = nxt['cell']
        ncdl = os.path.join(ROOT, 'cells', ncell, ncell + '.cdl')
        npins = subckt_pins(ncdl, ncell)
        ncy = load_cell_yaml(ncell)
        nmodule = ncell
        for p in nxt.get('pins', {}):
            if p not in npins:
                sys.exit('bench.py: %s: next: %s has no pin %s' % (a.spec, ncell, p))
        # the instance's pin order is its netlist's (an extracted netlist orders them its own way)
        if ncell == cell:
            npins = list(pins)
        else:
            nsub = os.path.join(a.out, ncell + '.sp')
            npins = write_netlist(ncell, a.next_netlist, nsub, a.senrec)
        out_phase = int(outputs[0]['phase'])
        npc = {p: int(k) for p, k in (ncy.get('power_clocks') or {}).items()}
        shift = out_phase + 1 - min(npc.values())
        for p in npins:
            if p in nxt.get('pins', {}):
                nconn[p] = nxt['pins'][p]
            elif p in ('VDD', 'VSS'):
                nconn[p] = p
            else:
                nconn[p] = 'n_' + p
        for p, k in npc.items():
            if p not in nxt.get('pins', {}):
                pc_pins['n_' + p] = k + shift
        for inp in nxt.get('inputs', []) or []:
            inputs = inputs + [dict(inp, pins=['n_' + p for p in inp['pins']], phase=out_phase, next=True)]
        for pair in nxt['outputs']:
            outputs.append({'pins': ['n_' + p for p in pair], 'phase': out_phase + 1})

    # the DUT's pin connection (the swap fault exchanges one dual-rail pair)
    conn = {p: p for p in pins}
    if a.fault == 'swap':
        s0, s1 = spec['swap']
        conn[s0], conn[s1] = s1, s0

    deck = []
    deck.append('* bench %s (%s) corner %s fault %s' % (os.path.basename(a.spec), cell, a.corner, a.fault))
    deck.append('.lib cornerMOSlv.lib %s' % mos)
    if temp is not None:
        deck.append('.temp %g' % temp)
    deck.append('.param T=%g VDDV=%g' % (T, VDD))
    deck.append('.include %s' % os.path.join(HERE, 'pclock.inc'))
    deck.append('.include %s' % os.path.abspath(sub))
    if nsub:
        deck.append('.include %s' % os.path.abspath(nsub))
    deck.append('VVDD VDD 0 {VDDV}')
    deck.append('VVSS VSS 0 0')
    power = [('VDD', 'i(vvdd)')]
    roles = {'VDD': 'static'}      # measure.txt: how each power line is shaped
    pc_kind = 'pclock%d' % tm.P
    pd_kind = 'pcdata%d' % tm.P
    for p, k in sorted(pc_pins.items()):
        deck.append('XPC_%s %s %s k=%d' % (p, p, pc_kind, k))
        power.append((p, 'i(v.xpc_%s.v1)' % p.lower()))
        roles[p] = 'ramp %d pc' % k
    vlog_events = []   # (time_s, statement)

    def pwl(name, node, points):
        pts = ' '.join('%.6g %.6g' % (t, v) for t, v in points)
        deck.append('%s %s 0 PWL(%s)' % (name, node, pts))

    for n, inp in enumerate(inputs):
        kind = inp.get('kind', 'dual')
        if 'follows' in inp:
            lead = [i for i in inputs if inp['follows'] in i['pins']]
            if not lead or lead[0] is inp or bits(lead[0]['data']) != bits(inp['data']):
                sys.exit('bench.py: %s: input %s follows %s, which is not another input with the same data'
                         % (a.spec, inp['pins'], inp['follows']))
        if kind == 'dual':            # dual-rail pcdata lines of phase p
            p = int(inp['phase'])
            d = bits(inp['data'])
            assert len(d) >= cycles, 'data shorter than cycles in %s' % inp['pins']
            for r, pin in enumerate(inp['pins']):
                vals = []
                for c in range(-1, cycles + 1):
                    b = d[c] if 0 <= c < cycles else '-'
                    on = (b == '1') if r == 0 else (b == '0')
                    vals.append(VDD if on else 0.0)
                edges = [tm.en_edge(p, c) for c in range(-1, cycles + 1)]
                en = 'en_%s' % pin
                pwl('VEN_%s' % pin, en, steps(vals, edges, 1e-12))
                deck.append('XIN_%s %s %s %s k=%d' % (pin, pin, en, pd_kind, p))
                power.append((pin, 'i(b.xin_%s.b1)' % pin.lower()))
                roles[pin] = 'ramp %d in' % p
                for c in range(cycles + 1):
                    t0, t1 = tm.hold(p, c)
                    b = d[c] if c < cycles else '-'
                    v = '1' if ((b == '1') if r == 0 else (b == '0')) else '0'
                    vlog_events.append((t0, "%s = 1'b%s;" % (pin, v)))
                    vlog_events.append((t1, "%s = 1'b0;" % pin))
        elif kind == 'amp':           # a power-clock line with a per-cycle amplitude
            p = int(inp['phase'])
            amps = [float(x) for x in inp['data']]
            trip = float(inp['trip'])
            pin = inp['pins'][0]
            vals = [amps[c] if 0 <= c < cycles else VDD for c in range(-1, cycles + 1)]
            edges = [tm.en_edge(p, c) for c in range(-1, cycles + 1)]
            pwl('VEN_%s' % pin, 'en_' + pin, steps(vals, edges, 1e-12))
            deck.append('XIN_%s %s en_%s %s k=%d' % (pin, pin, pin, pd_kind, p))
            power.append((pin, 'i(b.xin_%s.b1)' % pin.lower()))
            roles[pin] = 'ramp %d in' % p
            for c in range(cycles + 1):
                t0, t1 = tm.hold(p, c)
                v = '1' if vals[c + 1] >= trip else '0'
                vlog_events.append((t0, "%s = 1'b%s;" % (pin, v)))
                vlog_events.append((t1, "%s = 1'b0;" % pin))
        elif kind == 'cmos':          # static CMOS level, new value at edge + c*period
            e = float(inp.get('edge', 0.5))
            d = bits(inp['data'])
            pin = inp['pins'][0]
            dd = [d[min(max(c, 0), len(d) - 1)] for c in range(-1, cycles + 1)]
            vals = [VDD if x == '1' else 0.0 for x in dd]
            edges = [(e + (c + 1) * tm.P) * T for c in range(-1, cycles + 1)]
            pwl('VIN_%s' % pin, pin, steps(vals, edges))
            power.append((pin, 'i(vin_%s)' % pin.lower()))
            roles[pin] = 'static'
            for i, x in enumerate(dd):
                vlog_events.append((edges[i] if i else 0.0, "%s = 1'b%s;" % (pin, x)))
        else:
            sys.exit('bench.py: unknown input kind %s' % kind)

    # power-clock pins in the Verilog: 1 during their hold phase
    for p, k in pc_pins.items():
        for c in range(-1, cycles + 2):
            t0, t1 = tm.hold(k, c)
            if t0 < 0:
                continue
            vlog_events.append((t0, "%s = 1'b1;" % p))
            vlog_events.append((t1, "%s = 1'b0;" % p))

    deck.append('XDUT %s %s' % (' '.join(conn[p] for p in pins), cell))
    if nxt:
        deck.append('XNEXT %s %s' % (' '.join(nconn[p] for p in npins), nxt['cell']))
    for o in outputs:
        for pin in o['pins']:
            deck.append('CL_%s %s 0 %s' % (pin, pin, loads.get(pin, load)))
    for pin, nz in (spec.get('noise') or {}).items():
        deck += noise_source(pin, nz, tstop_of(cycles, tm, outputs, T))

    # measure spec for `senrec measure` (post-layout energy, recovery, delay, balance)
    m = ['cell %s' % cell, 'corner %s' % a.corner, 'fault %s' % a.fault, 'vdd %g' % VDD, 'T %g' % T,
         'period_T %d' % tm.P, 'hold_T %d' % tm.H, 'cycles %d' % cycles, 'skip %d' % skip]
    for node, cur in power:
        m.append('line v(%s) %s %s' % (node, cur, roles[node]))
    for o in outputs:
        m.append('output %d %s' % (int(o['phase']), ' '.join(o['pins'])))
    for c in range(cycles):
        b = ''
        # the data the cell computes on: dual-rail inputs (a static CMOS input only when there
        # is no dual-rail one, e.g. the converter); control lines (lpal's mode) are not data
        # an input that `follows` another (nsrb_buf's z: the next stage's output, the same value
        # by construction) is not an independent data input
        # (nor are the driven cell's other inputs in a pair bench)
        for inp in data_inputs(inputs):
            b += bits(inp['data'])[c]
        for inp in inputs:
            if inp.get('kind') == 'amp':
                b += '1' if float(inp['data'][c]) >= float(inp['trip']) else '0'
        if b and '-' not in b:
            m.append('cycledata %d %s' % (c, b))

    tstop = tstop_of(cycles, tm, outputs, T)
    vecs = []
    for o in outputs:
        vecs += ['v(%s)' % p for p in o['pins']]
    for node, cur in power:
        vecs += ['v(%s)' % node, cur]
    probes, meas = second.control(m, os.path.abspath(os.path.join(a.out, 'meas.txt')))
    deck += probes
    # reltol 1e-5: at 1e-4 conv_dr2c's T = 100 ns energy moved 2.6 % with the order of the extracted
    # capacitors alone (484.5 / 471.9 fJ); at 1e-5 the two orders agree within 0.05 % (500.6 / 500.8)
    deck.append('.options reltol=1e-5')
    deck.append('.control')
    deck.append('set wr_singlescale')
    deck.append('set wr_vecnames')
    # wrdata writes numdgt digits (default 9: at T = 1 us a time near 30 us to 0.1 ps, so that two
    # points 1e-21 s apart at a clock corner came out with one time and their values in either
    # order; senrec measure's e_hold of conv_c2dr was 9 % off the second code path's): 16 digits
    deck.append('set numdgt=15')
    deck.append('tran %g %g 0 %g' % (T / 200, tstop, T / 100))
    deck.append('wrdata %s %s' % (os.path.abspath(os.path.join(a.out, 'wave.txt')), ' '.join(vecs)))
    # every bench: ngspice measures the run itself too (meas.txt), the second code path that
    # run_bench.sh holds `senrec measure` to (spice/second.py, `senrec agree`)
    deck += meas
    deck.append('.endc')
    deck.append('.end')
    open(os.path.join(a.out, 'deck.sp'), 'w').write('\n'.join(deck) + '\n')

    # window file for senrec sim-check
    w = []
    w.append('bench %s' % os.path.splitext(os.path.basename(a.spec))[0])
    w.append('cell %s' % cell)
    w.append('corner %s' % a.corner)
    w.append('fault %s' % a.fault)
    w.append('vdd %g' % VDD)
    w.append('period %g' % (tm.P * T))
    w.append('cycles %d' % cycles)
    mode = spec.get('mode', 'compare')
    if a.netlist and spec.get('post_mode'):
        mode = spec['post_mode']
    w.append('mode %s' % mode)
    w.append('energy %g %g %d' % (e_from, e_to, e_cycles))
    for node, cur in power:
        w.append('power v(%s) %s' % (node, cur))
    for o in outputs:
        w.append('output %s' % ' '.join(o['pins']))
    margin = 0.05 * T
    for o in outputs:
        k = int(o['phase'])
        for c in range(cycles):
            t0, t1 = tm.hold(k, c)
            w.append('window %d %g %g %s' % (c, t0 + margin, t1 - margin, ' '.join(o['pins'])))
    open(os.path.join(a.out, 'windows.txt'), 'w').write('\n'.join(w) + '\n')

    open(os.path.join(a.out, 'measure.txt'), 'w').write('\n'.join(m) + '\n')

    # Icarus testbench
    vp = [p for p in pins if p not in ('VDD', 'VSS')]
    outs = [p for o in outputs for p in o['pins']]
    ins = [p for p in vp if p not in outs]
    if nxt:
        ins += [n for p, n in nconn.items() if n.startswith('n_') and n not in outs]
    v = ['`timescale 1ps/1ps', 'module tb;']
    v.append('  reg %s;' % ', '.join(ins))
    v.append('  wire %s;' % ', '.join(outs))
    v.append('  %s %s dut(%s);' % (module, spec.get('vparams', ''), ', '.join('.%s(%s)' % (p, p) for p in vp)))
    if nxt:
        v.append('  %s nxt(%s);' % (nmodule, ', '.join('.%s(%s)' % (p, n) for p, n in nconn.items()
                                                       if p not in ('VDD', 'VSS'))))
    for o in outputs:
        k = int(o['phase'])
        for c in range(cycles):
            t0, t1 = tm.hold(k, c)
            tmid = (t0 + t1) / 2
            for pin in o['pins']:
                vlog_events.append((tmid, '$fdisplay(f, "sample %d %s %%b", %s);' % (c, pin, pin)))
    init = ['%s = 1\'b0;' % p for p in ins]
    ev = sorted(vlog_events, key=lambda e: (round(e[0] * 1e12), 0 if 'sample' not in e[1] else 1))
    v.append('  integer f;')
    v.append('  initial begin')
    v.append('    f = $fopen("%s");' % os.path.abspath(os.path.join(a.out, 'verilog.txt')))
    v += ['    ' + s for s in init]
    now = 0
    for t, s in ev:
        tp = int(round(t * 1e12))
        if tp > now:
            v.append('    #%d;' % (tp - now))
            now = tp
        v.append('    ' + s)
    v.append('    #1000; $fclose(f); $finish;')
    v.append('  end')
    v.append('endmodule')
    open(os.path.join(a.out, 'tb.v'), 'w').write('\n'.join(v) + '\n')


if __name__ == '__main__':
    main()
