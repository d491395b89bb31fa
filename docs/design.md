# senrec design as built

`../shared/DESIGN.md` is the proposal; this page says what the code does and where it departs.

## Template (tech/template.txt, the one place for the numbers)
- Height 5.04 um, SITE 0.48 x 5.04; VDD/VSS Metal1 rails 0.44 um centred on the top/bottom edges.
- NMOS Activ from y = 0.48 (pSD.j: 0.30 from the ptap pSD), PMOS Activ up to y = 4.56 (its PCell
  pSD stays 0.03 off the ntap: pSD.d1). NWell and pSD bands start at 2.52 um.
- Taps: one ptap1 and one ntap1 PCell per site (0.48 um long, 0.30 um tall) under the rails.
  One PCell spanning the cell puts its end contacts anywhere from 0.07 to 0.23 um from the
  edge, which breaks Cnt.b across abutments; a PCell per site keeps 0.32 um everywhere.
  The PCells' "sub!"/"well" texts are removed so that the kit's LVS reads the strips as plain
  ties (as in the kit's own cells): the CDL has no tap lines. The ntap1's nBuLay (0.78 um tall,
  under NBL.a's 1.00 um minimum) is removed.
- NWell extends 0.24 um beyond each cell side and the ptap pSD 0.11 um, so that a one-site
  fill cell passes NW.a and pSD.k alone; in a row these overlap the neighbours' same layers.
- Columns: the SG13_dev PCell's shared-diffusion gate pitch is 0.51 um (0.30 S/D + 0.21);
  a diffusion break costs one column. Activ keeps 0.075 um from the left cell side and
  0.135 um from the right (0.21 = Act.b across an abutment), so Metal2 track 0 reaches the
  first column. The margins differ, so a cell with transistors must not stand flipped about the y
  axis beside an unflipped one (two left sides would be 0.15 apart): its LEF says `SYMMETRY X`
  (N and FS); only a cell whose Activ off the tap strips keeps 0.105 from both sides (the fills)
  gets `SYMMETRY X Y` (klayout/lef_writer.py; `senrec lef-check` checks it against the GDS).
  OpenROAD's `optimize_mirroring` (26Q2) does not read SYMMETRY, so the place step sources
  block/flow/unflip.tcl after it, which puts back every cell flipped against its LEF.
  Equal margins were tried once (7a54a2e with `x_margin` and `x_margin_right` both 0.105, `make
  cells checks`): every column then sits 0.03 further from its Metal2 track; in_tg2 and set_tg2 took
  8 sites on rung plain+2..4 (6 sites on rung knots with the margins as they are) and iso_tg2 did not
  route on any rung (in conflict at the access of yb; 7 sites on plain+1 as they are), so nsrb_buf
  could not be composed. Not taken.
- Power-clock pins (the fixed column rule, in the LEF): pin k of the generator input's
  `power_clocks` (in order) is a Metal2 bar on Metal2 track 1 + 2k (x = 0.72 + 0.96 k), from
  y = 0.62 to 4.42. Track 0 stays free for signals and the power-clocks' Via1 windows do not
  crowd each other (with pins on tracks 0, 1, 2 the cross-coupled cells did not route).
  Signal pins are Metal1.
- **Power-clock straps** (`strap_tracks 3 4 5 6 7 8`, `strap_width 0.20`): in a block each phase
  is one Metal3 strap along every row on the Metal3 track of its phase (phase 1 on track 3, y =
  1.47, ... phase 6 on track 8, y = 3.57), joined by a Via2 to every power-clock bar of that phase
  it crosses. Every track lies where the Via2 (0.19) with the 0.05 Metal2 endcap (V2.c1) lands on
  the bar 0.62 .. 4.42 (tracks 2..9); the six in the middle leave tracks 1, 2 and 9, 10 to the
  cells. No cell draws Metal3 within M3.b (0.21) of a strap: Metal3 stays out of y = 1.16 .. 3.88.
  A strap crossing a cell's own Metal3 shorts the power-clocks through the cell, which neither
  OpenROAD's router nor the kit's DRC sees (shared/KIT-NOTES.md); LVS does. `senrec strap-check`
  (GDS) and `senrec lef-check` (LEF) enforce both sides: no Metal3 in the keep-out, every labelled
  power-clock bar covering each strap's Via2 landing. `klayout/straps.py` draws the straps as a
  block will (over one cell or every instance of an array, each in its own frame); the abutment
  array carries them, so its DRC checks them against every cell in all four orientations, and
  `tests/run_straps.sh` runs the kit's DRC and LVS on every composed cell with its straps drawn.
  The keep-out and the landing equal the kit's rules: at each limit the strapped copy is DRC-clean,
  a grid step past it the kit's DRC reports M3.b or V2.c1 (tests/cases/straps/expect.txt).
  Left for the block: a cell's Metal3 on tracks 2 and 9 couples to the straps of phases 1 and 6
  beside it (about 0.2 fF/um at minimum spacing), which a cell measured alone does not see.

## Flow of one cell
1. `senrec place-route` (C++, OR-Tools CP-SAT, one worker, deterministic time budgets: the same
   layout on every machine):
   - **netlist**: CDL reader (`src/netlist/cdl.cpp`), generator input (`src/netlist/genin.cpp`),
     cell model with the layout rules checked with file:line errors (`src/place/cell.cpp`).
     The layout has exactly the CDL's ng x m fingers: the kit's LVS compares finger counts (a
     1.8u ng=2 schematic device against three 0.6u fingers fails), so folding is the schematic's
     choice, and a finger wider than `finger_max_n/p` is an input error.
   - **placement** (`src/place/cpsat_placer.cpp`): per row, every pair of devices is ordered
     with shared diffusion (nets must agree under the chosen flips; one gate length; equal finger
     widths in a dual-rail or power-clocked cell) or a break; minimise columns (optimal = width proved minimal), then the sum of net spans; a
     power-clock net also spans its pin column. Each call excludes the orders returned before.
     **Width steps**: in a static CMOS cell (no power-clock, no dual-rail pin pair x/xb) two devices of different
     finger widths may share a column, as in the kit's cells (sg13g2_and2_1 shares its output
     inverter's 0.74u column with the NAND's 0.64u). The plan lists each such column
     (`steps`); klayout/assemble.py cuts the wider device's Activ back by `step_depth` (0.11 um)
     beside the narrower gate beyond the narrower width, so the narrower gate's endcap and
     GatPoly branch keep Gat.d (0.07; the step is 0.15 from that gate, as in the kit) from the
     wider diffusion, and keeps the narrower device's contacts alone in that column (the wider
     one's would overlap them, and those beyond the step would lose their Activ enclosure).
     Static AND2 and OR2 route at the kit's 5 sites with it (6 without), decap at 5 (6). A
     dual-rail cell keeps one width per shared column: conv_dr2c (inputs a/ab, no power-clock)
     with three steps (7 sites) measured an extracted balance of 15.5 %, without (9 sites) 6.0 %
     (bound 10 %).
   - **the routing ladder** (`src/plan/commands.cpp`): the routing models below are rungs of one
     fixed ladder, climbed by place-route itself; no library cell's generator input names a
     stage. Each rung has a count of placements (deterministic, never seconds) and a
     deterministic routing budget per placement; the next rung runs only when every placement
     of this one was proved unroutable or ran out of its budget (or its placer had no more):

     | rung | routing model | placements | budget per feasibility solve |
     |---|---|---|---|
     | plain | stage 0: Metal1 and GatPoly in the channel, the minimal width | 6 | `route_det_limit` 6 |
     | plain-narrow | stage 0 with the channel tracks `channel_pitch_narrow` (0.40) apart; skipped when that gives no more tracks than the Metal1 grid | 6 | 6 |
     | plain+1 | stage 0, one site wider (the placement uses a column more) | 6 | 6 |
     | jumpers | stage 1: nested cross-coupled pairs, Metal2 jumpers, several Via1s per power-clock bar | 2 | `route_det_limit_jumpers` 150 |
     | knots | stage 2: knot-aware placer, power-clock source/drains on their bar | `knot_tries` 20 | `route_det_limit_knots` 10 |
     | knots-narrow | stage 2 with the narrow channel (skipped likewise) | 20 | 10 |
     | plain+2..4 | stage 0, 2 to 4 sites wider | 6 per width | 6 |
     | knots-wider | stage 2 one site wider (narrow channel where it has more tracks) | `ladder_wider_tries` 10 | 10 |

     The rungs at the minimal width come before the wider ones, except plain+1: stage 0 one site
     wider before the stages that add Metal2 in the cell (jumpers, bar vias). A dual-rail cell's
     balance rests on its rails' parasitics: the former (2N-2N2P) ecrl_inv's stage-0 layout at 8
     sites measured 6.0 % (extracted, mos_tt), its knots layout at 6 sites 18.6 % and a twin-rail
     stage-0 layout at 6 sites 13.7 % (bound 10 %). Today's ecrl_inv (a drain to its own clock,
     docs/circuits.md) routes on the knots rung at 6 sites: 6.2 % with the CDL's device order,
     7.5 to 13.5 % with others. A cell with twin rails (`twins`) climbs the plain rungs only: the
     router mirrors stage 0's Metal1 and GatPoly, not the jumpers and bar vias (lpal_inv's knots
     layout left a jumper window unmirrored, tests/check_twins.py).
     The plan's `stats` and `<cell>.stats` record the rung that routed (`stage`), every rung
     tried with its placements, how many were proved unroutable and how many ran out of budget
     (`ladder`), and the channel pitch. When no rung routes, the error names the CDL's
     `.SUBCKT` line, the rungs tried, and the pins and nets in conflict: the router's diagnosis
     (below) of the first placement the plain rung proved unroutable, e.g. `connect flag,
     connect flagb against the rules m1-neighbour, poly-neighbour` (tests/cases/cdl/unroutable).
     Against the stages before the ladder (stage 0 at 0 to 4 sites more, then stage 1, and
     stage 2 only by a flag): the library cells keep their layouts (but decap and buf, re-placed
     with width steps: decap 6 -> 5 sites, buf 5 as before) but for the part in_tg2,
     which the knots rung now routes at 6 sites instead of stage 0 at 8 (nsrb_buf 32 -> 30 sites,
     extracted balance 7.7 % / 7.3 %); set_tg2 and tamper_pc reach their former knots layouts
     without a flag. The narrow channel gives kit-sized static cells (pmos 1.12u, nmos 0.74u) 5
     tracks instead of 4: AOI21, OAI21, AND2, OR2 and XOR2 route at the kit's width there, MUX2 at it on the knots rung (tests/cases/gen, reports/generator.md). The generator-input keys `second_stage: true` (start at jumpers),
     `knots: true` (start at knots) and `channel_pitch` (every rung at that pitch) stay for
     experiments; `min_sites` is a width, not a stage (fill cells; ecrl_and2's balanced layout).

     Place and route seconds of the library cells and parts before the ladder (99b2f5d, flags
     set by hand) and on it (no flags), both from `make -j8` on the same 8-core machine; the
     seconds vary by about 30 % with the load, so only tamper_pc (it climbs plain, plain-narrow,
     plain+1, jumpers and knots before knots-narrow, where its flags sent it straight: 1.8x in
     this run, 2.3x in another under more load, a finding) and ecrl_and2 (six plain and six plain+1 placements of 16 devices before
     jumpers) are slower. decap is a site narrower (width steps, above):

     | cell | sites before | sites now | place s before / now | route s before / now | placements before / now | rung | (place + route) now / before |
     |---|---|---|---|---|---|---|---|
     | inv | 3 | 3 | 0.01 / 0.00 | 0.22 / 0.11 | 1 / 1 | plain | 0.5x |
     | buf | 5 | 5 | 0.01 / 0.03 | 10.07 / 6.79 | 1 / 6 | plain | 0.7x |
     | tiehi | 3 | 3 | 0.01 / 0.00 | 2.68 / 2.04 | 1 / 1 | plain | 0.8x |
     | tielo | 3 | 3 | 0.02 / 0.00 | 2.45 / 1.69 | 1 / 1 | plain | 0.7x |
     | decap | 6 | 5 | 0.02 / 0.01 | 11.40 / 6.69 | 1 / 1 | plain | 0.6x |
     | ecrl_inv (former 2N-2N2P form) | 8 | 8 | 0.29 / 0.18 | 31.69 / 20.25 | 9 / 9 | plain+1 | 0.6x |
     | puf_bit | 6 | 6 | 0.09 / 0.05 | 21.54 / 12.18 | 3 / 3 | plain | 0.6x |
     | trng_bit | 8 | 8 | 0.02 / 0.01 | 21.47 / 13.37 | 1 / 1 | plain | 0.6x |
     | conv_dr2c | 9 | 9 | 0.08 / 0.08 | 22.08 / 18.65 | 3 / 3 | plain | 0.8x |
     | conv_c2dr | 9 | 9 | 0.34 / 0.44 | 18.78 / 20.52 | 7 / 13 | plain+1 | 1.1x |
     | ecrl_and2 | 20 | 20 | 59.87 / 259.78 | 336.42 / 381.51 | 1 / 13 | jumpers | 1.6x |
     | tamper_pc | 14 | 14 | 1.79 / 15.43 | 99.44 / 170.16 | 3 / 43 | knots-narrow | 1.8x |
     | nsrb_buf | 32 | 30 | 0.63 / 0.65 | 123.12 / 73.01 | 47 / 63 | composed | 0.6x |
     | cross_p2 | 5 | 5 | 0.01 / 0.01 | 16.91 / 17.22 | 1 / 1 | plain | 1.0x |
     | ctl_tg2 | 7 | 7 | 0.12 / 0.07 | 28.68 / 18.57 | 12 / 12 | plain+1 | 0.6x |
     | in_tg2 | 8 | 6 | 0.22 / 0.20 | 28.49 / 11.37 | 17 / 19 | knots | 0.4x |
     | iso_p2 | 5 | 5 | 0.01 / 0.01 | 17.01 / 11.13 | 1 / 1 | plain | 0.7x |
     | iso_tg2 | 7 | 7 | 0.12 / 0.11 | 35.34 / 22.45 | 12 / 12 | plain+1 | 0.6x |
     | keep2 | 4 | 4 | 0.01 / 0.00 | 13.49 / 7.61 | 1 / 1 | plain | 0.6x |
     | kr2 | 6 | 6 | 0.03 / 0.03 | 17.69 / 11.30 | 1 / 1 | plain | 0.6x |
     | rst_tg2 | 8 | 8 | 0.15 / 0.09 | 27.49 / 23.95 | 13 / 13 | plain+2..4 | 0.9x |
     | set_tg2 | 6 | 6 | 0.15 / 0.27 | 17.06 / 12.98 | 5 / 19 | knots | 0.8x |

   - **routing** (`src/route/cpsat_router.cpp`): a grid of half-columns (0.255 um) by channel
     tracks (y = 0.21 + 0.42 k, those clear of both rows); Metal1 and GatPoly nodes and edges,
     contacts; one net per node and layer; no two nets on neighbouring half-columns of a track;
     no contact pads of different nets on neighbouring tracks; no two contacts of any nets on
     neighbouring half-columns (Cnt.b) or diagonal neighbours (pads overlap); no pad within
     0.09 um of a cell side (Gat.b across an abutment, mirrored or not); every Metal1
     node has a Metal1 edge (M1.d); a flow from one terminal to every other terminal and every
     chosen access window keeps each net connected; every signal pin covers the Via1 windows of
     two free Metal2 tracks on one track; every power-clock covers its pin column. First a
     feasibility solve, then a wire-length solve hinted with it. Dead ends and stray pieces are
     pruned. If no routing is found, the next placement is tried (six per width), then a wider
     cell whose placement must use more columns (the placer opens diffusion breaks where the
     wires need room). The budget is `route_det_limit` CP-SAT deterministic time units per
     solve (machine independent).
   - **second stage, rung jumpers** (only when every placement and width above fails): the placer nests the
     nets of every cross-coupled pair (two single-finger devices of one row, the gate of each
     on a source/drain of the other: the source/drain that carries the partner's gate sits on
     the same side of both gates, so the pair does not share its middle diffusion with the two
     nets crossing over it), and the router adds
     - **Metal2 jumpers**: on every free Metal2 track (not a power-clock column) a net may run
       vertical Metal2 between channel tracks, entering and leaving by Via1 on a Metal1 window
       (the same Via1 window as pin access). Metal2 ends 0.075 um beyond its Via1
       (`m2_jumper_endcap`, so a one-track jumper keeps M2.d 0.144); Metal2 of different nets
       on one track keeps a channel track between their nodes (M2.b); a Via1 always has
       Metal2 leaving it. A track that carries any jumper is no longer free: no signal pin may
       count it, in the solver, in the plan's pin-access count and in klayout/pin_access.py
       (which already calls a track taken when any Metal2 comes within spacing of it);
     - **several Via1s on a power-clock's bar**: the bar spans the channel, so a power-clock
       may drop a Via1 on any channel track of its column and the bar joins them (its N-row
       and P-row pieces need no Metal1 between them).
     Two placements at the minimal width, budget `route_det_limit_jumpers` (150) for the
     feasibility solve, `route_det_limit`/2 for the wire-length solve. ecrl_and2 routes here.
     A generator input may widen the cell (`min_sites`; the width is then not reported as proved
     minimal).
     ecrl_and2's balanced forms: for the 12-device one stage 0 proves all 30 placements
     unroutable (12 to 20 sites) and stage 2 proves 12 sites unroutable (pin access: with the
     input pins, y and yb each on two free Metal2 tracks; without that requirement it routes);
     it routes at 14 sites with budget 150 (at 40 it runs out of time). The 16-device one
     (crowbar-free reset) routes at 19 to 22 sites in 8 to 20 CPU minutes and is built at 20;
     its extracted balance depends on the layout (width, device order: 6.6 % to 22 %,
     docs/circuits.md).
     The 9-device form routed at 40.
   - **knot-aware third stage, rungs knots, knots-narrow, knots-wider** (after the jumpers rung;
     from route7 fa18ef7/901cf9d, without their environment knobs). A
     gate whose two neighbouring source/drains both carry other routed nets is *enclosed*: its
     GatPoly cannot reach a contact beside their Metal1 branches until one of them ends. The
     placer counts, per gate finger, whether a neighbour frees it (a rail, the gate's own net,
     a power-clock on its bar, or the device's end with an empty column beyond); after the
     fewest columns it minimises the enclosed gates within `knot_slack` (4) more columns, then
     the columns again, then the wire length (a power-clock source/drain that can sit on its
     bar adds nothing to the span). The router joins every power-clock source/drain whose
     column lies within `bar_reach` (0.145 um: the Via1 pad keeps M1.b from the neighbouring
     strips) of its pin's Metal2 bar by a Via1 on a Metal1 pad inside the row (`use_bar_vias`,
     y on the 5 nm grid, strip grown to M1.d on the grid): no branch into the channel; a
     power-clock left with no other terminal leaves the channel altogether. Jumpers and several
     Via1s per bar as in stage 1, no nesting. `knot_tries` (20) placements at the minimal width,
     feasibility budget `route_det_limit_knots` (10) each. tamper_pc routes here (below); each
     part is needed: with the plain placer (no bar vias) all 20 placements are proved
     unroutable, with the knot-aware placer but no bar vias none of the first 18 routes (10 proved
     unroutable, 8 out of budget).
   - **channel pitch** (rung knots-narrow: `channel_pitch_narrow` 0.40; or a generator input's
     `channel_pitch`): the channel tracks start at the
     lowest y that keeps the trunk M1.b from the source/drain strips, the contact pad Gat.d and
     the contact Cnt.e from Activ (rounded up to `mfg_grid`, 5 nm) and follow every
     `channel_pitch` um instead of the Metal1 grid (0.21 + 0.42 k), so a cell whose rows leave
     2.01 um between those limits gets 6 tracks instead of 5. The reader refuses a pitch under
     max(trunk 0.21 + M1.b 0.18, (pad 0.30 + GatPoly 0.13) / 2 + Gat.b 0.18) = 0.395 or over
     0.42, or off the grid (file:line; the template's `channel_pitch_narrow` likewise). Below `via1_size` + `via1_space` (0.41) two Via1s on
     neighbouring tracks of one Metal2 track would break V1.b, so the router then allows at
     most one Via1 (jumper ends, a power-clock's Via1s on its bar) on any two neighbouring
     tracks of a Metal2 track (rule class V1.b in the diagnosis). Everything else the router
     models is between non-neighbouring tracks or already excluded at 0.42 (pads of different
     nets on neighbouring tracks); the kit's DRC is the judge (tamper_pc: 0 errors). Signal
     pins then lie off the Metal1 routing grid; they are reached from Metal2 (pin access
     counts Metal2 tracks) and the LEF carries their true shapes. route7's experiment
     (`SENREC_PITCH=0.39`, measured from 0.26 above the strips) routed tamper_pc but failed DRC
     (Gat.b 18: pad to GatPoly 0.175; M1.b 1).
     tamper_pc (two cross-coupled pairs, a, ab, flag and flagb all in both rows; 0.90u pmos
     leave 5 tracks on the grid): stage 0 proves 30 placements (13-21 sites) unroutable, stage 1
     its 2 (30 tried, 6 at 6 tracks), the knot-aware stage at 5 tracks all 20. With 6 tracks at
     0.40 the knot-aware stage routes its third placement at 14 sites (13 columns, 0 enclosed
     gates): placements 1 and 2 run out of budget; about 160 CPU s in all (the same layout at
     budget 40, 450 s). On the ladder, with no flag: plain 6, plain-narrow 6 (6 tracks, all
     proved unroutable), plain+1 6, jumpers 2, knots 20, knots-narrow 3 (the same layout):
     43 placements, about 230 CPU s.
   - **twin rails** (generator input `twins: [[in, inb], [out, outb]]`, lpal_inv): a
     dual-rail cell's clock charge must not depend on which rail rises, so both rails need the
     same parasitics. sigma maps each named net to its twin; every device on a twin net needs a
     mirror image (same type and size, sigma of its gate on the gate, sigma of its source/drain
     nets on the mirrored columns: `src/place/cell.cpp`, file:line error otherwise), another
     device or itself. The placer adds one axis variable: column c of a device mirrors column
     axis - c of its image in both rows (flips chosen so the mirrored columns carry the twin
     nets); a device that is its own image sits on the axis; devices with no twin net (the mode
     switch of lpal_inv) are free. The router makes the twin rails exact mirror images of each
     other (half-column h <-> 2 axis - h, same track and layer, every Metal1/GatPoly node, edge
     and contact) except in a band of `route_mirror_band` (4) half-columns either side of the
     axis, where the cross-coupled rails cross it (a rail cannot cross onto its own image, which
     is its twin's); a net shared by mirrored devices (lpal_inv's vp) is its own mirror image
     inside the twin region (the columns of the mirrored devices) outside the band. Dead-end
     pruning keeps a rail's pieces outside the band (a pin's access stub has its image on the
     twin: Metal2 tracks do not mirror onto Metal2 tracks). The wire-length solve gets the first
     solve's flows in its hint too (with the mirror constraints it could not complete the hint
     alone). Cells without `twins` are modelled exactly as before. The plan records the pairs,
     the mirrored devices, the axis and the band (`"twins"`). A soft objective (price of every
     piece without its image, and of every unequal neighbour count) was tried and dropped: the
     solve did not finish within budgets up to 20 units and the layouts it did find were no better
     balanced after extraction (7.7 % against 3.8 % for the pure mirror, before the stubs were kept).
     Results (Magic extraction, T = 10 ns, mos_tt / mos_ss): lpal_inv 13.4 / 13.8 % before,
     6.9 / 7.1 % with twins (11 sites as before; it stays out of the library for its mos_ss E(T)
     fit, cells/outside.txt). ecrl_inv keeps no `twins`: with them it climbs to plain+2
     (10 to 12 sites) and measures 8.9 to 9.2 % (mos_tt), against 6.2 / 6.4 % for its knots layout
     at 6 sites (the former 2N-2N2P form: 13.7 / 14.4 % mirrored at 6 sites, 6.0 / 6.2 % at 8).
   - **diagnosis** (`SENREC_ROUTE_DIAG=N`, a debugging aid, not a generator input): placements N,
     N+1, ... (counted from 1 over all stages) are not routed but diagnosed: every rule class
     (m1-node, poly-node, Cnt.b, m1-neighbour, poly-neighbour, pad-vertical, pad-diagonal,
     M1.d-min-area, side-keepout, m2-rules, twin-mirror) and every net's requirement (connect
     NET, access PIN, column PC) gets an enforcement literal; the router prints on stderr a
     deletion-minimal set of requirements that cannot hold together with every rule on, which
     single rule class, left out, lets everything route, and a deletion-minimal set of rule
     classes that still conflicts with those requirements. Each solve has `route_diag_limit`
     (20) units; a deletion whose solve ends UNKNOWN keeps the element, so "minimal" is within
     that budget. Run with `--verbose` to see the placement each diagnosis belongs to; the
     command then fails ("diagnosis only"). Without the variable the model is built exactly as
     before (no extra literals). E.g. tamper_pc, stage 1, either placement at 13 sites:
     `[connect a] [connect ab] [connect flag] [connect flagb]`, feasible without m1-neighbour,
     conflict needs m1-neighbour + poly-neighbour (378 CPU s for both).
   - **plan** (`src/plan/plan.cpp`): PCell instances, shapes by layer and net, pins, and the
     pin access measured on the written pin shapes.
   - **composed cells** (generator input `parts: [P, Q, ...]` and `part_nets: {i: {part pin:
     net}}`; `senrec compose`, `src/plan/compose.cpp`): a cell too large for one routing model is
     laid out as parts, each a cell of its own (`cells/parts/<P>.cdl/.yaml`, or a library cell such
     as `ecrl_and2`) routed by `place-route` to `build/parts/<P>/`, then placed left to right in one
     row (abutting as any two cells do: rails, taps, wells) and joined on **Metal3**. Every net of
     the cell that appears in more than one part gets one horizontal Metal3 wire on a Metal3 track
     (y = 0.21 + 0.42 k, the tech LEF's pitch); each part pin on it drops a Metal2 stub from a Via1 on
     its Metal1 to a Via2 under the wire, and each power-clock bar takes a Via2 where its wire
     crosses it (tracks k = 2..9, where the Via2 fits the bar). No wire comes within M3.b of a
     power-clock strap (Template, above): the join has tracks 1, 2, 9 and 10, power-clock wires
     only 2 and 9. A CP-SAT model chooses the Metal3
     track of every net and the Metal2 track of every stub: wires of different nets on one track
     keep M3.b, each wire running between its outermost chosen stubs and bars (integer extents
     bounded by the chosen stub tracks, and an order literal per pair of nets sharing a track;
     until the straps took six tracks the extents were taken over every option, which with four
     tracks made every join of the new parts infeasible), stubs keep M2.b from each other and from the
     parts' own Metal2 (jumpers, bars), stubs grow to M2.d, and every signal pin of the cell keeps
     `pin_access` (2) Metal2 tracks that no Metal2 touches, counted over all its parts' pieces (a
     stub takes its track). Budget `compose_det_limit`. The parts therefore route with `pin_access:
     3`: the stub takes one, and a pin of the cell keeps one in each of the two parts it joins. The
     parts must make up the cell's hand-written CDL (device types, sizes and the cell's named nets
     compared as multisets, file:line error otherwise); the kit's LVS against that CDL is the judge.
     The composed plan has the same form as any plan (the parts' inner nets renamed `p<i>.<net>`),
     so assembly, DRC, LVS, pin access, LEF and extraction need nothing new but the Metal3/Via2
     layers. The power-clock pins are the parts' bars, each on its part's column rule (pin k of a
     part on its Metal2 track 1 + 2k), joined by their Metal3 wires; a block's Metal3 straps meet
     the bars where they cross. Within a composed cell the Metal3 tracks its wires use are taken
     (LEF OBS). When the join is infeasible, the pins' access requirements are assumptions and
     the error names the pins of the infeasible core. Abutment: a stub keeps half the Metal2
     spacing from the cell's top and bottom (so Metal3 tracks k = 1..10, less the straps') and a wire end half the
     Metal3 spacing from the sides (no Via2 on the first or last Metal2 track), whatever stands
     beside or above the cell. The composed cell draws its own rails, wells, implants and taps
     over its whole width.
     **Mirrored parts** (`mirrored: [i, ...]`): part i is placed mirrored (x -> its width - x; the
     PCells with KLayout's M90, `"mirror": true` in the plan). A part keeps Activ 0.075 um from its
     left side and 0.135 um from its right (Act.b 0.21 across any abutment); mirrored, these swap,
     so a mirrored part takes one empty site more on its right (whole sites keep the Metal2 tracks
     on the grid; without it the kit's DRC found 3 and 6 Act.b errors between parts).
     **Twin rails** (`twins:` with mirrored parts): each part has a mirror image, part N+1-i by
     default or the pairs of `twin_parts: [[1, 2], [3, 4]]` - the same cell, mirrored the other
     way, carrying the twin nets on the same pins (checked, file:line); every stub has its image
     (mirror track, same height) on the twin's end, so twin wires in one mirror pair have mirrored
     extents, and two wires should be Metal3 neighbours exactly when their twins are (a soft
     constraint weighted by the overlap length: where the tracks run out, the fewest unmatched).
     ecrl_xor2's nine parts (three kinds, no mirror pairs) cannot use this; the branch `xortwins`
     (not merged) matches twin rails by their Metal3 coupling without mirror pairs (per net, in
     total, and for two pairs rising in one phase): 18.5 / 23.9 % -> 11.0 / 12.2 %, and 7.9 / 8.2 %
     only by raising the mean PC1 charge (E/cycle 55.5 -> 80.6 fJ; the absolute spread between
     inputs stayed about 8.5 fC), so it meets the relative bound by clock load, not by matching.
     The parts' inner nodes differ (n1 3.7 fF, x 1.4 fF), which no join can see.
     Two further terms were tried and dropped: equal total neighbour overlap per rail and equal
     stub length per rail (nsrb_buf 9.8 % and 8.8 %, scrb_tg6 3.3 % and 7.2 %, against 2.1 % and
     3.3 % without them); the extracted balance is the judge, and it moves by several per cent
     with choices the solver sees as equal. This matters:
     a wire at minimum spacing couples about 0.2 fF/um to its neighbour, and with a plain join
     (parts in rail order, no mirror) the extracted a/ab and y/yb differed by 0.9 and 1.6 fF in
     scrb_buf, 17-20 % clock-charge imbalance (bound 10 %); mirrored without matched neighbours
     still 12-17 %; with both 2.5 % (scrb_buf), 8.6 % (nsrb_buf), 3.2 % (scrb_tg6) at mos_tt.
     Until the power-clock straps, scrb_buf, nsrb_buf and scrb_tg6 were composed of an
     input part and a restoration part per rail, each beside its mirror image ([rest, rest
     mirrored, in, in mirrored]): balance 3.9 / 2.1 / 3.3 %. As one 16- or 18-device cell no
     placement routed, nor as two halves of 8 devices with two free tracks per pin left after
     joining. That join needed up to seven Metal3 tracks at once (a rail's parts share every
     power-clock and control net with the other rail's), and the straps leave four.
     **Two-rail parts** (now): each part holds one stage of the circuit for both rails
     (`cells/parts/`: in_tg2 the input gates, iso_tg2 / iso_p2 the isolation devices, set_tg2,
     ctl_tg2, keep2 the restoration path of nsrb_buf, cross_p2, kr2, rst_tg2 that of the scrb
     cells), routed on its own with `twins` where that routes (all but in_tg2 and set_tg2), so that every power-clock but PC1 stays inside one part and at most four nets
     (two twin pairs, or a twin pair and PC1) cross a part boundary: nsrb_buf [in_tg2, iso_tg2,
     set_tg2, ctl_tg2, keep2] (32 sites, was 38; 30 since the routing ladder lays in_tg2 out at
     6 sites), scrb_tg6 [in_tg2, iso_tg2, kr2, cross_p2, rst_tg2] (34; now 32), scrb_buf [in_tg2,
     iso_p2, kr2, cross_p2, rst_tg2] (32; now 30). The balance figures below are those of the
     32/34-site forms; nsrb_buf at 30 sites measures 7.7 % / 7.3 % (reports/energy.md). The orders are those a
     search over all part orders found joinable (`compose` proves the others infeasible).
     A part holding both rails has its power-clock bars on its left (the column rule), so a bar at
     the side couples to one rail's wiring more than to the other's: in ctl_tg2 with PC3 on track
     1, yb-PC3 0.23 fF against y-PC3 0.02 fF (the part extracted alone), nsrb_buf's PC3 charge
     9.7 % apart between inputs (bound 10 %); with PC6 first (PC3's bar on track 3, nearer the
     middle) and likewise PC2 on track 3 in iso_tg2: 3.4 % (mos_tt and mos_ss). rst_tg2 (twins, PC3's
     bar on track 5 rather than 3): scrb_tg6 6.3 % (10.1 % with PC3 on track 3), scrb_buf 6.3 %. Matching twin
     wires' Metal3 neighbours without mirrored parts (the twin cost above, tried on these parts)
     moved it by less than 0.2 %, and was not kept.
2. `klayout/assemble.py`: PCells placed and flattened, shapes, pins (Metal1.pin / Metal2.pin),
   one label per connected pin piece (Metal1.text / Metal2.text).
2a. Shapes of one net on one layer closer than the spacing (a contact pad beside a gate branch)
   are joined by a closing in the assembly, so a net never faces itself across a sub-minimum gap.
3. Kit DRC and LVS (scripts/drc.sh, scripts/lvs.sh), the independent pin-access checker
   (klayout/pin_access.py, GDS only). Fill cells (no devices): the kit's LVS cannot compare an
   empty cell (it fails the kit's own sg13g2_fill_2), so klayout/empty_check.py checks no
   transistor and unshorted, labelled rails instead ("empty-ok").
4. `scripts/klayout.sh` runs every KLayout with a private TMPDIR: the kit's PCell library
   writes preprocessed modules into the temp directory, and parallel runs raced on them.

## Views
- `lib/senrec.lef` (committed; `make` rewrites it): written by `klayout/lef_writer.py` from the
  GDS (SITE senrec_site; per cell SIZE, pins from the labelled Metal1.pin/Metal2.pin shapes,
  OBS for the remaining Metal1/Metal2); directions from the plan (a pin on a source/drain is an
  OUTPUT, on gates only an INPUT, power-clocks INPUT CLOCK, rails POWER/GROUND).
- `senrec lef-check` reads the LEF text and the GDS (its own minimal GDSII reader,
  `src/views/gds.cpp`) and checks every LEF pin rectangle lies on that pin's GDS shapes and
  every GDS pin shape is in the LEF; `tests/run_lef.sh` has OpenROAD read the kit's tech LEF and
  ours, moves one pin rectangle in a copy (must be caught), and checks the committed LEF equals
  the regenerated one.

## Blocks (block/)
- OpenROAD in five steps (block/flow, README "Blocks"); the numbers (margins, spine width and
  pitch, the VDD/VSS strap width, pitch and offset) are in tech/template.txt beside the strap
  tracks, the floorplan of each design (rows, utilisation) in block/designs.txt.
- Power-clock straps as odb special wiring (dbSWire/dbSBox) with two via definitions of the
  block's own: `senrec_pc_via2` (its Metal2 within the bar: 0.005 side enclosure, 0.05 endcap;
  its Metal3 within the strap) and `senrec_pc_via3` (onto the spine). The straps are drawn after
  the last placement change and before global routing, so the router sees them as obstacles.
  Phase p's spine lies at `spine_x(p)` in the left margin (phase 1 leftmost); each row's strap of
  phase p runs from its spine to the core's right edge, crossing the other phases' spines without
  a via.
- The power-clock nets are special from the floorplan on: neither the pin placer nor the routers
  touch them; each has one Metal4 pin at the foot of its spine.
- The merged GDS takes each cell from `build/<cell>/<cell>.gds` through KLayout's LEF/DEF reader
  (`macro_layouts`, FOREIGN cells) on the kit's layer map; it is checked against the source GDS
  by an XOR per layer. LVS runs in deep mode against `write_cdl` of the Verilog netlist (not of
  the routed design) over the cells' hand CDLs.

- Supply pins: `supply_ports` (block/flow/common.tcl) makes VDD and VSS special nets with a
  top-level port each, in the floorplan step (before the pin placer, which leaves special nets
  alone) and in cdl.tcl (so that `write_cdl` lists them as the block's ports); pdngen's
  `define_pdn_grid -pins Metal4` with the Metal4 straps `-extend_to_boundary` draws their pins at
  the die's top and bottom edges, and the merged GDS carries their labels (Metal4 text). The deep
  LVS then compares them: a copy without its VDD label mismatches. Before, VDD/VSS were inner
  nets of the block CDL, and the deep LVS matched a layout with no supply pin at all.

## Blocks after extraction (block/sim/)
- **Flat extraction**: `magic/extract.tcl` with `SENREC_FLAT=1` adds `ext2spice hierarchy off`
  and `ext2spice subcircuit top on` (one `.subckt` of the block, nets named by the block's labels,
  inner nets by instance path). `scripts/check_extracted.sh` (cells, blocks, both extractors)
  reads the CDL's `.SUBCKT` line with its `+` continuations (write_cdl wraps them) and counts a
  block's fingers on its CDL flattened by `senrec spice`; tests/run_block_sim.sh shows it failing
  on a CDL without VSS and on one with a transistor more, for each extractor's netlist.
- **The same layout, the same bytes**: Magic writes the capacitors in an order that changes from
  run to run (the serial adder's netlist differed from line 64 on between two runs) and sums their
  values in that order (the chain's differed in the sixth digit of 12 of 693 values, 88.33 against
  88.32 fJ per cycle at 1 us), so scripts/extract.sh writes each capacitor with its nodes in name
  order and its value to four digits, sorts them and numbers them again (cells and blocks: three
  extractions of the chain gave the same bytes); klayout-pex's run date is dropped from its header.
- **The second extractor**: klayout-pex (PyPI `klayout-pex` 0.6.12, Python 3.12 venv), its 2.5D
  engine, `--mode CC`, the default halo. On the hierarchical merged GDS it writes a hierarchical
  netlist whose coupling capacitors to the cells' inner nets hang on top-level nets connected to
  nothing, so the GDS is flattened first (`klayout/flatten.py`), with the cells' own labels
  dropped (flat, they merged into names such as `PC1|PC2|PC3|PC5|PC6$1`). Net names are made plain
  for ngspice. It takes about 4 minutes on the six-buffer chain and under one on the adder.
- **The two extractors differ in lateral coupling at minimum spacing**, measured on two Metal3
  lines 20 um long, 0.20 wide, 0.22 apart (the straps' spacing): Magic 4.19 fF between them
  (the kit's extract style: `defaultsidewall allm3 metal3 37.679 -0.045`, aF/um over the
  separation plus the offset, 215 aF/um at 0.22 um), klayout-pex 2.15 fF (108 aF/um); to
  substrate both 0.71 fF, and a lone Metal2 line 1.48 fF in both. The parallel-plate part alone
  (0.49 um Metal3, SiO2) is 77 aF/um, so klayout-pex is the nearer. The chain, whose six straps
  per row run at that spacing, has 434 fF of capacitors in Magic's netlist and 272 fF in
  klayout-pex's, and its energy per cycle differs by up to 39 % (reports/block.md); the adder
  (four straps) by up to 21 %. The agreement bound is 45 %: a factor of 2 (50 % apart) fails.
  The reported figures stay Magic's, as every cell's.
- **The bench's maths twice**: each deck (every bench: the cells', the pairs', the static CMOS
  benches and the blocks') also has ngspice measure the run (spice/second.py): running integrals
  (`integ()`) of every line's v*i, its positive part and its current, read at each window's ends
  (`meas tran ... find ... at=`) and subtracted in ngspice; the power-clock's own rising crossing of
  Vdd/2 as the delay's origin and the output's crossings (`meas tran ... when`). second.py combines
  them into every figure `senrec measure` gives, with the windows taken from the power-clock's
  PULSE definition rather than from measure's formulas, and `senrec agree` requires all of them
  within 1 % (a floor of 1e-18 for nil energies and charges, 1e-4 for the balance). ngspice's own
  `meas ... integ` was tried first: on the extracted conv_dr2c its charge per ramp differed from the
  trapezoid over the same points by 0.3 % (the input lines' currents ring from step to step, and
  it treats the window's ends its own way), which moved the balance by 2 %; the running integral
  read at the ends agrees with the trapezoid to six digits. ngspice keeps a `meas` result to seven
  digits (it prints it and reads it back): a crossing time of 30 us to 10 ps, so delays are measured
  as trig .. targ (their difference to seven digits of itself) and each window's integral from a
  running integral started again just before each cycle and each pulse (one per window doubled a
  pair bench's time; one over all cycles left a supply line's 4.5 pJ a cycle in the seven digits of
  a cycle that drew 0.55 fJ, 1 % off). The second path then found the same limit in
  `senrec measure`'s input: wrdata wrote nine digits by default, and at T = 1 us two points 1e-21 s
  apart at a clock corner came out with one time and their values in either order; conv_c2dr's
  hold energy there was 9 % off. The benches now write 16 digits (`set numdgt=15`). In the run of
  352a241 (`make -k spice-test energy block-sim`, every corner and T of the benches): 285 runs
  compared, every figure within 0.16 % (the largest a hold energy of 3e-17 J), balances above the
  floor of 1e-4 within 0.05 % (those under it, 1e-5 and less, up to 0.9 %), and the 26 fits with
  `second.py fit` within 0.00 %.
  The comparison of energy alone found the
  static reference's currents ringing under the trapezoidal rule at T = 1 us (the sign of the
  supply and clock currents alternating every 20 ns step, +-0.1 to 0.4 uA): the two integrals
  were 3 % apart and the drawn energy 30 times too large. The static reference now runs with
  `method=gear` (agreeing to 0.00 %); the adiabatic blocks do not ring (the chain at 10 ns: gear
  and trapezoid within 0.6 % in E and 0.01 % in the drawn energy) and keep the cells' settings.
- **Defined start of the serial adder**: its loop s -> p, q has no reset; left free, its first s
  settled to 0 in the schematic and to 1 after extraction. The bench drives s(-1) = 0 onto s/sb
  through a switch (10 ohm on, 1e12 ohm off) during the warm-up period's phase-4 pulse, released
  in the middle of the following low, before cycle 0 evaluates; the warm-up period is never
  measured. The static reference holds its flop's reset over the same period (s(-1) = 0).
- **Targets** (`senrec targets`, src/measure/targets.cpp): each target of block/sim/targets.txt
  is a function verdict or a ratio of two runs' figures against a limit, with the specification's
  words; `tests/check_spec_values.py` checks those words are in the specification's section and
  that a number they state is the limit. Met or unmet is compared with block/sim/unmet.txt: a
  target unmet and not listed, listed but met (stale), or whose run is missing fails the test.

## Tests
- `tests/run_unit.sh`: input syntax (tests/cases/cdl, expected file:line messages, nothing left
  written), a good input end to end, and a missing tool named by scripts/setup.sh. The names of
  a CDL are compared as SPICE reads them (ngspice folds a deck to lower case; the kit's LVS reads a
  CDL without regard to case): tests/cases/cdl has two devices of one name (the library's
  inverter with its pmos given the nmos's name, run with `cells/inv/inv.yaml`; the first and the
  last of four devices across a continuation line; `MN1` and `mn1`; two taps; two instances; an
  instance and an X-line device; a duplicate inside a subckt the cell instantiates), a device
  `X1/MN1` beside an instance `X1` holding `MN1` (one name once flattened), a name `senrec spice`
  would write twice (`X1_MN1` beside `X1/MN1`), subckts `c` and `C`, pins `A` and `a`, nets `Y`
  and `y`, an empty file, a file of comments only and a file without the named subckt, each
  refused by `check-cdl` or `place-route` with its file:line and nothing written; `compose`
  refuses the same faults in the composed cell's CDL and in a part's.
- the routing ladder: tests/cases/cdl has a malformed `knots` (not true/false) and
  `channel_pitch` inputs (under the 0.395 the spacing rules allow, off the 5 nm grid, not a
  number), each with its file:line message; the template's `channel_pitch_narrow` at 0.39 is
  refused with its file:line and 0.395 accepted; `unroutable.cdl` (tamper_pc's circuit at the
  widest fingers, 3 channel tracks) climbs every rung and is refused with its `.SUBCKT` line,
  the rungs and the nets in conflict, nothing written; the good input's plan and stats name
  rung plain. tamper_pc (in the library) climbs to knots-narrow and goes through DRC, LVS, pin
  access, LEF and the post-layout benches; `make gen` (tests/run_gen.sh) routes the generator
  test cells of tests/cases/gen from plain generator inputs (reports/generator.md).
- twin rails: tests/cases/cdl has the malformed `twins` inputs (not a list, not a pair, a net
  named twice, a net not in the cell, a rail, a device with no mirror image), each with its
  file:line message, and `twins.cdl` (two inverters on twin rails) whose plan must carry the
  twins and mirrored devices; `make twins` (part of `make test`) runs `tests/check_twins.py` on
  every cell with `twins` (lpal_inv, laid out for it though outside the library): mirrored
  devices at mirror-image positions, and every Metal1/GatPoly/Cont shape of a rail outside the
  band with its image on the twin.
- composed cells: `tests/cases/compose` has c2 (two routed inverter parts joined on Metal3, also
  with part 2 mirrored: the plan must carry the Metal3/Via2 join and keep two tracks per pin) and
  the malformed generator inputs (unknown part pin, part index out of range, a map that does not
  make up the schematic, a missing part, infeasible pin access with the pins named, a remapped rail,
  `mirrored` out of range, twins without a mirror image, bad `twin_parts`), each with its
  message and nothing written; an unbuilt part's plan is named. nsrb_buf (in the library) runs
  compose through DRC, LVS, pin access, LEF, the abutment array and the post-layout benches;
  scrb_buf, scrb_tg6 and ecrl_xor2 (outside) through DRC, LVS and pin access.
- `tests/run_faults.sh`: damaged copies (pin tracks blocked, contacts of a node removed, inputs
  swapped in the schematic, Metal1 pushed under spacing, a Metal2 jumper removed (LVS), a jumper
  copied onto a track a pin counts (the checker must count one track fewer)), each caught by the
  named check for the stated reason.
- `tests/run_lvs_only.sh` (`make lvs-only`): the damages of specification §2.12 that only LVS sees,
  each on a copy of a schematic (`tests/lvs_damage.py`, planned by `tests/lvs_only.py`): on inv, one
  device's W and another's L 1.01 x the kit's LVS tolerance (KLayout's default, 1e-6 relative) above
  and below (caught) and 0.99 x (match); every other library cell's first W 1.01 x above; for every
  cell with devices in a block, its first two ports exchanged in the `.SUBCKT` line the block's CDL
  holds (the block's deep LVS fails, the cell matching) beside the same exchange in its instances
  too (match) and in the cell's own LVS (match: ports paired by name); and every line of the given
  case's expected.txt. A catch needs the kit's mismatch, a control (the same layout matched the
  schematic the copy came from), a copy that differs in the damage alone, and the cause in the LVS
  database (`klayout/lvs_reason.py`).
- `tests/run_block.sh` (`make block`): each block's DRT 0, supply pins, kit DRC 0 and deep LVS
  match, and five damaged copies of its merged GDS (klayout/block_damage.py, the VDD pin removed
  among them), each caught by the block's LVS.
- `tests/run_block_sim.sh` (`make block-sim`): the blocks after extraction (above): the static
  reference's function, the klayout-pex run's function and energy against Magic's, the targets
  against the unmet list, the corners and targets against the specification, the serial adder
  with an input pair exchanged caught by the function check. `tests/run_unit.sh` has the gates'
  own cases: `senrec agree` 1.99 % apart within 2 % and 2.01 % past it; `senrec targets` with
  each kind of target at its limit (met) and just past it (unmet) one at a time (a ratio just
  over `<= 1`, a strict `< 1` at equality, a recovered fraction just under `>= 0.95`, a failed
  function), a listed target met (stale), a run missing, and bad input with file:line; the
  recovered fraction on a synthetic line whose parts are known (41.7 % against 50 % returned / up).
- `senrec verdict`: one row per cell, exit 1 on any failure; abutment array (klayout/abut.py,
  every ordered pair of cells, four rows of one orientation each, rows sharing rails, and four
  mixed rows where each cell the LEF lets a placer flip about the y axis stands flipped beside every
  cell unflipped, on either side) DRC-clean.
- Orientations (`make flip`, tests/run_flip.sh): every ordered pair of library cells N beside FN,
  FN beside N, FS beside S and S beside FS (four rows sharing rails), whatever the LEF allows,
  through the kit's DRC; each item is placed at its abutment (tests/flip_judge.py, the result
  database's markers) and must lie beside a flipped cell whose LEF forbids the flip. `senrec lef-check` refuses SYMMETRY Y on a macro whose Activ off the
  tap strips keeps less than half of Act.b from either side.
- `make -C spice test`: schematic benches (docs/circuits.md).
- Post-layout function of the static cells: inv and buf run through the same Verilog-versus-
  ngspice harness as the adiabatic benches (`spice/cmos_bench.py --verilog`, `senrec sim-check`,
  models in lib/senrec.v; `buf` is a Verilog keyword, so its module is the escaped `\buf `) at
  mos_tt and mos_ss on their extracted netlists.
- Cells with no logic (tiehi, tielo, decap, fill1/2/4): the stated DC test `spice/dc_check.py` on
  the extracted netlist at both corners: DC supply current < 1 nA (fills: < 1 pA and no
  transistor), a tie's output within 1 % of its rail unloaded and within 5 % at 10 uA, the decap's
  VDD-VSS capacitance at 1 MHz at least its schematic's. Three damaged netlists (a fill with a
  100 Mohm leak, tiehi without its pmos, decap without its capacitor devices) must fail it.
- The README's figures (`make readme`, part of `make test`, after every report is written):
  the README states no measured figure in its prose. Each is a row of its figures table, written by
  `scripts/readme_figures.py --write` from `docs/readme-figures.txt`, which names for each the
  report and the table cell it is read from (the one row whose cells equal the named values, and
  the column), or a count of a list's lines. `--check` fails when a row differs from the cell
  this run's report holds, when a report, table, column or row is missing or two rows match, and
  when a number with a unit of measure, a ratio or an A x B size stands anywhere else in the
  README (fenced code apart) or in `cells/library.txt`'s comments, unless it is a const of the
  figures file whose source (the specification, `tech/template.txt`, a script's constant, the
  kit's deck) holds the words given. A figure that no file of the run carries, such as an earlier
  run's time or an experiment's, is not in the README; CI's time is in `reports/ci-time.md`, the
  file a clean-clone run writes (`build/ci-time.md`, from its `build/times.log`). The gates' cases
  are in tests/gates/readme.sh. Not linted: docs/*.md and cells/outside.txt, whose reasons (the
  unmet list's rows for the cells outside) carry the figures each reason was found with.

## Post-layout measurement
- **Extraction**: Magic with the kit's magicrc (`scripts/extract.sh`, `magic/extract.tcl`):
  `extract all`, `ext2spice lvs`, `ext2spice cthresh 0`: device X-lines and every coupling and
  ground capacitor, no resistors (CC only; `extresist` is the next step when R matters). The
  script refuses a netlist whose pins differ from the schematic's or whose transistor count is
  not the schematic's fingers. The cells are extracted by Magic alone; klayout-pex is the blocks'
  second extractor (Blocks after extraction, above).
  Wire resistance was tried and is not used: Magic's `extract do resistance` + `ext2spice
  extresist on` (with or without `ext2sim`/`extresist all`) double-counts the coupling
  capacitance (it moves each coupling cap to substrate on both nodes and keeps the original, a
  known fault reported in Magic's own tracker): ecrl_inv's total capacitance goes from 5.61 fF to 12.58 fF and its energy
  per cycle up by 13-16 % at every T (1, 10, 100 ns), which is the capacitance, not the ~1.7 kOhm
  of contact and wire resistance it adds. `ext2spice lvs` turning hierarchy on (also reported in
  Magic's tracker) does not touch our flat cells: with `hierarchy off` every capacitor is the same.
- **Benches** are the schematic benches (`spice/bench.py --netlist`): pins are read from the
  extracted `.subckt`; device faults (iso, dummy, cut) find the extracted devices by model, gate
  and drain/source, with the schematic's inner nets mapped onto the layout's unnamed nets through
  devices whose other terminals are known (`net_map`). Every bench also writes `measure.txt`.
- **senrec measure** (`src/measure/`): energy per line is the integral of -v*i (ngspice's branch
  current flows into the source's + node). Per steady-state cycle (all but the first):
  net energy; the energy drawn (per line the integral of the positive part of v*i, holds
  included) and the recovered fraction 1 - E / drawn (specification §5.5, Ye & Roy §6); the net
  energy of every ramped line (the cell's power-clocks and its dual-rail inputs) split by the
  line's own state into ramp up, hold, ramp down and low (each cycle window holds one of each,
  so the parts add up to the net exactly), with returned / up on the ramps alone beside it; per
  line the same figures; the clock charge on the ramps up, and the delay from the output phase's
  ramp midpoint to the rising rail crossing Vdd/2. Before, "recovered" was returned / up, which
  ignores what a line draws while it holds: the serial adder at T = 1 us read 86 % "recovered"
  while losing more per cycle than its ramps delivered.
- **Balance**: the clock charge of an ECRL-type cell depends on the previous cycle (a rail left at
  |Vtp| needs less charge: 13 fC after a repeated input against 21 fC after a change in
  ecrl_inv), so grouping by input value alone measures the data sequence, not the cell. Cycles
  are grouped by (previous inputs > inputs) and compared within the "repeated" and the "changed"
  class, per clock phase (each phase is one supply net an observer can probe); the figure is the
  worst (max - min) / mean. The schematics give 0.000 % (ecrl_and2: 2.8 %, docs/circuits.md); extracted cells 5-7 %.
  With a bound (`senrec measure --max-balance`) every input combination must occur in a measured
  cycle, or the run is refused (exit 1, naming the spec): the AND2/XOR benches run 10 cycles so
  that 00 is measured too. An input that `follows` another in a bench (nsrb_buf's z, the next
  stage's output) must carry the same data and is not counted as an independent input.
  `reports/energy.md` lists the clock charge of every (previous > current) class.
- **Against the kit's cells (specification §6)**: the cell alone (extracted) and the kit's cell
  (its own netlist) at typ, 10 fF, cycle 4T, T = 10 ns and 100 ns, both given the data of
  spice/Makefile `KIT6`, which has every transition of each input (0>0, 0>1, 1>0, 1>1) equally
  often, as §6 asks: a static cell spends by how often its input switches, so data of another
  activity moves the ratio. A bench's own data serves the balance classes (ecrl_and2's covers
  every input combination repeated and changed) and does not meet that rule, so the cell alone
  gets the §6 data through `bench.py --data` (one sequence per data input, one cycle per bit).
  `spice/six_data.py` reads both runs' measure specs (the cycles `senrec measure` averages over,
  each cycle's transition from the cycle before) and stops the run unless every input's four
  counts are equal and the two runs carry the same data; `reports/energy.md` prints the data
  and the counts beside each row. The given case c-s6-data (its table of sequences, and its
  figures of sg13g2_inv_1 and the ECRL inverter from an independent deck, within its 3 %) is
  run by `tests/six_case.py`, its gate cases in tests/gates/six.sh. The static CMOS rows beside
  the post-layout table are not §6 runs: each names its data and tied inputs.
- **Dummy-branch fault**: the deleted branch must break the balance bound while the harness
  passes. lpal_inv has no spare branch (its two halves are the constant-capacitance pair and
  every device works: deleting MN1, MN2, MP1, MP2 or MNA fails the harness and breaks the bound
  by 67-155 %), so its bench says `dummy_functional: true` and the deletion must break both
  (spice/Makefile; it applies once lpal_inv is in the library).
- **Fit**: weighted least squares (relative deviations) of E = a/T + b; C is the clock charge per
  cycle over Vdd at the slowest ramp, R = a / (C^2 Vdd^2), Vt = sqrt(2b/C).
- **Reset by a later phase is a crowbar**: puf_bit, conv_c2dr and cal_inv clear their rails with
  nmos gated by the phase two ahead (PC3). In four-phase timing PC3 ramps up while PC1 ramps
  down, so the reset conducts against the falling clock through the on pmos for the whole ramp:
  their energy grows with T (puf_bit 19 fJ at 10 ns, 93 fJ at 100 ns). conv_dr2c's ramped inputs
  fight its latch the same way. Reported in `reports/energy.md`; the fit is asserted only for the
  dual-rail logic cells (`fit: true`), where cal_inv fails it. ecrl_and2 avoids it: its resets need PC2
  and PC3 in series, both up only while PC1 ramps down and waits (docs/circuits.md).
- **CI summary** (`scripts/ci_summary.sh`, end of `make test`): counts from the build folder and
  wall time per stage from `build/times.log` (every stage command runs under `scripts/stamp.sh`;
  the log accumulates until `make clean`).
