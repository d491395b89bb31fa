#!/usr/bin/env python3
"""Known answers for the figures of `senrec measure` and of the second code path (spice/second.py):
a power-clock of spice/pclock.inc driving a resistor into a capacitor, whose response has a closed
form (Ye & Roy §5.1: a linear ramp into RC). The figures follow from it without a simulator:
within each piece of the trapezoid (low, ramp up, hold, ramp down) the source is s0 + m t and the
capacitor's voltage v(t) = s0 + m t - m RC + (v0 - s0 + m RC) e^(-t/RC), exactly; the current is
(s - v) / R, the power drawn s (s - v) / R. Integrals are taken piece by piece (Simpson, 2000
steps a piece), crossings by bisection on v(t).

usage: ka.py keys   the keys a known answer is compared on (senrec agree --keys)
       ka.py deck --P 4 --k 1 --T 10n --R 100k --C 10f [--vdd 1.2] [--cycles 5] [--skip 1] --out DIR
           DIR/deck.sp (ngspice: wave.txt, and meas.txt through second.control), DIR/measure.txt
           (the measure spec), DIR/expect.result (the closed form's figures, keys of senrec measure)
       ka.py case CASEDIR --out DIR
           a given case (its README.md and spec.txt): DIR/expected.result, the README's figures in
           SI units; DIR/closed.result, the closed form's figures for the README's R and C and the
           spec's timing; DIR/within, the README's tolerance as a fraction. Exit 2 (file:line) when
           the README does not give each figure, R, C and the tolerance once.
"""
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import second  # noqa: E402
from bench import si  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
KEYS = 'e_cycle,e_in,e_up,e_down,e_hold,recovered,ramp_return,q_pc,delay_mean,delay_max,delay_count'


class Trapezoid:
    """the phase-k power-clock of pclock.inc (PULSE(0 V k T, T, T, H T, P T)) into R and C, from v = 0"""

    def __init__(self, P, H, k, T, R, C, vdd, tend):
        self.tau, self.R, self.C = R * C, R, C
        # pieces (t0, t1, s0, slope)
        pcs = [(0.0, k * T, 0.0, 0.0)]
        t = k * T
        while t < tend:
            pcs += [(t, t + T, 0.0, vdd / T), (t + T, t + T + H * T, vdd, 0.0),
                    (t + T + H * T, t + 2 * T + H * T, vdd, -vdd / T), (t + 2 * T + H * T, t + P * T, 0.0, 0.0)]
            t += P * T
        self.pieces = []
        v = 0.0
        for t0, t1, s0, m in pcs:
            self.pieces.append((t0, t1, s0, m, v))
            v = self._v(t0, t1, s0, m, v, t1)

    def _v(self, t0, t1, s0, m, v0, t):
        x = t - t0
        return s0 + m * x - m * self.tau + (v0 - s0 + m * self.tau) * math.exp(-x / self.tau)

    def piece(self, t):
        for p in self.pieces:
            if p[0] <= t <= p[1]:
                return p
        raise ValueError('time %g outside the pieces' % t)

    def v(self, t):
        p = self.piece(t)
        return self._v(*p, t)

    def integral(self, f, a, b, n=2000):
        """the integral of f(s, v, i) over [a, b], piece by piece"""
        total = 0.0
        for t0, t1, s0, m, v0 in self.pieces:
            lo, hi = max(a, t0), min(b, t1)
            if hi <= lo:
                continue
            h = (hi - lo) / n
            acc = 0.0
            for j in range(n + 1):
                t = lo + j * h
                s = s0 + m * (t - t0)
                v = self._v(t0, t1, s0, m, v0, t)
                y = f(s, v, (s - v) / self.R)
                acc += y * (1 if j in (0, n) else (4 if j % 2 else 2))
            total += acc * h / 3
        return total

    def rise(self, level, a, b):
        """the first time in [a, b] where v rises through level, or None"""
        n = 4000
        h = (b - a) / n
        for j in range(n):
            x0, x1 = a + j * h, a + (j + 1) * h
            if self.v(x0) < level <= self.v(x1):
                for _ in range(100):
                    mid = 0.5 * (x0 + x1)
                    if self.v(mid) < level:
                        x0 = mid
                    else:
                        x1 = mid
                return 0.5 * (x0 + x1)
        return None


def closed_form(P, H, k, T, R, C, vdd, cycles, skip):
    """the figures `senrec measure` gives, from the closed form"""
    ta, tb = (skip + 1) * P * T, (cycles + 1) * P * T
    nc = cycles - skip
    tr = Trapezoid(P, H, k, T, R, C, vdd, tb + 2 * P * T)
    f = {}
    f['e_cycle'] = tr.integral(lambda s, v, i: s * i, ta, tb) / nc
    f['e_in'] = tr.integral(lambda s, v, i: max(s * i, 0.0), ta, tb) / nc
    parts = {'up': 0.0, 'hold': 0.0, 'down': 0.0, 'low': 0.0}
    n = 0
    while (k + n * P) * T < tb:
        u = (k + n * P) * T
        for name, a, b in (('up', u, u + T), ('hold', u + T, u + T + H * T), ('down', u + T + H * T, u + 2 * T + H * T),
                           ('low', u + 2 * T + H * T, u + P * T)):
            a, b = max(a, ta), min(b, tb)
            if b > a:
                parts[name] += tr.integral(lambda s, v, i: s * i, a, b)
        n += 1
    f['e_up'], f['e_hold'], f['e_down'] = parts['up'] / nc, parts['hold'] / nc, -parts['down'] / nc
    f['recovered'] = 1 - f['e_cycle'] / f['e_in']
    f['ramp_return'] = f['e_down'] / f['e_up']
    q, ds = 0.0, []
    for c in range(skip, cycles):
        u = (k + (c + 1) * P) * T
        q += C * (tr.v(u + T) - tr.v(u))  # the current through R is C dv/dt
        x = tr.rise(0.5 * vdd, u, u + (1 + H) * T)
        if x is not None:
            ds.append(x - (u + 0.5 * T))
    f['q_pc'] = q / nc
    f['delay_count'] = len(ds)
    f['delay_mean'] = sum(ds) / len(ds) if ds else -1
    f['delay_max'] = max(ds) if ds else -1
    return f


def write_result(f, path, note=''):
    with open(path + '.tmp', 'w') as fh:
        if note:
            fh.write('# %s\n' % note)
        for key in KEYS.split(','):
            if key in f:
                fh.write('%s %.9g\n' % (key, f[key]))
    os.replace(path + '.tmp', path)


def deck(a):
    P, k, T, R, C, vdd = a.P, a.k, si(a.T), si(a.R), si(a.C), a.vdd
    H = 1 if P == 4 else 2
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    m = ['cell ka', 'corner none', 'fault none', 'vdd %.9g' % vdd, 'T %.9g' % T, 'period_T %d' % P,
         'hold_T %d' % H, 'cycles %d' % a.cycles, 'skip %d' % a.skip, 'line v(pc) i(v.xpc.v1) ramp %d pc' % k,
         'output %d n' % k]
    probes, meas = second.control(m, os.path.join(out, 'meas.txt'))
    tb = (a.cycles + 1) * P * T
    last = (k + a.cycles * P + 1 + H) * T
    d = ['* known answer: pclock%d phase %d, T = %g s, into R = %g ohm and C = %g F' % (P, k, T, R, C),
         '.param T=%.9g VDDV=%.9g' % (T, vdd), '.include %s' % os.path.join(HERE, 'pclock.inc'),
         'XPC pc pclock%d k=%d' % (P, k), 'R1 pc n %.9g' % R, 'C1 n 0 %.9g' % C] + probes + [
         '.options reltol=1e-5', '.control', 'set wr_singlescale', 'set wr_vecnames', 'set numdgt=15',
         'tran %g %g 0 %g' % (T / 200, max(tb, last) + T, T / 100),
         'wrdata %s v(n) v(pc) i(v.xpc.v1)' % os.path.join(out, 'wave.txt')] + meas + ['.endc', '.end']
    with open(os.path.join(out, 'deck.sp'), 'w') as fh:
        fh.write('\n'.join(d) + '\n')
    with open(os.path.join(out, 'measure.txt'), 'w') as fh:
        fh.write('\n'.join(m) + '\n')
    f = closed_form(P, H, k, T, R, C, vdd, a.cycles, a.skip)
    write_result(f, os.path.join(out, 'expect.result'),
                 'closed form: pclock%d phase %d, T %g s, R %g ohm, C %g F, Vdd %g V' % (P, k, T, R, C, vdd))
    print('known answer P %d k %d T %g R %g C %g: E/cycle %.4f fJ, drawn %.4f fJ, recovered %.4f, q %.3f fC, delay %.4f ns'
          % (P, k, T, R, C, f['e_cycle'] * 1e15, f['e_in'] * 1e15, f['recovered'], f['q_pc'] * 1e15, f['delay_mean'] * 1e9))


# the given case's README: one figure per line "- <what>...: <number> <unit>"
CASE_FIGURES = [('energy per cycle', 'e_cycle', {'fJ': 1e-15}), ('energy drawn per cycle', 'e_in', {'fJ': 1e-15}),
                ('recovered fraction', 'recovered', {'': 1.0}), ('charge on the ramp up', 'q_pc', {'fC': 1e-15}),
                ('delay', 'delay_mean', {'ns': 1e-9, 'ps': 1e-12})]


def case(a):
    readme = os.path.join(a.casedir, 'README.md')
    try:
        text = open(readme).read().splitlines()
    except OSError as e:
        sys.exit('ka.py: %s: cannot read: %s' % (readme, e.strerror))
    got, at = {}, {}

    def once(key, value, n):
        if key in got:
            print('ka.py: %s:%d: %s given twice (first at line %d)' % (readme, n, key, at[key]), file=sys.stderr)
            sys.exit(2)
        got[key], at[key] = value, n

    for n, line in enumerate(text, 1):
        if line.startswith('- '):
            for what, key, units in CASE_FIGURES:
                if re.match(re.escape(what) + r'[ ,:]', line[2:]):
                    mt = re.search(r':\s*([0-9.]+)\s*([a-zA-Z]*)\s*(\(.*\))?\s*$', line)
                    if not mt or mt.group(2) not in units:
                        print('ka.py: %s:%d: no figure with a unit of %s: %r' % (readme, n, '/'.join(units), line),
                              file=sys.stderr)
                        sys.exit(2)
                    once(key, float(mt.group(1)) * units[mt.group(2)], n)
                    break
        for rx, key, scale in ((r'\b([0-9.]+) kohm\b', 'R', 1e3), (r'\b([0-9.]+) fF\b', 'C', 1e-15),
                               (r'Tolerance[^:]*:\s*([0-9.]+) %', 'within', 0.01)):
            for mt in re.finditer(rx, line):
                once(key, float(mt.group(1)) * scale, n)
    missing = [k for k in [f[1] for f in CASE_FIGURES] + ['R', 'C', 'within'] if k not in got]
    if missing:
        print('ka.py: %s: does not give %s' % (readme, ', '.join(missing)), file=sys.stderr)
        sys.exit(2)
    spec_path = os.path.join(a.casedir, 'spec.txt')
    try:
        s = second.parse_spec(open(spec_path).read().splitlines(), spec_path)
    except OSError as e:
        sys.exit('ka.py: %s: cannot read: %s' % (spec_path, e.strerror))
    except second.Bad as e:
        print('ka.py: %s' % e, file=sys.stderr)
        sys.exit(2)
    ramps = [ln for ln in s['lines'] if ln['ramp']]
    if len(ramps) != 1 or len(s['outputs']) != 1:
        print('ka.py: %s: a known-answer spec has one ramped line and one output' % spec_path, file=sys.stderr)
        sys.exit(2)
    os.makedirs(a.out, exist_ok=True)
    exp = {k: got[k] for k in [f[1] for f in CASE_FIGURES]}
    write_result(exp, os.path.join(a.out, 'expected.result'), 'the figures %s gives' % readme)
    f = closed_form(s['P'], s['H'], ramps[0]['phase'], s['T'], got['R'], got['C'], s['vdd'], s['cycles'], s['skip'])
    write_result(f, os.path.join(a.out, 'closed.result'), 'closed form for R %g ohm, C %g F and %s' % (got['R'], got['C'], spec_path))
    with open(os.path.join(a.out, 'within'), 'w') as fh:
        fh.write('%g\n' % got['within'])
    print('case %s: R %g ohm, C %g F, tolerance %g; expected %s' % (a.casedir, got['R'], got['C'], got['within'],
                                                                  ', '.join('%s %g' % kv for kv in exp.items())))


def main():
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest='cmd', required=True)
    dp = sub.add_parser('deck')
    dp.add_argument('--P', type=int, choices=(4, 6), required=True)
    dp.add_argument('--k', type=int, required=True)
    dp.add_argument('--T', required=True)
    dp.add_argument('--R', required=True)
    dp.add_argument('--C', required=True)
    dp.add_argument('--vdd', type=float, default=1.2)
    dp.add_argument('--cycles', type=int, default=5)
    dp.add_argument('--skip', type=int, default=1)
    dp.add_argument('--out', required=True)
    cp = sub.add_parser('case')
    cp.add_argument('casedir')
    cp.add_argument('--out', required=True)
    sub.add_parser('keys', help='print the keys a known answer is compared on')
    a = ap.parse_args()
    if a.cmd == 'keys':
        print(KEYS)
    elif a.cmd == 'deck':
        deck(a)
    else:
        case(a)


if __name__ == '__main__':
    main()
