# Abutment array: every cell beside every other (each ordered pair once) in four rows:
# R0, mirrored in y (MX, sharing VDD with the row below), mirrored in x (M90, sharing VSS),
# and rotated (R180, sharing VDD). Cells are read from build/<cell>/<cell>.gds. Over every row the
# block's power-clock straps are drawn as a block draws them (klayout/straps.py: one Metal3 strap
# per phase on its track, a Via2 on every power-clock bar of that phase), so the kit's DRC of the
# array also checks the straps against every cell in every orientation.
#   klayout -zz -r abut.py -rd cells="a b c" -rd build=BUILD -rd out=abut.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import straps  # noqa: E402
import template  # noqa: E402

T = template.load()
H = T['cell_height']
names = cells.split()  # noqa: F821
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell('abut')
width = {}
for n in names:
    src = pya.Layout()
    src.read(os.path.join(build, n, n + '.gds'))  # noqa: F821
    sc = src.cell(n)
    if sc is None:
        template.fail(f'abut: {n}.gds has no cell {n}')
    c = ly.create_cell(n)
    c.copy_tree(sc)
    width[n] = sc.dbbox_per_layer(src.find_layer(189, 0)).width()

seq = []
for a in names:
    for b in names:
        seq += [a, b]
rows = [  # (transformation code, y offset)
    (pya.DTrans.R0, 0.0), (pya.DTrans.M0, 2 * H), (pya.DTrans.M90, 2 * H), (pya.DTrans.R180, 4 * H)]
for code, y in rows:
    x = 0.0
    for n in seq:
        w = width[n]
        mirrored_x = code in (pya.DTrans.M90, pya.DTrans.R180)
        t = pya.DTrans(code, pya.DVector(x + (w if mirrored_x else 0.0), y))
        top.insert(pya.DCellInstArray(ly.cell(n).cell_index(), t))
        x += w
nstraps, nvias = straps.add(ly, top)
tmp = out + '.tmp.gds'  # noqa: F821
ly.write(tmp)
os.replace(tmp, out)  # noqa: F821
print(f'abut: {len(seq)} cells per row, 4 rows, {nstraps} straps, {nvias} Via2s on power-clock bars')
