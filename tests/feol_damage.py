# A deliberate test fault, made on a copy of a cell's GDS by tests/gates/drc_rules.sh, never on the
# product: one GatPoly rectangle on the field beside the cell's gate poly (the damage of the given
# case c-feol-drc), which only a front-end rule of the kit's DRC (GatPoly space, Gat.b) can see.
#
# The rectangle is placed from the GDS: EDGE is the rightmost x of the GatPoly polygons (merged,
# read through the cell's hierarchy) that reach into the band y Y0..Y1; the rectangle spans x EDGE+GAP to
# EDGE+GAP+WIDTH and y Y0..Y1. It must touch no Activ and no other GatPoly, or the script stops.
# Prints "EDGE X0 X1 Y0 Y1" in um and writes OUT whole or not at all.
#   scripts/klayout.sh -r tests/feol_damage.py -rd gds=IN -rd cell=NAME -rd out=OUT -rd gap=0.15 \
#       [-rd y0=2.10 -rd y1=2.40 -rd width=0.40]
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'klayout'))
import template  # noqa: E402

args = {k: globals().get(k) for k in ('gds', 'cell', 'out', 'gap', 'y0', 'y1', 'width')}
for k in ('gds', 'cell', 'out', 'gap'):
    if not args[k]:
        template.fail(f'feol_damage: -rd {k}=... is missing')
try:
    gap, y0, y1, width = (float(args[k] or d) for k, d in
                          (('gap', 0), ('y0', '2.10'), ('y1', '2.40'), ('width', '0.40')))
except ValueError as e:
    template.fail(f'feol_damage: not a number: {e}')
if not (y0 < y1 and width > 0 and gap > 0):
    template.fail(f'feol_damage: want y0 < y1, width > 0, gap > 0 (y0 {y0}, y1 {y1}, width {width}, gap {gap})')

ly = pya.Layout()
try:
    ly.read(args['gds'])
except RuntimeError as e:
    template.fail(f'feol_damage: {args["gds"]}: {e}')
top = ly.cell(args['cell'])
if top is None:
    template.fail(f'feol_damage: {args["gds"]}: no cell {args["cell"]}')
gp_layer = ly.layer(*template.LAYERS['GatPoly'])
gp = pya.Region(top.begin_shapes_rec(gp_layer)).merged()
act = pya.Region(top.begin_shapes_rec(ly.layer(*template.LAYERS['Activ']))).merged()
bbox = top.dbbox()
band = pya.Region(pya.DBox(bbox.left - 10, y0, bbox.right + 10, y1).to_itype(ly.dbu))
reach = gp.interacting(band)
if reach.is_empty():
    template.fail(f'feol_damage: {args["gds"]}: no GatPoly of {args["cell"]} reaches into y {y0}..{y1} um')
edge = reach.bbox().right * ly.dbu
rect = pya.DBox(edge + gap, y0, edge + gap + width, y1)
r = pya.Region(rect.to_itype(ly.dbu))
if not r.interacting(act).is_empty() or not r.interacting(gp).is_empty():
    template.fail(f'feol_damage: the rectangle x {rect.left:.3f}..{rect.right:.3f} y {y0}..{y1} um '
                  'touches Activ or GatPoly of the cell: not a field site')
top.shapes(gp_layer).insert(rect)
tmp = args['out'] + '.tmp.gds'
ly.write(tmp)
os.replace(tmp, args['out'])
print(f'{edge:.3f} {rect.left:.3f} {rect.right:.3f} {y0:.3f} {y1:.3f}')
