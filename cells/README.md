# Cells: hand-written schematics and generator inputs

One folder per cell: `<cell>.cdl` (the LVS reference, written by hand, never derived from the
layout) and `<cell>.yaml` (the generator input: pin order, power-clock pins and phases, and
per-device width overrides `w`; `min_sites` widens a cell (fill cells; ecrl_and2's balanced
layout). No routing flag: `senrec place-route` climbs its routing ladder by itself (plain,
plain-narrow, plain+1, jumpers, knots, knots-narrow, plain+2..4, knots-wider; docs/design.md) and the
plan names the rung that routed. The keys that force a stage, `second_stage: true`, `knots: true`
and `channel_pitch: 0.40`, stay for experiments only; no cell here uses them. For a dual-rail cell the generator input may
name its twin rails, e.g.
`twins: [[in, inb], [out, outb]]`: the placer mirrors the devices of one rail onto those of the
other and the router makes the rails mirror images, so that both see the same parasitics
(docs/design.md). `library.txt` lists the cells that `make` lays out; `outside.txt` lists every other cell
folder with its status (`laid-out`: DRC- and LVS-clean, built for the report, but failing a
post-layout acceptance; `no-layout`) and the reason. `senrec report-cells` refuses a folder in
neither list or in both.

## Composed cells and parts
A cell whose generator input has `parts: [P, Q, ...]` is laid out by `senrec compose` from parts
routed on their own: `cells/parts/<P>.cdl` and `<P>.yaml` (a part is never a cell of the library;
`cells/parts/` is in neither list), or a library cell (`parts: [ecrl_and2, ...]`). The parts sit
left to right; `mirrored: [3, 4]` places those parts mirrored; `part_nets: {i: {part pin: net}}`
maps part i's pins to the cell's nets (a pin not named keeps its name; a part's inner nets stay
its own). With `twins: [[a, ab], [y, yb]]` and mirrored parts the join is its own mirror image
(part N+1-i is part i mirrored, carrying the twin nets; or the pairs `twin_parts: [[1, 2], [3, 4]]`). The cell's own CDL stays the hand-written
LVS reference; the parts must make up its devices. Parts route with `pin_access: 3` (free Metal2
tracks per signal pin, default 2, or `{pin: N}` per pin), so that a joined pin keeps two after the
composer's Metal2 stub takes one. The join keeps clear of the block's power-clock straps
(tech/template.txt `strap_tracks`), which leaves it Metal3 tracks 1, 2, 9 and 10: scrb_buf, nsrb_buf
and scrb_tg6 are therefore composed of five parts that each hold both rails of one stage of the
circuit (cells/parts/in_tg2, iso_tg2, ... ), so that each power-clock but PC1 stays inside one part
and at most four nets cross any part boundary (docs/design.md).

## Taps
Every cell carries a ptap1 strip under VSS and an ntap1 strip under VDD, drawn from the
SG13_dev PCells. The assembly drops the PCells' device texts ("sub!", "well"), so the kit's
LVS reads them as plain substrate and well ties, as in the kit's own standard cells. **The CDL
therefore has no tap lines**: the nmos bulks are VSS and the pmos bulks are VDD, and those
bulk connections are what the taps make.

## Rules the generator enforces (with file:line errors)
- nmos bulk = VSS, pmos bulk = VDD;
- VSS only on nmos source/drain, VDD only on pmos source/drain, no gate on a rail
  (use a tie structure);
- L = 0.13u; finger width (W / ng) from 0.30u (`w_min`) to `finger_max_n` 1.00u /
  `finger_max_p` 1.20u (`tech/template.txt`). The layout has exactly the CDL's ng x m fingers
  (the kit's LVS compares them): give a wide device more fingers with `ng=` in the CDL. Fingers
  up to 0.70u leave 6 channel tracks between the rows; wider ones leave fewer;
- pins: rails VDD and VSS, power-clocks PC or PC1..PC6, dual-rail signals `<x>`/`<x>b`.
