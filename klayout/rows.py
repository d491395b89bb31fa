"""Rows of cells as a placer makes them, for the abutment array (klayout/abut.py) and the
flip test (tests/flip_pairs.py): cells side by side from x = 0, row r in y = r*H .. (r+1)*H,
each cell in its own orientation (a y-mirrored one, MX or R180, with its VDD rail at the bottom,
so that neighbouring rows share a rail)."""
import os

import pya

import template

R0, MX, MY, R180 = pya.DTrans.R0, pya.DTrans.M0, pya.DTrans.M90, pya.DTrans.R180
NAMES = {R0: 'R0', MX: 'MX', MY: 'MY', R180: 'R180'}
LEF_NAMES = {R0: 'N', MX: 'FS', MY: 'FN', R180: 'S'}  # the same orientations as LEF and DEF name them


def flips_y(code):
    """Whether an orientation flips the cell about the y axis (FN = MY, S = R180)."""
    return code in (MY, R180)


def lef_flip_y(path, names):
    """Cell -> whether the LEF lets a placer flip it about the y axis (its SYMMETRY names Y).
    A cell without MACRO or SYMMETRY in the LEF stops the script."""
    got, macro = {}, None
    with open(path) as fp:
        for line in fp:
            t = line.split()
            if t[:1] == ['MACRO'] and len(t) > 1:
                macro = t[1]
            elif t[:1] == ['SYMMETRY'] and macro is not None:
                got[macro] = 'Y' in t[1:]
            elif t[:1] == ['END'] and len(t) > 1 and t[1] == macro:
                macro = None
    missing = [n for n in names if n not in got]
    if missing:
        template.fail(f'{path}: no MACRO with a SYMMETRY for {", ".join(missing)}')
    return got


def place_row(ly, top, r, seq, codes, width, H):
    """Places the cells `seq` in row r, cell i in orientation codes[i % 2]; returns
    [(x1, x2, cell, code)] left to right."""
    x, out = 0.0, []
    for i, n in enumerate(seq):
        w, code = width[n], codes[i % 2]
        t = pya.DTrans(code, pya.DVector(x + (w if flips_y(code) else 0.0), (r + (1 if code in (MX, R180) else 0)) * H))
        top.insert(pya.DCellInstArray(ly.cell(n).cell_index(), t))
        out.append((x, x + w, n, code))
        x += w
    return out


def load_cells(ly, build, names):
    """Copies build/<cell>/<cell>.gds of every name into ly; returns cell -> width (prBoundary)."""
    width = {}
    for n in names:
        src = pya.Layout()
        src.read(os.path.join(build, n, n + '.gds'))
        sc = src.cell(n)
        if sc is None:
            template.fail(f'{n}.gds has no cell {n}')
        c = ly.create_cell(n)
        c.copy_tree(sc)
        width[n] = sc.dbbox_per_layer(src.find_layer(*template.LAYERS['prBoundary'])).width()
    return width
