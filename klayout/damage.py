# Damaged copies of a good cell, for the tests that prove the checks catch damage.
#   klayout -zz -r damage.py -rd gds=GOOD.gds -rd out=BAD.gds -rd kind=KIND [-rd pin=NAME]
# kinds:
#   block_pin  Metal2 bars over every Metal2 track that reaches pin NAME (the pin-access checker
#              must flag NAME)
#   drop_cont  delete the Cont shapes under one S/D strip of the output net's first device
#              column (LVS must see an open)
#   drop_jumper  delete the Metal2 of one Metal2 jumper (Metal2 that is not a pin) and its Via1s
#              (LVS must see an open)
#   jumper_on_pin  copy one Metal2 jumper onto the first free Metal2 track pin NAME counts
#              (the pin-access checker must count one track fewer for NAME)
#   m3_box     add a Metal3 rectangle box="x1 y1 x2 y2" (um): the strap checks (tests/run_straps.sh)
#   pc_bar     add a Metal2 bar box="x1 y1 x2 y2" labelled as power-clock pin NAME (Metal2.pin and
#              Metal2.text): a bar that does or does not cover a strap's Via2 landing
#   pc_on_strap  a Via2 and a Metal3 pad on power-clock pin NAME's first bar, on the strap track of
#              the next phase (a cell's own Metal3 on a strap track: the strap then shorts NAME to
#              that phase, which only LVS of the strapped copy sees)
#   squeeze    move the rightmost Metal1 trunk piece of the pin NAME 0.10 um towards its left
#              neighbour of another net... (DRC must flag a Metal1 spacing rule)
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
dbu = ly.dbu
bnd = top.dbbox()


def label_points(name):
    pts = []
    for sh in top.shapes(L['Metal1.text']).each():
        if sh.is_text() and sh.text_string == name:
            pts.append(pya.Point(sh.text_pos.x, sh.text_pos.y))
    return pts


if kind == 'block_pin':  # noqa: F821
    pts = label_points(pin)  # noqa: F821
    if not pts:
        raise SystemExit(f'damage: no pin {pin}')  # noqa: F821
    pinreg = pya.Region(top.begin_shapes_rec(L['Metal1.pin'])).merged()
    mine = pya.Region([p for p in pinreg.each() if any(p.inside(q) for q in pts)])
    x0, x1 = mine.bbox().left * dbu, mine.bbox().right * dbu
    j = 0
    while True:
        x = T['m2_offset'] + j * T['m2_pitch']
        if x > bnd.right:
            break
        if x0 - 0.2 <= x <= x1 + 0.2:
            top.shapes(L['Metal2']).insert(pya.DBox(x - 0.1, 0.5, x + 0.1, 4.5))
        j += 1
elif kind == 'drop_cont':  # noqa: F821
    # the contacts of the Activ region that lies under pin NAME's lowest Metal1 strip
    conts = pya.Region(top.begin_shapes_rec(L['Cont']))
    act = pya.Region(top.begin_shapes_rec(ly.layer(1, 0)))
    m1 = pya.Region(top.begin_shapes_rec(L['Metal1'])).merged()
    pts = label_points(pin)  # noqa: F821
    net_m1 = pya.Region([p for p in m1.each() if any(p.inside(q) for q in pts)])
    on_act = conts & act & net_m1
    if on_act.is_empty():
        raise SystemExit('damage: no contact on Activ under the pin net')
    first = sorted(on_act.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))[0]
    col = pya.Region(pya.Box(first.bbox().left, act.bbox().bottom, first.bbox().right, act.bbox().top))
    victims = pya.Region(top.shapes(L['Cont'])) & col & net_m1
    top.shapes(L['Cont']).clear()
    top.shapes(L['Cont']).insert(conts - victims)
elif kind == 'squeeze':  # noqa: F821
    # widen one Metal1 strip of the pin net by 0.12 um to the side nearest another net
    m1 = pya.Region(top.begin_shapes_rec(L['Metal1']))
    pts = label_points(pin)  # noqa: F821
    merged = m1.merged()
    mine = pya.Region([p for p in merged.each() if any(p.inside(q) for q in pts)])
    others = merged - mine
    best = None
    for p in mine.each():
        for q in others.each():
            d = p.bbox().enlarged(1, 1)
            dist = pya.Region(p).separation_check(pya.Region(q), int(0.40 / dbu))
            if dist.count() and best is None:
                best = (p, q)
    if best is None:
        raise SystemExit('damage: no other net within 0.40 um of the pin net')
    p, q = best
    pb, qb = p.bbox(), q.bbox()
    grow = int(0.12 / dbu)
    if qb.left >= pb.right:
        nb = pya.Box(pb.right - 10, pb.bottom, pb.right + grow, pb.bottom + int(0.21 / dbu))
    elif qb.right <= pb.left:
        nb = pya.Box(pb.left - grow, pb.bottom, pb.left + 10, pb.bottom + int(0.21 / dbu))
    elif qb.bottom >= pb.top:
        nb = pya.Box(pb.left, pb.top - 10, pb.left + int(0.16 / dbu), pb.top + grow)
    else:
        nb = pya.Box(pb.left, pb.bottom - grow, pb.left + int(0.16 / dbu), pb.bottom + 10)
    top.shapes(L['Metal1']).insert(nb)
elif kind in ('drop_jumper', 'jumper_on_pin'):  # noqa: F821
    m2 = pya.Region(top.begin_shapes_rec(L['Metal2'])).merged()
    pins2 = pya.Region(top.begin_shapes_rec(L['Metal2.pin']))
    jumpers = [p for p in m2.each() if (pya.Region(p) & pins2).is_empty()]
    if not jumpers:
        raise SystemExit('damage: the cell has no Metal2 jumper')
    victim = sorted(jumpers, key=lambda p: (p.bbox().left, p.bbox().bottom))[0]
    if kind == 'drop_jumper':
        vias = pya.Region(top.begin_shapes_rec(L['Via1']))
        keep_v = vias - pya.Region(victim)
        top.shapes(L['Metal2']).clear()
        top.shapes(L['Metal2']).insert(m2 - pya.Region(victim))
        top.shapes(L['Via1']).clear()
        top.shapes(L['Via1']).insert(keep_v)
    else:
        # the first track the pin's Via1 lands on: centre of a Metal2 track over the pin's Metal1
        pts = label_points(pin)  # noqa: F821
        pinreg = pya.Region(top.begin_shapes_rec(L['Metal1.pin'])).merged()
        mine = pya.Region([p for p in pinreg.each() if any(p.inside(q) for q in pts)])
        bb = mine.bbox()
        used = {int(round((p.bbox().center().x * dbu - T['m2_offset']) / T['m2_pitch'])) for p in m2.each()}
        j = 0
        while True:
            x = T['m2_offset'] + j * T['m2_pitch']
            if x > bnd.right:
                raise SystemExit(f'damage: no free Metal2 track over pin {pin}')  # noqa: F821
            if j not in used and bb.left * dbu <= x - 0.145 and x + 0.145 <= bb.right * dbu:
                break
            j += 1
        dx = int(round(x / dbu)) - victim.bbox().center().x
        top.shapes(L['Metal2']).insert(victim.moved(dx, 0))
elif kind in ('m3_box', 'pc_bar'):  # noqa: F821
    x1, y1, x2, y2 = (float(v) for v in box.split())  # noqa: F821
    b = pya.DBox(x1, y1, x2, y2)
    if kind == 'm3_box':  # noqa: F821
        top.shapes(L['Metal3']).insert(b)
    else:
        top.shapes(L['Metal2']).insert(b)
        top.shapes(L['Metal2.pin']).insert(b)
        top.shapes(L['Metal2.text']).insert(pya.DText(pin, pya.DTrans(b.center().x, b.center().y)))  # noqa: F821
elif kind == 'pc_on_strap':  # noqa: F821
    pins2 = pya.Region(top.begin_shapes_rec(L['Metal2.pin'])).merged()
    pts = [pya.Point(sh.text_pos.x, sh.text_pos.y) for sh in top.shapes(L['Metal2.text']).each()
           if sh.is_text() and sh.text_string == pin]  # noqa: F821
    bars = sorted((p.bbox() for p in pins2.each() if any(p.inside(q) for q in pts)), key=lambda b: b.left)
    if not bars:
        raise SystemExit(f'damage: no Metal2 pin {pin}')  # noqa: F821
    phase = int(pin[2:] or 1)  # noqa: F821
    k = straps.TRACKS[phase % len(straps.TRACKS)]  # the next phase's strap track
    x, y = bars[0].center().x * dbu, straps.strap_y(k)
    hv, hw, end = T['via2_size'] / 2, T['m3_width'] / 2, T['via2_endcap']
    top.shapes(L['Via2']).insert(pya.DBox(x - hv, y - hv, x + hv, y + hv))
    top.shapes(L['Metal3']).insert(pya.DBox(x - hv - end, y - hw, x + hv + end, y + hw))
    print(f'{pin} bar at x {x:.3f} joined to Metal3 on strap track {k} (phase {phase % len(straps.TRACKS) + 1})')  # noqa: F821
else:
    raise SystemExit(f'damage: unknown kind {kind}')  # noqa: F821
tmp = out + '.tmp.gds'  # noqa: F821
ly.write(tmp)
os.replace(tmp, out)  # noqa: F821
