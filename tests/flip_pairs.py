# The flip test's layout: every ordered pair of the library's cells in four rows sharing rails, as
# OpenROAD's optimize_mirroring would place them, whatever the LEF allows: the left cell unflipped
# (N) and the right one flipped about the y axis (FN); the same in a row mirrored about the x axis
# (FS beside S, sharing VDD with the first); the other way round (FN beside N: two left sides meet);
# and that mirrored about the x axis (S beside FS). Writes OUT.gds and OUT.json (each row's LEF
# orientations and its cells: x from, x to, cell, flipped about y) for tests/flip_judge.py.
#   klayout -zz -r tests/flip_pairs.py -rd cells="a b" -rd build=BUILD -rd out=OUT
import json
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'klayout'))
import rows  # noqa: E402
import template  # noqa: E402
from rows import MX, MY, R0, R180  # noqa: E402

T = template.load()
H = T['cell_height']
names = cells.split()  # noqa: F821
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell('flip')
width = rows.load_cells(ly, build, names)  # noqa: F821
seq = [n for a in names for b in names for n in (a, b)]
placed = []
for r, codes in enumerate([(R0, MY), (MX, R180), (MY, R0), (R180, MX)]):
    placed.append({'y': [r * H, (r + 1) * H], 'orient': '|'.join(rows.LEF_NAMES[c] for c in codes),
                   'cells': [[x1, x2, n, rows.flips_y(c)] for x1, x2, n, c in rows.place_row(ly, top, r, seq, codes, width, H)]})
tmp = out + '.tmp'  # noqa: F821
ly.write(tmp + '.gds')
with open(tmp + '.json', 'w') as fp:
    json.dump({'cells': names, 'rows': placed}, fp)
os.replace(tmp + '.gds', out + '.gds')  # noqa: F821
os.replace(tmp + '.json', out + '.json')  # noqa: F821
print(f"flip: {len(seq) // 2} ordered pairs in each of {len(placed)} rows ({', '.join(R['orient'] for R in placed)})")
