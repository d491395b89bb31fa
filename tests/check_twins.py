#!/usr/bin/env python3
"""check_twins.py PLAN: the twin rails of a plan written with `twins` in its generator input
mirror each other. Every mirrored device pair sits at mirror-image positions about the plan's
axis (a device that is its own image is centred on it), and every Metal1, GatPoly and Cont shape
of a twin rail that lies wholly outside the band around the axis (where the rails cross it) has
its mirror image among the shapes of its twin on that layer. Exit 0 pass, 1 with the offenders."""
import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'klayout'))
import template  # noqa: E402

EPS = 2e-3


def main(path):
    plan = json.load(open(path))
    tw = plan.get('twins')
    if not tw:
        print(f'{path}: no twins in the plan (the generator input has no twins key, or it was ignored)')
        return 1
    t = template.load()
    A, band = tw['axis_x'], tw['band_um']
    bad = []
    dev = {d['name']: d for d in plan['devices']}
    for a, b in tw['mirror'].items():
        da, db = dev[a], dev[b]
        wa = da['ng'] * t['col_pitch'] + t['sd_width']
        if abs((db['x'] + wa / 2) - (2 * A - da['x'] - wa / 2)) > EPS or da['pcell'] != db['pcell']:
            bad.append(f'device {a} at x={da["x"]} is not the mirror image of {b} at x={db["x"]} (axis {A})')
    sigma = {}
    for a, b in tw['pairs']:
        sigma[a], sigma[b] = b, a
    shapes = {}
    for s in plan['shapes']:
        shapes.setdefault((s['layer'], s['net']), []).append(s['box'])
    n = 0
    for (layer, net), boxes in sorted(shapes.items()):
        if net not in sigma or layer not in ('Metal1', 'GatPoly', 'Cont'):
            continue
        others = shapes.get((layer, sigma[net]), [])
        for x0, y0, x1, y1 in boxes:
            if x0 < A + band - EPS and x1 > A - band + EPS:
                continue  # reaches into the band
            n += 1
            m = (2 * A - x1, y0, 2 * A - x0, y1)
            if not any(all(abs(u - v) <= EPS for u, v in zip(m, o)) for o in others):
                bad.append(f'{layer} {net} {[x0, y0, x1, y1]}: no mirror image on {sigma[net]}')
    for b in bad:
        print(f'{path}: {b}')
    print(f'{path}: {len(tw["mirror"])} mirrored devices, {n} rail shapes outside the band, '
          f'{"mirrored" if not bad else str(len(bad)) + " NOT mirrored"}')
    return 1 if bad else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1]))
