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
#   leave_tracks  Metal2 blockers so that exactly n=N free Metal2 tracks remain from which a Via1
#              lands on pin NAME: a bar centred on each other such track (it comes within Metal2
#              spacing of that track's wire only). Tracks that reach no other pin are blocked
#              first, so the other pins keep theirs where the cell allows; prints the tracks kept,
#              the tracks blocked and any other pin that lost one (the pin-access gates)
#   cut_landing  exactly n=N tracks remain that land on pin NAME, the others taken from that pin
#              alone: its Metal1 and Metal1.pin narrowed to 0.10 um over 0.20 um across each such
#              track (a Via1 no longer fits there; the pin stays one piece). No Metal2 is added, so
#              every other pin keeps its tracks (a Metal2 blocker takes a track from every pin
#              that lands on it)
#   near_track  one Metal2 blocker (m2_width wide, y 0.5..4.5) whose near edge is dist=D um from the
#              edge of a Metal2 wire (m2_width) on track=J (default: the first free track that reaches
#              pin NAME; it must be one), on side=right (default) or left: the pin-access checker's
#              Metal2 spacing at its limit (tests/gates/pins.sh)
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


def track_x(j):
    return T['m2_offset'] + j * T['m2_pitch']


def all_tracks():
    prb = pya.Region(top.begin_shapes_rec(L['prBoundary'])).bbox()
    right = prb.right * dbu if not prb.empty() else bnd.right
    j = 0
    while track_x(j) <= right:
        yield j
        j += 1


def pin_region(name):
    pts = label_points(name)
    if not pts:
        template.fail(f'damage: no pin {name}')
    pinreg = pya.Region(top.begin_shapes_rec(L['Metal1.pin'])).merged()
    return pya.Region([p for p in pinreg.each() if any(p.inside(q) for q in pts)])


def track_free(j, m2):
    """no Metal2 within Metal2 spacing of a wire of m2_width on track j (edges may touch)"""
    xc = int(round(track_x(j) / dbu))
    reach = int(round((T['m2_width'] / 2 + T['m2_space']) / dbu))
    zone = pya.Region(pya.Box(xc - reach, -10 ** 7, xc + reach, 10 ** 7))
    return (zone & m2).is_empty()


def landing_tracks(shape):
    """tracks j whose Via1 (via1_size + 2 x via1_endcap wide, trunk_width = via1_size + 2 x 0.01
    tall) fits inside the pin's Metal1.pin shapes somewhere along the track"""
    hx = int(round((T['via1_size'] / 2 + T['via1_endcap']) / dbu))
    hy = int(round(T['trunk_width'] / 2 / dbu))
    step = int(round(T['mfg_grid'] / dbu))
    bb = shape.bbox()
    out = []
    for j in all_tracks():
        xc = int(round(track_x(j) / dbu))
        if xc - hx < bb.left or xc + hx > bb.right:
            continue
        for yc in range(bb.bottom + hy, bb.top - hy + 1, step):
            if (pya.Region(pya.Box(xc - hx, yc - hy, xc + hx, yc + hy)) - shape).is_empty():
                out.append(j)
                break
    return out


def m2_bar(x0, x1):
    top.shapes(L['Metal2']).insert(pya.Box(x0, int(round(0.5 / dbu)), x1, int(round(4.5 / dbu))))


if kind in ('leave_tracks', 'cut_landing', 'near_track'):  # noqa: F821
    m2 = pya.Region(top.begin_shapes_rec(L['Metal2']))
    names = sorted({sh.text_string for sh in top.shapes(L['Metal1.text']).each()
                    if sh.is_text() and sh.text_string not in ('VDD', 'VSS')})
    if pin not in names:  # noqa: F821
        template.fail(f'damage: no pin {pin}')  # noqa: F821
    reach = {nm: [j for j in landing_tracks(pin_region(nm)) if track_free(j, m2)] for nm in names}
    mine = reach[pin]  # noqa: F821
    hw = int(round(T['m2_width'] / 2 / dbu))
    if kind == 'cut_landing':  # noqa: F821
        n = int(globals().get('n', '2'))
        if len(mine) < n:
            template.fail(f'damage: pin {pin} reached from {len(mine)} free track(s) {mine}, fewer than {n}')  # noqa: F821
        keep, cut = mine[:n], mine[n:]
        shape = pin_region(pin)  # noqa: F821
        half = int(round(0.10 / dbu))
        bb = shape.bbox()
        removed = pya.Region()
        for j in cut:
            xc = int(round(track_x(j) / dbu))
            window = pya.Region(pya.Box(xc - half, bb.bottom, xc + half, bb.top))
            for part in (shape & window).merged().each():
                b = part.bbox()  # keep a band 0.10 um tall along the bottom of each piece in the window
                removed += pya.Region(part) - pya.Region(pya.Box(b.left, b.bottom, b.right, b.bottom + half))
        new_pin = shape - removed
        if new_pin.merged().count() != shape.merged().count() or \
                any(not any(p.inside(q) for p in new_pin.merged().each()) for q in label_points(pin)):  # noqa: F821
            template.fail(f'damage: narrowing pin {pin} over tracks {cut} would split it or drop its label')  # noqa: F821
        for layer in ('Metal1', 'Metal1.pin'):
            rest = pya.Region(top.shapes(L[layer])) - removed
            top.shapes(L[layer]).clear()
            top.shapes(L[layer]).insert(rest)
        print(f'cut_landing: pin {pin} reached from tracks {mine}; kept {keep}; narrowed over {cut} '  # noqa: F821
              f'(no Metal2 added)')
    elif kind == 'leave_tracks':  # noqa: F821
        n = int(globals().get('n', '2'))
        if len(mine) < n:
            template.fail(f'damage: pin {pin} reached from {len(mine)} free track(s) {mine}, fewer than {n}')  # noqa: F821
        shared = {j for nm, js in reach.items() if nm != pin for j in js}  # noqa: F821
        # keep the shared tracks first (blocking one would take it from another pin too)
        keep = sorted(sorted(mine, key=lambda j: (j not in shared, j))[:n])
        blocked = [j for j in mine if j not in keep]
        for j in blocked:
            xc = int(round(track_x(j) / dbu))
            m2_bar(xc - hw, xc + hw)
        hit = [f'{nm}:{j}' for nm, js in sorted(reach.items()) if nm != pin for j in js if j in blocked]  # noqa: F821
        print(f'leave_tracks: pin {pin} reached from tracks {mine}; kept {keep}; blocked {blocked}; '  # noqa: F821
              f'other pins losing a track: {", ".join(hit) or "none"}')
    else:
        dist = float(globals().get('dist', 'nan'))
        side = globals().get('side', 'right')
        if not dist >= 0 or side not in ('left', 'right'):
            template.fail('damage: near_track needs dist=D >= 0 (um) and side=left|right')
        if not mine:
            template.fail(f'damage: pin {pin} reached from no free track')  # noqa: F821
        j = int(globals().get('track', mine[0]))
        if j not in mine:
            template.fail(f'damage: track {j} is not a free track that reaches pin {pin} ({mine})')  # noqa: F821
        xc = int(round(track_x(j) / dbu))
        gap = int(round(dist / dbu))
        w = int(round(T['m2_width'] / dbu))
        if side == 'right':
            x0 = xc + hw + gap
            x1 = x0 + w
        else:
            x1 = xc - hw - gap
            x0 = x1 - w
        m2_bar(x0, x1)
        print(f'near_track: pin {pin} track {j} (x {xc * dbu:.3f}, wire {(xc - hw) * dbu:.3f}..{(xc + hw) * dbu:.3f}): '  # noqa: F821
              f'Metal2 blocker x {x0 * dbu:.3f}..{x1 * dbu:.3f}, {gap * dbu:.3f} um from the wire edge ({side})')
elif kind == 'block_pin':  # noqa: F821
    mine = pin_region(pin)  # noqa: F821
    x0, x1 = mine.bbox().left * dbu, mine.bbox().right * dbu
    j = 0
    while True:
        x = track_x(j)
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
        template.fail('damage: no contact on Activ under the pin net')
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
        template.fail('damage: no other net within 0.40 um of the pin net')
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
        template.fail('damage: the cell has no Metal2 jumper')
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
            x = track_x(j)
            if x > bnd.right:
                template.fail(f'damage: no free Metal2 track over pin {pin}')  # noqa: F821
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
        template.fail(f'damage: no Metal2 pin {pin}')  # noqa: F821
    phase = int(pin[2:] or 1)  # noqa: F821
    k = straps.TRACKS[phase % len(straps.TRACKS)]  # the next phase's strap track
    x, y = bars[0].center().x * dbu, straps.strap_y(k)
    hv, hw, end = T['via2_size'] / 2, T['m3_width'] / 2, T['via2_endcap']
    top.shapes(L['Via2']).insert(pya.DBox(x - hv, y - hv, x + hv, y + hv))
    top.shapes(L['Metal3']).insert(pya.DBox(x - hv - end, y - hw, x + hv + end, y + hw))
    print(f'{pin} bar at x {x:.3f} joined to Metal3 on strap track {k} (phase {phase % len(straps.TRACKS) + 1})')  # noqa: F821
else:
    template.fail(f'damage: unknown kind {kind}')  # noqa: F821
tmp = out + '.tmp.gds'  # noqa: F821
ly.write(tmp)
os.replace(tmp, out)  # noqa: F821
