# KLayout assembly: plan (JSON from `senrec place-route`) -> GDS, built from the kit's SG13_dev
# nmos/pmos/ptap1/ntap1 PCells plus rails, wells, implant, contacts, vias, metal, pins, labels.
# usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r assemble.py -rd plan=P.json -rd out=X.gds
import json
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import template  # noqa: E402

try:
    plan_path, out_path = plan, out  # noqa: F821 (set by -rd)
except NameError:
    template.fail('usage: klayout -zz -r assemble.py -rd plan=PLAN.json -rd out=CELL.gds')

with open(plan_path) as f:
    P = json.load(f)

ly = pya.Layout()
ly.technology_name = 'sg13g2'
ly.dbu = 0.001
top = ly.create_cell(P['cell'])
lay = {k: ly.layer(*v) for k, v in template.LAYERS.items()}


def place(pcell, params, x, y, mirror=False):
    c = ly.create_cell(pcell, 'SG13_dev', params)
    if c is None:
        template.fail(f'{plan_path}: SG13_dev PCell {pcell} not found (KLAYOUT_PATH set to the kit?)')
    # a mirrored part of a composed cell: the PCell mirrored at the y axis, then moved to x
    tr = pya.DTrans(pya.DTrans.M90, pya.DVector(x, y)) if mirror else pya.DTrans(pya.DVector(x, y))
    top.insert(pya.DCellInstArray(c.cell_index(), tr))
    return c, tr


def dbox(b):
    """A plan box [x1, y1, x2, y2] or a DBox (um) in database units."""
    d = b if isinstance(b, pya.DBox) else pya.DBox(*b)
    return pya.Box.from_dbox(d.transformed(pya.DCplxTrans(1 / ly.dbu)))


placed = {}
for d in P['devices']:
    placed[d['name']] = place(d['pcell'], {'w': d['w'], 'l': d['l'], 'ng': str(d['ng'])}, d['x'], d['y'], d.get('mirror', False))
# width steps (plan "steps"): the narrower device's contacts in the shared column, before flattening
keep_cont = []
for st in P.get('steps', []):
    c, tr = placed[st['keep']]
    col = dbox(st['column'])
    it = c.begin_shapes_rec(ly.layer(*template.LAYERS['Cont']))
    while not it.at_end():
        b = it.shape().box.transformed(it.trans()).transformed(tr.to_itype(ly.dbu))
        if col.contains(b.center()):
            keep_cont.append(b)
        it.next()
for t in P['taps']:
    place(t['pcell'], {'w': t['w'], 'l': t['l']}, t['x'], t['y'], t.get('mirror', False))
# flatten the PCells into the cell so that no library cell travels with the GDS, and drop
# the PCells' own pin shapes and labels: the cell's pins are the ones the plan names
top.flatten(True)
# The taps' "sub!"/"well" texts (TEXT 63/0) are dropped too, so that the kit's LVS reads the
# ptap1/ntap1 strips as plain substrate/well ties (as in the kit's own cells), and the ntap1's
# nBuLay (32/0), 0.78 um tall in a tap strip (under NBL.a's 1.00 um width), is not drawn.
for L in [(8, 2), (5, 2), (31, 2), (1, 2), (63, 0), (32, 0)]:
    top.shapes(ly.layer(*L)).clear()
# width steps: the wider device's Activ cut back beside the narrower gate, and the column's
# contacts replaced by the narrower device's alone
if P.get('steps'):
    act, cont = lay['Activ'], lay['Cont']
    reg = pya.Region(top.shapes(act)) - pya.Region([dbox(st['cut']) for st in P['steps']])
    top.shapes(act).clear()
    top.shapes(act).insert(reg.merged())
    cols = [dbox(st['column']) for st in P['steps']]
    for sh in list(top.shapes(cont).each()):
        if any(cb.contains(sh.box.center()) for cb in cols):
            top.shapes(cont).erase(sh)
    for b in keep_cont:
        top.shapes(cont).insert(b)

# Shapes of one net on one layer closer than the layer's spacing (a contact pad beside a gate
# branch, two branches of a net on neighbouring half-columns) are joined: a closing by half the
# spacing, per net, so that a net never faces itself across a sub-minimum gap.
CLOSE = {'Metal1': 0.18, 'GatPoly': 0.18}
groups = {}
for s in P['shapes']:
    groups.setdefault((s['layer'], s['net']), []).append(pya.DBox(*s['box']))
for (layer, net), boxes in sorted(groups.items()):
    reg = pya.Region([dbox(b) for b in boxes])
    if layer in CLOSE and net not in ('', 'VDD', 'VSS'):
        d = int(round(CLOSE[layer] / 2 / ly.dbu))
        reg = reg.sized(d).sized(-d)
    top.shapes(lay[layer]).insert(reg.merged())
for p in P['pins']:
    layer = p['layer']
    b = pya.DBox(*p['box'])
    top.shapes(lay[layer + '.pin']).insert(b)
# one label on every connected piece of every pin (a pin may be several Metal1 pieces joined
# through GatPoly), placed at the centre of one of the piece's boxes
for name in sorted({p['name'] for p in P['pins']}):
    mine = [p for p in P['pins'] if p['name'] == name]
    layer = mine[0]['layer']
    boxes = [pya.DBox(*p['box']) for p in mine]
    merged = pya.Region([dbox(b) for b in boxes]).merged()
    for poly in merged.each():
        inside = [b for b in boxes if poly.bbox().contains(dbox(b).center()) and poly.inside(dbox(b).center())]
        b = max(inside, key=lambda b: b.area())
        top.shapes(lay[layer + '.text']).insert(pya.DText(name, pya.DTrans(pya.DVector(b.center().x, b.center().y))))

tmp = out_path + '.tmp.gds'
ly.write(tmp)
os.replace(tmp, out_path)
