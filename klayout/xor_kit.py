# No senrec cell may equal a kit cell: XOR of Activ, GatPoly and Metal1 between every senrec
# cell and every cell of the kit's sg13g2_stdcell GDS (each moved to its origin). A cell is
# "equal" when all three XORs are empty. Writes one row per senrec cell; exits 1 on any equal.
#   klayout -zz -r xor_kit.py -rd gds="a.gds b.gds" -rd kit=KIT.gds -rd out=RESULT
import os

import pya

LAYERS = [(1, 0), (5, 0), (8, 0)]  # Activ, GatPoly, Metal1


def load(path):
    ly = pya.Layout()
    ly.read(path)
    return ly


def regions(ly, cell):
    out = []
    for l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = pya.Region(cell.begin_shapes_rec(li)) if li is not None else pya.Region()
        r = r.merged()
        b = r.bbox()
        out.append(r.moved(-b.left, -b.bottom) if not r.is_empty() else r)
    return out


kit = load(kit)  # noqa: F821
kit_cells = [(c.name, regions(kit, c)) for c in kit.each_cell() if c.name.startswith('sg13g2_')]
rows, equal = [], []
for path in gds.split():  # noqa: F821
    ly = load(path)
    top = ly.top_cell()
    mine = regions(ly, top)
    same = [name for name, rs in kit_cells
            if all(a.bbox().width() == b.bbox().width() and a.bbox().height() == b.bbox().height() for a, b in zip(mine, rs))
            and all((a ^ b).is_empty() for a, b in zip(mine, rs))]
    rows.append(f"{top.name} {'EQUALS ' + ','.join(same) if same else 'unique'}")
    if same:
        equal.append(f'{top.name} = {",".join(same)}')
tmp = out + '.tmp'  # noqa: F821
with open(tmp, 'w') as f:
    f.write('\n'.join(rows) + '\n')
os.replace(tmp, out)  # noqa: F821
print(f'xor against {len(kit_cells)} kit cells: ' + ('; '.join(equal) if equal else f'{len(rows)} cells, none equal'))
if equal:
    raise SystemExit(1)
