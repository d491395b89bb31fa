#!/usr/bin/env python3
"""Generate one schematic bench: an ngspice deck, an Icarus testbench and the
window file that `senrec sim-check` reads.

usage: bench.py SPEC --corner mos_tt|mos_ss --out DIR [--fault none|swap|iso]
       [--senrec BIN] [--T 10n]

SPEC is spice/benches/<bench>.yaml. The cell's netlist is converted by
`senrec spice` (never by this script); the power-clock waveforms come from
spice/pclock.inc. Timing (in units of the ramp time T):
  four-phase: period 4, phase k ramps up at k, holds [k+1, k+2], low [k+3, k+4]
  six-phase:  period 6, phase k ramps up at k, holds [k+1, k+3], low [k+4, k+6]
Cycle c adds c*period. Inputs of phase p carry bit c in cycle c.
"""
import argparse
import os
import re
import subprocess
import sys

import yaml

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
VDD = 1.2


def si(s):
    s = str(s).strip()
    mult = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3}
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


def cell_pins(cdl, cell):
    with open(cdl) as f:
        for line in f:
            t = line.split()
            if len(t) > 1 and t[0].upper() == '.SUBCKT' and t[1] == cell:
                return t[2:]
    sys.exit('bench.py: no .SUBCKT %s in %s' % (cell, cdl))


def bits(data):
    return [ch for ch in str(data) if ch in '01-']


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('spec')
    ap.add_argument('--corner', default='mos_tt')
    ap.add_argument('--out', required=True)
    ap.add_argument('--fault', default='none', choices=['none', 'swap', 'iso'])
    ap.add_argument('--senrec', default=os.path.join(ROOT, 'build', 'cmake', 'senrec'))
    ap.add_argument('--T', default='10n')
    a = ap.parse_args()

    with open(a.spec) as f:
        spec = yaml.safe_load(f)
    cell = spec['cell']
    module = spec.get('module', cell)
    cy = load_cell_yaml(cell)
    phases = int(spec.get('phases', cy.get('phases') or 4))
    T = si(a.T)
    tm = Timing(phases, T)
    cycles = int(spec['cycles'])
    cdl = os.path.join(ROOT, 'cells', cell, cell + '.cdl')
    pins = cell_pins(cdl, cell)
    os.makedirs(a.out, exist_ok=True)

    # netlist of the cell, converted by senrec, then the iso fault if asked
    sub = os.path.join(a.out, cell + '.sp')
    env = dict(os.environ, SENREC_TEMPLATE=os.path.join(ROOT, 'tech', 'template.txt'))
    subprocess.run([a.senrec, 'spice', '--cdl', cdl, '--cell', cell, '--out', os.path.abspath(sub)],
                   check=True, cwd=ROOT, env=env)
    if a.fault == 'iso':
        iso = spec.get('iso')
        if not iso:
            sys.exit('bench.py: %s has no isolation device (no iso: in the spec)' % a.spec)
        txt = open(sub).read().split('\n')
        done = set()
        for i, line in enumerate(txt):
            t = line.split()
            if t and t[0][:1].upper() == 'X' and t[0][1:] in iso:
                t[2] = iso[t[0][1:]]           # X<name> d g s b model ...
                txt[i] = ' '.join(t)
                done.add(t[0][1:])
        if done != set(iso):
            sys.exit('bench.py: isolation devices not found: %s' % (set(iso) - done))
        open(sub, 'w').write('\n'.join(txt))

    pc_pins = {}
    for p, k in (cy.get('power_clocks') or {}).items():
        pc_pins[p] = int(k)
    inputs = spec.get('inputs', [])
    for inp in inputs:
        for p in inp['pins']:
            pc_pins.pop(p, None)
    outputs = spec['outputs']
    load = spec.get('load', '10f')
    loads = spec.get('loads', {}) or {}

    # the DUT's pin connection (the swap fault exchanges one dual-rail pair)
    conn = {p: p for p in pins}
    if a.fault == 'swap':
        s0, s1 = spec['swap']
        conn[s0], conn[s1] = s1, s0

    deck = []
    deck.append('* bench %s (%s) corner %s fault %s' % (os.path.basename(a.spec), cell, a.corner, a.fault))
    deck.append('.lib cornerMOSlv.lib %s' % a.corner)
    deck.append('.param T=%g VDDV=%g' % (T, VDD))
    deck.append('.include %s' % os.path.join(HERE, 'pclock.inc'))
    deck.append('.include %s' % os.path.abspath(sub))
    deck.append('VVDD VDD 0 {VDDV}')
    deck.append('VVSS VSS 0 0')
    power = [('VDD', 'i(vvdd)')]
    pc_kind = 'pclock%d' % tm.P
    pd_kind = 'pcdata%d' % tm.P
    for p, k in sorted(pc_pins.items()):
        deck.append('XPC_%s %s %s k=%d' % (p, p, pc_kind, k))
        power.append((p, 'i(v.xpc_%s.v1)' % p.lower()))
    vlog_events = []   # (time_s, statement)

    def pwl(name, node, points):
        pts = ' '.join('%.6g %.6g' % (t, v) for t, v in points)
        deck.append('%s %s 0 PWL(%s)' % (name, node, pts))

    def steps(values, edges, rise=50e-12):
        pts = [(0.0, values[0])]
        for v, t in zip(values[1:], edges[1:]):
            if v != pts[-1][1]:
                pts.append((t, pts[-1][1]))
                pts.append((t + rise, v))
        return pts

    for n, inp in enumerate(inputs):
        kind = inp.get('kind', 'dual')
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
    for o in outputs:
        for pin in o['pins']:
            deck.append('CL_%s %s 0 %s' % (pin, pin, loads.get(pin, load)))
    for pin, src in (spec.get('noise') or {}).items():
        deck.append('INOISE_%s %s 0 %s' % (pin, pin, src))

    last_phase = max(int(o['phase']) for o in outputs)
    tstop = ((cycles + 1) * tm.P + last_phase + 1 + tm.H) * T
    vecs = []
    for o in outputs:
        vecs += ['v(%s)' % p for p in o['pins']]
    for node, cur in power:
        vecs += ['v(%s)' % node, cur]
    deck.append('.options reltol=1e-4')
    deck.append('.control')
    deck.append('set wr_singlescale')
    deck.append('set wr_vecnames')
    deck.append('tran %g %g 0 %g' % (T / 200, tstop, T / 100))
    deck.append('wrdata %s %s' % (os.path.abspath(os.path.join(a.out, 'wave.txt')), ' '.join(vecs)))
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
    w.append('mode %s' % spec.get('mode', 'compare'))
    skip = int(spec.get('skip', 1))
    # energy over whole periods of the steady-state cycles skip..cycles-1
    w.append('energy %g %g %d' % ((skip + 1) * tm.P * T, (cycles + 1) * tm.P * T, cycles - skip))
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

    # Icarus testbench
    vp = [p for p in pins if p not in ('VDD', 'VSS')]
    outs = [p for o in outputs for p in o['pins']]
    ins = [p for p in vp if p not in outs]
    v = ['`timescale 1ps/1ps', 'module tb;']
    v.append('  reg %s;' % ', '.join(ins))
    v.append('  wire %s;' % ', '.join(outs))
    v.append('  %s %s dut(%s);' % (module, spec.get('vparams', ''), ', '.join('.%s(%s)' % (p, p) for p in vp)))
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
