# senrec

senrec sizes and lays out dual-rail energy-recovery (adiabatic) cells, a few security cells
that need data-independent supply current, and the CMOS cells a row needs around them, for the
IHP SG13G2 open kit (`$PDK_ROOT/ihp-sg13g2`). The core is C++17 (`senrec`); KLayout,
ngspice and Icarus Verilog do what they are made for, each called from a script.

## The two commands

```
make -j$(nproc)          # builds the whole library (checks the tools and builds senrec on first use)
make -j$(nproc) test     # runs every test; .ci/run calls exactly this
```

`make` builds `senrec`, lays out every cell listed in `cells/library.txt`, runs the kit's DRC
and LVS and the pin-access checker on each, builds the abutment array, writes the library LEF
`lib/senrec.lef` (from the GDS; commit it when it changes) and `reports/cells.md`. `make test` adds the verdict (every cell DRC-clean, LVS-matched, every
signal pin reachable from two free Metal2 tracks as counted both by the solver and by the
independent checker, abutment array DRC-clean), the input-syntax tests, the damage tests, the damages
that only LVS sees (`make lvs-only`, below) and the schematic benches (`make -C spice test`), and the LEF tests (every LEF pin rectangle on
its GDS shapes, OpenROAD `read_lef`, a moved pin caught, the strap tracks free in every macro,
a flip about the y axis allowed only where the kit's DRC accepts it, the committed LEF equal to the
regenerated one), the cells flipped about the y axis beside unflipped ones (`make flip`, Orientations
below), the power-clock strap tests (`make straps`,
below), the blocks (`make block`, below) and the blocks after extraction (`make block-sim`, below),
the generator test cells (`make gen`, below), the
post-layout measurements (`make energy`, below), which rewrite `reports/energy.md`, and the gates'
own cases (`make gates`, below), and the README's figures, each against the report this run
wrote it to (`make readme`, Status below); it ends by writing and printing the one list of unmet
figures, `reports/unmet.md`, and the run's time, `build/ci-time.md`.

## Gates and the unmet list (`make gates`, part of `make test`)
Every gate (DRC 0, LVS match, pin access >= 2, checker = solver, the LEF on the GDS, the committed
views, the hold levels, the balance and fit bounds, the DC tests, the targets, the two extractions,
the blocks' checks, CI's time, the README's figures) has a case just past its limit that must fail for its reason and one
just inside it that must pass; a check over several pins, ports, cells or keys has a case where one
item alone fails. Every worst, least or greatest value judged or reported (the balance over clock
phases and history classes, the fit's worst residual and the slowest point its C is taken from, the
greatest delay, the worst hold levels, the least pin access) has cases on unequal inputs with the item
that decides it evaluated first and then last (`tests/gates/order.sh`, synthetic inputs of known
answer made by `tests/synth.py`, and the given case c-balance-order), and copies of senrec built with
the last, the first or the least taken instead are caught (`tests/gates/second.sh`, below). `docs/gates.md` is the table of every gate, its limit, its cases and where they
run; `tests/run_gates.sh` runs the cases that need no other stage (`tests/gates/<group>.sh`, inputs in
`tests/cases/gates/`, run folders `build/gates/<group>/`), the other stages tag theirs `gate <id>`, and
`tests/check_gates.py` requires every case of the table to have passed in this run's logs (a case that
did not run has failed). The numbers of the specification are read where production reads them
(`spice/bounds.txt`, the scripts' constants), so a drifted copy fails its case, and every bound and
measured value is refused unless finite.

`scripts/unmet.py` writes `reports/unmet.md` at the end of every `make test` and CI prints it last, a
row a line: every row of specification §1, check of §2 per cell and corner, fault of §2.8 and target of
§6 and §8, and every deliverable of the requirements, not met or not built yet, with the figure
measured and the commit since which the row has stood. Its sources: `cells/rows.txt` (the §1 rows and
their cells), `cells/outside.txt`, the bench runs (the corners they ran at, every sweep point's harness
against `spice/harness-unmet.txt`, the fits, E(1 us) against E(10 ns)), the cells' and the blocks'
targets (`spice/unmet.txt`, `block/sim/unmet.txt`), the block runs (§2.9: a library cell is in a
routed block when a design of `block/designs.txt` whose place step counted it, whatever its instances
are named, has its DEF, zero routing violations, DRC 0 and a deep LVS match; a design that has not is
a row of its own), `tests/cases/gen/expect.txt`, `docs/unbuilt.txt`
(what is not built, each item with the proof that would show it built: an item built fails as
stale) and the run's time against §9.2. A source that did not run is a row. `make release` refuses,
naming the rows, while the list holds one (`scripts/release.sh`).

## Damages that only LVS sees (`make lvs-only`, part of `make test`)
Specification §2.12: a schematic damaged in a way no other check reads, on a copy (the layout is the
cell's or the block's own, so its DRC and pin access see nothing), must fail the kit's LVS for its
reason. `tests/run_lvs_only.sh` plans the cases with `tests/lvs_only.py`, makes each copy with
`tests/lvs_damage.py`, runs the kit's `run_lvs.py` on each (one a core, run folders
`build/lvs-only/<case>/`) and judges its output text. A damage counts as caught only when the kit's
LVS says the netlists don't match, the same layout matched the schematic the copy was made from,
the copy differs from it in the damage alone, and the LVS database (`klayout/lvs_reason.py`) shows
that damage as the cause; a run with no verdict is a failure, never a catch.
- **The tolerance.** The kit's LVS deck gives its MOS devices no compare tolerance of their own (its
  inductor, 5 %, and diode, 1 %, classes have one), so KLayout's default holds (read in KLayout's
  source, `dbDeviceClass.cc`, and shown by the cases below): W and L equal within 1e-6 of the two
  values' mean, after devices in parallel are joined (their W added). On inv, MN1's
  W and MP1's L 1.01 x that tolerance above and below the schematic's value each fail, for that
  device and parameter alone; 0.99 x above and below match. In every other library cell with
  devices, the first device's W 1.01 x above fails, for that device alone (in puf_bit and trng_bit,
  whose cross-coupled pairs leave the compare no way to pair a device that differs, the database
  shows the value on no layout device, with the same devices and pins on both sides). One step of
  the manufacturing grid (`mfg_grid` in `tech/template.txt`) is far past the tolerance.
- **Port order.** A cell's own LVS pairs its ports by name: two ports exchanged in a cell's
  `.SUBCKT` line change nothing it sees (each such copy matches, as it must). A block's netlist
  connects the cell by position, so the same exchange in the `.SUBCKT` line the block's CDL holds
  connects the cell differently: for every cell with devices in each block, its first two ports
  exchanged there fail the block's deep LVS with the cell itself matching, and the same exchange
  made in the instances too (a reorder) matches. A fill has no device: its ports join nothing, and
  the LVS drops its empty circuit, so no exchange in it can be seen.
- **Not built:** a library cell in no routed block (today all but ecrl_and2, ecrl_inv, nsrb_buf and
  the fills) has no block whose netlist reads its port order; the unmet list says so in one §2.12
  row until the block that uses every cell (specification §8.1) exists.
- **The given case** (`../shared/cases/c-lvs-only`, `LVS_CASE=` to point elsewhere): every line of
  its `expected.txt` is run (a CDL against the built cell of its `.SUBCKT`; `CELL_port_P1P2_swapped_cell_lvs`
  in the cell's own LVS; `DESIGN_CELL_P1_P2_swapped_deep` in the block's deep LVS) and must give
  the verdict written there; a line that is none of these stops the run at its file:line.

## Generator test cells (`make gen`, part of `make test`)
`tests/cases/gen/` holds cells that are not in the library, each a plain CDL and a generator
input with only its pin order (and power-clock phases): static CMOS NAND2, NOR2, NAND3, NOR3,
AOI21, OAI21, AND2, OR2, XOR2 and MUX2 sized as the kit's, and dual-rail ECRL AND3/NAND3,
OR2/NOR2, XOR2, AO21, MUX2, AND4 and majority (each on one power-clock). Each is
routed by the ladder alone, laid out, checked by the kit's DRC and LVS and the pin-access
checker in `build/gen/<cell>/`; `tests/run_gen.sh` fails on any error and on a static cell wider
than the kit's cell of the same function and transistor count, unless
`tests/cases/gen/expect.txt` marks it unmet with the width measured (those rows are printed with
the unmet figures at the end of CI). One row per cell in `reports/generator.md`.
`tests/run_gen_gates.sh` shows the width gate failing just past its limit (the kit's NAND2 made
one site narrower than ours) and passing at it, and a stale or mis-measured unmet row failing.

## Post-layout energy (`make energy`, part of `make test`)
1. **pex** (`scripts/extract.sh`, `magic/extract.tcl`): **Magic** with the kit's magicrc extracts
   every laid-out cell to `build/<cell>/pex/<cell>.pex.sp` (X-lines for ngspice, every coupling
   and ground capacitor, no resistors). The script checks the extracted pins equal the
   schematic's and the transistor count equals the schematic's fingers. Magic is on machines of
   this kind; klayout-pex (a Python 3.12 venv) serves the blocks as the second extractor (below).
2. **benches** (`spice/bench.py --netlist`, `spice/run_bench.sh`): the schematic benches of
   `spice/benches/` on the extracted netlist: the Verilog-versus-ngspice harness at mos_tt and
   mos_ss (inv and buf too, against their Verilog models; the ties, decap and fills get a stated
   DC test instead, `spice/dc_check.py`), a ramp-time sweep (1 ns .. 1 us; the harness verdict of
   every point is a target of its own, `spice/harness.sh`: the points failing today are listed in
   `spice/harness-unmet.txt`, and a point that fails unlisted, or passes listed, fails the run), and post-layout faults (inputs swapped, an inner node
   cut, the isolation gates cut, one dummy-branch device deleted) applied to the extracted
   devices, found by their connections.
3. **measure** (`senrec measure`, C++ `src/measure/`): from ngspice's `wrdata` output, the net
   energy flow E(t) over every power-clock, input and supply line; energy per cycle; energy
   delivered on the ramps up and returned on the ramps down; delay from the ramp midpoint to
   the output crossing Vdd/2; the clock charge per cycle per input combination and the balance
   figure. **fit** (`senrec fit`): E(T) = a/T + b, with the C, R and Vt it implies.
   **Inconsistent input is refused** (file:line, exit 1, no result left, and an earlier run's
   result at `--out` removed), by `senrec measure` and by `spice/second.py`'s spec reader, which
   every bench's deck is built through (exit 2): a spec key given twice (but `line`, `output`,
   `cycledata`); two lines of one current or voltage column (a supply counted twice); an output
   pin or a cycle's data given twice; cycledata bits other than 0/1 or of unequal width; no `cell`,
   `corner`, `vdd`, `T` or `cycles` line; `hold_T` + 2 > `period_T`; a power-clock's phase outside
   0..`period_T` (0 is the previous period's phase `period_T`, as `spice/pclock.inc` allows), an
   input's outside 0..`period_T` + 1 (the next period's phase 1: rev_chain6's bench drives z so);
   an output's phase outside 0..`period_T`, or without a power-clock line of that phase where the
   spec has power-clock lines, or other than 0 on a static bench (an `edge` line); a wave that
   does not span the spec's windows (the wave's file named). `senrec fit` and `second.py fit`
   refuse a sweep that is not one cell at one corner, fault and `vdd`, a ramp time given twice,
   and a result without one of cell, corner, fault, vdd, T, e_cycle and q_pc or with one given
   twice. A delay is printed "n/a" when no output crossing was measured (the result's
   `delay_mean` is -1). What does not hold: an output labelled with a phase that is not the one
   evaluating it goes unseen on a bench without power-clock lines (conv_dr2c's: its output is
   timed by a phase no line drives), and a power-clock labelled with the wrong phase is not
   checked against the wave. The given case c-measure-input and the cases of
   `tests/cases/measure-input` run in `tests/gates/measure_input.sh`.
   **The second code path**, on every bench run (adiabatic, pair, static CMOS and block benches):
   the deck has ngspice measure the run itself (`spice/second.py`): its running integrals of each
   line's power, positive power and current read at each window's ends; the delay's origin at the
   power-clock's own rising crossing of Vdd/2 (for a static CMOS bench, the driven input's own
   crossing) and the output's first crossing after it. `second.py figures` combines them into the
   same figures, and `senrec agree` requires each of them (energy per cycle and drawn, ramps up,
   returned and holds, recovered fraction, returned / up, clock charge, mean and greatest delay and
   their count, balance, and the charge and energy of every input combination) within 1 % of
   `senrec measure`'s, two values within 1e-18 of each other (a nil energy or charge) or balances
   within 1e-4 agreeing; `spice/run_bench.sh`, `run_cmos.sh` and `run_block_bench.sh` break the run
   (exit 2) when they disagree or when ngspice wrote no measurements. Each fit is held the same way
   to `second.py fit` (numpy's least squares on the same results). **Known answers**
   (`spice/ka.py`): a power-clock of `spice/pclock.inc` into R and C has a closed form (Ye & Roy
   §5.1); six such decks (both clockings, phases 0, 1, 2, 3 and 5, RC/T from 0.033 to 1,
   `make -C spice ka`) and the given case c-delay-ka (its wave and the figures its README states)
   are held to it within 0.5 %. `tests/gates/second.sh` plants deliberate faults in a copy of senrec's sources
   (tests/cases/mutants, each a sed edit of the source its first line names: the delay from the ramp
   start, the falling edge, the least for the greatest, the last phase's balance for the worst,
   doubled energy, ...), builds it and requires each to be caught by the case, by the gate groups
   order and senrec, or by the bench's second code path.
4. **pairs and targets** (`spice/pairs/`, `spice/targets.txt`): each dual-rail logic cell drives
   the cell it drives in the blocks, one phase later (`next:` in the bench: ecrl_inv drives
   ecrl_inv, ecrl_and2 drives ecrl_and2 on a), both schematics and both extracted, at the typ and
   slow corners of specification §3 over the ramp sweep; the pair's energy counts both cells'
   lines. A bench with a capacitor load cannot see a loss in the gate the cell drives; this one
   does. `senrec targets` reads the pairs' fit (§5.2) and E(1 us) <= E(10 ns) (§2.6), and the
   cell alone against the kit's cell with the same data at T = 10 ns and 100 ns (§6, typ);
   the ones not met are listed in `spice/unmet.txt` and printed, with their figures, at the end
   of CI. The §6 data (spice/Makefile `KIT6`) has every transition of each input equally often,
   as §6 asks; the cell alone gets it through `bench.py --data` in place of its bench's own (which
   serves the balance classes and does not meet that rule). `spice/six_data.py` counts the
   transitions in both runs' measure specs and stops the run when they are unequal or the two
   runs' data differ; the given case c-s6-data's table and figures are run by `make gates` and
   `make energy` (docs/gates.md).
5. **report** (`spice/energy_report.py`): `reports/energy.md` beside the kit's `sg13g2_inv_1` and
   `sg13g2_and2_1` (the kit's netlist) and our extracted inv/buf at the same load (each row
   names the data it was driven with and its tied inputs: not the §6 data), the pairs and
   the §6 rows with their data, with plots in `build/spice/post/plots/`. The bounds asserted (balance, fit
   residual) are in `spice/bounds.txt`.

**CI's time.** The wall time of a clean-clone run of `.ci/run` (empty `HOME`, `../shared` beside
it) is in `reports/ci-time.md`, written by `scripts/ci_summary.sh` at the end of that run (as
`build/ci-time.md`: its commit, date, cores, wall time and the time per stage) and copied here
whole; on 2 cores or fewer past the 60 minutes of specification §9.2 the run's unmet list carries
the §9.2 row, and the file says whether its run was within §9.2. The run committed now is over
§9.2 and the unmet list has that row: the machine it ran on took two to three times as long for
every stage as the one of the run before it (the same work: ecrl_and2's placement and routing,
the block simulations); of the work itself only the gates' changed, grown by the order group and
the mutants added with it. The routing budget is
deterministic (the same work on every run), so the layouts do not depend on speed. Every ngspice run is single-threaded (`set num_threads=1` in the generated
`.spiceinit`, `OMP_NUM_THREADS=1` exported by the Makefiles; ngspice's OpenMP threads spin-wait
and, one per core beside parallel make jobs, slowed every run many times over) and make runs them
side by side; `nproc` counts `OMP_NUM_THREADS`, so NPROC asks it without. The longest single
runs are ecrl_and2's placement and routing, then tamper_pc's and the DRC of the abutment array
(`reports/cells.md` gives every cell's solve times of the run that wrote it). `make test` ends with a summary table
(cells rebuilt, DRC/LVS-clean, simulation-matched, DC-tested, strap checks, damage caught, wall time per
stage) and, last, the unmet list (`reports/unmet.md`, below).

### What it needs, and what it installs
`scripts/setup.sh` runs on first use (target `tools`) and names anything missing:
cmake, g++ (C++17), KLayout, Magic, ngspice, Icarus Verilog, OpenROAD, python3 with PyYAML and
matplotlib (installed with pip if absent), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), the kit's DRC/LVS
Python `/opt/eda/bin/python`, and **OR-Tools CP-SAT** in `/opt/or-tools`.

Solver choice: OR-Tools CP-SAT (C++ API, `find_package(ortools)`), the one the requirements
name beside z3. It is already on machines of this kind (nothing to download), it solves the
placement and routing models below in seconds, and run with one worker and a deterministic
time budget (`route_det_limit` in `tech/template.txt`) it gives the same layout on every
machine, which the committed LEF/Liberty comparison needs.

## Orientations a placer may give the cells
Every cell may be flipped about the x axis (LEF `SYMMETRY X`: rows alternate N and FS, sharing
their rails). A cell with transistors may **not** be flipped about the y axis (FN, or S in an FS
row): its Activ keeps less than half of Act.b from its left side (`x_margin` in
`tech/template.txt`, so that the first Metal2 track reaches the first column) and more than half
from its right, so two cells side by side in one orientation keep Act.b, but a cell flipped beside an
unflipped one puts two left sides (or two right sides) together, and the kit's DRC reports Act.b
there. `klayout/lef_writer.py` therefore writes `SYMMETRY X Y` only for a cell whose Activ off the
tap strips keeps half of Act.b from both sides (today the fill cells) and `SYMMETRY X` for every
other. OpenROAD's detailed placement put every cell of the blocks in its row's orientation (N or
FS), but its `optimize_mirroring` (version 26Q2 here; OpenROAD-flow-scripts' `detail_place` runs it)
flips cells about the y axis without reading `SYMMETRY`: with the LEF as it is now it flipped u_r
and u_s in the serial adder and u1 (S) in rev_chain6, and the kit's DRC found 3 and 6 Act.b items in
the merged GDS. `block/flow/unflip.tcl` puts back every cell that stands so flipped against its LEF
(in place, so the placement stays legal); the project's place step sources it after
`optimize_mirroring`. A user's flow that runs `optimize_mirroring` must do the same (in
OpenROAD-flow-scripts `POST_DETAIL_PLACE_TCL` would source it; that was not tried here) or leave
`optimize_mirroring` out; otherwise the kit's DRC reports Act.b. Equal margins on both sides were
tried and not taken: they shift every column against the Metal2 tracks, and the routing ladder then
needs two more sites for in_tg2 and finds no routing for iso_tg2 (parts of nsrb_buf). What checks
it, each part of `make test`:
- `senrec lef-check` refuses a macro whose SYMMETRY names Y while its Activ keeps less than half of
  Act.b from either side, naming the side (cases in `tests/gates/lef.sh`, one grid step past the
  limit on each side and at it, also for `klayout/lef_writer.py`).
- The abutment array (`klayout/abut.py`) has four rows of one orientation each (N, FS, FN, S) and
  four mixed rows, where every cell the LEF lets a placer flip stands flipped beside every other
  cell unflipped, on either side; the kit's DRC must find nothing in it.
- `make flip` (`tests/run_flip.sh`, the given case c-abut-flip among its pairs) puts every ordered
  pair of the library's cells N beside FN, FN beside N, FS beside S and S beside FS, in four rows
  sharing rails, whatever the LEF allows, runs the kit's DRC and places each item it reports at its
  abutment: every item must lie where the LEF forbids the flip. A copy of the LEF that lets a
  placer flip inv must fail it, and so must the abutment array with that copy.
- The blocks run `optimize_mirroring` and `unflip.tcl` (below); `make block` checks that no cell in
  a block's DEF stands flipped against its LEF, and that `unflip.tcl` puts back a cell of an N row
  and one of an FS row flipped in the placed serial adder while leaving a flipped fill.

## Blocks (`make block`, part of `make test`)
The designs of `block/designs.txt` (`design rows utilisation`), structural Verilog with their
power-clocks as top-level ports:
- `block/serial_adder.v`: Ye & Roy's mod-2 serial adder (sec.3, Figure 5): three `ecrl_and2`
  (two on phase 1 form a & ~s and ~a & s, one on phase 2 their NOR/OR) and two `ecrl_inv` buffers
  on phases 3 and 4, whose output s/sb feeds phase 1 of the next cycle; four-phase PC1..PC4.
- `block/rev_chain6.v`: the six-buffer reversible chain (sec.4, Figure 6(c)): six `nsrb_buf` on a
  six-phase PC1..PC6, each stage's set-up gate on the next stage's output; which cell pin takes
  which phase is in docs/circuits.md (Pin roles).

Each runs through `block/flow/` in its run folder `build/block/<design>/`, one make target per
step (`block/run.sh` logs each to `STEP.log` and times it):
1. **1_floorplan** (`openroad`): the Verilog linked against `lib/senrec.lef` (no Liberty needed),
   rows of `senrec_site`, as wide as the cells / rows / utilisation; tracks at the tech LEF's
   pitches offset onto the cells' grid; the power-clock nets special, each with its Metal4 pin at
   the foot of its spine on the bottom edge; the supply nets VDD and VSS special, each a port of
   the block (whether or not the Verilog names them); the signal pins on the top and bottom edges.
2. **2_place**: global and detailed placement, `optimize_mirroring` (as a user's flow runs it: it
   flips cells about the y axis where wires get shorter, whatever the LEF allows) and
   `block/flow/unflip.tcl` (puts back each cell whose LEF forbids the flip; the block report's
   "flipped about y" column gives the cells left flipped and those put back), `check_placement` (the
   step fails on any violation), fill1/fill2/fill4 in the gaps.
3. **3_power**: VDD/VSS by pdngen (Metal1 follow-pins on the rails, Metal4 straps,
   `pdn_strap_*` in `tech/template.txt`, run to the die's top and bottom edges, where they are the
   block's VDD and VSS pins); then the **power-clock straps**, which pdngen cannot
   draw (shared/KIT-NOTES.md), as odb special wiring: in every row one Metal3 strap per phase on
   its track (`strap_tracks`, mirrored in a flipped row), a Via2 on every Metal2 bar of a pin of
   that phase (the step fails if a bar does not cover its landing), and a Via3 onto the phase's
   Metal4 spine in the left margin (`spine_*`), which runs down to the phase's one pin. Never a
   Via2 to VDD/VSS.
4. **4_route**: global and detailed routing of the signals on Metal2..Metal5, one thread; the
   step fails if a violation is left; `<design>.def`.
5. **5_gds** (`klayout/def2gds.py`): the merged GDS, every instance filled from its cell's GDS in
   `build/` (checked layer by layer by an XOR; a cell without a GDS stops it).
6. **cdl** (`block/flow/cdl.tcl`): the schematic, from the Verilog alone (never the routed
   design): `write_cdl` of the linked netlist with VDD/VSS joined and ports of the block, over the
   cells' hand CDLs.
7. **6_drc / 7_lvs**: the kit's `run_drc.py --no_density` and `run_lvs.py --run_mode=deep` (flat
   mode merges cell labels into top-level nets), judged from its output.

`tests/run_block.sh` then checks DRT 0, the supply pins (VDD and VSS in the DEF's pins and the
block CDL's ports), DRC 0 and LVS match for each design and makes five damaged copies of each
merged GDS (`klayout/block_damage.py`: one strap Via2 removed, two phases' straps exchanged on one
row, a Metal3 shape over two strap tracks inside a cell, a signal wire cut, the VDD pin removed),
each of which the block's LVS must report as a mismatch (the router and the DRC do not
see a power-clock short: only LVS does), and writes `reports/block.md` (die and core, utilisation,
instances per cell, wire length, straps and Via2s, DRT, DRC, LVS, wall time per step, damages).
The wall time of each step of the run that wrote it is in `reports/block.md` (it varies from run to run).

## Blocks after extraction (`make block-sim`, part of `make test`)
Each design with a block bench (`block/sim/<design>.yaml`: its inputs and their data, outputs,
function, defined start and static reference) is simulated after extraction, in run folders
`build/block/<design>/sim/<path>.<corner>.<T>/`:
1. **pex** (`scripts/extract.sh ... flat`): Magic with the kit's magicrc extracts the merged GDS
   as one flat subcircuit with every coupling capacitor; its ports must be the block CDL's
   (VDD and VSS among them) and its transistors the CDL's fingers, flattened by `senrec spice`.
2. **kpex** (`scripts/kpex.sh`): the independent second extraction, klayout-pex's 2.5D engine with
   coupling capacitance, on the merged GDS made flat with the block's own labels only
   (`klayout/flatten.py`); the same two checks. klayout-pex needs Python 3.12: `make` installs
   klayout-pex 0.6.12 from PyPI into the venv `build/kpex` from pyenv's 3.12 (`scripts/kpex_setup.sh`).
3. **bench** (`spice/block_bench.py`, run by `spice/run_block_bench.sh`): the power-clocks of
   `spice/pclock.inc` (the one waveform definition), the dual-rail inputs shaped like the previous
   phase, a 14-bit sequence in which every transition occurs, 5 fF on every output rail, the
   corner's models, resistors, Vdd and temperature from `tech/corners.txt` (specification §3).
   The serial adder's defined start: the bench drives s(-1) = 0 onto s/sb through a switch during
   the warm-up period and releases it before cycle 0 evaluates (the warm-up is never measured).
   Points (`BSIM_POINTS`): T = 10, 100, 150 ns and 1 us at typ, 10 ns at slow.
   - function: `senrec sim-check`, every output rail in every hold window against the design's
     function computed by the bench generator (the adder's running mod-2 sum, the chain's input
     one period on), high >= 0.9 Vdd and low <= 0.1 Vdd;
   - energy: `senrec measure`, per cycle over every line (power-clocks, inputs, VDD): net,
     drawn (the positive part of v*i per line), the recovered fraction 1 - E / drawn
     (specification §5.5), and the net energy on the ramps up, the ramps down and the holds
     (returned / up on the ramps beside it, labelled);
   - the same deck has ngspice measure every one of those figures itself (`spice/second.py`, as
     for the cells' benches above): `senrec agree` requires both within 1 %.
4. **static** (`spice/static_ref.py`): the same function from the kit's cells at the same
   throughput, the kit's own netlists (serial adder: `sg13g2_xor2_1` into `sg13g2_dfrbpq_1`, clock
   period 4T; the chain: one `sg13g2_dfrbpq_1` at 6T), the same data and start, 5 fF on Q,
   0.15 ns edges, simulated at every point like the block.
5. **judge** (`tests/run_block_sim.sh`): the static reference computes the function; the kpex run
   gives Magic's function verdict and an energy per cycle within 45 % of Magic's (docs/design.md:
   the two extractors' lateral coupling at minimum spacing differs); `senrec targets`
   checks the specification's targets (`block/sim/targets.txt`: function at every point, E(1 us)
   <= E(10 ns), the adder against its reference, the chain's recovered fraction and E(1 us) <=
   0.5 E(10 ns)) against `block/sim/unmet.txt`, the targets not met today, whose rows with the
   measured figures end the CI output; the copies of the corners and targets are compared with
   the specification's own words and numbers (`tests/check_spec_values.py`); and a damaged serial
   adder (u_p's input rails a/ab exchanged in its Verilog, laid out and extracted like the real
   one) must fail the function check. `reports/block.md` gets the figures.

Plain `openroad` Tcl, not ORFS: a block of these cells needs its own tracks, PDN, site and
power-clock straps, and ORFS on this platform needs each of them overridden besides
`PLACE_SITE` on the command line, `DONT_BUFFER_PORTS` (its port buffers are the kit's 3.78 um
cells) and `SKIP_REPORT_METRICS`, with the straps hooked before global routing so that CTS
cannot undo them (shared/KIT-NOTES.md). Five short scripts that each do one step, on the
template's numbers, are smaller than those overrides, and each step's database
(`N_step.odb`) can be opened on its own. The timing views (Liberty, SDC) come with later issues.

## Generating a cell from any CDL

```
build/cmake/senrec place-route --cdl FILE.cdl --sizes FILE.yaml --cell NAME --out DIR
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r klayout/assemble.py \
    -rd plan=DIR/NAME.plan.json -rd out=DIR/NAME.gds
```

`place-route` reads a CDL (`.SUBCKT`, M/X device lines with w, l, ng/nf, m, `+`
continuations, `*` comments) and a sizes file (the generator input, see `cells/README.md`),
writes `DIR/NAME.plan.json` (PCells with origins, shapes by layer and net, pins, pin access),
`DIR/NAME.stats` and `DIR/NAME.pins.solver`. Bad input stops with `file:line: message` and a
non-zero exit, and nothing is written. Names are read as SPICE reads them, without regard to
case: two devices or instances of one name in a subckt (`MN1` and `mn1` too), two subckts of one
name, two nets of a subckt that differ only in case, two devices that would share a name once the
cell is flattened, and a file without the named `.SUBCKT` are bad input. For a cell in `cells/`, `make build/NAME/NAME.gds`
does both steps; `make cell-NAME` also runs DRC, LVS and the pin-access check.

A composed cell: `build/cmake/senrec compose --cdl C.cdl --sizes C.yaml --cell C --cells cells
--build build --out DIR` once its parts' plans are built (`make build/C/C.gds` does both).

Other commands: `senrec check-cdl FILE...`, `senrec spice --cdl F --cell C` (ngspice subckt with
X-lines), `senrec sim-check` (bench verdicts), `senrec measure` and `senrec fit` (post-layout
energy), `senrec report-cells`, `senrec verdict`.

## The flow of one cell (each stage a make target, run folder `build/<cell>/`)
1. **plan** (`senrec place-route`): netlist -> folded devices -> CP-SAT placement (NMOS row below
   2.52 um, PMOS row above; diffusion sharing with device flipping, across finger widths in static CMOS cells (a width step as in the kit's cells); fewest columns first, then
   wire length; records whether the width is proved minimal) -> CP-SAT grid routing of Metal1 and
   GatPoly in the channel between the rows (contacts, design rules as constraints, every signal
   pin spanning the Via1 windows of two free Metal2 tracks, every power-clock reaching its Metal2
   pin column). Which routing model runs is the generator's choice, not the user's: a fixed
   **ladder** of rungs, each with a count of placements, climbed only while every placement of
   a rung is proved unroutable or runs out of its budget (docs/design.md): *plain* (Metal1 and
   GatPoly only, the minimal width), *plain-narrow* (channel tracks 0.40 um apart where that gives
   one more track), *plain+1* (one site wider), *jumpers* (cross-coupled pairs nested, Metal2 jumpers on free Metal2 tracks,
   several Via1s per power-clock bar), *knots* (a placer that avoids gates enclosed by other
   nets' branches, power-clock source/drains joined to their Metal2 bar inside the row),
   *knots-narrow*, then wider: *plain+2..4* (2 to 4 sites more), *knots-wider* (one site more). The plan and `<cell>.stats` name the
   rung that routed and what every earlier rung tried; a cell no rung routes is refused with its
   CDL's file:line, the rungs tried and the nets in conflict (the router's diagnosis) ->
   plan
   file. A **composed cell** (generator input `parts: [..]`, `part_nets`, `mirrored`, `twins`)
   instead runs `senrec compose`: its parts (`cells/parts/`, each routed by `place-route` into
   `build/parts/<part>/`) are placed side by side, mirrored where asked, and joined on Metal3 by
   a CP-SAT track assignment (a Metal2 stub per part pin, every cell pin keeping two free Metal2
   tracks, no Metal3 near a power-clock strap track; for twin rails a mirror-symmetric join,
   docs/design.md) -> the same plan file.
2. **gds** (`klayout/assemble.py`): SG13_dev nmos/pmos/ptap1/ntap1 PCells, rails, wells, pSD,
   contacts, vias, Metal1/Metal2, pins and labels on the kit's pin layers; PCells flattened (no
   library cell travels with the GDS).
3. **drc** (`scripts/drc.sh`): the kit's `run_drc.py --no_density`, full rule set. Every rule the
   kit's DRC checks is a category of its result database, with the description its deck prints (the
   rule and its value), found or not; drc.sh holds that list to `scripts/kit_drc_rules.tsv` (862
   rules, written by `scripts/drc_rules.py list` from the kit's own run with `--no_density` alone) and
   writes no result, exit 2, where a rule did not run, ran beyond the list, or ran with another
   description: a run with a deck or a switch left out or added (`--no_feol`, `--no_beol`,
   `--disable_extra_rules`, `--table=...`, `--antenna`, ...) is no DRC of specification §2.1. Every
   DRC of the project goes through drc.sh (cells, the abutment array, the flips, the blocks, the
   damaged copies). The gate group `drc-rules` (`tests/gates/drc_rules.sh`) runs the given case
   c-feol-drc through drc.sh (a GatPoly rectangle beside inv's gate poly, placed from the GDS by
   `tests/feol_damage.py`: `2 Gat.b:2`, as the case's README says; at the kit's Gat.b space, clean),
   copies of drc.sh with `--no_feol`, `--disable_extra_rules`, `--table=main` and `--antenna`
   planted (each refused), and the kit's `run_drc.py --no_density` run directly, whose rules must be
   the list's. What does not hold: the list shows which rules ran and the value each printed, not
   that a rule's code finds what it should; a rule whose value its description does not print could
   change unseen. CI plants only the four switches above; `--no_beol`, `--no_offgrid`, `--no_angle`,
   `--no_recommended` and `--precheck_drc` were each run once, outside CI (`run_drc.py --no_density`
   and the switch, on inv's GDS of the clean-clone CI build of commit fbcb7c8), and left 117, 193,
   210, 18 and 106 of the 862 rules out, which `scripts/drc_rules.py check` named.
4. **lvs** (`scripts/lvs.sh`): the kit's `run_lvs.py` against the hand-written CDL, judged from
   its output ("Netlists match" and "Status PASS"), never from its exit code.
5. **pins** (`klayout/pin_access.py`): recounts pin access on the GDS alone.

**Power-clock straps.** A block straps each power-clock phase on Metal3 along every row: phase
p on Metal3 track `strap_tracks[p]` (`tech/template.txt`: tracks 3..8, y = 1.47 .. 3.57), with a
Via2 on every power-clock bar of that phase. Every cell leaves those tracks free (no Metal3
within M3.b, 0.21 um) and every power-clock bar covers each strap's Via2 landing: `senrec
strap-check` proves it on the GDS, `senrec lef-check` on the LEF, `klayout/straps.py` draws the
straps as a block will, and `make straps` (part of `make test`, `tests/run_straps.sh`) runs the
kit's DRC and LVS on the composed cells with their straps drawn, the gate's just-past cases
(`tests/cases/straps/`, each judged by the checker and by the kit's DRC of the strapped copy) and
a damaged copy whose own Metal3 ties a bar to another phase's strap (the checker names it, the
strapped copy's LVS mismatches; the kit's DRC would not see it). The abutment array carries the
straps too.

Placers and routers sit behind one interface each (`src/place/placer.h`, `src/route/router.h`).

## Layout
```
src/        C++17 core: util/ netlist/ place/ route/ plan/ sim/ measure/ views/
klayout/    assemble.py, pin_access.py, abut.py, rows.py, damage.py, empty_check.py, template.py,
            straps.py, lef_writer.py, def2gds.py, block_damage.py, flatten.py
block/      the block designs (*.v, designs.txt), flow/ (OpenROAD Tcl steps), run.sh, report.py,
            sim/ (the block benches, the specification's targets and the ones unmet today)
cells/      one folder per cell: hand-written CDL + generator input; library.txt lists the library,
            outside.txt every other cell with the reason it is out; parts/ the parts of composed
            cells (CDL + generator input each, never a cell alone)
spice/      schematic benches, power-clock waveforms, harness (see docs/circuits.md); the block
            benches (block_bench.py, static_ref.py, blockspec.py, run_block_bench.sh)
lib/        Verilog models (senrec.v)
tech/       template.txt: the template's numbers, read by C++, KLayout and the rest; corners.txt:
            the corners of specification §3
reports/    committed reports (cells.md, circuits.md, energy.md, block.md, generator.md, unmet.md,
            ci-time.md)
magic/      extract.tcl (parasitic extraction, of a cell or, flat, of a block)
tests/      cases/ (inputs the project writes), run_unit.sh, run_faults.sh, run_lef.sh, run_flip.sh
            with flip_pairs.py and flip_judge.py (cells flipped about the y axis), lef_symmetry.awk
            (a LEF copy with one macro's SYMMETRY replaced), run_straps.sh,
            run_block.sh, run_block_sim.sh, run_gen.sh, run_gen_gates.sh, check_spec_values.py,
            run_lvs_only.sh with lvs_only.py and lvs_damage.py (the damages only LVS sees),
            run_gates.sh and gates/ (the gates' own cases), check_gates.py (against docs/gates.md),
            synth.py (synthetic inputs of known answer for the gates), feol_damage.py (the given
            case c-feol-drc's GatPoly rectangle, on a copy of a cell's GDS)
docs/       design.md, circuits.md, gates.md (every gate and its cases), unbuilt.txt (what is not built),
            readme-figures.txt (where each of the README's figures is read)
scripts/    the stage scripts (drc.sh, lvs.sh, extract.sh, ...), drc_rules.py and kit_drc_rules.tsv
            (the kit's full DRC rule set each run must hold), ci_summary.sh, unmet.py (the unmet
            list), release.sh, committed.sh, readme_figures.py (the README's figures table)
```

## Status
What is not met or not built yet is in one list, `reports/unmet.md` (above), printed at the end of
CI; `make release` refuses while it holds a row. What every library cell passes is `senrec
verdict`'s checks: the kit's DRC clean, the kit's LVS matched, every signal pin reachable from two
free Metal2 tracks (solver and checker agreeing), the abutment array DRC-clean. The other checks of
specification §2 a library cell does not meet yet, at each corner, are the §1 rows of the unmet
list (each names the sections its cells miss). `reports/cells.md` gives every
laid-out cell (width, area, DRC, LVS, pin access, solve times), `reports/energy.md` the
post-layout energy figures, `reports/circuits.md` the schematic-level results and
`reports/block.md` the blocks.

The library (`cells/library.txt`): inv, buf, tiehi, tielo, decap, fill1/2/4, ecrl_inv, ecrl_and2,
puf_bit, trng_bit, conv_c2dr, conv_dr2c, tamper_pc, nsrb_buf. No generator input of the library
names a routing stage: tamper_pc climbs the ladder to the knots-narrow rung (channel tracks
`channel_pitch_narrow` apart, one more than the Metal1 grid leaves; docs/design.md). ecrl_and2 is
the balanced 16-device AND2 (a dummy node fully connected the other way; every node reset through
PC3 and PC2 in series, so no reset conducts against PC1's ramps; docs/circuits.md). Its output
reset lifts its low output while the gate it drives holds, and that gate then conducts to VSS:
with the cell it drives (the pair benches) its energy grows with T, so its pair targets are
unmet. ecrl_inv drains each rail into its own clock while the clock is low (a device beside each
pmos, gated by the input that makes the rail high): no reset, no path to VSS, the same clock
charge for every data history in the schematic (the extracted cell's balance is in the table).
The AND2 with the same drain (ecrl_and2d) meets the pair targets in the schematic but the routing ladder finds no routing for it (cells/outside.txt). nsrb_buf is the
first **composed cell** (`senrec compose`, docs/design.md): five parts, each holding both rails of
one stage of the circuit, routed on their own and joined on Metal3 tracks 1, 2, 9 and 10, clear of
the block's power-clock straps; as one 18-device cell no placement routed.

**Blocks** (`reports/block.md`): the serial adder and the six-buffer chain (their instances
below) are placed, strapped and routed with no DRT violation, no kit DRC error and a
deep LVS match that includes their VDD and VSS pins; the five damaged copies of each are caught
by LVS. After extraction both compute their function at every point of the block benches with
full levels. The serial adder's energy per bit is below its static reference (the kit's xor2 and
flop) at T = 10 ns but grows at 1 us: ecrl_and2's reset lifts the low rail of x while u_r holds,
and u_r's pull-down and its drain device conduct from PC3 to VSS (PC3's hold energy below). The
specification's block targets not met are in `block/sim/unmet.txt`, printed at the end of CI.
The cells' targets (`spice/targets.txt`: the pairs' fit and E(1 us) <= E(10 ns), the §6 ratios)
not met are in `spice/unmet.txt`, printed at the end of CI with their figures.

The other cells are in `cells/outside.txt` with the reason each is out (its words, with the
figures each reason was found with, are the unmet list's rows for them), and `reports/cells.md`
lists them (the laid-out ones with their DRC and LVS): cal_inv and lpal_inv are laid out DRC- and
LVS-clean but fail a post-layout acceptance (cal_inv's energy grows with the ramp time; lpal_inv
fails the harness at mos_ss for the shortest ramps); scrb_buf and scrb_tg6 are composed like
nsrb_buf and laid out clean, but their energy grows with the ramp time in the schematic as well
(the output reset conducts against PC1's falling ramp while the rail recovers); ecrl_xor2 has no
layout since the straps (its join needs more power-clock wires side by side than the two Metal3
tracks the straps leave); ecrl_and2d has no layout (each input rail gates a pull-down device and
a drain device that share no diffusion node).

Where the template and the kit differ: our cells are `cell_height` high (`tech/template.txt`), the
kit's 3.78 um (`reports/cells.md`), so they cannot share rows with the kit's cells; the inverter is
as many sites wide as `sg13g2_inv_1`.

### Figures
Each figure below is read from the file named beside it, which `make test` writes at the commit
this README is in (`make -j$(nproc) test`; the corner or point in *run*: mos_tt and mos_ss are the
kit's model sections, typ_1p20V_25C and slow_1p08V_125C the corners of specification §3 in
`tech/corners.txt`). `scripts/readme_figures.py --write README.md` writes the table from
`docs/readme-figures.txt`; `make readme` (part of `make test`) runs it with `--check` after every
report is written and fails, naming the row, when a value here differs from the run's, when a
report, row or column is missing, or when a figure stands in this README outside this table (a
limit or constant it names must be in `docs/readme-figures.txt` with the words of its source).
Not held to the run: the figures in `docs/design.md`, `docs/circuits.md` and `cells/outside.txt`
(whose reasons are the unmet list's rows for the cells outside the library) were written from
earlier runs and experiments; no check compares them with this build, and some are older than it.

<!-- figures -->
| figure | value | run | read from |
|---|---|---|---|
| cells in the library | 16 | `make` | `cells/library.txt`: lines that are not comments |
| cells in cells/ (the library and cells/outside.txt) | 22 | `make` | `cells/library.txt` and `cells/outside.txt`: lines that are not comments |
| library cells' area summed, um2 | 309.66 | `make` | `reports/cells.md`: cell library (16 cells); column "area um2" |
| inv: sites | 3 | `make` | `reports/cells.md`: cell inv; column "sites" |
| sg13g2_inv_1: sites | 3 | `make` | `reports/cells.md`: senrec cell inv; column "kit sites (0.48 um)" |
| ecrl_and2: sites | 20 | `make` | `reports/cells.md`: cell ecrl_and2; column "sites" |
| ecrl_and2: the ladder's rung that routed it | jumpers | `make` | `reports/cells.md`: cell ecrl_and2; column "rung" |
| tamper_pc: sites | 14 | `make` | `reports/cells.md`: cell tamper_pc; column "sites" |
| tamper_pc: the ladder's rung that routed it | knots-narrow | `make` | `reports/cells.md`: cell tamper_pc; column "rung" |
| ecrl_inv: sites | 6 | `make` | `reports/cells.md`: cell ecrl_inv; column "sites" |
| nsrb_buf: sites | 30 | `make` | `reports/cells.md`: cell nsrb_buf; column "sites" |
| scrb_buf (outside): sites | 30 | `make` | `reports/cells.md`: cell scrb_buf; column "sites" |
| scrb_tg6 (outside): sites | 32 | `make` | `reports/cells.md`: cell scrb_tg6; column "sites" |
| ecrl_and2: balance, extracted | 6.68 % | `make energy`, mos_tt, T = 10 ns | `reports/energy.md`: bench ecrl_and2, corner mos_tt; column "balance" |
| ecrl_and2: balance, extracted (mos_ss) | 6.85 % | `make energy`, mos_ss, T = 10 ns | `reports/energy.md`: bench ecrl_and2, corner mos_ss; column "balance" |
| ecrl_and2: E(T) fit residual, alone | 8.7 % (asserted) | `make energy`, mos_tt | `reports/energy.md`: bench ecrl_and2, corner mos_tt; column "fit residual" |
| ecrl_and2: E(T) fit residual, alone (mos_ss) | 9.6 % (asserted) | `make energy`, mos_ss | `reports/energy.md`: bench ecrl_and2, corner mos_ss; column "fit residual" |
| ecrl_inv: balance, extracted | 6.18 % | `make energy`, mos_tt, T = 10 ns | `reports/energy.md`: bench ecrl_inv, corner mos_tt; column "balance" |
| ecrl_inv: balance, extracted (mos_ss) | 6.43 % | `make energy`, mos_ss, T = 10 ns | `reports/energy.md`: bench ecrl_inv, corner mos_ss; column "balance" |
| ecrl_inv alone: E per cycle, fJ | 1.7 | `make energy`, typ_1p20V_25C, T = 10 ns | `reports/energy.md`: cell ecrl_inv, T 10n; column "E/cycle fJ" |
| ecrl_inv alone / sg13g2_inv_1 (specification §6) | 0.348 | `make energy`, typ_1p20V_25C, T = 10 ns | `reports/energy.md`: cell ecrl_inv, T 10n; column "ratio" |
| ecrl_inv alone / sg13g2_inv_1 (specification §6, T = 100 ns) | 0.206 | `make energy`, typ_1p20V_25C, T = 100 ns | `reports/energy.md`: cell ecrl_inv, T 100n; column "ratio" |
| ecrl_and2 alone / sg13g2_and2_1 (specification §6) | 1.873 | `make energy`, typ_1p20V_25C, T = 10 ns | `reports/energy.md`: cell ecrl_and2, T 10n; column "ratio" |
| ecrl_inv > ecrl_inv, extracted: E per cycle, fJ | 4.04 | `make energy`, typ_1p20V_25C, T = 10 ns | `reports/energy.md`: pair ecrl_inv > ecrl_inv, path magic, corner typ_1p20V_25C; column "E 10n fJ" |
| ecrl_inv > ecrl_inv, extracted: E per cycle at 1 us, fJ | 1.89 | `make energy`, typ_1p20V_25C, T = 1 us | `reports/energy.md`: pair ecrl_inv > ecrl_inv, path magic, corner typ_1p20V_25C; column "E 1u fJ" |
| ecrl_and2 > ecrl_and2, schematic: E per cycle, fJ | 23.9 | `make energy`, typ_1p20V_25C, T = 10 ns | `reports/energy.md`: pair ecrl_and2 > ecrl_and2, path sch, corner typ_1p20V_25C; column "E 10n fJ" |
| ecrl_and2 > ecrl_and2, schematic: E per cycle at 1 us, fJ | 55 | `make energy`, typ_1p20V_25C, T = 1 us | `reports/energy.md`: pair ecrl_and2 > ecrl_and2, path sch, corner typ_1p20V_25C; column "E 1u fJ" |
| ecrl_and2d > ecrl_and2d, schematic: E per cycle, fJ | 4.24 | `make energy`, typ_1p20V_25C, T = 10 ns | `reports/energy.md`: pair ecrl_and2d > ecrl_and2d, path sch, corner typ_1p20V_25C; column "E 10n fJ" |
| ecrl_and2d > ecrl_and2d, schematic: E per cycle at 1 us, fJ | 2.45 | `make energy`, typ_1p20V_25C, T = 1 us | `reports/energy.md`: pair ecrl_and2d > ecrl_and2d, path sch, corner typ_1p20V_25C; column "E 1u fJ" |
| nsrb_buf: balance, extracted | 7.73 % | `make energy`, mos_tt, T = 10 ns | `reports/energy.md`: bench nsrb_buf, corner mos_tt; column "balance" |
| nsrb_buf: balance, extracted (mos_ss) | 7.31 % | `make energy`, mos_ss, T = 10 ns | `reports/energy.md`: bench nsrb_buf, corner mos_ss; column "balance" |
| nsrb_buf: E(T) fit residual | 6.6 % (asserted) | `make energy`, mos_tt | `reports/energy.md`: bench nsrb_buf, corner mos_tt; column "fit residual" |
| nsrb_buf: E(T) fit residual (mos_ss) | 9.4 % (asserted) | `make energy`, mos_ss | `reports/energy.md`: bench nsrb_buf, corner mos_ss; column "fit residual" |
| nsrb_buf: E per cycle, fJ | 13.3 | `make energy`, mos_tt, T = 10 ns | `reports/energy.md`: bench nsrb_buf, corner mos_tt; column "E/cycle T=10ns fJ" |
| serial_adder: instances | ecrl_and2 3, ecrl_inv 2, fill1 4, fill2 2, fill4 16 | `make block` | `reports/block.md`: design serial_adder; column "instances" |
| serial_adder: die, um | 48.00 x 20.16 | `make block` | `reports/block.md`: design serial_adder; column "die (um)" |
| serial_adder: rows | 2 | `make block` | `reports/block.md`: design serial_adder; column "rows" |
| serial_adder: DRT violations | 0 | `make block` | `reports/block.md`: design serial_adder; column "DRT violations" |
| serial_adder: the kit's DRC errors | 0 | `make block` | `reports/block.md`: design serial_adder; column "DRC errors" |
| serial_adder: the kit's deep LVS | match | `make block` | `reports/block.md`: design serial_adder; column "LVS" |
| rev_chain6: instances | fill1 4, fill2 4, fill4 27, nsrb_buf 6 | `make block` | `reports/block.md`: design rev_chain6; column "instances" |
| rev_chain6: die, um | 63.36 x 25.20 | `make block` | `reports/block.md`: design rev_chain6; column "die (um)" |
| rev_chain6: rows | 3 | `make block` | `reports/block.md`: design rev_chain6; column "rows" |
| rev_chain6: DRT violations | 0 | `make block` | `reports/block.md`: design rev_chain6; column "DRT violations" |
| rev_chain6: the kit's DRC errors | 0 | `make block` | `reports/block.md`: design rev_chain6; column "DRC errors" |
| rev_chain6: the kit's deep LVS | match | `make block` | `reports/block.md`: design rev_chain6; column "LVS" |
| serial_adder: E per bit, fJ | 43.9 | `make block-sim`, typ_1p20V_25C, T = 10 ns | `reports/block.md`: design serial_adder, corner typ_1p20V_25C, T 10n; column "E fJ" |
| serial_adder: E / its static reference | 0.86 | `make block-sim`, typ_1p20V_25C, T = 10 ns | `reports/block.md`: design serial_adder, corner typ_1p20V_25C, T 10n; column "E / static" |
| serial_adder: E per bit at 100 ns, fJ | 47.4 | `make block-sim`, typ_1p20V_25C, T = 100 ns | `reports/block.md`: design serial_adder, corner typ_1p20V_25C, T 100n; column "E fJ" |
| serial_adder: E / its static reference at 100 ns | 0.91 | `make block-sim`, typ_1p20V_25C, T = 100 ns | `reports/block.md`: design serial_adder, corner typ_1p20V_25C, T 100n; column "E / static" |
| serial_adder: E per bit at 1 us, fJ | 310.2 | `make block-sim`, typ_1p20V_25C, T = 1 us | `reports/block.md`: design serial_adder, corner typ_1p20V_25C, T 1u; column "E fJ" |
| serial_adder: PC3's hold energy at 1 us, fJ per cycle | 164.9 | `make block-sim`, typ_1p20V_25C, T = 1 us | `reports/block.md`: design serial_adder, T 1u, line PC3; column "hold" |
| rev_chain6: E per bit, fJ | 114.4 | `make block-sim`, typ_1p20V_25C, T = 10 ns | `reports/block.md`: design rev_chain6, corner typ_1p20V_25C, T 10n; column "E fJ" |
| rev_chain6: E per bit at 1 us, fJ | 88.3 | `make block-sim`, typ_1p20V_25C, T = 1 us | `reports/block.md`: design rev_chain6, corner typ_1p20V_25C, T 1u; column "E fJ" |
| rev_chain6: recovered fraction at 150 ns | 90.5 % | `make block-sim`, typ_1p20V_25C, T = 150 ns | `reports/block.md`: design rev_chain6, corner typ_1p20V_25C, T 150n; column "recovered" |
<!-- figures end -->
