"""reports/block.md: each block design's figures from its run folder (build/block/<design>/).

Reads metrics/<step>.txt ("key value" lines the flow steps write), metrics/<step>.time (wall
seconds, block/run.sh), drc.result, lvs.result and damage.txt (tests/run_block.sh).
usage: python3 block/report.py BUILD OUT DESIGN...
"""
import os
import sys

STEPS = ['1_floorplan', '2_place', '3_power', '4_route', '5_gds', 'cdl', '6_drc', '7_lvs']


def read_kv(path):
    out = {}
    if os.path.exists(path):
        with open(path) as f:
            for line in f:
                k, _, v = line.strip().partition(' ')
                if k:
                    out[k] = v
    return out


def first(path, default='-'):
    try:
        with open(path) as f:
            return f.read().strip() or default
    except OSError:
        return default


def main():
    build, out, designs = sys.argv[1], sys.argv[2], sys.argv[3:]
    rows = []
    for d in designs:
        run = os.path.join(build, 'block', d)
        m = {}
        for step in ('floorplan', 'place', 'power', 'route'):
            m.update(read_kv(os.path.join(run, 'metrics', step + '.txt')))
        cells = {k[5:]: v for k, v in m.items() if k.startswith('cell:')}
        times = {s: first(os.path.join(run, 'metrics', s + '.time')) for s in STEPS}
        drc = first(os.path.join(run, 'drc.result')).split()
        dmg = []
        if os.path.exists(os.path.join(run, 'damage.txt')):
            with open(os.path.join(run, 'damage.txt')) as f:
                dmg = [line.split(None, 2) for line in f if line.strip()]
        rows.append((d, m, cells, times, drc, first(os.path.join(run, 'lvs.result')), dmg))

    L = ['# Blocks', '',
         'Written by `make block` (block/report.py) from the run folders `build/block/<design>/`: the',
         'designs of `block/designs.txt` placed, power-clock-strapped and routed by OpenROAD',
         '(`block/flow/`), the merged GDS filled from the cells\' own GDS, the kit\'s DRC',
         '(`run_drc.py --no_density`) and LVS (`run_lvs.py --run_mode=deep`, judged from its output)',
         'against a CDL written from the design\'s Verilog and the cells\' hand CDLs.', '']
    L.append('| design | die (um) | core (um) | rows | utilisation | instances | wire length (um) | PC straps / Via2 | DRT violations | DRC errors | LVS |')
    L.append('|---|---|---|---|---|---|---|---|---|---|---|')
    for d, m, cells, times, drc, lvs, dmg in rows:
        inst = ', '.join(f'{c} {n}' for c, n in sorted(cells.items()))
        L.append(f"| {d} | {m.get('die_um', '-')} | {m.get('core_um', '-')} | {m.get('rows', '-')} | "
                 f"{m.get('utilisation', '-')} | {inst} | {m.get('wire_length_um', '-')} | "
                 f"{m.get('pc_straps', '-')} / {m.get('pc_via2', '-')} | {m.get('drt_violations', '-')} | "
                 f"{drc[0] if drc else '-'} | {lvs} |")
    L += ['', 'Wall time per step (s, one core per step; this machine):', '',
          '| design | ' + ' | '.join(STEPS) + ' |', '|---|' + '---|' * len(STEPS)]
    for d, m, cells, times, drc, lvs, dmg in rows:
        L.append(f'| {d} | ' + ' | '.join(times[s] for s in STEPS) + ' |')
    L += ['', 'Damaged copies of the merged GDS (klayout/block_damage.py), each to be caught by the '
          'block\'s LVS:', '', '| design | damage | LVS | what |', '|---|---|---|---|']
    for d, m, cells, times, drc, lvs, dmg in rows:
        for kind, verdict, what in dmg:
            L.append(f'| {d} | {kind} | {verdict} | {what.strip()} |')
    tmp = out + '.tmp'
    with open(tmp, 'w') as f:
        f.write('\n'.join(L) + '\n')
    os.replace(tmp, out)


if __name__ == '__main__':
    main()
