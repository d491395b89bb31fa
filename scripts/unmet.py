#!/usr/bin/env python3
"""The one list of unmet figures (specification §9.1): reports/unmet.md.

usage: scripts/unmet.py --build BUILD --out FILE [--wall SECONDS --cores N] [--unbuilt FILE]

One row per figure that the specification or the requirements ask for and the project has not met
or not built yet, with the figure measured, the figure required and the commit since which the
row has stood. Its sources, each read here and nowhere else:
  cells/rows.txt          the rows of §1 and their cells; a row counts when every cell of it is in
                          the library and shows §2 at every corner of §3
  cells/outside.txt       the cells outside the library, with their measured reasons
  BUILD/spice/...         the cell benches after extraction (spice/Makefile): the corners they ran
                          at, every sweep point's harness (BUILD/spice/harness-unmet.txt), the fits,
                          E(1 us) against E(10 ns), and the cells' targets (BUILD/spice/unmet.txt)
  spice/benches/*.yaml    which faults of §2.8 and which bounds each cell's bench asserts
  BUILD/block/unmet.txt   the blocks' targets (§8) not met
  BUILD/lvs-only/result.txt  the damages that only LVS sees (§2.12), a case a line
  BUILD/block/<design>/   which library cells each design of block/designs.txt placed (metrics/
                          place.txt) and whether it signed off: route.txt, drc.result, lvs.result (§2.9)
  tests/cases/gen/expect.txt  the generator's static cells wider than the kit's (§6)
  docs/unbuilt.txt        what is not built yet (each with the proof that would show it built)
  --wall/--cores          this CI run's wall time against §9.2
A source that is missing counts as a check that did not run: a row says so. Exit 0 with the list
written (whatever it holds), 1 on bad input (file:line), 3 when an item of docs/unbuilt.txt is built
(stale). The same build gives the same bytes.
"""
import argparse
import glob
import math
import os
import re
import subprocess
import sys

import yaml

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'spice'))
import bench          # noqa: E402  (the bounds' reader)
import blockspec      # noqa: E402  (the corners' reader, tech/corners.txt)
import energy_report  # noqa: E402  (the result files' reader)


def die(msg, rc=1):
    print('unmet.py: ' + msg, file=sys.stderr)
    sys.exit(rc)


def lines(path):
    """(line number, text) of the non-comment, non-blank lines of a project file."""
    full = path if os.path.isabs(path) else os.path.join(ROOT, path)
    if not os.path.exists(full):
        die('%s: missing' % path)
    for n, line in enumerate(open(full), 1):
        s = line.strip()
        if s and not s.startswith('#'):
            yield n, s


_since = {}


def since(pattern, *paths):
    """The commit since which a row stands: the first commit that wrote PATTERN into one of PATHS
    (a committed list), or with PATTERN None the last commit that touched PATHS (a measured row: it
    has held since its sources last changed). '-' outside a git checkout or before it is committed."""
    key = (pattern, paths)
    if key not in _since:
        if pattern is None:
            cmd = ['git', 'log', '-1', '--format=%h', '--'] + list(paths)
        else:
            cmd = ['git', 'log', '--reverse', '--format=%h', '-S', pattern, '--'] + list(paths)
        try:
            out = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True).stdout.split()
        except OSError:
            out = []
        _since[key] = out[0] if out else '-'
    return _since[key]


def keyvals(path):
    """A result file's keys (energy_report.kv), or none when the run did not write it."""
    return energy_report.kv(path) if os.path.exists(path) else {}


def result(path):
    """A result file's text, stripped, or '' when the run did not write it."""
    return open(path).read().strip() if os.path.exists(path) else ''


def num(s):
    """A finite number, or None (missing, not a number, nan or inf)."""
    try:
        x = float(s)
    except (TypeError, ValueError):
        return None
    return x if math.isfinite(x) else None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--build', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('--wall', type=int)
    ap.add_argument('--cores', type=int)
    ap.add_argument('--unbuilt', default='docs/unbuilt.txt')
    a = ap.parse_args()
    B = os.path.abspath(a.build)
    rows = []   # (section, item, measured, required, since)

    def row(sec, item, measured, required, s):
        rows.append((sec, item, measured, required, s))

    library = [t for _, t in lines('cells/library.txt')]
    outside = {}
    for n, t in lines('cells/outside.txt'):
        f = t.split(None, 2)
        if len(f) < 3:
            die('cells/outside.txt:%d: expected CELL STATUS REASON' % n)
        outside[f[0]] = (f[1], f[2], n)
    bounds = bench.bounds()
    corners = list(blockspec.corners())
    benches = {os.path.basename(p)[:-5]: yaml.safe_load(open(p))
               for p in sorted(glob.glob(os.path.join(ROOT, 'spice/benches/*.yaml')))}
    rows_of = [(n, t.split()) for n, t in lines('cells/rows.txt')]   # the §1 rows and their cells
    cell_benches = {}
    for b, y in benches.items():
        cell_benches.setdefault(y.get('cell', ''), []).append(b)

    # §2 of each library cell, gathered first: a §1 row of library cells points at them
    per_cell = {c: [] for c in library}

    def cell_row(cells, sec, item, measured, required, s):
        for c in cells:
            if c in per_cell:
                per_cell[c].append(sec)
        row(sec, item, measured, required, s)

    # §2.1-§2.3: the layout checks (make test fails on any; a row here only if one did not pass)
    for c in library:
        d = os.path.join(B, c)
        drc = result(os.path.join(d, 'drc.result')).split()
        if not drc or drc[0] != '0':
            cell_row([c], '§2.1', '%s: kit DRC' % c, ' '.join(drc) or 'not run', '0 errors', since(None, 'cells/' + c))
        lvs = result(os.path.join(d, 'lvs.result'))
        if lvs not in ('match', 'empty-ok'):
            cell_row([c], '§2.2', '%s: kit LVS' % c, lvs or 'not run', 'match', since(None, 'cells/' + c))

    # the corners the cell benches ran at, against §3
    post = os.path.join(B, 'spice', 'post')
    exp = os.path.join(post, 'expected.txt')
    ran = set()
    if os.path.exists(exp):
        for line in open(exp):
            base = os.path.basename(os.path.dirname(line.strip()))
            f = base.split('.')
            if len(f) >= 3 and not base.startswith('dc.'):
                ran.add(f[1])
            elif base.startswith('dc.') and len(f) >= 3:
                ran.add(f[2])
    else:
        row('§2.4', 'the cell benches after extraction', 'did not run (%s missing)' % os.path.relpath(exp, B),
            'run at every corner of §3', '-')
    swept = [c for c in library if cell_benches.get(c)] + [c for c in library if c in ('inv', 'buf')]
    dc_cells = [c for c in library if c in ('tiehi', 'tielo', 'decap', 'fill1', 'fill2', 'fill4')]
    for k in corners:
        if k not in ran:
            cell_row(sorted(set(swept + dc_cells), key=library.index), '§2.4',
                     '§2.4 harness or DC test, §2.5 fit, §2.7 balance at %s: %s' % (k, ', '.join(
                         c for c in library if c in swept + dc_cells)),
                     'not run: the cell benches run at %s (Vdd 1.2 V, 27 C)' % ', '.join(sorted(ran) or ['none']),
                     'every corner of §3', since(None, 'spice/Makefile'))

    # every sweep point's harness (spice/Makefile writes the points that fail, senrec targets' rows)
    hu = os.path.join(B, 'spice', 'harness-unmet.txt')
    if not os.path.exists(hu):
        row('§2.4', 'the harness at every ramp time of §4.3', 'did not run (spice/harness-unmet.txt missing)',
            'pass', '-')
    else:
        for line in open(hu):
            m = re.match(r'^(\S+) \((\S+), [^)]*\): measured (.*)$', line.strip())
            if m:
                cell_row([benches.get(m.group(2), {}).get('cell', m.group(2))], '§2.4',
                         '%s: the harness after extraction at %s' % (m.group(2), m.group(1).split('.', 2)[2]),
                         'fails (%s)' % m.group(3), 'pass; high >= 0.9 Vdd, low <= 0.1 Vdd',
                         since(m.group(1), 'spice/harness-unmet.txt'))
    for b, y in sorted(benches.items()):
        c = y.get('cell')
        if c in library and y.get('sweep') is False:
            cell_row([c], '§2.4', '%s: the harness at every T of §4.3' % b, 'run at T = 10 ns only',
                     'every T of §4.3', since(None, 'spice/benches/%s.yaml' % b))

    # §2.5 and §2.6 of each swept bench alone: the fits not asserted, E(1 us) against E(10 ns)
    maxfit = bounds.get('MAX_FIT_RESIDUAL')
    for b, y in sorted(benches.items()):
        c = y.get('cell')
        if c not in library or y.get('sweep') is False:
            continue
        for k in sorted(ran):
            fit = keyvals(os.path.join(post, '%s.%s.fit' % (b, k)))
            r = num(fit.get('residual'))
            if r is None:
                cell_row([c], '§2.5', '%s at %s: E(T) fit' % (b, k), 'did not run', '<= 30 %', '-')
            elif not (r <= maxfit):
                cell_row([c], '§2.5', '%s at %s: E(T) = a/T + b' % (b, k), 'worst residual %.1f %%' % (100 * r),
                         '<= %g %%' % (100 * maxfit), since(None, 'cells/' + c, 'spice/benches/%s.yaml' % b))
            e10 = num(keyvals(os.path.join(post, '%s.%s.10n.none' % (b, k), 'measure.result')).get('e_cycle'))
            e1u = num(keyvals(os.path.join(post, '%s.%s.1u.none' % (b, k), 'measure.result')).get('e_cycle'))
            if e10 is None or e1u is None:
                cell_row([c], '§2.6', '%s at %s: E(1 us) against E(10 ns)' % (b, k), 'did not run',
                         'E(1 us) <= E(10 ns)', '-')
            elif not (e1u <= e10) and c != 'tamper_pc':   # tamper_pc: the named exception of §5.4
                cell_row([c], '§2.6', '%s at %s: E(1 us) against E(10 ns)' % (b, k),
                         '%.3g fJ against %.3g fJ (%.2fx)' % (e1u * 1e15, e10 * 1e15, e1u / e10), 'E(1 us) <= E(10 ns)',
                         since(None, 'cells/' + c, 'spice/benches/%s.yaml' % b))

    # §2.7 and §2.8 as the benches assert them: the dual-rail and security cells' balance, and the
    # faults (inputs swapped; an inner node or the isolation gate cut; a dummy-branch device deleted)
    for c in library:
        bs = cell_benches.get(c, [])
        if not bs:
            continue
        ys = [benches[b] for b in bs]
        if not any(y.get('balance') is True for y in ys):
            cell_row([c], '§2.7', '%s: balance of the clock charge over the input classes' % c,
                     'not asserted by its bench (%s)' % ', '.join(bs), '<= 10 %', since(None, *('spice/benches/%s.yaml' % b for b in bs)))
        missing = []
        if any(y.get('inputs') is not None for y in ys) and not any('swap' in y for y in ys):
            missing.append('inputs swapped')
        if not any('cut' in y or 'iso' in y for y in ys):
            missing.append('an inner node or the isolation gate cut')
        if not any('dummy' in y for y in ys):
            missing.append('a dummy-branch device deleted')
        if missing:
            cell_row([c], '§2.8', '%s: faults' % c, 'not built: ' + '; '.join(missing),
                     'each caught for its own reason', since(None, *('spice/benches/%s.yaml' % b for b in bs)))

    # §2.9: every library cell placed and routed by OpenROAD in a block (block/designs.txt) whose run
    # signed off: its DEF written, zero detailed-routing violations, the kit's DRC 0 and deep LVS
    # match. A design's cells are those the place step counted in its database (metrics/place.txt,
    # "cell:MASTER N", the instances column of reports/block.md), whatever the instances are named;
    # a design whose run is missing or did not sign off is a row, and its cells count only if another
    # design that signed off holds them
    inblock, signed_off = set(), 'placed and routed by OpenROAD, DRC 0, deep LVS match'
    for n, t in lines('block/designs.txt'):
        d = t.split()[0]
        run = os.path.join(B, 'block', d)
        drc = result(os.path.join(run, 'drc.result')).split()
        lvs = result(os.path.join(run, 'lvs.result'))
        drt = keyvals(os.path.join(run, 'metrics', 'route.txt')).get('drt_violations')
        placed = {k[5:] for k, v in keyvals(os.path.join(run, 'metrics', 'place.txt')).items()
                  if k.startswith('cell:') and isinstance(v, str) and v.isdigit() and int(v) > 0}
        why = []
        if not placed:
            why.append('no cell counted by the place step (metrics/place.txt)')
        if not os.path.exists(os.path.join(run, d + '.def')):
            why.append('no routed DEF')
        if drt != '0':
            why.append('detailed routing %s' % ('%s violations' % drt if drt else 'not recorded'))
        if not drc or drc[0] != '0':
            why.append('kit DRC %s' % (' '.join(drc) if drc else 'not run'))
        if lvs != 'match':
            why.append('kit LVS %s' % (lvs or 'not run'))
        if why:
            row('§2.9', 'block %s (block/designs.txt:%d)' % (d, n), 'not signed off: ' + '; '.join(why),
                signed_off, since(None, 'block'))
        else:
            inblock |= placed
    notin = [c for c in library if c not in inblock]
    if notin:
        cell_row(notin, '§2.9', 'cells in no routed block: ' + ', '.join(notin), 'not placed in a block that signed off',
                 signed_off, since(None, 'block'))

    # §2.12: the damages that only LVS sees (tests/run_lvs_only.sh): one device's W or L just past the
    # setup's tolerance in every library cell with devices, and two ports exchanged in the .SUBCKT line
    # a block reads, for every such cell (only a block that connects it by position can see that)
    lo = os.path.join(B, 'lvs-only', 'result.txt')
    with_devices = [c for c in library if bench.schematic_devices(os.path.join(ROOT, 'cells', c, c + '.cdl'), c)]
    lo_src = ('tests/run_lvs_only.sh', 'tests/lvs_only.py', 'tests/lvs_damage.py', 'klayout/lvs_reason.py')
    if not os.path.exists(lo):
        row('§2.12', 'damages that only LVS sees', 'did not run (%s missing)' % os.path.relpath(lo, B),
            'LVS fails each, for its reason', '-')
    else:
        wl, swapped = set(), set()
        for line in open(lo):
            f = line.split(None, 3)
            if len(f) < 3 or f[2] not in ('pass', 'fail'):
                row('§2.12', 'damages that only LVS sees', 'did not run: %s' % line.strip(),
                    'LVS fails each, for its reason', '-')
                continue
            ident, c, verdict = f[:3]
            if verdict == 'fail':
                cell_row([c], '§2.12', '%s: %s' % (c, ident), 'fails: %s' % (f[3].strip() if len(f) > 3 else ''),
                         'LVS fails each damage, for its reason; matches each reorder', since(None, *lo_src))
            elif ident.startswith(('lvs-tol/past-', 'lvs-wl/past-')):
                wl.add(c)
            elif ident.startswith('lvs-ports/past-'):
                swapped.add(c)
        miss = [c for c in with_devices if c not in wl]
        if miss:
            cell_row(miss, '§2.12', 'one device\'s W or L just past the LVS tolerance: ' + ', '.join(miss),
                     'not run', 'LVS fails each, for its reason', since(None, *lo_src))
        miss = [c for c in with_devices if c not in swapped]
        if miss:
            cell_row(miss, '§2.12', 'two ports exchanged in the .SUBCKT line a block reads: ' + ', '.join(miss),
                     'not built: in no routed block (a cell\'s own LVS pairs ports by name, so only a block that '
                     'connects the cell by position sees it)', 'LVS fails each, for its reason', since(None, 'block'))

    # the cells' targets (spice/targets.txt: the pairs' fit and §2.6, §6 against the kit's cells) and
    # the blocks' (block/sim/targets.txt, §8)
    for path, src in ((os.path.join(B, 'spice', 'unmet.txt'), 'spice/unmet.txt'),
                      (os.path.join(B, 'block', 'unmet.txt'), 'block/sim/unmet.txt')):
        if not os.path.exists(path):
            row('§9.1', 'the targets of %s' % src.replace('unmet', 'targets'), 'did not run (%s missing)' %
                os.path.relpath(path, B), 'met or listed', '-')
            continue
        for line in open(path):
            m = re.match(r'^(\S+) \((\S+), specification (§[\d.]+) "([^"]*)"\): measured (.*)$', line.strip())
            if not m:
                die('%s: a row that is not "ID (CELL, specification §N "words"): measured X": %s' % (path, line.strip()))
            ident, cell, sec, words, meas = m.groups()
            cell_row([cell], sec, '%s: %s' % (cell, ident), meas, words, since(ident, src))

    # §6's static cells: the generator's cells wider than the kit's
    for n, t in lines('tests/cases/gen/expect.txt'):
        f = t.split(None, 3)
        if len(f) >= 3 and f[2] == 'unmet':
            row('§6', 'generator: %s beside %s' % (f[0], f[1]), f[3] if len(f) > 3 else '',
                'no wider than the kit\'s cell of the same function and transistor count',
                since(f[0] + ' ', 'tests/cases/gen/expect.txt'))

    # §1: a row counts when every cell of it is in the library and shows §2 at every corner
    for n, f in rows_of:
        sec, cells = f[0], [c for c in f[1:] if c != '-']
        if not re.match(r'^§1\.\d+$', sec):
            die('cells/rows.txt:%d: expected §1.N CELL...' % n)
        if not cells:
            row(sec, 'row %s' % sec, 'not built: no cell', 'in the library, §2 at every corner of §3',
                since(sec + ' ', 'cells/rows.txt'))
            continue
        why = []
        for c in cells:
            if c in outside:
                st, reason, ln = outside[c]
                why.append('%s outside the library (%s): %s' % (c, st, reason))
            elif c not in library:
                die('cells/rows.txt:%d: %s is in neither cells/library.txt nor cells/outside.txt' % (n, c))
            elif per_cell[c]:
                why.append('%s: %s' % (c, ', '.join(sorted(set(per_cell[c]), key=lambda s: [int(x) for x in s[1:].split('.')]))))
        if why:
            row(sec, 'row %s: %s' % (sec, ' '.join(cells)), '; '.join(why),
                'every cell in the library, §2 at every corner of §3',
                since(None, *['cells/' + c for c in cells]))

    # the cells outside the library that no row of §1 names (a second form of a row's cell)
    named = {c for _, f in rows_of for c in f[1:]}
    for c, (st, reason, ln) in sorted(outside.items(), key=lambda kv: kv[1][2]):
        if c not in named:
            row('§1', '%s: outside the library (%s)' % (c, st), reason, 'in the library, §2 at every corner of §3',
                since(c + ' ', 'cells/outside.txt'))

    # what is not built yet (docs/unbuilt.txt); an item built is stale
    stale = []
    ub = a.unbuilt
    for n, t in lines(ub):
        f = [x.strip() for x in t.split('|')]
        if len(f) != 4 or not f[0] or not f[3]:
            die('%s:%d: expected ID | PROOF | SOURCE | WORDS' % (ub, n))
        ident, proof, src, words = f
        kind, _, arg = proof.partition(':')
        if kind == 'exists':
            built = os.path.exists(os.path.join(ROOT, arg))
        elif kind == 'grep':
            path, _, rx = arg.partition(':')
            try:
                built = os.path.exists(os.path.join(ROOT, path)) and any(
                    re.search(rx, line) for line in open(os.path.join(ROOT, path)))
            except re.error as e:
                die('%s:%d: bad regular expression: %s' % (ub, n, e))
        else:
            die('%s:%d: proof must be exists:PATH or grep:FILE:REGEX, got %r' % (ub, n, proof))
        if built:
            stale.append('%s:%d: %s is built (%s holds): delete the line' % (ub, n, ident, proof))
        m = re.match(r'^specification (§[\d.]+)$', src)
        row(m.group(1) if m else src, ident, 'not built: ' + words, 'built', since(ident + ' ', ub))

    # §9.2: this run's time on 2 cores or fewer
    if a.wall is not None and a.cores is not None and a.cores <= 2 and not (a.wall <= 3600):
        row('§9.2', 'CI on a clean clone', '%d min %d s on %d cores' % (a.wall // 60, a.wall % 60, a.cores),
            'within 60 minutes on 2 cores', '-')

    if stale:
        die('\n'.join(stale), 3)

    def order(r):  # by section of the specification, the requirements' items last; stable within one
        m = re.match(r'^§([\d.]+)$', r[0])
        return [int(x) for x in m.group(1).split('.')] if m else [99]
    rows.sort(key=order)
    out = ['# Unmet figures', '',
           'Generated at the end of `make test` (scripts/unmet.py; specification §9.1): every row of §1, check of §2 '
           'per cell and corner, fault of §2.8 and target of §6 and §8, and every deliverable of the requirements, that '
           'is not met or not built yet, with the figure measured. *since*: the commit that first listed the row, or '
           'for a measured row the last commit that changed its sources. A check that did not run is a row. '
           '`make release` refuses while this list holds a row.', '',
           '**%d rows.**' % len(rows), '',
           '| # | § | item | measured | required | since |', '|---|---|---|---|---|---|']
    esc = lambda s: s.replace('|', '\\|')  # noqa: E731
    for i, r in enumerate(rows, 1):
        out.append('| %d | %s |' % (i, ' | '.join(esc(x) for x in r)))
    text = '\n'.join(out) + '\n'
    tmp = a.out + '.tmp'
    with open(tmp, 'w') as f:
        f.write(text)
    os.replace(tmp, a.out)
    # ... and the same rows on standard output, a row a line (the end of the CI output)
    print('unmet figures (%s, specification §9.1): %d rows' % (a.out, len(rows)))
    for i, r in enumerate(rows, 1):
        print('  %3d %-6s %s: %s (required: %s; since %s)' % ((i,) + r))


if __name__ == '__main__':
    main()
