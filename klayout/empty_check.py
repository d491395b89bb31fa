# LVS stand-in for cells with no devices (fill): the kit's LVS cannot compare an empty cell
# (it fails the kit's own sg13g2_fill_2 too). Checks on the GDS: no transistor (GatPoly over
# Activ), VDD and VSS labels present on Metal1 and on different Metal1/Activ-connected nets.
#   klayout -zz -r empty_check.py -rd gds=X.gds -rd out=RESULT     exit 0 ok, 1 not
import os
import sys

import pya

ly = pya.Layout()
ly.read(gds)  # noqa: F821
top = ly.top_cell()


def reg(l, d):
    li = ly.find_layer(l, d)
    return pya.Region(top.begin_shapes_rec(li)) if li is not None else pya.Region()


problems = []
if not (reg(5, 0) & reg(1, 0)).is_empty():
    problems.append('has a transistor (GatPoly over Activ)')
m1 = reg(8, 0).merged()
labels = {}
li = ly.find_layer(8, 25)
if li is not None:
    for sh in top.shapes(li).each():
        if sh.is_text():
            labels[sh.text_string] = pya.Point(sh.text_pos.x, sh.text_pos.y)
for r in ('VDD', 'VSS'):
    if r not in labels:
        problems.append(f'no {r} label on Metal1.text')
if not problems:
    pieces = [[i for i, p in enumerate(m1.each()) if p.inside(labels[r])] for r in ('VDD', 'VSS')]
    if not pieces[0] or not pieces[1]:
        problems.append('a rail label is not on Metal1')
    elif set(pieces[0]) & set(pieces[1]):
        problems.append('VDD and VSS are one Metal1 net (short)')
tmp = out + '.tmp'  # noqa: F821
with open(tmp, 'w') as f:
    f.write(('empty-ok' if not problems else 'mismatch') + '\n')
os.replace(tmp, out)  # noqa: F821
if problems:
    print(f'empty-cell check {gds}: ' + '; '.join(problems), file=sys.stderr)  # noqa: F821
    sys.exit(1)
