# The merged GDS of a block: the routed DEF (OpenROAD, block/flow) with every instance filled from
# its cell's own GDS in build/ (never the LEF abstract), on the kit's layer map.
#   klayout -zz -r def2gds.py -rd def=X.def -rd lefs="TECH.lef LIB.lef" -rd build=BUILD -rd out=X.gds
# Every macro the DEF places must have build/<cell>/<cell>.gds holding a cell of that name, or the
# script stops (a block is never written with an abstract in place of a cell).
import os
import re
import sys

import pya


def die(msg):
    # KLayout exits 0, silently, on `die('text')`: print and exit 1 instead
    sys.stderr.write(msg + '\n')
    sys.exit(1)


map_file = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.map')
used = set()
with open(globals()['def']) as f:
    in_comp = False
    for line in f:
        if line.startswith('COMPONENTS'):
            in_comp = True
        elif line.startswith('END COMPONENTS'):
            break
        elif in_comp:
            m = re.match(r'\s*-\s+\S+\s+(\S+)', line)
            if m:
                used.add(m.group(1))

macros = []
for cell in sorted(used):
    path = os.path.join(build, cell, cell + '.gds')  # noqa: F821
    if not os.path.exists(path):
        die(f'def2gds: {globals()["def"]}: cell {cell} has no layout {path} (make {path})')
    ly = pya.Layout()
    ly.read(path)
    if not ly.has_cell(cell):
        die(f'def2gds: {path} has no cell {cell}')
    macros.append(ly)

opt = pya.LoadLayoutOptions()
cfg = opt.lefdef_config
cfg.map_file = map_file
cfg.read_lef_with_def = False
cfg.lef_files = lefs.split()  # noqa: F821
cfg.macro_resolution_mode = 0  # FOREIGN macros come from macro_layouts, never from LEF geometry
cfg.macro_layouts = macros
main = pya.Layout()
main.read(globals()['def'], opt)
top = main.top_cell()
# every placed macro must be its cell's GDS, layer by layer (an XOR of the two is empty)
for src in macros:
    name = [c for c in sorted(used) if src.has_cell(c)][0]
    c = main.cell(name)
    if c is None or c.is_empty():
        die(f'def2gds: cell {name} came out empty in the merged layout')
    s = src.cell(name)
    for li in src.layer_indexes():
        info = src.get_info(li)
        mi = main.find_layer(info)
        a = pya.Region(s.begin_shapes_rec(li))
        b = pya.Region(c.begin_shapes_rec(mi)) if mi is not None else pya.Region()
        if not (a ^ b).is_empty():
            die(f'def2gds: cell {name} in the merged layout differs from {build}/{name}/{name}.gds on layer {info}')  # noqa: F821
tmp = out + '.tmp.gds'  # noqa: F821
so = pya.SaveLayoutOptions()
so.gds2_write_timestamps = False  # the same input gives the same bytes
main.write(tmp, so)
os.replace(tmp, out)  # noqa: F821
print(f'def2gds: {top.name}: {len(used)} cells from {build}')  # noqa: F821
