# LEF of the library, written from the generated GDS (pins and obstructions are the layout's
# shapes, so the LEF cannot drift from it); pin directions and uses come from the plan.
# SYMMETRY: every cell may be flipped about the x axis (X: rows alternate N and FS, sharing rails);
# about the y axis (Y: FN and S) only a cell whose Activ off the tap strips keeps half of Act.b
# (template activ_space) from both sides, since flipped beside an unflipped neighbour two left or two
# right sides meet. (OpenROAD's optimize_mirroring flips cells without reading SYMMETRY;
# block/flow/unflip.tcl puts back those whose SYMMETRY lacks Y.)
#   klayout -zz -r lef_writer.py -rd cells="a b" -rd build=BUILD -rd out=senrec.lef
import json
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import straps  # noqa: E402
import template  # noqa: E402

T = template.load()
names = cells.split()  # noqa: F821


def rects(region, dbu):
    out = []
    for poly in region.merged().decompose_trapezoids_to_region().each():
        b = poly.bbox()
        out.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return sorted(out)


def f(v):
    return f'{v:.3f}'


def symmetry(activ, bnd, dbu):
    """The LEF SYMMETRY of a cell: 'X Y' if its Activ off the tap strips (which run across both
    sides under the rails and join the neighbours') keeps activ_space / 2 from both sides, else 'X'."""
    half = round(T['tap_height'] / 2 / dbu)
    dev = activ & pya.Region(pya.Box(bnd.left - 1, bnd.bottom + half, bnd.right + 1, bnd.top - half))
    if dev.is_empty():
        return 'X Y'
    b = dev.bbox()
    need = round(T['activ_space'] / 2 / dbu)
    return 'X Y' if b.left - bnd.left >= need and bnd.right - b.right >= need else 'X'


strap_y = ' '.join(f(straps.strap_y(k)) for k in straps.TRACKS)
lines = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
         f"# power-clock straps (tech/template.txt strap_tracks): phase 1..{len(straps.TRACKS)} on Metal3 at y = {strap_y},",
         f"# {f(T['strap_width'])} wide, a Via2 on every power-clock bar of the phase; no macro has Metal3 within",
         f"# {f(T['m3_space'])} of them, and every power-clock pin's Metal2 covers each strap's Via2 landing",
         f"# SYMMETRY X Y: the cell's Activ off the tap strips keeps {f(T['activ_space'] / 2)} (half of Act.b) from",
         '# both sides, so it may stand flipped about the y axis (FN, S) beside an unflipped cell; SYMMETRY X:',
         '# it does not, and is placed N or FS only', '',
         'SITE senrec_site', '  CLASS CORE ;', '  SYMMETRY Y ;',
         f"  SIZE {f(T['site_width'])} BY {f(T['cell_height'])} ;", 'END senrec_site', '']
for n in names:
    ly = pya.Layout()
    ly.read(os.path.join(build, n, n + '.gds'))  # noqa: F821
    with open(os.path.join(build, n, n + '.plan.json')) as fp:  # noqa: F821
        plan = json.load(fp)
    top = ly.cell(n)
    dbu = ly.dbu

    def reg(key):
        li = ly.find_layer(*template.LAYERS[key])
        return pya.Region(top.begin_shapes_rec(li)) if li is not None else pya.Region()

    bnd = reg('prBoundary').bbox()
    w, h = bnd.width() * dbu, bnd.height() * dbu
    lines += [f'MACRO {n}', '  CLASS CORE ;', '  ORIGIN 0 0 ;', f'  FOREIGN {n} 0 0 ;', f'  SIZE {f(w)} BY {f(h)} ;',
              f"  SYMMETRY {symmetry(reg('Activ'), bnd, dbu)} ;", '  SITE senrec_site ;']
    pin_regs = {}
    for layer in ('Metal1', 'Metal2'):
        pins = reg(layer + '.pin').merged()
        li = ly.find_layer(*template.LAYERS[layer + '.text'])
        if li is None:
            continue
        for sh in top.shapes(li).each():
            if not sh.is_text():
                continue
            pt = pya.Point(sh.text_pos.x, sh.text_pos.y)
            got = pya.Region([p for p in pins.each() if p.inside(pt)])
            key = (sh.text_string, layer)
            pin_regs[key] = pin_regs.get(key, pya.Region()) + got
    for pin in plan['pin_order']:
        direction, use = plan['pin_use'][pin].split()
        lines += [f'  PIN {pin}', f'    DIRECTION {direction} ;', f'    USE {use} ;']
        if use in ('POWER', 'GROUND'):
            lines.append('    SHAPE ABUTMENT ;')
        lines.append('    PORT')
        found = False
        for layer in ('Metal1', 'Metal2'):
            r = pin_regs.get((pin, layer))
            if r is None or r.is_empty():
                continue
            found = True
            lines.append(f'      LAYER {layer} ;')
            lines += [f'        RECT {f(a)} {f(b)} {f(c)} {f(d)} ;' for a, b, c, d in rects(r, dbu)]
        if not found:
            template.fail(f'lef_writer: {n}: pin {pin} has no labelled shape in the GDS')
        lines += ['    END', f'  END {pin}']
    lines.append('  OBS')
    for layer in ('Metal1', 'Metal2', 'Metal3'):  # Metal3: the wires joining a composed cell's parts
        obs = reg(layer) - reg(layer + '.pin')
        rs = rects(obs, dbu)
        if rs:
            lines.append(f'    LAYER {layer} ;')
            lines += [f'      RECT {f(a)} {f(b)} {f(c)} {f(d)} ;' for a, b, c, d in rs]
    lines += ['  END', f'END {n}', '']
lines.append('END LIBRARY')
tmp = out + '.tmp'  # noqa: F821
with open(tmp, 'w') as fp:
    fp.write('\n'.join(lines) + '\n')
os.replace(tmp, out)  # noqa: F821
