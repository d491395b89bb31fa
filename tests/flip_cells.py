# Cells for the y-flip cases of the LEF gates (tests/gates/lef.sh): each two sites wide, a tap strip
# of Activ across both sides under each rail (as every senrec cell has), a device Activ in the NMOS
# band keeping LEFT um from the left side and RIGHT um from the right and, if PLEFT:PRIGHT are
# given, one in the PMOS band keeping those. Writes OUT/<cell>/<cell>.gds (flat) and
# <cell>.plan.json (no pins) for klayout/lef_writer.py and senrec lef-check.
#   klayout -zz -r tests/flip_cells.py -rd out=DIR -rd cells="name:LEFT:RIGHT[:PLEFT:PRIGHT] ..."
import json
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'klayout'))
import template  # noqa: E402

T = template.load()
W, H, tap = 2 * T['site_width'], T['cell_height'], T['tap_height']
for spec in cells.split():  # noqa: F821
    name, *m = spec.split(':')
    if len(m) not in (2, 4):
        template.fail(f'flip_cells: {spec}: want name:LEFT:RIGHT or name:LEFT:RIGHT:PLEFT:PRIGHT')
    m = [float(v) for v in m]
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    act = ly.layer(*template.LAYERS['Activ'])
    top.shapes(ly.layer(*template.LAYERS['prBoundary'])).insert(pya.DBox(0, 0, W, H))
    for y in (0.0, H):
        top.shapes(act).insert(pya.DBox(0, y - tap / 2, W, y + tap / 2))
    top.shapes(act).insert(pya.DBox(m[0], T['nmos_y0'], W - m[1], T['nmos_y0'] + 1.0))
    if len(m) == 4:
        top.shapes(act).insert(pya.DBox(m[2], T['pmos_y1'] - 1.0, W - m[3], T['pmos_y1']))
    d = os.path.join(out, name)  # noqa: F821
    os.makedirs(d, exist_ok=True)
    ly.write(os.path.join(d, name + '.gds'))
    with open(os.path.join(d, name + '.plan.json'), 'w') as fp:
        json.dump({'cell': name, 'pin_order': [], 'pin_use': {}}, fp)
