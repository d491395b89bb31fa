#!/usr/bin/env python3
"""The static reference of a block (specification §8.3): the block's function built from the kit's
own cells (the kit's netlists, never copied), clocked once per block period (P T), with the same
data, the same defined start and a 5 fF load (the spec's `load`), beside the block in the same run.

usage: static_ref.py SPEC --corner CORNER --T 10n --out DIR

  reference kind serial_adder: s(c) = a(c) xor s(c-1): sg13g2_xor2_1 (A = a, B = s) into
      sg13g2_dfrbpq_1 (D = x, Q = s); the flop's reset held over the warm-up period gives s(-1) = 0
  reference kind register: y(c) = a(c): one sg13g2_dfrbpq_1 (D = a, Q = y)
Timing: a(c) changes at (c+1)P T + T/2, the clock rises at (c+1)P T + P T/2 (duty 50 %), CMOS edges
0.15 ns (specification §4.4); the output is checked from P T/4 after its clock edge to 0.9 P T.
Writes deck.sp (wave.txt and meas.txt as spice/block_bench.py), windows.txt, expect.txt and
measure.txt (every line static; the delay origin is the clock edge).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockspec  # noqa: E402
import second  # noqa: E402

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.ref', 'sg13g2_stdcell', 'spice',
                   'sg13g2_stdcell.spice')
EDGE = 0.15e-9


def inst(name, cell, conn):
    pins = blockspec.subckt_pins(KIT, cell)
    if set(pins) != set(conn):
        blockspec.die('static_ref.py: %s has pins %s, the reference connects %s' % (cell, pins, sorted(conn)))
    return 'X%s %s %s' % (name, ' '.join(conn[p] for p in pins), cell)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('spec')
    ap.add_argument('--corner', required=True)
    ap.add_argument('--T', default='10n')
    ap.add_argument('--out', required=True)
    a = ap.parse_args()
    spec = blockspec.load(a.spec)
    if 'reference' not in spec:
        blockspec.die('%s: no reference' % a.spec)
    kind = spec['reference']['kind']
    cor = blockspec.corner(a.corner)
    T = blockspec.si(a.T)
    vdd = cor['vdd']
    P = 4 if spec['phases'] == 4 else 6
    cycles, skip = spec['cycles'], spec['skip']
    fn = spec['function']
    data = blockspec.bits([i for i in spec['inputs'] if i['pins'][0] == fn['input']][0]['data'])[:cycles]
    src, dst = fn['input'], fn['output']
    os.makedirs(a.out, exist_ok=True)
    out = os.path.abspath(a.out)

    d = ['* static reference %s of block %s, corner %s, T = %g s (clock period %d T)' % (kind, spec['design'], a.corner, T, P),
         '.lib cornerMOSlv.lib %s' % cor['mos'], '.lib cornerRES.lib %s' % cor['res'], '.temp %g' % cor['temp'],
         '.include %s' % KIT, 'VVDD VDD 0 %g' % vdd, 'VVSS VSS 0 0']
    pts = [(0.0, vdd if data[0] == '1' else 0.0)]
    for c in range(cycles):
        t0 = ((c + 1) * P + 0.5) * T
        v = vdd if data[c] == '1' else 0.0
        if v != pts[-1][1]:
            pts += [(t0, pts[-1][1]), (t0 + EDGE, v)]
    d.append('VIN_%s %s 0 PWL(%s)' % (src, src, ' '.join('%.6g %.6g' % p for p in pts)))
    edge0 = (P + P / 2.0) * T  # cycle 0's clock edge; the warm-up period's at P T / 2
    d.append('VCLK clk 0 PULSE(0 %g %g %g %g %g %g)' % (vdd, P / 2.0 * T, EDGE, EDGE, P / 2.0 * T - EDGE, P * T))
    d.append('VRST rstb 0 PWL(0 0 %g 0 %g %g)' % (0.75 * P * T, 0.75 * P * T + EDGE, vdd))
    if kind == 'serial_adder':
        d.append(inst('XOR', 'sg13g2_xor2_1', {'A': src, 'B': dst, 'X': 'x', 'VDD': 'VDD', 'VSS': 'VSS'}))
        d.append(inst('FF', 'sg13g2_dfrbpq_1', {'D': 'x', 'CLK': 'clk', 'RESET_B': 'rstb', 'Q': dst, 'VDD': 'VDD', 'VSS': 'VSS'}))
    else:
        d.append(inst('FF', 'sg13g2_dfrbpq_1', {'D': src, 'CLK': 'clk', 'RESET_B': 'rstb', 'Q': dst, 'VDD': 'VDD', 'VSS': 'VSS'}))
    d.append('CL %s 0 %g' % (dst, spec['load_f']))
    lines = [('VDD', 'i(vvdd)'), (src, 'i(vin_%s)' % src.lower()), ('clk', 'i(vclk)'), ('rstb', 'i(vrst)')]
    ta, tb = (skip + 1) * P * T, (cycles + 1) * P * T
    nc = cycles - skip
    wins = [(edge0 + c * P * T + P * T / 4.0, edge0 + c * P * T + 0.9 * P * T) for c in range(cycles)]
    tstop = max(tb, wins[-1][1]) + 0.5 * T
    vecs = ['v(%s)' % dst]
    for node, cur in lines:
        vecs += ['v(%s)' % node, cur]
    m = ['cell %s' % kind, 'corner %s' % a.corner, 'fault none', 'vdd %g' % vdd, 'T %g' % T, 'period_T %d' % P,
         'hold_T 1', 'cycles %d' % cycles, 'skip %d' % skip, 'edge %.9g %.9g' % (edge0 + EDGE / 2, P * T)]
    m += ['line v(%s) %s static' % (node, cur) for node, cur in lines]
    m.append('output 0 %s' % dst)
    # the delay's origin: the clock's own rising crossing
    probes, meas = second.control(m, os.path.join(out, 'meas.txt'), origins=['clk'])
    d += probes
    # Gear integration: with the trapezoidal rule the supply and clock currents ring (their sign
    # alternating every step, +-0.1 to 0.4 uA) through the long steps between the edges at T = 1 us,
    # which moved the net energy by 3 % between two integrations of the same run
    d += ['.options reltol=1e-5 method=gear', '.control', 'set wr_singlescale', 'set wr_vecnames', 'set numdgt=15',
          'tran %g %g 0 %g' % (1e-12, tstop, T / 50),
          'wrdata %s %s' % (os.path.join(out, 'wave.txt'), ' '.join(vecs))]
    d += meas
    d += ['.endc', '.end']
    with open(os.path.join(out, 'deck.sp'), 'w') as f:
        f.write('\n'.join(d) + '\n')

    want = blockspec.expected(spec)
    w = ['bench static_%s' % spec['design'], 'cell %s' % kind, 'corner %s' % a.corner, 'fault none',
         'vdd %g' % vdd, 'period %g' % (P * T), 'cycles %d' % cycles, 'mode compare',
         'energy %g %g %d' % (ta, tb, nc)]
    w += ['power v(%s) %s' % (node, cur) for node, cur in lines]
    w.append('output %s' % dst)
    w += ['window %d %g %g %s' % (c, t0, t1, dst) for c, (t0, t1) in enumerate(wins)]
    with open(os.path.join(out, 'windows.txt'), 'w') as f:
        f.write('\n'.join(w) + '\n')
    with open(os.path.join(out, 'expect.txt'), 'w') as f:
        f.write('\n'.join('sample %d %s %d' % (c, dst, want[c]) for c in range(cycles)) + '\n')
    with open(os.path.join(out, 'measure.txt'), 'w') as f:
        f.write('\n'.join(m) + '\n')


if __name__ == '__main__':
    main()
