#!/usr/bin/env python3
"""The bench of a block after extraction: an ngspice deck driving the block's flat extracted
netlist with the power-clocks of spice/pclock.inc (the one waveform definition), its dual-rail
inputs and its defined start, plus the files that check and measure the run.

usage: block_bench.py SPEC --netlist NETLIST --corner CORNER --T 10n --out DIR

SPEC is block/sim/<design>.yaml (spice/blockspec.py); NETLIST holds `.subckt <design>` with the
block's ports (Magic's or klayout-pex's extraction, or the schematic); CORNER a row of
tech/corners.txt. Writes into DIR:
  deck.sp      the run; it writes wave.txt (ngspice wrdata) and meas.txt, ngspice's own
               measurements of every figure `senrec measure` gives (spice/second.py), the second
               code path beside it
  windows.txt  the hold windows of the outputs (`senrec sim-check`)
  expect.txt   the function's output in every window ("sample CYCLE PIN BIT"), from the design's
               function (blockspec.expected), never from a simulation
  measure.txt  the lines and cycles for `senrec measure`
Timing (units of T, spice/bench.py): phase k of data cycle c ramps up at k + (c+1)P; cycle c spans
[(c+1)P, (c+2)P]; the period before cycle 0 is the warm-up. The defined start (`start:`): the bench
drives the named output pair to its start value through a switch (10 ohm on, 1e12 ohm off) during
the warm-up pulse of its phase and releases it in the middle of the following low, before the
outputs are first used; that period is never measured.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockspec  # noqa: E402
import second  # noqa: E402
from bench import Timing, steps  # noqa: E402

HERE = blockspec.HERE


def pwl(name, node, points):
    return '%s %s 0 PWL(%s)' % (name, node, ' '.join('%.6g %.6g' % p for p in points))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('spec')
    ap.add_argument('--netlist', required=True)
    ap.add_argument('--corner', required=True)
    ap.add_argument('--T', default='10n')
    ap.add_argument('--out', required=True)
    a = ap.parse_args()
    spec = blockspec.load(a.spec)
    cor = blockspec.corner(a.corner)
    design = spec['design']
    T = blockspec.si(a.T)
    vdd = cor['vdd']
    tm = Timing(spec['phases'], T)
    P, cycles, skip = tm.P, spec['cycles'], spec['skip']
    pins = blockspec.subckt_pins(a.netlist, design)
    need = {'VDD', 'VSS'} | {'PC%d' % k for k in range(1, spec['phases'] + 1)}
    for i in spec['inputs'] + spec['outputs']:
        need |= set(i['pins'])
    if set(pins) != need:
        blockspec.die('%s: .subckt %s has ports %s, the bench drives %s'
                      % (a.netlist, design, ' '.join(sorted(pins)), ' '.join(sorted(need))))
    os.makedirs(a.out, exist_ok=True)
    out = os.path.abspath(a.out)

    d = ['* block bench %s, corner %s, T = %g s, netlist %s' % (design, a.corner, T, os.path.abspath(a.netlist)),
         '.lib cornerMOSlv.lib %s' % cor['mos'], '.lib cornerRES.lib %s' % cor['res'],
         '.temp %g' % cor['temp'], '.param T=%g VDDV=%g' % (T, vdd),
         '.include %s' % os.path.join(HERE, 'pclock.inc'), '.include %s' % os.path.abspath(a.netlist),
         'VVDD VDD 0 {VDDV}', 'VVSS VSS 0 0']
    lines = [('VDD', 'i(vvdd)', 'static')]  # (node, current vector, measure role)
    for k in range(1, spec['phases'] + 1):
        d.append('XPC_PC%d PC%d pclock%d k=%d' % (k, k, P, k))
        lines.append(('PC%d' % k, 'i(v.xpc_pc%d.v1)' % k, 'ramp %d pc' % k))
    for inp in spec['inputs']:
        p = int(inp['phase'])
        data = blockspec.bits(inp['data'])
        for r, pin in enumerate(inp['pins']):
            vals = []
            for c in range(-1, cycles + 1):
                on = 0 <= c < cycles and (data[c] == '1') == (r == 0)
                vals.append(vdd if on else 0.0)
            d.append(pwl('VEN_%s' % pin, 'en_%s' % pin, steps(vals, [tm.en_edge(p, c) for c in range(-1, cycles + 1)], 1e-12)))
            d.append('XIN_%s %s en_%s pcdata%d k=%d' % (pin, pin, pin, P, p))
            lines.append((pin, 'i(b.xin_%s.b1)' % pin.lower(), 'ramp %d in' % p))
    st = spec.get('start')
    if st:
        k = int(st['phase'])
        release = (k + 2 + tm.H + tm.L / 2.0) * T  # middle of the low after the warm-up pulse
        d.append('.model SWSTART SW(VT=0.5 VH=0.1 RON=10 ROFF=1e12)')
        d.append(pwl('VSTART', 'start_on', [(0, 1), (release, 1), (release + 1e-12, 0)]))
        for r, pin in enumerate(st['pins']):
            high = (st['value'] == 1) == (r == 0)
            d.append(pwl('VEN_START_%s' % pin, 'en_start_%s' % pin,
                         [(0, vdd if high else 0), (release, vdd if high else 0), (release + 1e-12, 0)]))
            d.append('XSTART_%s start_%s en_start_%s pcdata%d k=%d' % (pin, pin, pin, P, k))
            d.append('SSTART_%s %s start_%s start_on 0 SWSTART' % (pin, pin, pin))
    d.append('XBLOCK %s %s' % (' '.join(pins), design))
    for o in spec['outputs']:
        for pin in o['pins']:
            d.append('CL_%s %s 0 %g' % (pin, pin, spec['load_f']))

    ta, tb = (skip + 1) * P * T, (cycles + 1) * P * T
    nc = cycles - skip
    last = max(tm.hold(int(o['phase']), cycles - 1)[1] for o in spec['outputs'])
    tstop = max(tb, last) + 0.5 * T
    vecs = ['v(%s)' % p for o in spec['outputs'] for p in o['pins']]
    for node, cur, _ in lines:
        vecs += ['v(%s)' % node, cur]
    m = ['cell %s' % design, 'corner %s' % a.corner, 'fault none', 'vdd %g' % vdd, 'T %g' % T,
         'period_T %d' % P, 'hold_T %d' % tm.H, 'cycles %d' % cycles, 'skip %d' % skip]
    m += ['line v(%s) %s %s' % (node, cur, role) for node, cur, role in lines]
    m += ['output %d %s' % (int(o['phase']), ' '.join(o['pins'])) for o in spec['outputs']]
    probes, meas = second.control(m, os.path.join(out, 'meas.txt'))
    d += probes
    d += ['.options reltol=1e-5', '.control', 'set wr_singlescale', 'set wr_vecnames', 'set numdgt=15',
          'tran %g %g 0 %g' % (T / 200, tstop, T / 100),
          'wrdata %s %s' % (os.path.join(out, 'wave.txt'), ' '.join(vecs))]
    # the second code path: ngspice integrates each line's v*i itself over the measured cycles
    d += meas
    d += ['.endc', '.end']
    with open(os.path.join(out, 'deck.sp'), 'w') as f:
        f.write('\n'.join(d) + '\n')

    want = blockspec.expected(spec)
    w = ['bench block_%s' % design, 'cell %s' % design, 'corner %s' % a.corner, 'fault none', 'vdd %g' % vdd,
         'period %g' % (P * T), 'cycles %d' % cycles, 'mode compare',
         'energy %g %g %d' % (ta, tb, nc)]
    w += ['power v(%s) %s' % (node, cur) for node, cur, _ in lines]
    w += ['output %s' % ' '.join(o['pins']) for o in spec['outputs']]
    e = []
    fn_out = spec['function']['output']
    for o in spec['outputs']:
        k = int(o['phase'])
        for c in range(cycles):
            t0, t1 = tm.hold(k, c)
            w.append('window %d %g %g %s' % (c, t0 + 0.05 * T, t1 - 0.05 * T, ' '.join(o['pins'])))
            if o['pins'][0] == fn_out:
                e.append('sample %d %s %d' % (c, o['pins'][0], want[c]))
                e.append('sample %d %s %d' % (c, o['pins'][1], 1 - want[c]))
    with open(os.path.join(out, 'windows.txt'), 'w') as f:
        f.write('\n'.join(w) + '\n')
    with open(os.path.join(out, 'expect.txt'), 'w') as f:
        f.write('\n'.join(e) + '\n')

    with open(os.path.join(out, 'measure.txt'), 'w') as f:
        f.write('\n'.join(m) + '\n')


if __name__ == '__main__':
    main()
