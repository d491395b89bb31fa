# Abutment array: every cell beside every other (each ordered pair once), rows sharing rails.
# Four rows hold one orientation each: R0, mirrored in y (MX, sharing VDD with the row below),
# mirrored in x (M90, sharing VSS) and rotated (R180, sharing VDD). Four rows mix them as a placer
# may (OpenROAD's optimize_mirroring flips single cells in a row about the y axis): the left cell
# of a pair in R0 and the right in M90, the left in M90 and the right in R0 (two left sides meet),
# and the same two in a y-mirrored row (MX beside R180, R180 beside MX); a mixed row holds the pairs
# whose flipped cell the LEF lets a placer flip (SYMMETRY Y), as no placer flips another.
# Cells are read from build/<cell>/<cell>.gds. Over every row the block's power-clock straps are
# drawn as a block draws them (klayout/straps.py: one Metal3 strap per phase on its track, a Via2
# on every power-clock bar of that phase), so the kit's DRC of the array also checks the straps
# against every cell in every orientation.
#   klayout -zz -r abut.py -rd cells="a b c" -rd build=BUILD -rd lef=senrec.lef -rd out=abut.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402
import straps  # noqa: E402
import template  # noqa: E402
from rows import MX, MY, R0, R180  # noqa: E402

T = template.load()
H = T['cell_height']
names = cells.split()  # noqa: F821
flip = rows.lef_flip_y(lef, names)  # noqa: F821
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell('abut')
width = rows.load_cells(ly, build, names)  # noqa: F821

pairs = [(a, b) for a in names for b in names]
counts = []
for r, codes in enumerate([(R0, R0), (MX, MX), (MY, MY), (R180, R180), (R0, MY), (MX, R180), (MY, R0), (R180, MX)]):
    # a mixed row: only the pairs whose flipped cell the LEF allows to flip
    row = [p for p in pairs if all(flip[n] or codes[0] == codes[1] or not rows.flips_y(c) for n, c in zip(p, codes))]
    rows.place_row(ly, top, r, [n for p in row for n in p], codes, width, H)
    counts.append(f'{rows.NAMES[codes[0]]}|{rows.NAMES[codes[1]]} {len(row)}')
nstraps, nvias = straps.add(ly, top)
tmp = out + '.tmp.gds'  # noqa: F821
ly.write(tmp)
os.replace(tmp, out)  # noqa: F821
print(f'abut: pairs per row: {", ".join(counts)}; {nstraps} straps, {nvias} Via2s on power-clock bars')
