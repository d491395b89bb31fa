#!/usr/bin/env python3
"""Every gate's cases ran and passed in this run (docs/gates.md).

usage: tests/check_gates.py docs/gates.md LOG...     (a LOG with * is a pattern: every file it matches)

docs/gates.md has one table row a gate; its columns "just past (must fail)" and "just inside (must
pass)" name the gate's cases as `id` in backquotes (GROUP/CASE; GROUP/* or GROUP/PREFIX* names a
family: the cases the stage makes for each cell, design or file, at least one). A test stage shows a case passed with a log line
that starts with "ok" and holds "gate ID"; GROUP/PREFIX* names the cases that begin so. This check fails when a case of the table has no such
line in the LOGs (it did not run: a check that did not run has failed), when a line says FAIL for a
case, and when a log shows a case the table does not name (an undocumented gate).
"""
import glob
import re
import sys

CASE = re.compile(r'`([A-Za-z0-9][A-Za-z0-9_-]*/(?:[A-Za-z0-9_.-]*\*|[A-Za-z0-9][A-Za-z0-9_.-]*))`')
SEEN = re.compile(r'\bgate ([A-Za-z0-9][A-Za-z0-9_-]*/[A-Za-z0-9][A-Za-z0-9_.-]*[A-Za-z0-9_])')


def main():
    if len(sys.argv) < 3:
        sys.exit('usage: check_gates.py docs/gates.md LOG...')
    table, logs = sys.argv[1], sys.argv[2:]
    named = {}   # id -> line of the table
    header = None
    for n, line in enumerate(open(table), 1):
        if not line.startswith('|'):
            continue
        cells = [c.strip() for c in line.strip().strip('|').split('|')]
        if header is None or cells == header:   # (each section's table repeats the header)
            header = cells
            try:
                cols = [header.index('just past (must fail)'), header.index('just inside (must pass)')]
            except ValueError:
                sys.exit('%s:%d: the gate table needs the columns "just past (must fail)" and "just inside (must pass)"' % (table, n))
            continue
        if set(line.strip()) <= set('|-: '):
            continue
        if len(cells) != len(header):
            sys.exit('%s:%d: %d columns, the header has %d' % (table, n, len(cells), len(header)))
        ids = [m for c in cols for m in CASE.findall(cells[c])]
        if not CASE.findall(cells[cols[0]]):
            sys.exit('%s:%d: gate "%s" names no case just past its limit' % (table, n, cells[0]))
        for i in ids:
            if i in named:
                sys.exit('%s:%d: case %s is named twice (first on line %d)' % (table, n, i, named[i]))
            named[i] = n
    if not named:
        sys.exit('%s: no gate table' % table)
    ok, failed = {}, {}
    paths = []
    for pat in logs:   # a pattern with * names the logs it matches (none: nothing ran there)
        paths += sorted(glob.glob(pat)) if '*' in pat else [pat]
    for path in paths:
        try:
            text = open(path, errors='replace').read().splitlines()
        except OSError as e:
            sys.exit('check_gates.py: %s' % e)
        for k, line in enumerate(text, 1):
            for i in SEEN.findall(line):
                if line.startswith('ok'):
                    ok.setdefault(i, '%s:%d' % (path, k))
                elif line.startswith('FAIL'):
                    failed.setdefault(i, '%s:%d' % (path, k))
    errs = []
    for i, n in sorted(named.items(), key=lambda x: x[1]):
        if i.endswith('*'):
            fam = i[:-1]
            if not any(s.startswith(fam) for s in ok):
                errs.append('%s:%d: no case of %s passed in this run (did not run)' % (table, n, i))
        elif i not in ok:
            errs.append('%s:%d: case %s did not pass in this run%s' % (
                table, n, i, ' (FAIL at %s)' % failed[i] if i in failed else ' (did not run)'))
    for i, where in sorted(failed.items()):
        if not (i in named and i not in ok):   # (a named case that never passed is reported above)
            errs.append('%s: case %s FAILED' % (where, i))
    for i, where in sorted(ok.items()):
        if i not in named and not any(i.startswith(f[:-1]) for f in named if f.endswith('*')):
            errs.append('%s: case %s is not in %s' % (where, i, table))
    if errs:
        print('\n'.join(errs))
        sys.exit(1)
    print('gates: %d cases of %s passed in this run' % (len(named), table))


if __name__ == '__main__':
    main()
