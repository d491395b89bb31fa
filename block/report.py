"""reports/block.md: each block design's figures from its run folder (build/block/<design>/).

Reads metrics/<step>.txt ("key value" lines the flow steps write), metrics/<step>.time (wall
seconds, block/run.sh), drc.result, lvs.result and damage.txt (tests/run_block.sh); with --sim
"CORNER:T ..." also the block benches after extraction (sim/<path>.<corner>.<T>/, spice/
run_block_bench.sh: function, measure.result) and the targets (BUILD/block/targets.log, senrec
targets), tests/run_block_sim.sh.
usage: python3 block/report.py BUILD OUT DESIGN... [--sim "CORNER:T ..."]
"""
import os
import re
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


def sim_section(build, designs, points):
    """The blocks after extraction: one row per design and point."""
    L = ['', '## After extraction', '',
         'Written by `make block-sim` (tests/run_block_sim.sh). The merged GDS extracted flat by Magic',
         '(the kit\'s magicrc, coupling capacitance) and simulated by the block bench',
         '(`spice/block_bench.py`, block/sim/<design>.yaml): the power-clocks of specification §4.1',
         '(spice/pclock.inc), a 14-bit input sequence, 5 fF on every output rail, the corners of',
         'tech/corners.txt. Function: every output rail in every hold window against the design\'s',
         'function (>= 0.9 Vdd, <= 0.1 Vdd, specification §2.4). Energies per cycle of the steady-state',
         'cycles (one bit per period, so per bit too), over every line (power-clocks, inputs, VDD):',
         '*E* net, *drawn* the positive part of v*i per line, *recovered* 1 - E / drawn (specification',
         '§5.5); *ramps up / returned / holds* the net energy of the ramped lines while rising, falling',
         'and holding (returned / up beside it, ramps alone). *kpex*: the same bench on the klayout-pex',
         'extraction (its 2.5D engine, the independent second path). *static*: the same function from',
         'the kit\'s cells at the same throughput (spice/static_ref.py: serial adder sg13g2_xor2_1 +',
         'sg13g2_dfrbpq_1, the chain one sg13g2_dfrbpq_1; clock period 4T / 6T, 0.15 ns edges, the same',
         'data and start, 5 fF on Q).', '',
         '| design | corner | T | function (levels) | E fJ | drawn fJ | recovered | ramps up / returned / holds fJ (returned/up) | kpex E fJ (kpex/Magic) | static E fJ | E / static |',
         '|---|---|---|---|---|---|---|---|---|---|---|']

    def fj(d, k):
        try:
            return '%.1f' % (float(d[k]) * 1e15)
        except (KeyError, ValueError):
            return '-'

    for d in designs:
        for x in points:
            c, t = x.split(':')
            base = os.path.join(build, 'block', d, 'sim')
            m = read_kv(os.path.join(base, 'magic.%s.%s' % (c, t), 'measure.result'))
            k = read_kv(os.path.join(base, 'kpex.%s.%s' % (c, t), 'measure.result'))
            r = read_kv(os.path.join(base, 'static.%s.%s' % (c, t), 'measure.result'))
            fn = first(os.path.join(base, 'magic.%s.%s' % (c, t), 'function'))
            log = first(os.path.join(base, 'magic.%s.%s' % (c, t), 'check.log'), '')
            lv = re.search(r'high >= ([0-9.]+) V, low <= ([0-9.-]+) V', log)
            fn += ' (%s / %s V)' % lv.groups() if lv else ''
            try:
                rec = '%.1f %%' % (100 * float(m['recovered']))
                rr = '%.1f %%' % (100 * float(m['ramp_return']))
                kr = '%.2f' % (float(k['e_cycle']) / float(m['e_cycle']))
                sr = '%.2f' % (float(m['e_cycle']) / float(r['e_cycle']))
            except (KeyError, ValueError, ZeroDivisionError):
                rec = rr = kr = sr = '-'
            L.append('| %s | %s | %s | %s | %s | %s | %s | %s / %s / %s (%s) | %s (%s) | %s | %s |' % (
                d, c, t, fn, fj(m, 'e_cycle'), fj(m, 'e_in'), rec, fj(m, 'e_up'), fj(m, 'e_down'), fj(m, 'e_hold'), rr,
                fj(k, 'e_cycle'), kr, fj(r, 'e_cycle'), sr))
    # where the energy goes: per line, at the fastest and the slowest typical point
    typ = [x for x in points if x.startswith('typ_')]
    per = [typ[0], typ[-1]] if len(typ) > 1 else typ
    if per:
        L += ['', 'Per line (fJ per cycle, Magic; net = up + hold - returned + low, the low part is 0 '
              'where the line sits at 0 V): %s.' % ' and '.join('T = %s' % x.split(':')[1] for x in per), '',
              '| design | T | line | net | drawn | ramp up | hold | returned |', '|---|---|---|---|---|---|---|---|']
        for d in designs:
            for x in per:
                c, t = x.split(':')
                res = os.path.join(build, 'block', d, 'sim', 'magic.%s.%s' % (c, t), 'measure.result')
                if not os.path.exists(res):
                    continue
                for line in open(res):
                    f = line.split()
                    if f[:1] == ['line'] and len(f) == 8:
                        v = [float(z) * 1e15 for z in f[2:]]
                        ramp = f[1] != 'VDD'
                        L.append('| %s | %s | %s | %.1f | %.1f | %s | %s | %s |' % (
                            d, t, f[1], v[0], v[1], '%.1f' % v[2] if ramp else '-', '%.1f' % v[3] if ramp else '-',
                            '%.1f' % v[4] if ramp else '-'))
    tl = os.path.join(build, 'block', 'targets.log')
    if os.path.exists(tl):
        L += ['', 'Targets (block/sim/targets.txt, `senrec targets`; the unmet ones are listed in '
              'block/sim/unmet.txt and printed at the end of CI):', '', '| verdict | target | measured |', '|---|---|---|']
        for line in open(tl):
            mm = re.match(r'^(\S+)\s+(\S+) \((\S+)\): (.*), measured (.*) \[(§\S+) (.*)\]$', line.strip())
            if mm:
                L.append('| %s | %s: specification %s "%s" | %s |' % (mm.group(1), mm.group(2), mm.group(6), mm.group(7), mm.group(5)))
    dl = os.path.join(build, 'block', 'cases', 'inputs_swapped', 'serial_adder', 'sim')
    if os.path.exists(os.path.join(dl, 'function')):
        L += ['', 'Damage: the serial adder with u_p\'s input rails a/ab exchanged in its Verilog, placed, routed, '
              'extracted and simulated like the real one: function %s (`%s`).' % (
                  first(os.path.join(dl, 'function')), first(os.path.join(dl, 'check.log'), '').split('\n')[-1][:100])]
    return L


def main():
    args = sys.argv[1:]
    points = []
    if '--sim' in args:
        i = args.index('--sim')
        points = args[i + 1].split()
        args = args[:i] + args[i + 2:]
    build, out, designs = args[0], args[1], args[2:]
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
    L.append('| design | die (um) | core (um) | rows | utilisation | instances | flipped about y (MY, R180): left / put back | wire length (um) | PC straps / Via2 | DRT violations | DRC errors | LVS |')
    L.append('|---|---|---|---|---|---|---|---|---|---|---|---|')
    for d, m, cells, times, drc, lvs, dmg in rows:
        inst = ', '.join(f'{c} {n}' for c, n in sorted(cells.items()))
        L.append(f"| {d} | {m.get('die_um', '-')} | {m.get('core_um', '-')} | {m.get('rows', '-')} | "
                 f"{m.get('utilisation', '-')} | {inst} | {m.get('mirrored', '-')} / {m.get('unflipped', '-')} | {m.get('wire_length_um', '-')} | "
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
    if points:
        L += sim_section(build, designs, points)
    tmp = out + '.tmp'
    with open(tmp, 'w') as f:
        f.write('\n'.join(L) + '\n')
    os.replace(tmp, out)


if __name__ == '__main__':
    main()
