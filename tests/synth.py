#!/usr/bin/env python3
"""Synthetic inputs of known answer for the gate scripts (tests/gates/senrec.sh, order.sh).

  balance SPEC WAVE [--spread VCOL:CLASS=D]... [--huge CYCLE] [--meas MEAS] [--delay PIN:C=D]...
      A wave in ngspice wrdata form for the measure spec SPEC (its T, period_T, hold_T, cycles,
      lines and cycledata): on every ramped line a triangle current on each ramp up, of charge
      q0 = 10 fC in every cycle but where a spread is planted. --spread VCOL:CLASS=D plants in line
      VCOL's history class CLASS (change or repeat) the spread D: the cycles of that class whose
      input is 1 carry q0 (1 + D/2) and those whose input is 0 q0 (1 - D/2), so that the class's two
      group means are q0 (1 +- D/2) and its figure (max - min) / mean is D. --huge CYCLE: that
      cycle's pulse on the first line at 1e308 A (a charge out of range). --delay PIN:C=D: the
      output PIN (of an `output` line of SPEC) crosses Vdd/2 rising D seconds after its phase's ramp
      midpoint in cycle C (every other cycle: no crossing). --meas writes what the deck's own
      measurements (spice/second.py's meas.txt) would hold for the same planted charges and delays.
  fit DIR RESIDUAL WORST [nan]
      Results of senrec measure over the ramp sweep of specification §4.3 (1 ns .. 1 us, seven
      points) whose weighted least-squares fit E = a/T + b is exact (a = 1e-23, b = 1e-15) and whose
      greatest relative residual, RESIDUAL, is that of point WORST (0 the fastest, 6 the slowest);
      every other point's is smaller and no two are equal; the clock charge of point n is
      20 fC (1 + n/10), so that C (the slowest point's over Vdd) is 26.7 fF. nan: point 3's energy is nan.
  static MEAS C:D,D...
      meas.txt of a static CMOS bench for second.py: the output y switches once in each cycle C,
      each driven input crossing D seconds before it (negative: after); second.py's delay of the
      cycle is the least D that is not negative.
  levels WAVE VDD PIN=LEVEL[@K]...
      Rails y, yb, z, zb from 0 to 40 ns, 1 ns apart; every true rail (y, z) at VDD and every
      complement (yb, zb) at 0 during 20 .. 30 ns, else 0; PIN at LEVEL at K ns (25 unless given).
  batch FILE
      Each line of FILE one of the commands above with its arguments (shell words; # comments), all
      in this one process; an error names FILE:line.
"""
import bisect
import math
import os
import shlex
import sys




def die(msg):
    sys.exit('synth.py: %s' % msg)


def read_spec(path):
    s = {'lines': [], 'outputs': [], 'data': {}}
    for n, line in enumerate(open(path), 1):
        t = line.split('#')[0].split()
        if not t:
            continue
        k, a = t[0], t[1:]
        if k in ('vdd', 'T'):
            s[k] = float(a[0])
        elif k in ('period_T', 'hold_T', 'cycles', 'skip'):
            s[k] = int(a[0]) if k != 'hold_T' else float(a[0])
        elif k == 'line':
            if a[2] != 'ramp':
                die('%s:%d: only ramped lines here' % (path, n))
            s['lines'].append((a[0], a[1], int(a[3])))
        elif k == 'output':
            s['outputs'].append((int(a[0]), a[1:]))
        elif k == 'cycledata':
            s['data'][int(a[0])] = a[1]
    return s


def pwl(pts, ts, t):
    """the piecewise-linear function through the breakpoints PTS [(t, v)] (times TS) at t, held
    past the ends"""
    j = bisect.bisect_left(ts, t)
    if j < len(pts) and pts[j][0] == t:
        return pts[j][1]
    if j == 0 or j == len(pts):
        return pts[min(j, len(pts) - 1)][1]
    (t0, v0), (t1, v1) = pts[j - 1], pts[j]
    return v0 + (v1 - v0) * ((t - t0) / (t1 - t0))


def balance(argv):
    spec, wave = argv[0], argv[1]
    spread, huge, meas, delay = {}, None, None, {}
    i = 2
    while i < len(argv):
        o, v = argv[i], argv[i + 1]
        if o == '--spread':
            lc, d = v.split('=')
            vcol, cls = lc.rsplit(':', 1)
            if cls not in ('change', 'repeat'):
                die('--spread %s: the class is change or repeat' % v)
            spread[(vcol, cls)] = float(d)
        elif o == '--huge':
            huge = int(v)
        elif o == '--meas':
            meas = v
        elif o == '--delay':
            pc, d = v.split('=')
            pin, c = pc.rsplit(':', 1)
            delay[(pin, int(c))] = float(d)
        else:
            die('unknown option %s' % o)
        i += 2
    s = read_spec(spec)
    T, P, H, cycles, skip, vdd, data = s['T'], s['period_T'], s['hold_T'], s['cycles'], s['skip'], s['vdd'], s['data']
    q0 = 1e-14
    up = lambda k, c: (k + (c + 1) * P) * T      # the ramp up of phase k in cycle c (src/measure)
    q = {}                                         # (vcol, cycle) -> charge
    cols = {}                                      # column -> breakpoints [(t, value)]
    tend = up(max([k for _, _, k in s['lines']] + [k for k, _ in s['outputs']]), cycles) + 2 * P * T
    for li, (vcol, icol, k) in enumerate(s['lines']):
        pts = [(0.0, 0.0)]
        for c in range(cycles + 1):
            qc = q0
            if c in data and c - 1 in data:
                cls = 'repeat' if data[c] == data[c - 1] else 'change'
                d = spread.get((vcol, cls), 0.0)
                qc = q0 * (1 + d / 2) if data[c].endswith('1') else q0 * (1 - d / 2)
            q[(vcol, c)] = qc
            u = up(k, c)
            peak = 1e308 if huge == c and li == 0 else 2 * qc / T   # a triangle over T: charge peak T / 2
            if huge == c and li == 0:
                pts += [(u, 0.0), (u + T / 4, peak), (u + 3 * T / 4, peak), (u + T, 0.0)]
            else:
                pts += [(u, 0.0), (u + T / 2, peak), (u + T, 0.0)]
        pts.append((tend, 0.0))
        cols[vcol] = [(t, 0.5 * vdd) for t, _ in pts]
        cols[icol] = [(t, -x) for t, x in pts]      # ngspice's branch current flows into the source
    for k, pins in s['outputs']:
        for pin in pins:
            pts = [(0.0, 0.0)]
            for c in range(cycles + 1):
                if (pin, c) not in delay:
                    continue
                mid = up(k, c) + 0.5 * T
                x = mid + delay[(pin, c)]
                fall = up(k, c) + (1 + H) * T + 0.5 * T
                pts += [(up(k, c), 0.0), (x - 0.05 * T, 0.0), (x + 0.05 * T, vdd), (fall, vdd), (fall + 0.25 * T, 0.0)]
            pts.append((tend, 0.0))
            cols['v(%s)' % pin] = pts
    times = sorted({t for pts in cols.values() for t, _ in pts})
    names = [n for vcol, icol, _ in s['lines'] for n in (vcol, icol)] + \
        ['v(%s)' % p for _, pins in s['outputs'] for p in pins]
    with open(wave, 'w') as f:
        f.write('time %s\n' % ' '.join(names))
        ts = {n: [p for p, _ in cols[n]] for n in names}
        vals = {n: [pwl(cols[n], ts[n], t) for t in times] for n in names}
        for j, t in enumerate(times):
            f.write('%r %s\n' % (t, ' '.join(repr(vals[n][j]) for n in names)))
    if meas:
        nc = cycles - skip
        out = ['vdd %r' % vdd, 'measured %d' % nc]
        for c in sorted(data):
            out.append('data %d %s' % (c, data[c]))
        for vcol, icol, k in s['lines']:
            name = vcol[2:-1]
            out.append('kind %s ramp %d' % (name, k))
            out.append('drawn %s %r' % (name, sum(0.5 * vdd * q[(vcol, c)] for c in range(skip, cycles))))
            for c in range(skip, cycles):
                out.append('e %s %d %r' % (name, c, 0.5 * vdd * q[(vcol, c)]))
                out.append('q %s %d %d %r' % (name, k, c, q[(vcol, c)]))
        for k, pins in s['outputs']:
            for pin in pins:
                for c in range(skip, cycles):
                    a, b = up(k, c), up(k, c) + (1 + H) * T
                    if (pin, c) in delay:
                        d = delay[(pin, c)]
                        out.append('rise %s %d %d %r %r %r' % (pin, k, c, a, b, up(k, c) + 0.5 * T + d))
                        out.append('rdelay %s %d %d %r' % (pin, k, c, d))
                    else:
                        out.append('rise %s %d %d %r %r' % (pin, k, c, a, b))
                        out.append('rdelay %s %d %d' % (pin, k, c))
        out.append('end')
        open(meas, 'w').write('\n'.join(out) + '\n')


def fit(argv):
    import numpy as np
    out, rmax, m = argv[0], float(argv[1]), int(argv[2])
    nan = argv[3:] == ['nan']
    os.makedirs(out, exist_ok=True)
    a, b = 1e-23, 1e-15
    Ts = [1e-9, 3e-9, 1e-8, 3e-8, 1e-7, 3e-7, 1e-6]
    x = np.array([1 / T for T in Ts])
    f = a * x + b
    # E_n = f_n / (1 + r_n): the fit (weights 1/E^2) is exact when sum v = sum v x = 0 with
    # v_n = r_n (1 + r_n) / f_n; r_n (1 + r_n) = lam u_n, u_m = 1 and the others the least-norm
    # solution of the two sums, so that |r_m| = RESIDUAL is the greatest and the others differ
    others = [n for n in range(len(Ts)) if n != m]
    A = np.array([[1 / f[n] for n in others], [x[n] / f[n] for n in others]])
    u = np.zeros(len(Ts))
    u[m] = 1
    u[others] = np.linalg.lstsq(A, -np.array([1 / f[m], x[m] / f[m]]), rcond=None)[0]
    for sign in (1, -1):       # r_m = +RESIDUAL or -RESIDUAL: the one where every r_n exists
        lam = sign * rmax * (1 + sign * rmax)
        if all(1 + 4 * lam * un > 0 for un in u):
            break
    else:
        die('fit: no deviations with the worst at point %d' % m)
    r = [(-1 + math.sqrt(1 + 4 * lam * un)) / 2 for un in u]
    rest = sorted(abs(r[n]) for n in others)
    if not (abs(abs(r[m]) - rmax) < 1e-12 and rest[-1] < rmax - 1e-3 and all(q - p > 1e-6 for p, q in zip(rest, rest[1:]))):
        die('fit: point %d is not alone the worst (%s)' % (m, r))
    for n, T in enumerate(Ts):
        e = 'nan' if nan and n == 3 else repr(float(f[n] / (1 + r[n])))
        with open(os.path.join(out, 'syn.%d.result' % n), 'w') as fh:
            fh.write('cell syn\ncorner none\nfault none\nT %r\nvdd 1.2\ne_cycle %s\nq_pc %r\n' % (T, e, 2e-14 * (1 + n / 10)))


def static(argv):
    """static MEAS C:D,D...: meas.txt of a static CMOS bench (spice/second.py) whose output y
    switches once in each cycle C, the driven inputs a, b, ... crossing D seconds before it (one D
    an input; a negative D: that input crossed after the output)"""
    out, cyc = argv[0], []
    for a in argv[1:]:
        c, ds = a.split(':')
        cyc.append((int(c), [float(d) for d in ds.split(',')]))
    lines = ['vdd 1.2', 'measured %d' % len(cyc), 'kind VDD static', 'drawn VDD 1e-15']
    for c, ds in cyc:
        x = 1e-8 * (c + 0.5)
        lines += ['e VDD %d 1e-15' % c, 'cross y %d %r %r %r' % (c, 1e-8 * c, 1e-8 * (c + 1), x)]
        lines += ['from y %s %d %r' % (chr(ord('a') + i), c, d) for i, d in enumerate(ds)]
    lines.append('end')
    open(out, 'w').write('\n'.join(lines) + '\n')


def levels(argv):
    out, vdd = argv[0], float(argv[1])
    dips = {}
    for a in argv[2:]:
        pin, lv = a.split('=')
        at = 25
        if '@' in lv:
            lv, k = lv.split('@')
            at = int(k)
        dips[(pin, at)] = float(lv)
    pins = ['y', 'yb', 'z', 'zb']
    with open(out, 'w') as f:
        f.write('time ' + ' '.join('v(%s)' % p for p in pins) + ' v(PC1) i(v.pc1)\n')
        for k in range(41):
            row = []
            for p in pins:
                v = vdd if 20 <= k <= 30 and not p.endswith('b') else 0.0
                v = dips.get((p, k), v)
                row.append(repr(v))
            f.write('%r %s 1 -0.001\n' % (k * 1e-9, ' '.join(row)))


COMMANDS = {'balance': balance, 'fit': fit, 'static': static, 'levels': levels}


def batch(argv):
    """every line of FILE a command of this script with its arguments (shell words)"""
    path = argv[0]
    for n, line in enumerate(open(path), 1):
        words = shlex.split(line, comments=True)
        if not words:
            continue
        if words[0] not in COMMANDS:
            die('%s:%d: unknown command %r' % (path, n, words[0]))
        try:
            COMMANDS[words[0]](words[1:])
        except (IndexError, ValueError, OSError) as e:
            die('%s:%d: %s' % (path, n, e))


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in list(COMMANDS) + ['batch']:
        sys.exit(__doc__)
    dict(COMMANDS, batch=batch)[sys.argv[1]](sys.argv[2:])


if __name__ == '__main__':
    main()
