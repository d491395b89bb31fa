#!/usr/bin/env python3
"""Static CMOS reference bench: the kit's sg13g2_inv_1 / sg13g2_and2_1 (from the kit's own
netlist) or one of ours (extracted), with the cycle length and load of the adiabatic benches and
the data given (--data; without it 01101001, the ecrl_inv bench's own), so that energy per cycle
and delay sit side by side. The specification §6 runs give it §6's data (spice/Makefile KIT6).

usage: cmos_bench.py --netlist F --cell NAME --drive PIN [--drive PIN2] --out Y --tie PIN=0|1 ...
                     --corner C --dir DIR [--T 10n] [--load 10f] [--data 01101001 [--data ...]]

One cycle is 4 T (the four-phase period). The n-th --drive pin gets bit c of the n-th --data at
(c+1)*4T + T/2 with 50 ps edges (one --data for several pins: the same bits on each); other
inputs are tied (--tie). C is a cornerMOSlv.lib section (Vdd 1.2 V) or a corner of
specification §3 (tech/corners.txt: models, Vdd and temperature). Writes DIR/deck.sp and
DIR/measure.txt (static lines and 'edge' = the input's 50 % points) for `senrec measure`; the deck
also writes DIR/meas.txt, ngspice's own measurements of the same figures (spice/second.py).
With --verilog MODULE (one of our cells) it also writes DIR/windows.txt and DIR/tb.v: the
Verilog model driven with the same data, sampled in the middle of each cycle's settled window
(from T after the input edge to T/2 before the next), for `senrec sim-check` (post-layout
function check of the static CMOS cells, the same harness as the adiabatic benches).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench import corner_of, si, subckt_pins  # noqa: E402
import second  # noqa: E402

VDD = 1.2


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--netlist', required=True)
    ap.add_argument('--cell', required=True)
    ap.add_argument('--drive', action='append', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('--tie', action='append', default=[])
    ap.add_argument('--corner', default='mos_tt')
    ap.add_argument('--dir', required=True)
    ap.add_argument('--T', default='10n')
    ap.add_argument('--load', default='10f')
    ap.add_argument('--data', action='append')
    ap.add_argument('--verilog', default='', help='Verilog module of the cell: also write windows.txt and tb.v')
    a = ap.parse_args()
    global VDD
    mos, VDD, temp = corner_of(a.corner)
    datas = a.data or ['01101001']
    if len(datas) not in (1, len(a.drive)):
        sys.exit('cmos_bench.py: %d --data for %d --drive' % (len(datas), len(a.drive)))
    datas = [[c for c in d if c in '01'] for d in (datas * len(a.drive))[:len(a.drive)]]
    if len({len(d) for d in datas}) != 1:
        sys.exit('cmos_bench.py: the --data sequences differ in length')
    pins = subckt_pins(a.netlist, a.cell)
    ties = dict(x.split('=') for x in a.tie)
    for p in a.drive + [a.out] + list(ties):
        if p not in pins:
            sys.exit('cmos_bench.py: %s has no pin %s (pins %s)' % (a.cell, p, ' '.join(pins)))
    T = si(a.T)
    P = 4
    cycles = len(datas[0])
    rise = 50e-12
    os.makedirs(a.dir, exist_ok=True)
    d = ['* CMOS reference bench %s corner %s' % (a.cell, a.corner),
         '.lib cornerMOSlv.lib %s' % mos] + (['.temp %g' % temp] if temp is not None else []) + [
         '.include %s' % os.path.abspath(a.netlist),
         'VVDD VDD 0 %g' % VDD, 'VVSS VSS 0 0']
    vecs = ['v(%s)' % a.out, 'v(VDD)', 'i(vvdd)']
    edges = []
    for pin, data in zip(a.drive, datas):
        pts = [(0.0, VDD if data[0] == '1' else 0.0)]
        edges = []
        for c in range(cycles):
            v = VDD if data[c] == '1' else 0.0
            t0 = ((c + 1) * P + 0.5) * T
            edges.append(t0 + rise / 2)
            if v != pts[-1][1]:
                pts += [(t0, pts[-1][1]), (t0 + rise, v)]
        d.append('VIN_%s %s 0 PWL(%s)' % (pin, pin, ' '.join('%.6g %.6g' % p for p in pts)))
        vecs += ['v(%s)' % pin, 'i(vin_%s)' % pin.lower()]
    for p, v in ties.items():
        d.append('VTIE_%s %s 0 %g' % (p, p, VDD if v == '1' else 0.0))
        vecs += ['v(%s)' % p, 'i(vtie_%s)' % p.lower()]
    d.append('XDUT %s %s' % (' '.join(pins), a.cell))
    d.append('CL %s 0 %s' % (a.out, a.load))
    m = ['cell %s' % a.cell, 'corner %s' % a.corner, 'fault none', 'vdd %g' % VDD, 'T %g' % T,
         'period_T %d' % P, 'hold_T 1', 'cycles %d' % cycles, 'skip 1',
         'edge %.9g %.9g' % (edges[0], P * T), 'line v(VDD) i(vvdd) static']
    m += ['line v(%s) i(vin_%s) static' % (p, p.lower()) for p in a.drive]
    for p in ties:
        m.append('line v(%s) i(vtie_%s) static' % (p, p.lower()))
    m.append('output 0 %s' % a.out)
    for c in range(cycles):
        m.append('cycledata %d %s' % (c, ''.join(data[c] for data in datas)))
    # ngspice measures the same figures itself (meas.txt, spice/second.py): the delay from the driven
    # inputs' own crossings
    probes, meas = second.control(m, os.path.abspath(os.path.join(a.dir, 'meas.txt')), origins=a.drive)
    d += probes
    tstop = (cycles + 1) * P * T + P * T
    d += ['.options reltol=1e-5', '.control', 'set wr_singlescale', 'set wr_vecnames', 'set numdgt=15',
          # 5 ps steps at T = 10 ns; at longer cycles the quiet time between edges takes longer
          # steps (ngspice breaks at every PWL corner, so the 50 ps edges are still resolved)
          'tran %g %g 0 %g' % (1e-12, tstop, 5e-12 * max(1.0, T / 10e-9)),
          'wrdata %s %s' % (os.path.abspath(os.path.join(a.dir, 'wave.txt')), ' '.join(vecs))] + meas + ['.endc', '.end']
    open(os.path.join(a.dir, 'deck.sp'), 'w').write('\n'.join(d) + '\n')
    open(os.path.join(a.dir, 'measure.txt'), 'w').write('\n'.join(m) + '\n')
    if a.verilog:
        if len(a.drive) != 1:
            sys.exit('cmos_bench.py: --verilog checks a one-input cell')
        a.drive = a.drive[0]
        write_check(a, ties, datas[0], edges, T, P)


def write_check(a, ties, data, edges, T, P):
    """windows.txt and tb.v for `senrec sim-check` (mode compare)."""
    cycles = len(data)
    win = [(e + T, e + (P - 0.5) * T) for e in edges]
    w = ['bench cmos_%s' % a.cell, 'cell %s' % a.cell, 'corner %s' % a.corner, 'fault none', 'vdd %g' % VDD,
         'period %g' % (P * T), 'cycles %d' % cycles, 'mode compare',
         'energy %g %g %d' % (2 * P * T, (cycles + 1) * P * T, cycles - 1),
         'power v(VDD) i(vvdd)', 'output %s' % a.out]
    w += ['window %d %g %g %s' % (c, t0, t1, a.out) for c, (t0, t1) in enumerate(win)]
    open(os.path.join(a.dir, 'windows.txt'), 'w').write('\n'.join(w) + '\n')
    ins = [a.drive] + list(ties)
    # escaped identifier: `buf` is a Verilog keyword (\\inv  and inv name the same module)
    mod = '\\%s ' % a.verilog
    v = ['`timescale 1ps/1ps', 'module tb;', '  reg %s;' % ', '.join(ins), '  wire %s;' % a.out,
         '  %s dut(%s);' % (mod, ', '.join('.%s(%s)' % (p, p) for p in ins + [a.out])),
         '  integer f;', '  initial begin',
         '    f = $fopen("%s");' % os.path.abspath(os.path.join(a.dir, 'verilog.txt'))]
    v += ["    %s = 1'b%s;" % (p, x) for p, x in ties.items()]
    v.append("    %s = 1'b%s;" % (a.drive, data[0]))
    ev = []
    for c in range(cycles):
        ev.append((edges[c], "%s = 1'b%s;" % (a.drive, data[c])))
        ev.append(((win[c][0] + win[c][1]) / 2, '$fdisplay(f, "sample %d %s %%b", %s);' % (c, a.out, a.out)))
    now = 0
    for t, s in sorted(ev):
        tp = int(round(t * 1e12))
        if tp > now:
            v.append('    #%d;' % (tp - now))
            now = tp
        v.append('    ' + s)
    v += ['    #1000; $fclose(f); $finish;', '  end', 'endmodule']
    open(os.path.join(a.dir, 'tb.v'), 'w').write('\n'.join(v) + '\n')


if __name__ == '__main__':
    main()
