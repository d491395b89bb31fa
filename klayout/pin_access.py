# Independent pin-access checker: reads the GDS alone (never the plan) and counts, for every
# signal pin, the free Metal2 tracks from which a Via1 can land on the pin's Metal1.
#   klayout -zz -r pin_access.py -rd gds=X.gds -rd out=RESULT [-rd need=2]
# A Metal2 track x = m2_offset + j*m2_pitch is free when no Metal2 of the cell comes within
# Metal2 spacing of a Metal2 wire on it. A Via1 lands at x when a box 0.19 + 2*0.05 (endcap)
# by 0.19 + 2*0.01 fits inside the pin's Metal1.pin shapes. Pins: Metal1.text labels other
# than VDD/VSS. Writes "pin count tracks" rows; exits 1 naming every pin under `need`.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import template  # noqa: E402

T = template.load()
gds_path = gds  # noqa: F821
out_path = out  # noqa: F821
need = int(globals().get('need', '2'))

ly = pya.Layout()
ly.read(gds_path)
top = ly.top_cell()
L = {k: ly.find_layer(*v) for k, v in template.LAYERS.items()}


def region(name):
    li = L.get(name)
    return pya.Region(top.begin_shapes_rec(li)) if li is not None else pya.Region()


dbu = ly.dbu
bnd = region('prBoundary').bbox()
m2 = region('Metal2')
m1pin = region('Metal1.pin')
space2 = 0.21  # M2.b
half_w2 = T['m2_width'] / 2
via_x = 0.19 / 2 + 0.05
via_y = 0.19 / 2 + 0.01

labels = {}  # pin name -> label points (one per connected piece of the pin)
li_text = L.get('Metal1.text')
if li_text is not None:
    for sh in top.shapes(li_text).each():
        if sh.is_text() and sh.text_string not in ('VDD', 'VSS'):
            labels.setdefault(sh.text_string, []).append(pya.Point(sh.text_pos.x, sh.text_pos.y))

tracks = []
j = 0
while True:
    x = T['m2_offset'] + j * T['m2_pitch']
    if x > bnd.right * dbu:
        break
    wire = pya.Region(pya.Box(int(round((x - half_w2 - space2) / dbu)) + 1, bnd.bottom - 1000,
                              int(round((x + half_w2 + space2) / dbu)) - 1, bnd.top + 1000))
    tracks.append((j, x, (wire & m2).is_empty()))
    j += 1

rows, bad = [], []
merged = m1pin.merged()
for name, pts in sorted(labels.items()):
    # the pin's shapes: the Metal1.pin polygons that carry one of its labels
    shape = pya.Region([p for p in merged.each() if any(p.inside(pt) for pt in pts)])
    ok = []
    if not shape.is_empty():
        bb = shape.bbox()
        for j, x, free in tracks:
            if not free:
                continue
            y = bb.bottom * dbu
            while y <= bb.top * dbu + 1e-9:
                b = pya.Box(int(round((x - via_x) / dbu)), int(round((y - via_y) / dbu)),
                            int(round((x + via_x) / dbu)), int(round((y + via_y) / dbu)))
                if (pya.Region(b) - shape).is_empty():
                    ok.append(j)
                    break
                y += 0.005
    rows.append(f"{name} {len(ok)} {','.join(map(str, ok)) or '-'}")
    if len(ok) < need:
        bad.append(f"{name} ({len(ok)} free Metal2 track(s), need {need})")

tmp = out_path + '.tmp'
with open(tmp, 'w') as f:
    f.write('\n'.join(rows) + ('\n' if rows else ''))
os.replace(tmp, out_path)
if bad:
    print(f"pin access: {gds_path}: " + '; '.join(bad), file=sys.stderr)
    sys.exit(1)
