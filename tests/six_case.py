#!/usr/bin/env python3
"""The given case of the specification §6 data rule (CASE/README.md, read as it stands) against the
project: its table of sequences against spice/six_data.py, and its expected figures against the §6
runs (spice/Makefile KIT6).

usage: six_case.py table CASE
       six_case.py figures CASE RUNS

table:   every row "| BITS | N | a b c d | yes/no |" (a sequence, the cycle it is measured from, its
         transitions 0>0 0>1 1>0 1>1 and whether it qualifies): spice/six_data.py --seq BITS --skip N
         must print the same counts and exit 0 for "yes", 1 for "no".
figures: the figures the case states, each against its run of RUNS/<cell>/sim/<run>/ (measure.result,
         and measure.txt, whose data must meet the rule as the case's does):
           "sg13g2_inv_1 with `BITS` (activity 1/2): E fJ per cycle (+- P %)"   -> ecrl_inv kit.typ_1p20V_25C.10n
           "The ECRL inverter after extraction at T = 10 ns with the same qualifying data: E fJ per cycle"
                                                                               -> ecrl_inv magic.typ_1p20V_25C.10n
         each within P % of the stated figure (the case gives P for the first; the second is held to it too).
One line per item: "ok   gate six-case/ID: .." or "FAIL gate six-case/ID: ..". Exit 0 when every item
passes; 1 otherwise; 2 when the case or a run cannot be read (CASE/README.md:LINE or FILE: why).
"""
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SIX = os.path.join(os.path.dirname(HERE), 'spice', 'six_data.py')
sys.path.insert(0, os.path.dirname(SIX))
import energy_report  # noqa: E402
import six_data  # noqa: E402

ROW = re.compile(r'^\|\s*([01]+)\s*\|\s*(\d+)\s*\|\s*(\d+) (\d+) (\d+) (\d+)\s*\|\s*(yes|no)\s*\|\s*$')
KIT = re.compile(r'sg13g2_inv_1 with `([01]+)` \(activity 1/2\): ([0-9.]+) fJ per cycle \(\+- ([0-9.]+) %\)')
ECRL = re.compile(r'The ECRL inverter after extraction at T = 10 ns with the same qualifying data: ([0-9.]+) fJ per cycle')
HEAD = re.compile(r'typ_1p20V_25C.*10 fF load; cycle 4T = 40 ns')


class Unreadable(Exception):
    pass


def case_text(case):
    path = os.path.join(case, 'README.md')
    try:
        return path, open(path).read().splitlines()
    except OSError as e:
        raise Unreadable('%s: cannot read: %s' % (path, e.strerror))


def table(case):
    path, text = case_text(case)
    rows = [(n, ROW.match(l)) for n, l in enumerate(text, 1) if l.startswith('| ') and l[2:3] in '01']
    if not rows:
        raise Unreadable('%s: no row "| BITS | N | a b c d | yes/no |" in its table' % path)
    bad = 0
    for n, m in rows:
        if not m:
            raise Unreadable('%s:%d: a row that is not "| BITS | N | a b c d | yes/no |": %r' % (path, n, text[n - 1]))
        seq, skip, want, yes = m.group(1), m.group(2), ' '.join(m.group(3, 4, 5, 6)), m.group(7) == 'yes'
        p = subprocess.run([sys.executable, SIX, '--seq', seq, '--skip', skip], capture_output=True, text=True)
        got = re.search(r'transitions 0>0 0>1 1>0 1>1: ([0-9 ]+):', p.stdout)
        got = got.group(1) if got else '(none printed)'
        ok = p.returncode == (0 if yes else 1) and got == want
        print('%s gate six-case/table-%s: %s:%d: %s from cycle %s, transitions %s, qualifies %s; six_data.py: '
              'transitions %s, exit %d' % ('ok  ' if ok else 'FAIL', seq, path, n, seq, skip, want,
                                           'yes' if yes else 'no', got, p.returncode))
        bad += not ok
    return bad


def result(path):
    """A run's measure.result (energy_report.kv, the report's own reader of it)."""
    try:
        return energy_report.kv(path)
    except OSError as e:
        raise Unreadable('%s: cannot read: %s' % (path, e.strerror))


def figures(case, runs):
    path, text = case_text(case)
    found = {}
    for n, l in enumerate(text, 1):
        for key, rx in (('head', HEAD), ('kit', KIT), ('ecrl', ECRL)):
            m = rx.search(l)
            if m and key not in found:
                found[key] = (n, m)
    for key, what in (('head', 'the conditions "typ_1p20V_25C ... 10 fF load; cycle 4T = 40 ns"'),
                      ('kit', 'the figure "sg13g2_inv_1 with `BITS` (activity 1/2): E fJ per cycle (+- P %)"'),
                      ('ecrl', 'the figure "The ECRL inverter after extraction at T = 10 ns with the same '
                               'qualifying data: E fJ per cycle"')):
        if key not in found:
            raise Unreadable('%s: %s is not there' % (path, what))
    n, m = found['kit']
    seq, tol = m.group(1), float(m.group(3)) / 100
    if not 0 < tol < 1:
        raise Unreadable('%s:%d: a tolerance of %s %%' % (path, n, m.group(3)))
    items = [('kit-inv', 'sg13g2_inv_1', 'kit.typ_1p20V_25C.10n', float(m.group(2)), n),
             ('ecrl-inv', 'ecrl_inv', 'magic.typ_1p20V_25C.10n', float(found['ecrl'][1].group(1)), found['ecrl'][0])]
    bad = 0
    for ident, cell, run, want, line in items:
        d = os.path.join(runs, 'ecrl_inv', 'sim', run)
        r = result(os.path.join(d, 'measure.result'))
        try:
            skip, cycles, data, _ = six_data.read_spec(os.path.join(d, 'measure.txt'))
        except six_data.Bad as e:
            raise Unreadable(str(e))
        why = six_data.verdict(six_data.counts(skip, cycles, data))
        try:
            e = float(r['e_cycle']) * 1e15
            T = float(r['T'])
        except (KeyError, ValueError):
            raise Unreadable('%s: no e_cycle or T that is a number' % os.path.join(d, 'measure.result'))
        where = '%s (%s, %s, T %g)' % (d, r.get('cell'), r.get('corner'), T)
        if r.get('cell') != cell or r.get('corner') != 'typ_1p20V_25C' or T != 1e-8:
            ok, msg = False, 'not the case\'s cell, corner or T'
        elif not math.isfinite(e):
            ok, msg = False, 'its e_cycle %r is not a finite number' % r['e_cycle']
        elif why:
            ok, msg = False, 'its data does not meet specification §6 as the case\'s %s does: %s' % (seq, why)
        else:
            rel = (e - want) / want
            ok = abs(rel) <= tol
            msg = '%.3f fJ per cycle against the case\'s %.2f fJ (%s:%d), %+.2f %% (within %.0f %%)' % (
                e, want, path, line, 100 * rel, 100 * tol)
        print('%s gate six-case/%s: %s: %s' % ('ok  ' if ok else 'FAIL', ident, where, msg))
        bad += not ok
    return bad


def main():
    a = sys.argv[1:]
    try:
        if len(a) == 2 and a[0] == 'table':
            bad = table(a[1])
        elif len(a) == 3 and a[0] == 'figures':
            bad = figures(a[1], a[2])
        else:
            print(__doc__.split('\n\n')[1], file=sys.stderr)
            return 2
    except Unreadable as e:
        print('six_case.py: %s' % e, file=sys.stderr)
        return 2
    return 1 if bad else 0


if __name__ == '__main__':
    sys.exit(main())
