# The block's power-clock straps drawn over a layout, as a block script will draw them: one
# Metal3 strap per phase on its track (tech/template.txt: strap_tracks, strap_width) across every
# cell, and a Via2 where the strap of phase p crosses a bar of a power-clock pin of phase p (PCp;
# a lone PC is phase 1). Works on one cell (the top cell itself) or on an array of cells (the
# abutment array: every instance in its own orientation, its straps in its own frame).
#   klayout -zz -r straps.py -rd gds=IN.gds -rd out=OUT.gds
# or, from another KLayout script: import straps; straps.add(layout, top_cell)
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import template  # noqa: E402

T = template.load()
TRACKS = [int(round(k)) for k in (T['strap_tracks'] if isinstance(T['strap_tracks'], list) else [T['strap_tracks']])]  # phase 1, 2, ...
PC = re.compile(r'^PC([1-9]?)$')


def strap_y(k):
    return T['m1_offset'] + k * T['m1_pitch']


def bars(ly, cell):
    """(phase, DBox) of every labelled Metal2.pin piece of a power-clock pin, in the cell's frame."""
    pin_li = ly.find_layer(*template.LAYERS['Metal2.pin'])
    txt_li = ly.find_layer(*template.LAYERS['Metal2.text'])
    if pin_li is None or txt_li is None:
        return []
    pins = pya.Region(cell.begin_shapes_rec(pin_li)).merged()
    out = []
    it = cell.begin_shapes_rec(txt_li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            m = PC.match(sh.text_string)
            if m:
                pt = it.trans() * pya.Point(sh.text_pos.x, sh.text_pos.y)
                for poly in pins.each():
                    if poly.inside(pt):
                        out.append((int(m.group(1) or 1), poly.bbox().to_dtype(ly.dbu)))
        it.next()
    return out


def add(ly, top):
    """Draws the straps and their Via2s into `top` (over its instances, or over itself)."""
    m3 = ly.layer(*template.LAYERS['Metal3'])
    v2 = ly.layer(*template.LAYERS['Via2'])
    bnd_li = ly.find_layer(*template.LAYERS['prBoundary'])
    placed = [(inst.dcplx_trans, inst.cell) for inst in top.each_inst()] or [(pya.DCplxTrans(), top)]
    half_w, half_v = T['strap_width'] / 2, T['via2_size'] / 2
    spans = {}  # strap centre y (top frame, nm) -> [(x1, x2)]
    vias = 0
    cache = {}
    for tr, cell in placed:
        box = cell.dbbox_per_layer(bnd_li) if bnd_li is not None else cell.dbbox()
        tb = box.transformed(tr)
        for k in TRACKS:
            y = (tr * pya.DPoint(0, strap_y(k))).y
            spans.setdefault(int(round(y * 1000)), []).append((tb.left, tb.right))
        if cell.cell_index() not in cache:
            cache[cell.cell_index()] = bars(ly, cell)
        for phase, bb in cache[cell.cell_index()]:
            if phase > len(TRACKS):
                template.fail(f'straps: {cell.name}: power-clock phase {phase}, but only {len(TRACKS)} strap tracks')
            b = bb.transformed(tr)
            x = b.center().x
            y = (tr * pya.DPoint(0, strap_y(TRACKS[phase - 1]))).y
            top.shapes(v2).insert(pya.DBox(x - half_v, y - half_v, x + half_v, y + half_v))
            vias += 1
    strap = pya.Region()  # one strap per row and track: the pieces over its cells merged
    for yn, xs in spans.items():
        y = yn / 1000
        for x1, x2 in xs:
            strap.insert(pya.DBox(x1, y - half_w, x2, y + half_w).to_itype(ly.dbu))
    top.shapes(m3).insert(strap.merged())
    return len(spans), vias


if 'gds' in globals() and 'out' in globals():  # run as a script (-rd gds=... -rd out=...)
    lay = pya.Layout()
    lay.read(gds)  # noqa: F821
    n, v = add(lay, lay.top_cell())
    tmp = out + '.tmp.gds'  # noqa: F821
    lay.write(tmp)
    os.replace(tmp, out)  # noqa: F821
    print(f'straps: {n} straps, {v} Via2s on power-clock bars')
