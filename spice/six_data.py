#!/usr/bin/env python3
"""The data rule of the specification §6 runs: "every transition of each input (0 to 0, 0 to 1,
1 to 0, 1 to 1) equally often, an activity of one half".

usage: six_data.py MEASURE.txt [MEASURE.txt ..]
       six_data.py --seq BITS[,BITS..] --skip N

A run's data is what its measure spec (measure.txt, written by bench.py or cmos_bench.py and read by
`senrec measure`) gives: `cycledata C BITS`, one bit per input, and the measured cycles skip..cycles-1.
Cycle c's transition of an input is its bit in cycle c-1 to its bit in cycle c. The rule holds when,
over the measured cycles, each input has each of the four transitions the same number of times (at
least once). Given several runs (the cell alone and the kit's cell), they must also carry the same
data over the same measured cycles. --seq checks sequences directly (one per input, the bits of cycles
0, 1, ..), measured from cycle N.

Prints per run the transition counts of each input (0>0 0>1 1>0 1>1). Exit 0: the rule holds (and the
runs agree); 1: it does not, or the runs differ (file:line: why); 2: a spec that cannot be read.
"""
import argparse
import sys

KINDS = ('00', '01', '10', '11')
# the keys of a measure spec (src/measure/measure.h); any other line is refused
KEYS = {'cell', 'corner', 'fault', 'vdd', 'T', 'period_T', 'hold_T', 'cycles', 'skip', 'line', 'output',
        'cycledata', 'edge'}


class Bad(Exception):
    def __init__(self, where, msg, code):
        super().__init__('%s: %s' % (where, msg))
        self.code = code


def read_spec(path):
    """(skip, cycles, {cycle: bits}, {key or cycle: line}) from a measure spec."""
    try:
        text = open(path).read().splitlines()
    except OSError as e:
        raise Bad(path, 'cannot read: %s' % e.strerror, 2)
    skip = cycles = None
    data, at = {}, {}
    for n, line in enumerate(text, 1):
        t = line.split()
        if not t or t[0].startswith('#'):
            continue
        where = '%s:%d' % (path, n)
        if t[0] not in KEYS:
            raise Bad(where, 'unknown line %r' % line.strip(), 2)
        if t[0] in ('skip', 'cycles'):
            if len(t) != 2 or not t[1].isdigit():
                raise Bad(where, '%s needs one whole number: %r' % (t[0], line.strip()), 2)
            if t[0] in at:
                raise Bad(where, '%s given twice (first at line %d)' % (t[0], at[t[0]]), 2)
            at[t[0]] = n
            if t[0] == 'skip':
                skip = int(t[1])
            else:
                cycles = int(t[1])
        elif t[0] == 'cycledata':
            if len(t) != 3 or not t[1].isdigit() or not t[2] or set(t[2]) - set('01'):
                raise Bad(where, 'cycledata needs a cycle and its bits (0 or 1 per input): %r' % line.strip(), 2)
            c = int(t[1])
            if c in data:
                raise Bad(where, 'cycle %d given twice (first at line %d)' % (c, data[c][1]), 2)
            data[c] = (t[2], n)
    for k in ('skip', 'cycles'):
        if k not in at:
            raise Bad(path, 'no %s line' % k, 2)
    if cycles <= skip or skip < 1:
        raise Bad('%s:%d' % (path, at['cycles']), 'no measured cycle with a cycle before it (skip %d, cycles %d)'
                  % (skip, cycles), 2)
    need = range(skip - 1, cycles)
    missing = [c for c in need if c not in data]
    if missing:
        raise Bad(path, 'no cycledata for the cycle(s) %s (the measured cycles %d..%d and the one before)'
                  % (' '.join(map(str, missing)), skip, cycles - 1), 2)
    width = len(data[skip - 1][0])
    odd = [c for c in need if len(data[c][0]) != width]
    if odd:
        raise Bad('%s:%d' % (path, data[odd[0]][1]), 'cycle %d has %d bits, cycle %d has %d'
                  % (odd[0], len(data[odd[0]][0]), skip - 1, width), 2)
    at.update({c: data[c][1] for c in need})
    return skip, cycles, {c: data[c][0] for c in need}, at


def counts(skip, cycles, data):
    """per input: {transition: count} over the measured cycles."""
    width = len(data[skip])
    out = []
    for i in range(width):
        n = dict.fromkeys(KINDS, 0)
        for c in range(skip, cycles):
            n[data[c - 1][i] + data[c][i]] += 1
        out.append(n)
    return out


def verdict(per_input):
    """'' when every input has its four transitions equally often (and each at least once), else why."""
    why = []
    for i, n in enumerate(per_input):
        v = [n[k] for k in KINDS]
        if len(set(v)) != 1 or v[0] == 0:
            why.append('input %d has %s' % (i + 1, ', '.join('%s>%s %d' % (k[0], k[1], n[k]) for k in KINDS)))
    return '; '.join(why)


def show(per_input):
    return '; '.join(' '.join(str(n[k]) for k in KINDS) for n in per_input)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('spec', nargs='*')
    ap.add_argument('--seq')
    ap.add_argument('--skip', type=int)
    a = ap.parse_args()
    try:
        if a.seq is not None:
            if a.spec or a.skip is None:
                raise Bad('six_data.py', '--seq takes --skip and no measure spec', 2)
            seqs = a.seq.split(',')
            if any(not s or set(s) - set('01') for s in seqs) or len({len(s) for s in seqs}) != 1:
                raise Bad('--seq', 'sequences of 0 and 1 of one length: %r' % a.seq, 2)
            cycles = len(seqs[0])
            if a.skip < 1 or cycles <= a.skip:
                raise Bad('--seq', 'no measured cycle with a cycle before it (skip %d, %d bits)' % (a.skip, cycles), 2)
            data = {c: ''.join(s[c] for s in seqs) for c in range(cycles)}
            runs = [('--seq %s' % a.seq, a.skip, cycles, data, {})]
        else:
            if not a.spec:
                raise Bad('six_data.py', 'no measure spec given', 2)
            runs = [(p,) + read_spec(p) for p in a.spec]
        bad = []
        for name, skip, cycles, data, _ in runs:
            per = counts(skip, cycles, data)
            why = verdict(per)
            print('%s: %d input(s), measured cycles %d..%d, transitions 0>0 0>1 1>0 1>1: %s: %s'
                  % (name, len(per), skip, cycles - 1, show(per),
                     'meets specification §6' if not why else 'does not meet specification §6'))
            if why:
                bad.append('%s: not every transition of each input equally often over the measured cycles '
                           '(specification §6): %s' % (name, why))
        first = runs[0]
        for name, skip, cycles, data, at in runs[1:]:
            if (skip, cycles) != first[1:3]:
                line = at['skip'] if skip != first[1] else at['cycles']
                bad.append('%s:%d: measured cycles %d..%d, but %s measures %d..%d: not the same data'
                           % (name, line, skip, cycles - 1, first[0], first[1], first[2] - 1))
            elif data != first[3]:
                c = min(c for c in data if data[c] != first[3][c])
                bad.append('%s:%d: cycle %d carries %s, but %s carries %s: not the same data'
                           % (name, at[c], c, data[c], first[0], first[3][c]))
        if bad:
            for b in bad:
                print(b, file=sys.stderr)
            return 1
        return 0
    except Bad as e:
        print('six_data.py: %s' % e, file=sys.stderr)
        return e.code


if __name__ == '__main__':
    sys.exit(main())
