# The flip test's verdict: the kit's DRC markers on tests/flip_pairs.py's layout, each placed at
# the abutment it spans. A marker is explained when a cell it touches is flipped about the y axis
# beside an unflipped one and the LEF does not let a placer flip that cell (its SYMMETRY lacks Y);
# any other marker (a flip the LEF allows, or no abutment under it) fails the test: the LEF must
# not allow an orientation whose abutment the kit's DRC refuses.
#   klayout -zz -r tests/flip_judge.py -rd rdb=DRC.lyrdb -rd placed=OUT.json -rd lef=senrec.lef
#       -rd cells="inv buf ..."       (the cells whose ordered pairs the summary counts apart)
import json
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'klayout'))
import rows  # noqa: E402
import template  # noqa: E402

for path in (rdb, placed, lef):  # noqa: F821
    if not os.path.isfile(path):
        template.fail(f'flip_judge: {path}: no such file')
with open(placed) as fp:  # noqa: F821
    P = json.load(fp)
flip = rows.lef_flip_y(lef, P['cells'])  # noqa: F821
named = set(cells.split())  # noqa: F821
db = pya.ReportDatabase('flip')
try:
    db.load(rdb)  # noqa: F821
except RuntimeError as e:
    template.fail(f'flip_judge: {rdb}: not a result database: {e}')  # noqa: F821
eps = 1e-3


def boxes(item):
    """The item's markers in the top cell's coordinates (a marker in a child cell at each of its
    references)."""
    b = pya.DBox()
    for v in item.each_value():
        for kind in ('box', 'polygon', 'edge_pair', 'edge', 'path'):
            if getattr(v, 'is_' + kind)():
                b += getattr(v, kind)().bbox()
                break
        else:
            template.fail(f'flip_judge: {rdb}: item {item.rdb_id()} has a value of no known kind: {v}')  # noqa: F821
    if b.empty():
        template.fail(f'flip_judge: {rdb}: item {item.rdb_id()} has no marker')  # noqa: F821
    cell = db.cell_by_id(item.cell_id())
    if cell is None or cell.name() == 'flip':
        return [b]
    refs = list(cell.each_reference())
    if not refs:
        template.fail(f'flip_judge: {rdb}: item {item.rdb_id()} in cell {cell.name()} with no reference to the top')  # noqa: F821
    return [r.trans * b for r in refs]


n_items, bad, count = 0, [], {}
for item in db.each_item():
    n_items += 1
    rule = db.category_by_id(item.category_id()).name()
    for b in boxes(item):
        cy = b.center().y
        row = [i for i, R in enumerate(P['rows']) if R['y'][0] - eps <= cy <= R['y'][1] + eps]
        if not row:
            bad.append(f'{rule} at {b}: in no row')
            continue
        R = P['rows'][row[0]]
        cs, orient = R['cells'], R['orient'].split('|')  # cell i of the row stands in orient[i % 2]
        touch = [c for c in cs if c[0] < b.right + eps and c[1] > b.left - eps]
        explained = any(c[3] and not flip[c[2]] for c in touch) and any(not c[3] for c in touch)
        # the abutment nearest the marker's centre: cells i, i + 1
        i = min(range(len(cs) - 1), key=lambda k: abs(cs[k][1] - b.center().x))
        left, right = cs[i], cs[i + 1]
        key = f'{orient[i % 2]}|{orient[(i + 1) % 2]}'
        what = f'{left[2]} {orient[i % 2]} | {right[2]} {orient[(i + 1) % 2]}'
        if not explained:
            bad.append(f'{rule} at {b}, near {what}: ' + (
                'no flipped cell beside an unflipped one under it' if not any(c[3] for c in touch) or all(c[3] for c in touch)
                else 'the LEF lets a placer flip ' + ', '.join(sorted({c[2] for c in touch if c[3]}))))
        count[key] = count.get(key, 0) + 1
        if i % 2 == 0 and left[2] in named and right[2] in named:  # within a pair of the case's cells
            count[key + ' case'] = count.get(key + ' case', 0) + 1
            if left[2] == right[2] == 'inv':
                count[key + ' inv'] = count.get(key + ' inv', 0) + 1

forbid = sorted(n for n in P['cells'] if not flip[n])
keys = []  # each row's pairs (orient) and the abutments between its pairs (orient reversed)
for k in [R['orient'] for R in P['rows']] + ['|'.join(R['orient'].split('|')[::-1]) for R in P['rows']]:
    keys += [k] if k not in keys else []
print(f'flip: {n_items} DRC items; at the abutments ' + ', '.join(f'{k} {count.get(k, 0)}' for k in keys)
      + '; inv beside inv ' + ', '.join(f'{k} {count.get(k + " inv", 0)}' for k in keys)
      + f'; within the {len(named)} named cells\' ordered pairs ' + ', '.join(f'{k} {count.get(k + " case", 0)}' for k in keys))
print(f'flip: the LEF lets a placer flip about the y axis: {", ".join(sorted(n for n in P["cells"] if flip[n])) or "none"}; '
      f'not: {", ".join(forbid) or "none"}')
if bad:
    for m in bad[:20]:
        print('FAIL flip: ' + m)
    template.fail(f'flip: {len(bad)} DRC item(s) not explained by a flip the LEF forbids')
print('flip: every DRC item lies at a cell flipped about the y axis beside an unflipped one, where the LEF forbids the flip')
