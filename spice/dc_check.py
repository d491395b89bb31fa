#!/usr/bin/env python3
"""DC test of the cells with no logic function (ties, decap, fills), on the extracted netlist.

usage: dc_check.py --netlist F --cell NAME --kind tie1|tie0|decap|fill --corner C --dir DIR
                   [--schematic F]   (decap: the schematic netlist, `senrec spice` output)

The stated tests (Vdd = 1.2 V, one ngspice run per netlist):
  every cell   supply current at DC below 1 nA (no path from VDD to VSS);
  tie1 / tie0  the output within 1 % of its rail unloaded, and within 5 % of it while
               sourcing / sinking 10 uA (a tie drives gates, not loads);
  decap        the small-signal capacitance VDD-VSS at 1 MHz at least the schematic's own
               (parasitics only add to it) and at least 1 fF;
  fill         no transistor in the netlist and a DC supply current of exactly 0 up to the
               solver's precision (below 1 pA).
Writes DIR/deck.sp, DIR/ngspice.log, DIR/dc.result (one 'name value' per line) and prints one
line; exit 0 pass, 3 a test failed, 2 the run itself broke.
Every test passes only on a number inside its limit: a NaN fails it (each comparison is written
as `not (x <= limit)`), and so does a figure ngspice did not print (named as not printed).
tests/gates/dc.sh shows each limit from both sides on netlists of ideal elements.
"""
import argparse
import os
import subprocess
import sys

VDD = 1.2
I_MAX = 1e-9
I_FILL = 1e-12
I_LOAD = 10e-6
C_MIN = 1e-15


def subckt_pins(path, cell):
    for n, line in enumerate(open(path), 1):
        t = line.split()
        if len(t) > 1 and t[0].lower() == '.subckt' and t[1] == cell:
            return t[2:]
    sys.exit('dc_check.py: %s: no .subckt %s' % (path, cell))


def run(d, name, netlist, cell, pins, kind, corner):
    """One ngspice run: op unloaded, op with the tie loaded, ac for C. Returns a dict."""
    sig = [p for p in pins if p not in ('VDD', 'VSS')]
    deck = ['* dc_check %s %s' % (cell, corner), '.lib cornerMOSlv.lib %s' % corner,
            '.include %s' % os.path.abspath(netlist),
            'VVDD VDD 0 DC %g AC 1' % VDD, 'VVSS VSS 0 0',
            'XDUT %s %s' % (' '.join(pins), cell)]
    if kind in ('tie1', 'tie0'):
        # the load: a current source from/to the output, stepped from 0 to 10 uA
        deck.append('ILOAD %s 0 DC 0' % sig[0] if kind == 'tie1' else 'ILOAD 0 %s DC 0' % sig[0])
    out = os.path.abspath(os.path.join(d, name + '.txt'))
    # each figure is echoed right after its analysis (a new analysis opens a new plot)
    ctl = ['.control', 'op', 'let ivdd = i(vvdd)', 'echo "ivdd $&ivdd" > %s' % out]
    if kind in ('tie1', 'tie0'):
        ctl += ['let vout = v(%s)' % sig[0], 'echo "vout $&vout" >> %s' % out,
                'alter ILOAD dc = %g' % I_LOAD, 'op', 'let vload = v(%s)' % sig[0],
                'echo "vload $&vload" >> %s' % out]
    elif kind == 'decap':
        ctl += ['ac lin 1 1meg 1meg', 'let c = -imag(i(vvdd))/(2*pi*1e6)', 'echo "c $&c" >> %s' % out]
    deck += ['.options reltol=1e-6 abstol=1e-15'] + ctl + ['.endc', '.end']
    open(os.path.join(d, name + '.sp'), 'w').write('\n'.join(deck) + '\n')
    with open(os.path.join(d, name + '.log'), 'w') as log:
        rc = subprocess.call(['ngspice', '-b', name + '.sp'], cwd=d, stdout=log, stderr=subprocess.STDOUT)
    if rc != 0 or not os.path.exists(out):
        print('dc_check.py: ngspice failed on %s (see %s)' % (netlist, os.path.join(d, name + '.log')))
        sys.exit(2)
    vals = {}
    for line in open(out):
        t = line.split()
        if len(t) == 2:
            try:
                vals[t[0]] = float(t[1])
            except ValueError:
                pass  # not a number: left out, so the test that needs it fails as not printed
    return vals


def judge(kind, v, s=None):
    """The stated tests on the figures of one run (v) and, for a decap, the schematic's (s).
    Returns (figures, failures). A NaN or a missing figure fails the test that reads it."""
    nan = float('nan')
    res, fails = {}, []

    def fig(vals, key, test):
        if key not in vals:
            fails.append('%s: ngspice printed no %s' % (test, key))
            return nan
        return vals[key]

    ivdd = abs(fig(v, 'ivdd', 'supply current'))
    res['supply_current_A'] = ivdd
    lim = I_FILL if kind == 'fill' else I_MAX
    if 'ivdd' in v and not (ivdd < lim):
        fails.append('supply current %.3g A, not below %.3g A' % (ivdd, lim))
    if kind in ('tie1', 'tie0'):
        rail = VDD if kind == 'tie1' else 0.0
        vout = fig(v, 'vout', 'output unloaded')
        vload = fig(v, 'vload', 'output at 10 uA')
        res['v_unloaded'] = vout
        res['v_10uA'] = vload
        if 'vout' in v and not (abs(vout - rail) <= 0.01 * VDD):
            fails.append('output %.4f V unloaded, rail %.2f V' % (vout, rail))
        if 'vload' in v and not (abs(vload - rail) <= 0.05 * VDD):
            fails.append('output %.4f V at 10 uA, rail %.2f V' % (vload, rail))
    if kind == 'decap':
        c = fig(v, 'c', 'capacitance (extracted)')
        cs = fig(s or {}, 'c', 'capacitance (schematic)')
        res['c_extracted_F'] = c
        res['c_schematic_F'] = cs
        if 'c' in v and 'c' in (s or {}) and not (c >= cs):
            fails.append('capacitance %.3g F below the schematic %.3g F' % (c, cs))
        if 'c' in v and not (c >= C_MIN):
            fails.append('capacitance %.3g F below %.3g F' % (c, C_MIN))
    return res, fails


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--netlist', required=True)
    ap.add_argument('--cell', required=True)
    ap.add_argument('--kind', required=True, choices=['tie1', 'tie0', 'decap', 'fill'])
    ap.add_argument('--corner', default='mos_tt')
    ap.add_argument('--dir', required=True)
    ap.add_argument('--schematic', default='')
    a = ap.parse_args()
    if a.kind == 'decap' and not a.schematic:
        sys.exit('dc_check.py: --kind decap needs --schematic')
    os.makedirs(a.dir, exist_ok=True)
    pins = subckt_pins(a.netlist, a.cell)
    if 'VDD' not in pins or 'VSS' not in pins:
        sys.exit('dc_check.py: %s: %s has no VDD/VSS pins' % (a.netlist, a.cell))
    init = subprocess.run(['sh', os.path.join(os.path.dirname(os.path.abspath(__file__)), 'spiceinit.sh')],
                          capture_output=True, text=True).stdout
    open(os.path.join(a.dir, '.spiceinit'), 'w').write(init)
    fails = []
    ntr = sum(1 for line in open(a.netlist) if 'sg13_lv_' in line and line[:1] in 'XxMm')
    if a.kind == 'fill' and ntr:
        fails.append('%d transistor(s) in a fill cell' % ntr)
    v = run(a.dir, 'ext', a.netlist, a.cell, pins, a.kind, a.corner)
    s = None
    if a.kind == 'decap':
        s = run(a.dir, 'sch', a.schematic, a.cell, subckt_pins(a.schematic, a.cell), a.kind, a.corner)
    res, more = judge(a.kind, v, s)
    fails += more
    with open(os.path.join(a.dir, 'dc.result'), 'w') as f:
        f.write('cell %s\ncorner %s\nkind %s\n' % (a.cell, a.corner, a.kind))
        for k, x in res.items():
            f.write('%s %.6g\n' % (k, x))
        f.write('verdict %s\n' % ('pass' if not fails else 'fail'))
    fig = ', '.join('%s %.4g' % kv for kv in res.items())
    if fails:
        print('FAIL dc %s %s: %s (%s)' % (a.cell, a.corner, '; '.join(fails), fig))
        sys.exit(3)
    print('PASS dc %s %s: %s' % (a.cell, a.corner, fig))


if __name__ == '__main__':
    main()
