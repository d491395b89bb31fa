#!/usr/bin/env python3
"""The cases of the damages that only LVS sees (specification §2.12), for tests/run_lvs_only.sh.

usage: tests/lvs_only.py BUILD OUTDIR CASEDIR --designs "D..." --cells "C..."

Writes OUTDIR/cases.txt, one case a line,
    ID|CELL|MODE|GDS|CDL|TOP|WANT|REASON|ORIG|CONTROL|WHAT
(MODE '' or deep; WANT match or mismatch; REASON the cause klayout/lvs_reason.py must find, or -;
ORIG the schematic the copy was made from, CONTROL the LVS result of the same layout against it),
and the damaged copies of the CDLs beside it. The design's own files are only read.

The kit's LVS setup compares a MOS device's W and L with KLayout's default relative tolerance,
1e-6 of the two values' mean: the kit's deck (libs.tech/klayout/tech/lvs) gives no MOS class a
compare delegate of its own (only its inductor, 5 %, and diode, 1 %, classes have one). So:
  lvs-tol/*            on TOL_CELL: one device's W, and another's L, 1.01 x the tolerance above and
                       below the schematic's value (must fail, for that device and parameter), and
                       0.99 x the tolerance above and below (must match)
  lvs-wl/past-CELL-w   every other library cell with MOS devices: its first device's W 1.01 x the
                       tolerance above (must fail, for that device and parameter)
  lvs-ports/past-D-C   every cell C with devices in a block D: its first two ports exchanged in the
                       .SUBCKT line of D's CDL only (D's instances connect C by position): D's deep LVS
                       must fail, with C itself matching
  lvs-ports/inside-D-C the same exchange in the .SUBCKT line and in every instance of C: a reorder
                       that keeps every connection, which must match
  lvs-cell-ports/C     the same exchange in C's own CDL, C's own LVS: it pairs ports by name, so it
                       matches (what a cell's own LVS sees; not a gate)
  CASE/NAME            each line of CASEDIR/expected.txt (a case given from outside, NAME VERDICT):
                         NAME.cdl              the built cell of the CDL's .SUBCKT against it
                         CELL_port_P1P2_swapped_cell_lvs
                                               CELL's own LVS, P1 and P2 exchanged in its .SUBCKT line
                         DESIGN_CELL_P1_P2_swapped_deep
                                               DESIGN's deep LVS, P1 and P2 exchanged in CELL's
                                               .SUBCKT line of DESIGN's CDL
A line of expected.txt that is not one of these stops the run with FILE:LINE (exit 1).
"""
import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lvs_damage  # noqa: E402
from lvs_damage import Bad  # noqa: E402

TOL = 1e-6          # KLayout's default relative tolerance of a device parameter (see above)
PAST, INSIDE = 1.01, 0.99
TOL_CELL = 'inv'
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('build')
    ap.add_argument('out')
    ap.add_argument('casedir')
    ap.add_argument('--designs', default='')
    ap.add_argument('--cells', default='')
    a = ap.parse_args()
    B, O = os.path.abspath(a.build), os.path.abspath(a.out)
    cells, designs = a.cells.split(), a.designs.split()
    rows = []

    def cdl_of(c):
        return os.path.join(ROOT, 'cells', c, c + '.cdl')

    def gds_of(c):
        return os.path.join(B, c, c + '.gds')

    def case(ident, cell, mode, gds, cdl, top, want, reason, what, orig=None):
        """ORIG: the schematic the damage was made from (default CELL's own CDL); the control is the
        LVS result of the layout against it (the cell's or the block's own)."""
        if mode == 'deep':
            orig = orig or os.path.join(B, 'block', top, top + '.cdl')
            control = os.path.join(B, 'block', top, 'lvs.result')
        else:
            orig = orig or cdl_of(cell)
            control = os.path.join(B, cell, 'lvs.result')
        for f in (ident, cell, what):
            if '|' in f or '\n' in f:
                raise Bad('a case field holds | or a newline: %r' % f)
        rows.append('|'.join([ident, cell, mode, gds, cdl, top, want, reason, orig, control, what]))

    def damaged(ident):
        return os.path.join(O, ident.replace('/', '_') + '.cdl')

    def wl_case(ident, cell, edits, want):
        """EDITS: [(device, param, rel)], applied in turn to a copy of CELL's CDL."""
        src, out, what = cdl_of(cell), damaged(ident), []
        for dev, param, rel in edits:
            what.append(lvs_damage.wl(src, cell, dev, param, repr(rel), out))
            src = out
        reason = 'device:%s:%s:%s' % (cell, edits[0][0], edits[0][1].upper()) if want == 'mismatch' else '-'
        case(ident, cell, '', gds_of(cell), out, cell, want, reason, '; '.join(what))

    devs = {c: lvs_damage.devices(cdl_of(c), c) for c in cells}
    withdev = [c for c in cells if devs[c]]

    # the setup's tolerance, both parameters, both sides, on one cell
    if TOL_CELL not in withdev:
        raise Bad('the tolerance cell %s is not a library cell with devices' % TOL_CELL)
    names = list(devs[TOL_CELL])
    da, db = names[0], names[-1]
    for side, sign in (('up', 1), ('down', -1)):
        wl_case('lvs-tol/past-w-%s' % side, TOL_CELL, [(da, 'w', sign * PAST * TOL)], 'mismatch')
        wl_case('lvs-tol/past-l-%s' % side, TOL_CELL, [(db, 'l', sign * PAST * TOL)], 'mismatch')
        wl_case('lvs-tol/inside-%s' % side, TOL_CELL, [(da, 'w', sign * INSIDE * TOL), (db, 'l', sign * INSIDE * TOL)], 'match')
    # every other cell: its first device's W just past, above (one kit LVS run a cell: each costs
    # about 7 CPU seconds, most of it the kit's own start-up)
    for c in withdev:
        if c != TOL_CELL:
            wl_case('lvs-wl/past-%s-w' % c, c, [(list(devs[c])[0], 'w', PAST * TOL)], 'mismatch')

    # two ports exchanged in the .SUBCKT line a block reads
    for d in designs:
        bcdl = os.path.join(B, 'block', d, d + '.cdl')
        bgds = os.path.join(B, 'block', d, d + '.gds')
        for c in block_cells(d):
            if not lvs_damage.devices(cdl_of(c), c):
                continue   # no device: a fill's ports join nothing (the LVS drops the empty circuit)
            p = lvs_damage.subckt_ports(bcdl, c)[:2]
            ident = 'lvs-ports/past-%s-%s' % (d, c)
            what = lvs_damage.ports(bcdl, c, p[0], p[1], damaged(ident), False)
            case(ident, c, 'deep', bgds, damaged(ident), d, 'mismatch', 'ports:%s:%s' % (d, c), '%s: %s' % (d, what))
            ident = 'lvs-ports/inside-%s-%s' % (d, c)
            what = lvs_damage.ports(bcdl, c, p[0], p[1], damaged(ident), True)
            case(ident, c, 'deep', bgds, damaged(ident), d, 'match', '-', '%s: %s' % (d, what))
            ident = 'lvs-cell-ports/%s' % c
            if not any(r.startswith(ident + '|') for r in rows):
                what = lvs_damage.ports(cdl_of(c), c, p[0], p[1], damaged(ident), False)
                case(ident, c, '', gds_of(c), damaged(ident), c, 'match', '-', what)

    # the case given from outside
    given(a.casedir, designs, cells, case, damaged, cdl_of, gds_of, B)

    tmp = os.path.join(O, 'cases.txt.tmp')
    with open(tmp, 'w') as f:
        f.write('\n'.join(rows) + '\n')
    os.replace(tmp, os.path.join(O, 'cases.txt'))


def block_cells(d):
    """The cells design D instantiates (block/cells.sh, as the Makefile reads them)."""
    r = subprocess.run([os.path.join(ROOT, 'block', 'cells.sh'), d], capture_output=True, text=True)
    if r.returncode != 0 or not r.stdout.split():
        raise Bad('block/cells.sh %s: %s' % (d, r.stderr.strip() or 'no cell'))
    return r.stdout.split()


def given(casedir, designs, cells, case, damaged, cdl_of, gds_of, B):
    exp = os.path.join(casedir, 'expected.txt')
    if not os.path.isfile(exp):
        raise Bad('%s: missing (the given case cannot run)' % exp)
    tag = os.path.basename(os.path.normpath(casedir))
    n = 0
    for ln, line in enumerate(open(exp), 1):
        t = line.split()
        if not t or t[0].startswith('#'):
            continue
        where = '%s:%d' % (exp, ln)
        if len(t) != 2 or t[1] not in ('match', 'mismatch'):
            raise Bad('%s: expected NAME match|mismatch' % where)
        name, want = t
        ident = '%s/%s' % (tag, name)
        n += 1
        if name.endswith('.cdl'):
            src = os.path.join(casedir, name)
            if not os.path.isfile(src):
                raise Bad('%s: %s: no such file' % (where, src))
            subs = [s.split()[1] for s in open(src) if s.split()[:1] and s.split()[0].upper() == '.SUBCKT' and len(s.split()) > 1]
            if len(subs) != 1 or subs[0] not in cells:
                raise Bad('%s: %s must hold one .SUBCKT of a library cell (holds %s)' % (where, name, ' '.join(subs) or 'none'))
            c = subs[0]
            reason = '-'
            if want == 'mismatch':   # the cause to find, when the copy differs from the cell's CDL in one value
                d = lvs_damage.differs(cdl_of(c), src)
                if len(d) == 1 and d[0].split()[0] in ('W', 'L') and d[0].split()[1] == c:
                    reason = 'device:%s:%s:%s' % (c, d[0].split()[2], d[0].split()[0])
            case(ident, c, '', gds_of(c), src, c, want, reason, '%s against the built %s' % (name, c))
        elif name.endswith('_swapped_cell_lvs') and '_port_' in name:
            c, _, pp = name[:-len('_swapped_cell_lvs')].partition('_port_')
            if c not in cells:
                raise Bad('%s: %s: %s is not a library cell' % (where, name, c))
            p = split_ports(pp, lvs_damage.subckt_ports(cdl_of(c), c), where, name)
            what = lvs_damage.ports(cdl_of(c), c, p[0], p[1], damaged(ident), False)
            case(ident, c, '', gds_of(c), damaged(ident), c, want, '-', what)
        elif name.endswith('_swapped_deep'):
            rest = name[:-len('_swapped_deep')]
            d = [x for x in designs if rest.startswith(x + '_')]
            if len(d) != 1:
                raise Bad('%s: %s names no block design of %s' % (where, name, ' '.join(designs)))
            d, rest = d[0], rest[len(d[0]) + 1:]
            c = [x for x in block_cells(d) if rest.startswith(x + '_')]
            c = max(c, key=len) if c else None
            if c is None:
                raise Bad('%s: %s names no cell of %s' % (where, name, d))
            bcdl = os.path.join(B, 'block', d, d + '.cdl')
            p = split_ports(rest[len(c) + 1:], lvs_damage.subckt_ports(bcdl, c), where, name)
            what = lvs_damage.ports(bcdl, c, p[0], p[1], damaged(ident), False)
            case(ident, c, 'deep', os.path.join(B, 'block', d, d + '.gds'), damaged(ident), d, want,
                 'ports:%s:%s' % (d, c) if want == 'mismatch' else '-', '%s: %s' % (d, what))
        else:
            raise Bad('%s: %s: not NAME.cdl, CELL_port_P1P2_swapped_cell_lvs or DESIGN_CELL_P1_P2_swapped_deep' % (where, name))
    if n == 0:
        raise Bad('%s: no case' % exp)


def split_ports(s, ports, where, name):
    """Two ports of PORTS written together in S, as P1P2 or P1_P2: exactly one way."""
    ways = [(p, q) for p in ports for q in ports if p != q and s in (p + q, p + '_' + q)]
    if len(ways) != 1:
        raise Bad('%s: %s: %r is %s two ports of %s' % (where, name, s, 'not' if not ways else 'more than one way to read',
                                                       ' '.join(ports)))
    return ways[0]


if __name__ == '__main__':
    try:
        main()
    except Bad as e:
        sys.stderr.write('lvs_only.py: %s\n' % e)
        sys.exit(1)
