# Damaged copies of a block's merged GDS (block/flow, klayout/def2gds.py), each of which the
# block's LVS must catch (tests/run_block.sh):
#   via2_removed    one Via2 of a power-clock strap removed, on a pin with one bar (that phase open
#                   at that pin)
#   straps_swapped  on the lowest row, the straps of the two leftmost spines exchanged: each joins
#                   the other phase's spine (its bars now on the wrong phase)
#   m3_in_cell      inside a cell the block uses, a Metal3 shape over strap tracks 5 and 6 (phases
#                   3 and 4 in either row orientation): those straps shorted in every instance
#   wire_cut        the longest Metal2 segment of the routing cut in its middle
#   vdd_pin_removed the block's VDD pin gone: every top-level VDD label and the pin-layer shapes
#                   under them (the Metal4 straps stay; VDD is then no port of the layout)
#   m2_pair         the DRC gate's cases: two lone Metal2 bars (0.20 x 1.00) in the bottom margin,
#                   `gap` apart (-rd gap=0.205: one M2.b error; 0.21: at the rule, clean)
#   klayout -zz -r block_damage.py -rd gds=IN.gds -rd kind=KIND -rd out=OUT.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import straps  # noqa: E402
import template  # noqa: E402


T = template.load()
ly = pya.Layout()
ly.read(gds)  # noqa: F821
top = ly.top_cell()
L = {k: ly.layer(*v) for k, v in template.LAYERS.items()}
L['Via3'] = ly.layer(49, 0)
L['Metal4'] = ly.layer(50, 0)
um = ly.dbu
kind = globals().get('kind', '')
via = lambda name: [i for i in top.each_inst() if i.cell.name == 'VIA_' + name]  # noqa: E731


def cell_insts():
    return [i for i in top.each_inst() if not i.cell.name.startswith('VIA_')]


if kind == 'via2_removed':
    groups = {}
    bars = {}
    for v in sorted(via('senrec_pc_via2'), key=lambda i: (i.trans.disp.x, i.trans.disp.y)):
        p = v.dcplx_trans.disp
        for inst in cell_insts():
            if not inst.dbbox().contains(pya.DPoint(p.x, p.y)):
                continue
            if inst.cell.cell_index() not in bars:
                bars[inst.cell.cell_index()] = straps.bars(ly, inst.cell)
            local = inst.dcplx_trans.inverted() * pya.DPoint(p.x, p.y)
            for phase, bb in bars[inst.cell.cell_index()]:
                if bb.contains(local):
                    key = (inst.cell.name, inst.dcplx_trans.disp.x, inst.dcplx_trans.disp.y, phase)
                    groups.setdefault(key, []).append(v)
    single = [k for k in sorted(groups) if len(groups[k]) == 1]
    if not single:
        template.fail(f'block_damage: {gds}: no power-clock pin with one Via2')  # noqa: F821
    victim = groups[single[0]][0]
    what = f'Via2 at {victim.dcplx_trans.disp} ({single[0][0]} PC{single[0][3]}) removed'
    victim.delete()
elif kind == 'straps_swapped':
    v3 = via('senrec_pc_via3')
    if len(v3) < 2:
        template.fail(f'block_damage: {gds}: fewer than two spine vias')  # noqa: F821
    y0 = min(v.dcplx_trans.disp.y for v in v3)
    row = [v for v in v3 if v.dcplx_trans.disp.y < y0 + T['cell_height']]
    row.sort(key=lambda v: v.dcplx_trans.disp.x)
    a, b = row[0], row[1]
    (x1, y1), (x2, y2) = (a.dcplx_trans.disp.x, a.dcplx_trans.disp.y), (b.dcplx_trans.disp.x, b.dcplx_trans.disp.y)
    cell = a.cell
    a.delete()
    b.delete()
    e = T['via2_size'] / 2 + T['via2_endcap']
    hw = T['strap_width'] / 2
    top.shapes(L['Metal3']).insert(pya.DBox(x1 - e, y2 - hw, x2, y2 + hw))  # strap of b reaches spine of a
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x1, y2))))
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x2, y1))))
    what = f'straps at y {y1:.3f} and {y2:.3f} exchanged between the spines at x {x1:.3f} and {x2:.3f}'
elif kind == 'm3_in_cell':
    names = sorted({i.cell.name for i in cell_insts() if straps.bars(ly, i.cell)})
    if not names:
        template.fail(f'block_damage: {gds}: no cell with power-clock pins')  # noqa: F821
    cell = ly.cell(names[0])
    bb = cell.dbbox()
    ya, yb = straps.strap_y(5), straps.strap_y(6)
    xc = bb.center().x
    cell.shapes(L['Metal3']).insert(pya.DBox(xc - 0.2, ya - 0.1, xc + 0.2, yb + 0.1))
    what = f'Metal3 over strap tracks 5 and 6 in cell {cell.name}'
elif kind == 'wire_cut':
    segs = sorted((s.dbbox() for s in top.shapes(L['Metal2']).each() if s.is_box() or s.is_path()),
                  key=lambda b: (-max(b.width(), b.height()), b.left, b.bottom))
    if not segs:
        template.fail(f'block_damage: {gds}: no Metal2 routing in the top cell')  # noqa: F821
    s = segs[0]
    for sh in list(top.shapes(L['Metal2']).each()):
        if sh.dbbox() == s:
            sh.delete()
            break
    c = s.center()
    if s.height() >= s.width():
        top.shapes(L['Metal2']).insert(pya.DBox(s.left, s.bottom, s.right, c.y - 0.2))
        top.shapes(L['Metal2']).insert(pya.DBox(s.left, c.y + 0.2, s.right, s.top))
    else:
        top.shapes(L['Metal2']).insert(pya.DBox(s.left, s.bottom, c.x - 0.2, s.top))
        top.shapes(L['Metal2']).insert(pya.DBox(c.x + 0.2, s.bottom, s.right, s.top))
    what = f'Metal2 segment {s} cut at {c}'
elif kind == 'vdd_pin_removed':
    labels = []
    for li in ly.layer_indexes():
        for sh in list(top.shapes(li).each()):
            if sh.is_text() and sh.text.string == 'VDD':
                labels.append((ly.get_info(li), sh.text.x, sh.text.y))
                sh.delete()
    if not labels:
        template.fail(f'block_damage: {gds}: no top-level VDD label')  # noqa: F821
    pins = 0
    for info, x, y in labels:
        pl = ly.find_layer(info.layer, 2)  # the pin purpose of the label's layer (the kit's map: NN/2)
        if pl is None:
            continue
        for sh in list(top.shapes(pl).each()):
            if sh.bbox().contains(pya.Point(x, y)):
                sh.delete()
                pins += 1
    what = f'{len(labels)} VDD label(s) and {pins} pin shape(s) removed'
elif kind == 'm2_pair':
    g = float(globals().get('gap', 'nan'))
    if not g > 0:
        template.fail('block_damage: m2_pair needs -rd gap=<um> (a number > 0)')
    w, h = T['m2_width'], 1.0
    allm2 = pya.Region(top.begin_shapes_rec(L['Metal2'])) + pya.Region(top.begin_shapes_rec(ly.layer(10, 2)))
    y1 = T['block_margin_y'] / 2 - h / 2
    x = T['block_margin_x'] + 8 * T['spine_pitch']
    bb = top.dbbox()
    while x < bb.right - 3:
        probe = pya.DBox(x - 1, y1 - 1, x + 2 * w + g + 1, y1 + h + 1).to_itype(um)
        if allm2.interacting(pya.Region(probe)).is_empty():
            break
        x += T['m2_pitch']
    else:
        template.fail(f'block_damage: {gds}: no free place in the bottom margin')  # noqa: F821
    top.shapes(L['Metal2']).insert(pya.DBox(x, y1, x + w, y1 + h))
    top.shapes(L['Metal2']).insert(pya.DBox(x + w + g, y1, x + 2 * w + g, y1 + h))
    what = f'two Metal2 bars {g:.3f} apart at x {x:.3f}, y {y1:.3f}'
else:
    template.fail(f'block_damage: unknown kind {kind!r} (via2_removed, straps_swapped, m3_in_cell, wire_cut, vdd_pin_removed, m2_pair)')
tmp = out + '.tmp.gds'  # noqa: F821
so = pya.SaveLayoutOptions()
so.gds2_write_timestamps = False  # the same input gives the same bytes
ly.write(tmp, so)
os.replace(tmp, out)  # noqa: F821
print(f'block_damage {kind}: {what}')
