#!/usr/bin/env python3
"""The second code path of every figure `senrec measure` reports: ngspice measures the run itself
(`meas tran`, on its own vectors), and this file combines what it measured into the same figures,
for `senrec agree` to hold the two together.

A bench script (bench.py, cmos_bench.py, block_bench.py, static_ref.py, ka.py) builds the lines of
its measure spec (the file `senrec measure` reads) and asks `control()` for the deck's part:
  elements  netlist lines to add before .control: an unloaded probe of the power-clock of an
            output's phase where the bench has no line of that phase (the delay's origin)
  control   control lines that make ngspice write RAW (meas.txt): per line the integral of its
            power (v*i of the source) in every measured cycle, of its positive part over them all,
            of each part of a ramped line's own phase (ramp up, hold, ramp down, low) and of its
            current over each ramp up (running integrals, integ(), read at each window's ends);
            per output pin and cycle its first rising crossing of Vdd/2 after its phase's ramp
            starts and the delay to it from that phase's power-clock crossing Vdd/2 (meas trig ..
            targ: the ramp midpoint measured on the clock, not computed); on a static CMOS bench
            the output's first crossing after each input edge and the delay to it from each driven
            input's own crossing
The windows come from the power-clock's definition (spice/pclock.inc: phase k's pulse starts
rising at k T + n P T; data cycle c is period n = c + 1), not from `senrec measure`'s formulas.

usage: second.py figures RAW --out RESULT
       second.py keys        the single-value keys `senrec agree` compares (KEYS below)
       second.py fit RESULT.. --out FIT   E(T) = a/T + b over senrec measure's results, as `senrec fit`
                             computes it (its second code path: numpy's least squares)
       second.py fit-keys    the keys `senrec agree` compares on a fit
  reads RAW and writes RESULT with the keys of `senrec measure`'s result (e_cycle, e_in, e_up,
  e_down, e_hold, e_low, e_static, recovered, ramp_return, q_pc, delay_mean, delay_max,
  delay_count, balance) and its `data CLASS Q E N` rows. Exit 0 written; 2 RAW missing, garbled or
  incomplete (file:line), nothing written.
"""
import argparse
import math
import os
import sys

# the keys `senrec agree` compares between `senrec measure`'s result and this file's (spice/run_bench.sh,
# spice/run_block_bench.sh, spice/run_cmos.sh); the balance with a floor of 1e-4 (two values that
# close agree): a schematic's balance is 1e-6 or less, where the six digits ngspice echoes a charge
# with leave nothing to compare, and the reports give it to 1e-4 (two decimals of a per cent)
KEYS = 'e_cycle,e_in,e_up,e_down,e_hold,recovered,ramp_return,q_pc,delay_mean,delay_max,delay_count,balance:1e-4'
SPEC_KEYS = {'cell', 'corner', 'fault', 'vdd', 'T', 'period_T', 'hold_T', 'cycles', 'skip', 'line', 'output',
             'cycledata', 'edge'}


class Bad(Exception):
    pass


def parse_spec(lines, where='measure spec'):
    """The measure spec's lines as a dict (the same keys `senrec measure` reads), refusing what
    `senrec measure` refuses (src/measure/measure.h): a key other than line, output and cycledata
    given twice; two lines of one current or voltage column; an output pin or a cycle's data given
    twice; cycledata bits other than 0/1 or of unequal width; no cell, corner, vdd, T or cycles
    line; hold_T + 2 > period_T; a power-clock phase outside 0..period_T, an input's outside
    0..period_T + 1; an output phase outside 0..period_T, or without a power-clock line of its
    phase where the spec has power-clock lines, or other than 0 in a static bench (edge)."""
    s = {'lines': [], 'outputs': [], 'cycledata': {}, 'edge': None, 'P': 4, 'H': 1, 'skip': 1}
    seen, icols, vcols, pins, cyc = {}, {}, {}, {}, {}  # key, column, pin, cycle -> the line that gave it

    def once(at, name, what, n):
        if name in at:
            raise Bad('%s:%d: %s %r given twice (first on line %d)' % (where, n, what, name, at[name]))
        at[name] = n

    for n, line in enumerate(lines, 1):
        t = line.split()
        if not t or t[0].startswith('#'):
            continue
        k = t[0]
        if k not in SPEC_KEYS:
            raise Bad('%s:%d: unknown line %r' % (where, n, line))
        if k not in ('line', 'output', 'cycledata'):
            once(seen, k, 'key', n)
        try:
            if k in ('cell', 'corner', 'fault'):
                s[k] = t[1]
            elif k == 'vdd':
                s['vdd'] = float(t[1])
            elif k == 'T':
                s['T'] = float(t[1])
            elif k == 'period_T':
                s['P'] = int(t[1])
            elif k == 'hold_T':
                s['H'] = int(t[1])
            elif k in ('cycles', 'skip'):
                s[k] = int(t[1])
            elif k == 'edge':
                s['edge'] = (float(t[1]), float(t[2]))
            elif k == 'line':
                if t[3] == 'static' and len(t) == 4:
                    s['lines'].append({'v': t[1], 'i': t[2], 'ramp': False, 'n': n})
                elif t[3] == 'ramp' and len(t) == 6 and t[5] in ('pc', 'in'):
                    s['lines'].append({'v': t[1], 'i': t[2], 'ramp': True, 'phase': int(t[4]), 'role': t[5], 'n': n})
                else:
                    raise ValueError
                once(icols, t[2], 'the current column', n)
                once(vcols, t[1], 'the voltage column', n)
            elif k == 'output':
                s['outputs'].append({'phase': int(t[1]), 'pins': t[2:], 'n': n})
                if len(t) < 3:
                    raise ValueError
                for p in t[2:]:
                    once(pins, p, 'the output pin', n)
            elif k == 'cycledata':
                c, bits = int(t[1]), t[2]
                if c < 0 or not bits or set(bits) - set('01'):
                    raise ValueError
                once(cyc, str(c), 'the cycle', n)
                first = min(s['cycledata'], default=None)
                if first is not None and len(bits) != len(s['cycledata'][first]):
                    raise Bad('%s:%d: cycledata %d has %d bits, cycledata %d has %d'
                              % (where, n, c, len(bits), first, len(s['cycledata'][first])))
                s['cycledata'][c] = bits
        except (ValueError, IndexError):
            raise Bad('%s:%d: malformed %r line' % (where, n, k))
    end = len(lines)  # an error of the whole file stands on its last line
    for k in ('cell', 'corner', 'vdd', 'T', 'cycles'):
        if k not in seen:
            raise Bad('%s:%d: no %r line' % (where, end, k))
    if s['cycles'] <= s['skip']:
        raise Bad('%s:%d: cycles must exceed skip' % (where, end))
    P = s['P']
    if s['H'] + 2 > P:
        raise Bad('%s:%d: hold_T %d leaves no room for the ramps up and down in period_T %d (hold_T + 2 <= period_T)'
                  % (where, seen.get('hold_T', end), s['H'], P))
    clocks = set()
    for ln in s['lines']:
        if ln['ramp']:
            top = P if ln['role'] == 'pc' else P + 1
            if not 0 <= ln['phase'] <= top:
                raise Bad('%s:%d: ramp phase %d of %s outside 0..%d (period_T %d)'
                          % (where, ln['n'], ln['phase'], "a power-clock ('pc')" if ln['role'] == 'pc' else "an input ('in')", top, P))
            if ln['role'] == 'pc':
                clocks.add(ln['phase'])
    for o in s['outputs']:
        k = o['phase']
        if s['edge'] is not None and k != 0:
            raise Bad("%s:%d: output phase %d in a static bench (an 'edge' line): it must be 0" % (where, o['n'], k))
        if s['edge'] is None and not 0 <= k <= P:
            raise Bad('%s:%d: output phase %d outside 0..%d (period_T %d)' % (where, o['n'], k, P, P))
        if s['edge'] is None and clocks and k not in clocks:
            raise Bad("%s:%d: output phase %d: no power-clock line ('ramp K pc') of that phase; the spec's are %s"
                      % (where, o['n'], k, ' '.join(str(c) for c in sorted(clocks))))
    return s


def node(vcol):
    """v(NODE) -> NODE"""
    return vcol[2:-1] if vcol.startswith('v(') and vcol.endswith(')') else vcol


def ramp_start(k, n, T, P):
    """phase k's pulse in period n starts rising (pclock.inc: PULSE delay k T, period P T)"""
    return (k + n * P) * T


class Windows:
    """control lines for the integrals of one vector over windows, echoed with their labels.
    ngspice keeps the result of a `meas` to seven digits (it prints it and reads it back), so the
    windows are read off running integrals that start again for each segment (a cycle, or one pulse
    of a ramped line): the vector masked to times from the segment's first window start - T/10 (at
    least five steps of the benches' T/50 or finer, so that the mask's own step lies before the
    window), integrated (integ()), read once at each window end (meas find .. at=), and each
    window's integral the difference of its two ends, taken in ngspice. A segment's running
    integral stays within that line's energy or charge over about one cycle, so seven digits of it
    leave a cycle's figure at least five (one running integral over all the cycles did not: a
    supply line drawing 4.5 pJ a cycle put 1 % errors on a cycle that drew 0.55 fJ)."""

    def __init__(self, vec, tag, T, raw):
        self.vec, self.tag, self.T, self.raw = vec, tag, T, raw
        self.segs = {}  # segment -> [(a, b, label)]

    def add(self, seg, a, b, label):
        self.segs.setdefault(seg, []).append((a, b, label))

    def lines(self):
        d = []
        for si, (seg, wins) in enumerate(self.segs.items()):
            start = min(a for a, _, _ in wins)
            ends = {}
            for a, b, _ in wins:
                for x in (a, b):
                    ends.setdefault('%.9g' % x, '%ss%dt%d' % (self.tag, si, len(ends)))
            d.append('let cw = integ(%s * (time ge %.9g))' % (self.vec, start - 0.1 * self.T))
            d += ['meas tran %s find cw at=%s' % (name, at) for at, name in ends.items()]
            for j, (a, b, label) in enumerate(wins):
                w = '%ss%dw%d' % (self.tag, si, j)
                d += ['let %s = %s - %s' % (w, ends['%.9g' % b], ends['%.9g' % a]),
                      'echo "%s $&%s" >> %s' % (label, w, self.raw)]
            d.append('unlet cw')
        return d


def control(spec_lines, raw, origins=None):
    """(elements, control lines) that make ngspice write RAW for the bench whose measure spec is
    SPEC_LINES. ORIGINS: a static CMOS bench's driven inputs (the nodes whose Vdd/2 crossing is the
    delay's origin)."""
    s = parse_spec(spec_lines)
    T, P, H, vdd = s['T'], s['P'], s['H'], s['vdd']
    skip, cycles = s['skip'], s['cycles']
    nc = cycles - skip
    ta, tb = (skip + 1) * P * T, (cycles + 1) * P * T
    half = 0.5 * vdd
    el, d = [], []
    d.append('echo "vdd %.9g" > %s' % (vdd, raw))
    d.append('echo "measured %d" >> %s' % (nc, raw))
    for c in range(skip - 1, cycles):
        if c in s['cycledata']:
            d.append('echo "data %d %s" >> %s' % (c, s['cycledata'][c], raw))
    for n, ln in enumerate(s['lines']):
        name = node(ln['v'])
        kind = 'ramp %d' % ln['phase'] if ln['ramp'] else 'static'
        d.append('echo "kind %s %s" >> %s' % (name, kind, raw))
        # the source delivers -v*i (ngspice's branch current flows into its + node)
        d += ['let p%d = %s * (-%s)' % (n, ln['v'], ln['i']), 'let pp%d = p%d * (p%d gt 0)' % (n, n, n),
              'let i%d = -%s' % (n, ln['i'])]
        drawn = Windows('pp%d' % n, 'dr%d' % n, T, raw)
        drawn.add(0, ta, tb, 'drawn %s' % name)
        d += drawn.lines()
        energy = Windows('p%d' % n, 'e%d' % n, T, raw)
        for c in range(skip, cycles):
            a, b = (c + 1) * P * T, (c + 2) * P * T
            energy.add(('cycle', c), a, b, 'e %s %d' % (name, c))
        if not ln['ramp']:
            d += energy.lines()
            continue
        k = ln['phase']
        # the parts of the line's own phase inside [ta, tb]: every pulse from before the first
        # measured period to after the last, each part cut to the measured time
        for per in range(0, cycles + 3):
            u = ramp_start(k, per, T, P)
            for part, a, b in (('up', u, u + T), ('hold', u + T, u + T + H * T), ('down', u + T + H * T, u + 2 * T + H * T),
                               ('low', u + 2 * T + H * T, u + P * T)):
                a, b = max(a, ta), min(b, tb)
                if b - a > 1e-6 * T:
                    energy.add(('pulse', per), a, b, 'part %s %s' % (name, part))
        d += energy.lines()
        charge = Windows('i%d' % n, 'q%d' % n, T, raw)
        for c in range(skip, cycles):
            u = ramp_start(k, c + 1, T, P)
            charge.add(c, u, u + T, 'q %s %d %d' % (name, k, c))
        d += charge.lines()
    # delays: the crossing (meas when) to see whether it lies in its window, the delay itself from
    # its origin's crossing (meas trig .. targ: their difference, kept to seven digits of itself);
    # a crossing ngspice does not find leaves its value empty
    if s['edge'] is None:
        # adiabatic: the output's first rising crossing of Vdd/2 from its phase's ramp start, the
        # delay from that phase's power-clock crossing Vdd/2 (a probe of it where the bench has none)
        refs = {}
        for ln in s['lines']:
            if ln['ramp'] and ln['role'] == 'pc':
                refs.setdefault(ln['phase'], node(ln['v']))
        for o in s['outputs']:
            k = o['phase']
            if k not in refs:
                refs[k] = 'second_ref%d' % k
                el.append('XSECOND_REF%d second_ref%d pclock%d k=%d' % (k, k, P, k))
            for j, pin in enumerate(o['pins']):
                for c in range(skip, cycles):
                    u = ramp_start(k, c + 1, T, P)
                    x, dl = 'o%dx%dc%d' % (k, j, c), 'd%dx%dc%d' % (k, j, c)
                    d += ['meas tran %s when v(%s)=%.9g rise=1 td=%.9g' % (x, pin, half, u),
                          'meas tran %s trig v(%s) val=%.9g rise=1 td=%.9g targ v(%s) val=%.9g rise=1 td=%.9g'
                          % (dl, refs[k], half, u - 0.5 * T, pin, half, u),
                          'echo "rise %s %d %d %.9g %.9g $&%s" >> %s' % (pin, k, c, u, u + (1 + H) * T, x, raw),
                          'echo "rdelay %s %d %d $&%s" >> %s' % (pin, k, c, dl, raw)]
    else:
        # static CMOS: the output's first crossing of Vdd/2 either way after the edge, the delay from
        # each driven input's own crossing (after the previous half period: a clock input's falling
        # edge lies there)
        if not origins:
            raise Bad('a static CMOS bench (an edge line) needs the inputs whose edges start the delay')
        e0, per = s['edge']
        for c in range(skip, cycles):
            a = e0 + c * per
            for o in s['outputs']:
                for j, pin in enumerate(o['pins']):
                    x = 's%dc%d' % (j, c)
                    d += ['meas tran %s when v(%s)=%.9g cross=1 td=%.9g' % (x, pin, half, a),
                          'echo "cross %s %d %.9g %.9g $&%s" >> %s' % (pin, c, a, a + 0.5 * per, x, raw)]
                    for g, src in enumerate(origins):
                        dl = 'g%dx%dc%d' % (g, j, c)
                        d += ['meas tran %s trig v(%s) val=%.9g cross=1 td=%.9g targ v(%s) val=%.9g cross=1 td=%.9g'
                              % (dl, src, half, a - 0.25 * per, pin, half, a),
                              'echo "from %s %s %d $&%s" >> %s' % (pin, src, c, dl, raw)]
    d.append('echo "end" >> %s' % raw)
    return el, d


def read_raw(path):
    try:
        text = open(path).read().splitlines()
    except OSError as e:
        raise Bad('%s: cannot read: %s' % (path, e.strerror))
    r = {'kind': {}, 'drawn': {}, 'e': {}, 'part': [], 'q': {}, 'data': {}, 'rise': [], 'rdelay': {}, 'cross': [],
         'from': {}, 'end': False}
    arity = {'vdd': 1, 'measured': 1, 'data': 2, 'kind': None, 'drawn': 2, 'e': 3, 'part': 3, 'q': 4,
             'rise': (5, 6), 'rdelay': (3, 4), 'cross': (4, 5), 'from': (3, 4), 'end': 0}

    def num(x, where, what):
        try:
            v = float(x)
        except ValueError:
            raise Bad('%s: %s is not a number: %r' % (where, what, x))
        if not math.isfinite(v):
            raise Bad('%s: %s is not a finite number: %r' % (where, what, x))
        return v

    for n, line in enumerate(text, 1):
        t = line.split()
        where = '%s:%d' % (path, n)
        if not t:
            continue
        k, a = t[0], t[1:]
        if k not in arity:
            raise Bad('%s: unknown line %r' % (where, line))
        if r['end']:
            raise Bad('%s: a line after the end: %r' % (where, line))
        want = arity[k]
        if want is not None and len(a) not in (want if isinstance(want, tuple) else (want,)):
            # an integral or a clock crossing that ngspice could not measure leaves its value empty
            raise Bad('%s: %r has %d fields, expected %s (a measurement ngspice could not make?)'
                      % (where, line, len(a), want))
        if k == 'vdd':
            r['vdd'] = num(a[0], where, 'vdd')
        elif k == 'measured':
            if not a[0].isdigit() or int(a[0]) < 1:
                raise Bad('%s: measured cycles must be a whole number above 0: %r' % (where, a[0]))
            r['measured'] = int(a[0])
        elif k == 'data':
            if not a[0].isdigit() or set(a[1]) - set('01'):
                raise Bad('%s: malformed data line %r' % (where, line))
            r['data'][int(a[0])] = a[1]
        elif k == 'kind':
            if a[1:] == ['static'] and len(a) == 2:
                r['kind'][a[0]] = None
            elif len(a) == 3 and a[1] == 'ramp' and a[2].isdigit():
                r['kind'][a[0]] = int(a[2])
            else:
                raise Bad('%s: malformed kind line %r' % (where, line))
        elif k == 'drawn':
            r['drawn'][a[0]] = num(a[1], where, 'drawn energy')
        elif k == 'e':
            r['e'][(a[0], int(a[1]))] = num(a[2], where, 'energy')
        elif k == 'part':
            if a[1] not in ('up', 'hold', 'down', 'low'):
                raise Bad('%s: unknown part %r' % (where, a[1]))
            r['part'].append((a[0], a[1], num(a[2], where, 'energy')))
        elif k == 'q':
            r['q'][(a[0], int(a[1]), int(a[2]))] = num(a[3], where, 'charge')
        elif k == 'rise':
            x = num(a[5], where, 'crossing') if len(a) == 6 else None
            r['rise'].append((a[0], int(a[1]), int(a[2]), num(a[3], where, 'from'), num(a[4], where, 'to'), x, where))
        elif k == 'rdelay':
            r['rdelay'][(a[0], int(a[1]), int(a[2]))] = num(a[3], where, 'delay') if len(a) == 4 else None
        elif k == 'cross':
            x = num(a[4], where, 'crossing') if len(a) == 5 else None
            r['cross'].append((a[0], int(a[1]), num(a[2], where, 'from'), num(a[3], where, 'to'), x, where))
        elif k == 'from':
            r['from'].setdefault((a[0], int(a[2])), []).append(num(a[3], where, 'delay') if len(a) == 4 else None)
        elif k == 'end':
            r['end'] = True
    if not r['end']:
        raise Bad('%s: no end line: ngspice stopped before it measured everything' % path)
    for k in ('vdd', 'measured'):
        if k not in r:
            raise Bad('%s: no %s line' % (path, k))
    if not r['kind']:
        raise Bad('%s: no line measured' % path)
    for name in r['kind']:
        if name not in r['drawn']:
            raise Bad('%s: line %s has no drawn energy' % (path, name))
    return r


def figures(r, path):
    nc = r['measured']
    f = {}
    cycles = sorted({c for (_, c) in r['e']})
    if len(cycles) != nc:
        raise Bad('%s: energies of %d cycles, %d measured' % (path, len(cycles), nc))
    for name in r['kind']:
        for c in cycles:
            if (name, c) not in r['e']:
                raise Bad('%s: no energy of line %s in cycle %d' % (path, name, c))
    f['e_cycle'] = sum(r['e'].values()) / nc
    f['e_in'] = sum(r['drawn'].values()) / nc
    f['e_static'] = sum(v for (name, _), v in r['e'].items() if r['kind'][name] is None) / nc
    parts = {'up': 0.0, 'hold': 0.0, 'down': 0.0, 'low': 0.0}
    for name, part, v in r['part']:
        if r['kind'].get(name) is None:
            raise Bad('%s: a part of %s, which is not a ramped line' % (path, name))
        parts[part] += v
    f['e_up'], f['e_hold'], f['e_down'], f['e_low'] = (parts['up'] / nc, parts['hold'] / nc, -parts['down'] / nc,
                                                      parts['low'] / nc)
    f['recovered'] = 1 - f['e_cycle'] / f['e_in'] if f['e_in'] > 0 else 0.0
    f['ramp_return'] = f['e_down'] / f['e_up'] if f['e_up'] > 0 else 0.0
    ramped = [n for n, k in r['kind'].items() if k is not None]
    for name in ramped:
        for c in cycles:
            if (name, r['kind'][name], c) not in r['q']:
                raise Bad('%s: no charge of line %s in cycle %d' % (path, name, c))
    f['q_pc'] = sum(r['q'].values()) / nc
    # delays: adiabatic (the output's rising crossing in its phase's ramp and hold, from the clock's
    # own crossing), static (the output's crossing after an edge, from the input's own crossing)
    ds = []
    for pin, k, c, a, b, x, where in r['rise']:
        if x is None or not (a <= x <= b):
            continue
        dl = r['rdelay'].get((pin, k, c))
        if dl is None:
            raise Bad('%s: %s rises in cycle %d, but its delay from the phase-%d power-clock was not measured' % (where, pin, c, k))
        ds.append(dl)
    for pin, c, a, b, x, where in r['cross']:
        if x is None or not (a <= x <= b):
            continue
        # the driven input that crossed last before the output: the least delay that is not negative
        cand = [g for g in r['from'].get((pin, c), []) if g is not None and g >= 0]
        if not cand:
            raise Bad('%s: %s switches in cycle %d with no input crossing before it' % (where, pin, c))
        ds.append(min(cand))
    f['delay_count'] = len(ds)
    f['delay_mean'] = sum(ds) / len(ds) if ds else -1
    f['delay_max'] = max(ds) if ds else -1
    # clock charge by input history: per (bits of the cycle before > bits), over every ramped line;
    # the balance figure: per phase and history class (repeat, change), (max - min) / mean of the
    # class's group means, the greatest over phases and classes; -1 when no class has two groups
    rows, balance = {}, -1.0
    qsum, qk = {}, {}  # charge per cycle over every ramped line; per (phase, cycle)
    for (name, k, c), v in r['q'].items():
        qsum[c] = qsum.get(c, 0.0) + v
        qk[(k, c)] = qk.get((k, c), 0.0) + v
    esum = {}
    for (name, c), v in r['e'].items():
        esum[c] = esum.get(c, 0.0) + v
    for c in cycles:
        if c in r['data'] and c - 1 in r['data']:
            key = '%s>%s' % (r['data'][c - 1], r['data'][c])
            row = rows.setdefault(key, [0.0, 0.0, 0])
            row[0] += qsum.get(c, 0.0)
            row[1] += esum[c]
            row[2] += 1
    for phase in sorted({k for (k, _) in qk}):
        groups = {}
        for c in cycles:
            if c in r['data'] and c - 1 in r['data']:
                groups.setdefault('%s>%s' % (r['data'][c - 1], r['data'][c]), []).append(qk.get((phase, c), 0.0))
        for repeat in (True, False):
            means = [sum(v) / len(v) for key, v in groups.items() if (key.split('>')[0] == key.split('>')[1]) == repeat]
            if len(means) < 2:
                continue
            mean = sum(means) / len(means)
            if mean <= 0:
                continue
            balance = max(balance, (max(means) - min(means)) / mean)
    f['balance'] = balance
    f['rows'] = {k: (v[0] / v[2], v[1] / v[2], v[2]) for k, v in rows.items()}
    return f


def write_result(f, out):
    keys = ['e_cycle', 'e_in', 'e_up', 'e_down', 'e_hold', 'e_low', 'e_static', 'recovered', 'ramp_return', 'q_pc',
            'delay_mean', 'delay_max', 'delay_count', 'balance']
    text = ''.join('%s %.9g\n' % (k, f[k]) for k in keys)
    text += ''.join('data %s %.9g %.9g %d\n' % (k, q, e, n) for k, (q, e, n) in sorted(f['rows'].items()))
    tmp = out + '.tmp'
    with open(tmp, 'w') as fh:
        fh.write(text)
    os.replace(tmp, out)


FIT_KEYS = 'a,b,C,R,Vt,residual,rms'


def fit(results):
    """E(T) = a/T + b over the results of senrec measure (their T, e_cycle, q_pc and vdd), the
    relative deviations weighted equally (least squares of (a/T + b - E) / E), solved here by the
    normal equations of numpy's lstsq; C = q / Vdd at the slowest point, a = R C^2 Vdd^2,
    b = C Vt^2 / 2; residual the greatest |a/T + b - E| / E, rms their root mean square"""
    import numpy as np
    from energy_report import lines  # every line of a key in a measure result
    pts = []
    first = None
    at_T = {}
    for path in results:
        res = {}
        for k in ('cell', 'corner', 'fault', 'vdd', 'T', 'e_cycle', 'q_pc'):
            got = lines(path, k)
            if len(got) != 1 or len(got[0]) != 1:
                raise Bad('%s: %d %s lines, a fit needs one with one value' % (path, len(got), k))
            res[k] = got[0][0]
        try:
            vals = {k: float(res[k]) for k in ('T', 'e_cycle', 'q_pc', 'vdd')}
        except ValueError:
            raise Bad('%s: a value of T, e_cycle, q_pc or vdd is not a number' % path)
        if not all(math.isfinite(v) for v in vals.values()) or vals['T'] <= 0 or vals['e_cycle'] <= 0 or vals['vdd'] <= 0:
            raise Bad('%s: T, e_cycle and vdd must be finite and positive' % path)
        # a sweep is one cell at one corner, fault and Vdd, one result per ramp time
        first = first or (path, res, vals)
        for k in ('cell', 'corner', 'fault', 'vdd'):
            same = vals[k] == first[2][k] if k == 'vdd' else res[k] == first[1][k]
            if not same:
                raise Bad('%s: %s %s, but %s has %s: a fit is over one cell at one corner, fault and vdd'
                          % (path, k, res[k], first[0], first[1][k]))
        if vals['T'] in at_T:
            raise Bad('%s: T %s given already by %s: a fit takes one result per ramp time' % (path, res['T'], at_T[vals['T']]))
        at_T[vals['T']] = path
        pts.append(vals)
    vdd = first[2]['vdd'] if first else None
    if len(pts) < 3:
        raise Bad('a fit needs three ramp times, got %d' % len(pts))
    x = np.array([1 / p['T'] for p in pts])
    e = np.array([p['e_cycle'] for p in pts])
    A = np.column_stack([x / e, 1 / e])
    (a, b), *_ = np.linalg.lstsq(A, np.ones(len(pts)), rcond=None)
    dev = np.abs(a * x + b - e) / e
    f = {'a': a, 'b': b, 'residual': float(dev.max()), 'rms': float(np.sqrt((dev ** 2).mean()))}
    slow = max(pts, key=lambda p: p['T'])
    f['C'] = slow['q_pc'] / vdd
    f['R'] = a / (f['C'] ** 2 * vdd ** 2) if f['C'] > 0 else 0.0
    f['Vt'] = math.sqrt(2 * b / f['C']) if f['C'] > 0 and b > 0 else 0.0
    return f


def refuse(e, out):
    """bad input: the message, exit 2, and no result at OUT (an earlier run's removed)"""
    print('second.py: %s' % e, file=sys.stderr)
    if os.path.exists(out):
        os.remove(out)
    sys.exit(2)


def main():
    ap = argparse.ArgumentParser(description='the second code path of the figures of `senrec measure`')
    sub = ap.add_subparsers(dest='cmd', required=True)
    fp = sub.add_parser('figures')
    fp.add_argument('raw')
    fp.add_argument('--out', required=True)
    sub.add_parser('keys', help='print the keys senrec agree compares')
    tp = sub.add_parser('fit', help='E(T) = a/T + b over results of senrec measure, as senrec fit')
    tp.add_argument('results', nargs='+')
    tp.add_argument('--out', required=True)
    sub.add_parser('fit-keys', help='print the keys senrec agree compares on a fit')
    a = ap.parse_args()
    if a.cmd == 'keys':
        print(KEYS)
        return
    if a.cmd == 'fit-keys':
        print(FIT_KEYS)
        return
    if a.cmd == 'fit':
        try:
            f = fit(a.results)
        except (Bad, OSError) as e:
            refuse(e, a.out)
        with open(a.out + '.tmp', 'w') as fh:
            fh.write(''.join('%s %.12g\n' % (k, f[k]) for k in FIT_KEYS.split(',')))
        os.replace(a.out + '.tmp', a.out)
        print('second path fit: E = %.4g/T + %.4g, max residual %.2f %%' % (f['a'], f['b'], 100 * f['residual']))
        return
    try:
        f = figures(read_raw(a.raw), a.raw)
    except Bad as e:
        refuse(e, a.out)
    write_result(f, a.out)
    print('second path %s: E/cycle %.3f fJ (drawn %.3f, recovered %.1f %%), q %.3f fC, delay %.1f ps (%d), balance %s'
          % (a.raw, f['e_cycle'] * 1e15, f['e_in'] * 1e15, 100 * f['recovered'], f['q_pc'] * 1e15,
             f['delay_mean'] * 1e12, f['delay_count'], 'n/a' if f['balance'] < 0 else '%.3f %%' % (100 * f['balance'])))


if __name__ == '__main__':
    main()
