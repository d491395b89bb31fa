# Gates and their own cases

Every gate of `make test` is shown failing just past its limit and passing just inside it
(specification §5.6), so that a limit that drifted (a bound read in the wrong unit, `>=` written as
`>`, a NaN that passes every comparison, a check that did not run) is caught. For a check over
several cells, pins, ports, corners or keys, one case has a single item past the limit while the rest
pass. Every worst, least or greatest value that is judged or reported (the balance over phases and
history classes, the fit's worst residual and its slowest point, the greatest delay, the worst hold
levels, the least pin access) has cases on unequal inputs with the item that decides it evaluated
first and last (`tests/gates/order.sh`), and copies of senrec that take the first, the last or the
least for the greatest must be caught (`mutant/*`). A past case must fail *for its reason*: the test checks the exit status and the message.

Where a limit is a number of the specification, the case is built at the specification's number and
run through the production path with the bound as production reads it (`spice/bounds.txt`, the
scripts' own constants), so a drifted copy fails its case; `tests/check_spec_values.py` compares the
copies of the specification's numbers in `tech/corners.txt`, `block/sim/targets.txt` and
`spice/targets.txt` with its text. Every bound and every measured value is checked finite before it
is compared (`nan` and `inf` are refused where they are read).

The table is read by `tests/check_gates.py` at the end of `make test`: every case it names (`id`)
must have passed in this run's logs (a line starting `ok` that holds `gate <id>`), no case may have
failed, and no log may show a case the table does not name. `GROUP/PREFIX*` names the cases a stage
makes for each cell, design or file (at least one must run). The cases of `tests/run_gates.sh` run in
`build/gates/<group>/` (`tests/gates/<group>.sh`, inputs in `tests/cases/gates/`).

## Cells (specification §2.1 to §2.3)

| gate | limit | just past (must fail) | just inside (must pass) | runs in |
|---|---|---|---|---|
| DRC of a cell (`senrec verdict` reads `drc.result`) | 0 errors (§2.1) | `drc/past` one error; `drc/garbage` a result that is not a count; `drc/not-run` no result | `drc/inside` 0 errors | tests/gates/senrec.sh |
| the kit's DRC counts one error as one | 0 errors (§2.1) | `block-drc/past` two Metal2 bars 0.205 um apart in a merged block: exactly `1 M2.b:1` | `block-drc/inside` 0.21 um apart: clean; `block-drc/design-*` the blocks | tests/run_block.sh |
| the kit's DRC holds its full rule set (`scripts/drc.sh`, specification §2.1: `run_drc.py`, full rule set, `--no_density` only) | the run's result database lists exactly the rules of `scripts/kit_drc_rules.tsv` (862, the kit's `run_drc.py --no_density` alone), each with its description and value, or drc.sh writes no result and exits 2; the given case c-feol-drc (a GatPoly rectangle 0.15 um from inv's gate poly, placed from the GDS) reported as its README says, `2 Gat.b:2` | `c-feol-drc/past` the case through drc.sh: 2 Gat.b (its README's count), the DRC failing; `c-feol-drc/no-feol` a copy of drc.sh with `--no_feol` planted: refused; `c-feol-drc/no-feol-unseen` the kit's database of that run holds 0 items (the README's count for the reduced set); `drc-rules/planted-disable_extra_rules`, `drc-rules/planted-table_main`, `drc-rules/planted-antenna` copies of drc.sh with those switches planted, on inv: refused; `drc-rules/kit-list-short` the list without Gat.b against the kit's own run; `drc-rules/db-drop`, `drc-rules/db-extra`, `drc-rules/db-twice`, `drc-rules/db-value` inv's database with Gat.b left out, a rule added, Gat.b twice, Gat.b's 0.18 written 0.17; `drc-rules/db-empty`, `drc-rules/db-cut`, `drc-rules/db-none` a database without rules, cut short, missing; `drc-rules/ref-garbled`, `drc-rules/ref-twice`, `drc-rules/ref-none` the list with a line without its tab, a rule twice, missing; `c-feol-drc/readme-no-rect`, `c-feol-drc/readme-no-count` the case's README without its rectangle, without its count | `c-feol-drc/inside` the rectangle at the kit's Gat.b space (0.18 um, its `sg13g2_tech_default.json`): clean; `drc-rules/kit` the kit's `run_drc.py --no_density`, run by the gate directly on inv, lists the list's rules; `drc-rules/db-inside` make's database of inv | tests/gates/drc_rules.sh |
| DRC of the abutment array | 0 errors (§2.1) | `abut/past` one error | `abut/inside` 0 errors | tests/gates/senrec.sh |
| the abutment array's mixed rows (`klayout/abut.py`: a cell the LEF lets a placer flip about the y axis, flipped beside every cell unflipped) | 0 errors (§2.1) | `abut-mixed/past` inv and fill1 with a LEF copy that lets inv flip: the kit's DRC reports Act.b | `abut-mixed/inside` inv and fill1 with the LEF as written (fill1 flipped beside inv): 0 | tests/run_flip.sh |
| cells flipped about the y axis beside unflipped ones (`make flip`: every ordered pair N beside FN, FN beside N, FS beside S and S beside FS, the given case c-abut-flip among them) | every item of the kit's DRC at an abutment of a flipped cell the LEF forbids to flip | `flip/past` a LEF copy that lets inv flip; `flip/no-rdb` no result database; `flip/garbage` one cut after 2000 bytes | `flip/inside` the LEF as written | tests/run_flip.sh |
| LVS of a cell | match (§2.2) | `lvs/past` mismatch; `lvs/not-run` no result | `lvs/inside` match | tests/gates/senrec.sh |
| damaged cells caught by the kit's LVS, DRC and the pin checker, each for its reason | caught (requirements, CI) | `faults/*` contacts of a node removed, inputs swapped in the schematic, a Metal2 jumper removed, a Metal1 spacing cut, a pin's tracks blocked, a jumper on a counted track; `faults/check-not-run` the kit's Python missing: no damage counts as caught | every library cell's own DRC and LVS (the verdict) | tests/run_faults.sh, tests/gates/faults.sh |
| the kit's LVS at its tolerance of a device's W and L (`tests/run_lvs_only.sh`; the kit's deck gives MOS no tolerance of its own, so KLayout's default, 1e-6 of the two values' mean, holds) | mismatch past the tolerance, for that device and parameter alone (§2.12) | `lvs-tol/past-w-up`, `lvs-tol/past-w-down` inv's MN1 W 1.01 x the tolerance above and below; `lvs-tol/past-l-up`, `lvs-tol/past-l-down` inv's MP1 L the same; `lvs-wl/*` every other library cell with devices: its first device's W 1.01 x above; `lvs-only/not-run` the kit's Python missing: no verdict, not caught; `lvs-only/no-lvsdb` the LVS database removed: no reason, not caught; `lvs-only/other-device` the damage asked to be another device's (the copy does not differ there); `lvs-only/reason-other-device` the LVS database asked for another device; `lvs-only/no-control` the undamaged schematic's LVS result missing; `lvs-only/garbled` a garbled line of the given case's expected.txt: stopped at its file:line | `lvs-tol/inside-up`, `lvs-tol/inside-down` MN1 W and MP1 L each 0.99 x the tolerance above (below): match | tests/run_lvs_only.sh |
| two ports exchanged in a cell's `.SUBCKT` line, read by a block that connects the cell by position (the block's deep LVS) | mismatch of the block, the cell itself matching (§2.12) | `lvs-ports/past-*` every cell with devices in each block: its first two ports exchanged in the line alone | `lvs-ports/inside-*` the same exchange in the line and in every instance of the cell (a reorder): match | tests/run_lvs_only.sh |
| pin access, counted by the solver and by the checker | >= 2 free Metal2 tracks a pin (§2.3) | `pins/past` one pin at 1; `pins/one-pin` three pins, one at 1 | `pins/inside` 2 | tests/gates/senrec.sh |
| the checker on a GDS (`klayout/pin_access.py`) | >= 2 tracks; a track is free beyond M2.b (0.21 um) | `pins-gds/past` inv's A left with 1 free track; `pins-gds/one-pin` one pin of ecrl_inv at 1, the others untouched; `pins-space/past` a blocker 0.205 um from a track's wire | `pins-gds/inside` 2 free tracks; `pins-gds/one-pin-inside` one pin of ecrl_inv from 3 to 2 tracks; `pins-space/inside` 0.21 um | tests/gates/pins.sh |
| checker = solver | equal counts (§2.3) | `checker/past` 2 against 3 on one pin; `checker/both-missing` neither pin file; `checker/one-missing` one of them | `checker/inside` equal | tests/gates/senrec.sh |
| the verdict over the library | every cell passes | `verdict/one-cell` three cells, one with a pin at 1 track, named; `verdict/one-cell-drc`, `verdict/one-cell-lvs`, `verdict/one-cell-checker` two cells, one failing that term alone | the library (`senrec verdict`) | tests/gates/senrec.sh |
| twin rails placed as mirror images (`tests/check_twins.py`) | mirrored exactly | `twins/past` one mirrored device moved one column; `twins/past-mfg` moved 0.005 um; `twins/shape-past` one rail's Metal1 shape moved 0.005 um; `twins/cdl-past` the same on the test cell of tests/cases/cdl | `twins/inside` lpal_inv's plan as placed; `twins/cdl-inside` | tests/gates/twins.sh |
| no cell equal to a kit cell (KLayout XOR of Activ, GatPoly, Metal1) | no equal cell (requirements, CI) | `xor/past` a renamed copy of sg13g2_inv_1 | `xor/inside` every library cell | tests/run_xor.sh |
| the generator's static cells beside the kit's | no wider than the kit's cell (§6) | `gen-width/past` the kit's NAND2 made one site narrower; `gen-width/stale` an unmet row for a cell that meets; `gen-width/width-row` an unmet row with another width | `gen-width/inside` at the kit's width | tests/run_gen_gates.sh |

## Views (specification §2.10)

| gate | limit | just past (must fail) | just inside (must pass) | runs in |
|---|---|---|---|---|
| LEF pins on the GDS shapes (`senrec lef-check`) | every rectangle on its shape, every shape in the LEF | `lef/past` one pin rectangle 0.005 um (one grid step) off its shape; `lef/one-pin` only that pin named among every pin of every macro | `lef/inside` the LEF as written | tests/gates/lef.sh |
| LEF SYMMETRY Y, a flip about the y axis (`senrec lef-check`) | the macro's Activ off the tap strips >= half of Act.b (0.105 um) from each side | `lef-flip/past-left`, `lef-flip/past-right` Activ 0.100 um from that side (one grid step past); `lef-flip/least-flip_np`, `lef-flip/least-flip_pn` an NMOS and a PMOS Activ 0.100 and 0.110 um from each side, in both orders: both sides named; `lef-flip/one-cell` inv alone made flippable among every macro of the library LEF; `lef-flip/garbage` SYMMETRY X R90, refused at its line | `lef-flip/inside` 0.105 um from both sides | tests/gates/lef.sh |
| the LEF writer's SYMMETRY (`klayout/lef_writer.py`) | X Y only at >= 0.105 um from both sides, else X | `lef-writer-flip/past-left`, `lef-writer-flip/past-right` 0.100 um from that side: X; `lef-writer-flip/least-flip_np`, `lef-writer-flip/least-flip_pn` the two-device cells above: X | `lef-writer-flip/inside` 0.105 um from both: X Y | tests/gates/lef.sh |
| a regenerated view equal to the committed one (`scripts/committed.sh`) | byte for byte | `committed/past` one LEF pin rectangle moved 0.005 um | `committed/inside` the committed LEF | tests/gates/ci.sh |
| strap tracks free and power-clock bars under the Via2 landings, on the GDS (`senrec strap-check`, the kit's DRC of the strapped copy) | Metal3 0.21 um (M3.b) from a strap; bar covering 0.145 um past a strap's centre (V2.c1) | `straps/past-*` a grid step past each limit | `straps/inside-*` at each limit and a grid step inside | tests/run_straps.sh |
| the same on the LEF (`senrec lef-check --straps-only`) | as above | `lef-straps/past-*` | `lef-straps/inside-*` | tests/run_lef.sh |
| a power-clock tied to another phase's strap, seen only by LVS | LVS match | `strap-short/past` a bar's own Metal3 on another phase's strap | `strap-short/inside-*` the composed cells strapped | tests/run_straps.sh |

## After extraction (specification §2.4 to §2.8)

| gate | limit | just past (must fail) | just inside (must pass) | runs in |
|---|---|---|---|---|
| hold level of a high rail (`senrec sim-check`) | >= 0.9 Vdd (§2.4) | `level-high/past` 1.079 V at Vdd 1.2 V; `level/one-port` one of two ports at 1.079 V | `level-high/inside` 1.081 V | tests/gates/senrec.sh |
| hold level of a low rail | <= 0.1 Vdd (§2.4) | `level-low/past` 0.121 V; `level/one-port-low` one of two ports at 0.121 V | `level-low/inside` 0.119 V | tests/gates/senrec.sh |
| the harness against the Verilog model | every rail equal in every window | `harness-selftest/mismatch`, `harness-selftest/undefined`, `harness-selftest/lowswing` | `harness-selftest/pass` | spice/Makefile (selftest) |
| the harness at every sweep point (`spice/harness.sh`) | pass, or listed unmet (§2.4, §9.1) | `harness/past` one point of two failing, unlisted; `harness/stale` a listed point that passes; `harness/not-run` a point without a verdict | `harness/inside` the failing point listed, its row written | tests/gates/ci.sh |
| balance (`senrec measure --max-balance`, `MAX_BALANCE` of spice/bounds.txt) | <= 10 % (§5.1) | `balance/past` 10.1 %; `balance/nan-bound` a bound of nan; `balance/nan-value` a figure that is not finite | `balance/inside` 9.9 % | tests/gates/senrec.sh |
| E(T) fit (`senrec fit --max-residual`, `MAX_FIT_RESIDUAL`) | <= 30 % (§5.2) | `fit/past` 30.1 %; `fit/nan-value` an e_cycle of nan; `fit/nan-bound` | `fit/inside` 29.9 % | tests/gates/senrec.sh |
| the balance figure is the worst phase and history class, whichever is evaluated first (`senrec measure --max-balance`; spice/second.py on the same planted charges) | <= 10 % (§5.1) | `order-balance/case-class_first_past`, `order-balance/case-phase_first_past`, `order-balance/case-phase_last_past` the given case c-balance-order's 10.1 % files (its README's figure and verdict); `order-balance/case-garbled` a row's figure garbled, `order-balance/case-no-row` a row removed: the case's reader stops, naming the file (and line); `order-balance/class-first-past`, `order-balance/class-last-past`, `order-balance/phase-first-past`, `order-balance/phase-last-past` 10.1 % in the history class or clock phase evaluated first (last), beside 5 % in the other: the figure, its phase and exit 3 | `order-balance/case-class_first_inside`, `order-balance/case-phase_first_inside`, `order-balance/case-phase_last_inside`, `order-balance/class-first-inside`, `order-balance/class-last-inside`, `order-balance/phase-first-inside`, `order-balance/phase-last-inside` 9.9 %: exit 0; `order-balance/second-class-first-past`, `order-balance/second-class-last-past`, `order-balance/second-phase-first-past`, `order-balance/second-phase-last-past`, `order-balance/second-class-first-inside`, `order-balance/second-class-last-inside`, `order-balance/second-phase-first-inside`, `order-balance/second-phase-last-inside` second.py gives the planted figure | tests/gates/order.sh |
| the fit's worst residual is the worst point, whichever comes first, and its C the slowest point's charge (`senrec fit --max-residual`; `second.py fit`) | <= 30 % (§5.2) | `order-fit/fastest-past-up`, `order-fit/fastest-past-down`, `order-fit/slowest-past-up`, `order-fit/slowest-past-down` 30.1 % at the fastest (slowest) point, the results given fastest first (up) and slowest first (down), every other residual smaller and unequal, the charge different at each point: exit 3, the residual and C | `order-fit/fastest-inside-up`, `order-fit/fastest-inside-down`, `order-fit/slowest-inside-up`, `order-fit/slowest-inside-down` 29.9 %; `order-fit/second-fastest-past`, `order-fit/second-slowest-past`, `order-fit/second-fastest-inside`, `order-fit/second-slowest-inside` second.py gives the same residual and C | tests/gates/order.sh |
| the greatest delay (`senrec measure`, `second.py figures`: results and the second code path's comparison) | the planted greatest of seven unequal delays | `mutant/delay-max-first`, `mutant/delay-max-last`, `mutant/delay-max-is-min` a copy that takes the first, the last or the least delay: caught | `order-delay/first`, `order-delay/second-first`, `order-delay/last`, `order-delay/second-last` the longest delay in the first (last) measured cycle: delay_max, delay_mean and the count; `order-delay/static-least-first`, `order-delay/static-least-last` second.py's delay of a static bench, the least of three inputs' delays that is not negative, in the first (last) place | tests/gates/order.sh, tests/gates/second.sh |
| the worst hold level over ports and windows (`senrec sim-check`, compare and resolve mode; reported in docs/circuits.md) | high >= 0.9 Vdd, low <= 0.1 Vdd (§2.4) | `order-levels/port-first-high-past`, `order-levels/port-last-high-past`, `order-levels/port-first-low-past`, `order-levels/port-last-low-past`, `order-levels/windows-first-high-past`, `order-levels/windows-last-high-past`, `order-levels/windows-first-low-past`, `order-levels/windows-last-low-past`, `order-levels/resolve-first-high-past`, `order-levels/resolve-last-high-past`, `order-levels/resolve-first-low-past`, `order-levels/resolve-last-low-past` 1.079 V (0.121 V) on the port or window evaluated first (last), the other passing at 1.101 V (0.099 V): exit 3, the level reported the failing one | `order-levels/port-first-high-inside`, `order-levels/port-last-high-inside`, `order-levels/port-first-low-inside`, `order-levels/port-last-low-inside`, `order-levels/windows-first-high-inside`, `order-levels/windows-last-high-inside`, `order-levels/windows-first-low-inside`, `order-levels/windows-last-low-inside`, `order-levels/resolve-first-high-inside`, `order-levels/resolve-last-high-inside`, `order-levels/resolve-first-low-inside`, `order-levels/resolve-last-low-inside` 1.081 V (0.119 V): exit 0, the level reported that one | tests/gates/order.sh |
| the least pin access reported (`senrec verdict`, both tables of `senrec report-cells`, reports/cells.md) | the fewest free tracks of any pin | `mutant/pins-least-first`, `mutant/pins-least-last`, `mutant/pins-least-greatest` a copy that takes the first pin, the last pin or the most tracks: caught | `order-pins/verdict-first`, `order-pins/verdict-last`, `order-pins/report` three pins at 2, 4, 3 and at 4, 3, 2 tracks (the fewest on the first and on the last pin by name), a cell outside the library at 5, 3: 2, 2 and 3 | tests/gates/order.sh, tests/gates/second.sh |
| the specification's targets (`senrec targets`: §2.6, §6, §8) | each operator at its limit | `targets/le-past` 1.001 against <= 1; `targets/lt-past` equality against <; `targets/ge-past` 0.9499 against >= 0.95; `targets/function-past` a function FAIL; `targets/stale` a listed target met; `targets/not-run` a run missing | `targets/at-limit` every target at its limit; `targets/listed` the unmet one listed | tests/run_unit.sh |
| DC supply current of a no-logic cell (`spice/dc_check.py`) | < 1 nA; a fill < 1 pA, no transistor (§2.4) | `dc-current/past` 1 % over; `dc-fill/past` 1 % over; `dc-fill/transistor`; `dc-nan/*` each figure NaN; `dc-missing/*` each figure not printed by ngspice | `dc-current/inside` 1 % under; `dc-fill/inside` | tests/gates/dc.sh |
| a tie's output | within 1 % of its rail unloaded, 5 % at 10 uA | `tie-unloaded/past` 12.1 mV off; `tie-loaded/past` 60.1 mV off; `tie0-unloaded/past`; `tie0-loaded/past` | `tie-unloaded/inside` 11.9 mV; `tie-loaded/inside` 59.9 mV; `tie0-unloaded/inside`; `tie0-loaded/inside` | tests/gates/dc.sh |
| a decap's capacitance | at least the schematic's and 1 fF | `decap/past` 1 % under the schematic's; `decap-1fF/past` 0.99 fF | `decap/inside` equal; `decap-1fF/inside` 1.01 fF | tests/gates/dc.sh |
| damaged no-logic cells | caught by the DC test | `dc-damage/*` a fill with a leak, a tiehi without its pull-up, a decap without its devices | the cells' own DC tests | spice/Makefile (post) |
| faults of §2.8 in the schematic | function fails (§2.8) | `fault-sch/*` inputs swapped, the isolation gate cut | the benches' nominal runs | spice/Makefile (test) |
| faults of §2.8 after extraction | function fails; balance bound broken (§2.8) | `fault-post/*` inputs swapped, an inner node cut, the isolation gates cut, a dummy device deleted | the nominal runs at T = 10 ns | spice/Makefile (post) |
| the data of the specification §6 runs (`spice/six_data.py`, run on both runs' measure specs by spice/Makefile `six-data`) | every transition of each input (0>0, 0>1, 1>0, 1>1) equally often over the measured cycles, at least once; the cell alone and the kit's cell given the same data over the same cycles (§6) | `six/past-00-up`, `six/past-00-down`, `six/past-01-up`, `six/past-01-down`, `six/past-10-up`, `six/past-10-down`, `six/past-11-up`, `six/past-11-down` each transition once more and once fewer than the others; `six/zero`, `six/alternate` two transitions missing; `six/past-window` a qualifying sequence measured from one cycle later; `six/one-input-a`, `six/one-input-b` one input of two failing alone, each of the two; `six/same-past-data` the kit's run given other data that also qualifies; `six/same-past-skip` the kit's run measured from another cycle; `six/past-spec` one bit of the cell's run changed; `six/bench-own` the bench's own data (bench.py without --data); `six/garbled-bit`, `six/garbled-width`, `six/missing-cycle`, `six/no-skip`, `six/unknown-line`, `six/cycle-twice`, `six/empty`, `six/no-file` a spec garbled or missing: refused (exit 2); `six/bench-count` bench.py given one --data for two inputs: refused | `six/inside`, `six/inside-two` one and two inputs; `six/same-inside` the ecrl_inv runs' specs; `six/bench-data`, `six/bench-data-two` the specs bench.py --data and cmos_bench.py --data write; `six/kit6` the sequences of spice/Makefile KIT6; `six-case/table-*` the table of the given case c-s6-data, every sequence's counts and verdict as it gives them (three refused, two accepted) | tests/gates/six.sh |
| the §6 runs against the given case c-s6-data (`tests/six_case.py figures`): sg13g2_inv_1 and the extracted ECRL inverter at T = 10 ns, data of activity one half | within the case's 3 % of its figures (an independent deck) | `six-fig/kit-past-up`, `six-fig/kit-past-down` the kit's figure 3.01 % above and below, the other figure equal; `six-fig/ecrl-past-up`, `six-fig/ecrl-past-down` the ECRL inverter's the same; `six-fig/nan` a figure that is not a number; `six-fig/data` a run whose data does not meet §6; `six-fig/corner` a run at another corner; `six-fig/not-run` a run missing; `six-fig/garbled-case` the case's figure line changed | `six-fig/kit-inside-up`, `six-fig/kit-inside-down`, `six-fig/ecrl-inside-up`, `six-fig/ecrl-inside-down` 2.99 % above and below; `six-case/kit-inv`, `six-case/ecrl-inv` the project's own §6 runs | tests/gates/six.sh, spice/Makefile (energy) |
| two code paths of one figure (`senrec agree`) | the tolerance given | `agree-cmd/past` 2.01 % apart within 2 % | `agree-cmd/inside` 1.99 % | tests/run_unit.sh |
| senrec measure's e_cycle and e_in against a second result (the tolerance of spice/second_check.sh) | within 1 % | `agree/past` 1.01 %; `agree/one-key` one key of two past; `agree/nan-value` | `agree/inside` 0.99 % | tests/gates/senrec.sh |
| every figure of senrec measure against the second code path, on every bench run (spice/second_check.sh, run by run_bench.sh, run_cmos.sh and run_block_bench.sh: ngspice's own measurements of the run, meas.txt, combined by spice/second.py; `senrec agree` on the keys of `second.py keys` and the rows of the charge by input combination) | within 1 % of the larger; two values within 1e-18 of each other agree (a nil energy or charge), a balance within 1e-4 | `second/past-e_cycle-up`, `second/past-e_cycle-down`, `second/past-e_in-up`, `second/past-e_in-down`, `second/past-e_up-up`, `second/past-e_up-down`, `second/past-e_down-up`, `second/past-e_down-down`, `second/past-e_hold-up`, `second/past-e_hold-down`, `second/past-recovered-up`, `second/past-recovered-down`, `second/past-ramp_return-up`, `second/past-ramp_return-down`, `second/past-q_pc-up`, `second/past-q_pc-down`, `second/past-delay_mean-up`, `second/past-delay_mean-down`, `second/past-delay_max-up`, `second/past-delay_max-down`, `second/past-delay_count-up`, `second/past-delay_count-down`, `second/past-balance-up`, `second/past-balance-down` each key alone 1.02 % apart, above and below; `second/past-row` one class's charge 1.02 % apart; `second/row-missing`, `second/row-added` a class in one path alone; `second/floor-past` nil values 1.1 x the floors apart; `second/no-meas` meas.txt removed, `second/cut-meas` cut short, `second/empty-value` one value emptied (each by a stand-in for ngspice): the run breaks (exit 2); `second/no-raw` second.py on a missing file | `second/inside` ecrl_inv's extracted bench as production runs it; `second/inside-e_cycle-up`, `second/inside-e_cycle-down`, `second/inside-e_in-up`, `second/inside-e_in-down`, `second/inside-e_up-up`, `second/inside-e_up-down`, `second/inside-e_down-up`, `second/inside-e_down-down`, `second/inside-e_hold-up`, `second/inside-e_hold-down`, `second/inside-recovered-up`, `second/inside-recovered-down`, `second/inside-ramp_return-up`, `second/inside-ramp_return-down`, `second/inside-q_pc-up`, `second/inside-q_pc-down`, `second/inside-delay_mean-up`, `second/inside-delay_mean-down`, `second/inside-delay_max-up`, `second/inside-delay_max-down`, `second/inside-delay_count-up`, `second/inside-delay_count-down`, `second/inside-balance-up`, `second/inside-balance-down` 0.98 % apart; `second/inside-row`; `second/floor-inside` 0.9 x the floors | tests/gates/second.sh |
| the figures against known answers: the given case c-delay-ka (`spice/ka.py case`: its README's figures, from Ye & Roy §5.1) and the closed form of a power-clock into R and C (`spice/ka.py deck`, six points in spice/Makefile `ka`) | within 0.5 % (the case's tolerance for a sampled trapezoid) | `ka-case/past-e_cycle-up`, `ka-case/past-e_cycle-down`, `ka-case/past-e_in-up`, `ka-case/past-e_in-down`, `ka-case/past-recovered-up`, `ka-case/past-recovered-down`, `ka-case/past-q_pc-up`, `ka-case/past-q_pc-down`, `ka-case/past-delay_mean-up`, `ka-case/past-delay_mean-down` each of the case's figures 1.02 x the tolerance off, above and below; `ka-case/no-figure`, `ka-case/figure-twice`, `ka-case/no-tolerance` the README garbled, `ka-case/no-spec` the spec missing (refused); `ka-case/short-wave` the wave cut at 60 %, `ka-case/garbled-wave` one time garbled (senrec measure refuses them) | `ka-case/figures` senrec measure on the case's wave; `ka-case/closed-form` the closed form against the README; `ka-case/inside-e_cycle-up`, `ka-case/inside-e_cycle-down`, `ka-case/inside-e_in-up`, `ka-case/inside-e_in-down`, `ka-case/inside-recovered-up`, `ka-case/inside-recovered-down`, `ka-case/inside-q_pc-up`, `ka-case/inside-q_pc-down`, `ka-case/inside-delay_mean-up`, `ka-case/inside-delay_mean-down` 0.98 x the tolerance; `ka/*` senrec measure and second.py on each known-answer deck | tests/gates/second.sh, spice/Makefile (test) |
| inconsistent input to senrec measure and senrec fit and to their second code path (spice/second.py's spec reader, which every bench's deck is built through, and `second.py fit`): the given case c-measure-input and the project's cases (tests/cases/measure-input: c-delay-ka's spec with one change each, its second line saying what must happen; results of c-measure-input's sweep with one changed) | refused with file:line and the inconsistency, a non-zero exit, no result left (an earlier one removed): a spec key other than line, output and cycledata twice; a current or voltage column on two lines; an output pin or cycle twice; cycledata bits not 0/1 or of unequal width; no cell, corner, vdd, T or cycles; hold_T + 2 > period_T; a power-clock phase outside 0..period_T, an input's outside 0..period_T + 1; an output phase outside 0..period_T, without a power-clock line of it where there are some, or not 0 with an edge line; a fit over results of more than one cell, corner, fault or vdd, a ramp time twice, a key missing or twice. The case's two runs with figures within its README's tolerance (0.5 %) and 0.1 % | `measure-input/case-readme-no-row`, `measure-input/case-readme-row-twice`, `measure-input/case-readme-no-figure`, `measure-input/case-line-twice`, `measure-input/case-second-line-twice`, `measure-input/case-phase7`, `measure-input/case-second-phase7`, `measure-input/case-fit-corner`, `measure-input/case-second-fit-corner`, `measure-input/case-fit-fault`, `measure-input/case-second-fit-fault`, `measure-input/case-fit-vdd`, `measure-input/case-second-fit-vdd`, `measure-input/spec-cycle-bits`, `measure-input/second-spec-cycle-bits`, `measure-input/spec-cycle-twice`, `measure-input/second-spec-cycle-twice`, `measure-input/spec-cycle-width`, `measure-input/second-spec-cycle-width`, `measure-input/spec-edge-past`, `measure-input/second-spec-edge-past`, `measure-input/spec-hold-past`, `measure-input/second-spec-hold-past`, `measure-input/spec-in-phase-past`, `measure-input/second-spec-in-phase-past`, `measure-input/spec-key-twice`, `measure-input/second-spec-key-twice`, `measure-input/spec-no-T`, `measure-input/second-spec-no-T`, `measure-input/spec-no-cell`, `measure-input/second-spec-no-cell`, `measure-input/spec-no-corner`, `measure-input/second-spec-no-corner`, `measure-input/spec-no-cycles`, `measure-input/second-spec-no-cycles`, `measure-input/spec-no-vdd`, `measure-input/second-spec-no-vdd`, `measure-input/spec-out-no-clock`, `measure-input/second-spec-out-no-clock`, `measure-input/spec-out-phase-past-down`, `measure-input/second-spec-out-phase-past-down`, `measure-input/spec-out-phase-past-up`, `measure-input/second-spec-out-phase-past-up`, `measure-input/spec-pc-phase-below`, `measure-input/second-spec-pc-phase-below`, `measure-input/spec-pc-phase-past`, `measure-input/second-spec-pc-phase-past`, `measure-input/spec-pin-twice`, `measure-input/second-spec-pin-twice`, `measure-input/spec-vcol-twice`, `measure-input/second-spec-vcol-twice`, `measure-input/fit-cell`, `measure-input/second-fit-cell`, `measure-input/fit-key-twice`, `measure-input/second-fit-key-twice`, `measure-input/fit-no-key`, `measure-input/second-fit-no-key`, `measure-input/fit-T-twice`, `measure-input/second-fit-T-twice`, `measure-input/fit-odd-first`, `measure-input/second-fit-odd-first` (the case's refused runs, each through senrec and second.py; the case's README garbled: a row removed, a row twice, a figure removed; each spec case refused, through both; the fit cases, through both) | `measure-input/case-measure`, `measure-input/case-fit`, `measure-input/case-fit-second`, `measure-input/spec-edge-inside`, `measure-input/second-spec-edge-inside`, `measure-input/spec-hold-inside`, `measure-input/second-spec-hold-inside`, `measure-input/spec-in-phase-inside`, `measure-input/second-spec-in-phase-inside`, `measure-input/spec-out-phase-inside-down`, `measure-input/second-spec-out-phase-inside-down`, `measure-input/spec-out-phase-inside-up`, `measure-input/second-spec-out-phase-inside-up`, `measure-input/spec-pc-phase-inside`, `measure-input/second-spec-pc-phase-inside`, `measure-input/spec-pc-phase-zero`, `measure-input/second-spec-pc-phase-zero` (the case's runs with figures: c-delay-ka's spec, the sweep by senrec fit and second.py fit; each spec case at the edge of a rule: hold_T 2 in period_T 4, a power-clock of phase 4 and 0, an input of phase 5, outputs of phase 4 and 0 without a power-clock line, an edge bench's output 0) | tests/gates/measure_input.sh |
| deliberate faults in senrec (tests/cases/mutants: a sed edit each, applied to a copy of the source of src/ its first line names and built there: the measure, the fit, sim-check's levels, the least pin access) | each caught by a check CI runs: the given case c-delay-ka, the gate groups order and senrec, or ecrl_inv's bench and its second code path (the cheapest first) | `mutant/balance-first`, `mutant/balance-last`, `mutant/balance-least`, `mutant/balance-spread-swapped`, `mutant/charge-on-hold`, `mutant/class-reversed`, `mutant/delay-falling-edge`, `mutant/delay-from-ramp-start`, `mutant/drawn-is-net`, `mutant/energy-doubled`, `mutant/fit-residual-first`, `mutant/fit-residual-last`, `mutant/fit-residual-least`, `mutant/fit-slowest-is-fastest`, `mutant/level-high-first`, `mutant/level-high-last`, `mutant/level-low-last`, `mutant/level-low-least`, `mutant/level-resolve-high-last`, `mutant/level-resolve-low-first`, `mutant/recovered-inverted` | `mutant/none` the copy built without an edit passes them all | tests/gates/second.sh |
| Magic against klayout-pex (`KPEX_WITHIN` of tests/run_block_sim.sh) | within 45 % | `kpex/past` 45.1 % | `kpex/inside` 44.9 % | tests/gates/senrec.sh |
| the specification's numbers copied into the project (`tests/check_spec_values.py`) | equal to the specification's | `spec/past-corner` a corner's Vdd; `spec/past-limit` a §8 limit; `spec/past-limit6` a §6 limit; `spec/past-column6` a §6 target in the wrong column | `spec/inside` the project's copies | tests/run_block_sim.sh |
| the narrow channel pitch of the template | >= 0.395 um (the kit's rules) | `pitch/past` 0.39 | `pitch/inside` 0.395 | tests/run_unit.sh |

## Blocks (specification §2.9, §8)

| gate | limit | just past (must fail) | just inside (must pass) | runs in |
|---|---|---|---|---|
| legal placement (`check_placement`) | no overlap | `placement/past` one cell moved one site onto its neighbour | the blocks' own placement | tests/run_block.sh |
| cells flipped about the y axis in a block (tests/run_block.sh) | OpenROAD's count of the cells optimize_mirroring flipped (DPL-0020) = those the place step left + put back (reports/block.md); the DEF's flipped instances = those left; none whose LEF lacks SYMMETRY Y | `flipped/past` the serial adder's DEF with u_x (ecrl_and2) FN; `flipped/past-left`, `flipped/past-put-back` the place step's count left, put back one more; `flipped/past-openroad` OpenROAD's count one more; `flipped/past-no-unflip` the un-flip step's line missing from the place log | `flipped/inside-*` the blocks | tests/run_block.sh |
| the place step's un-flip (`block/flow/unflip.tcl`, after OpenROAD's `optimize_mirroring`, which does not read SYMMETRY) | every cell flipped about the y axis whose LEF lacks SYMMETRY Y put back, one whose LEF has it left | `unflip/past` the placed serial adder with a cell of an N row flipped to MY, one of an FS row to R180 and a fill to MY: the two cells put back, the fill left, check_placement passes | `unflip/inside` only the fill flipped: nothing put back | tests/run_block.sh |
| detailed routing | 0 violations | `drt/past` the router stopped after one iteration: one violation left, no DEF | `drt/inside-*` the blocks | tests/run_block.sh |
| the kit's deep LVS of a block | match | `block-lvs/past-*` a strap Via2 removed, two phases' straps exchanged, Metal3 over two strap tracks in a cell, a wire cut, the VDD pin removed | `block-lvs/inside-*` the blocks | tests/run_block.sh |
| supply pins | VDD and VSS in the DEF's pins and the CDL's ports | `supply/past-def` the DEF without its VSS pin; `supply/past-cdl` the CDL without its VSS port | `supply/inside-*` the blocks | tests/run_block.sh |
| a cell's Metal3 beside the block's straps (the power step) | 0.21 um (M3.b) | `block-strap-m3/past` 0.205 um | `block-strap-m3/inside` 0.21 um | tests/run_block.sh |
| a power-clock bar under the Via2 landings (the power step) | covers the landing | `block-strap-bar/past` 0.005 um short | `block-strap-bar/inside` ending at it | tests/run_block.sh |
| the extraction's ports and transistors | as the block's CDL | `extract/past-port-*` a CDL without VSS; `extract/past-device-*` one transistor more | `extract/inside-*` | tests/run_block_sim.sh |
| the block's function after extraction | every rail in every hold window | `block-function/past` the adder with u_p's input rails exchanged | `block-function/inside-*` every design and point | tests/run_block_sim.sh |

## CI and the unmet list (specification §9)

| gate | limit | just past (must fail) | just inside (must pass) | runs in |
|---|---|---|---|---|
| CI's time | 60 minutes on 2 cores (§9.2): an unmet row | `citime/past` 3601 s on 2 cores: the row listed | `citime/inside` 3600 s: no row; `citime/cores` 3601 s on 3 cores: no row | tests/gates/ci.sh |
| the unmet list (`scripts/unmet.py`) | a check that did not run is a row; an unbuilt item that is built is stale | `unmet/stale` an item whose proof holds; `unmet/not-run` a build with no runs: its checks listed as not run; `unmet/lvs-only-not-run` no LVS-only run: its §2.12 row; `unmet/lvs-only-fail` one LVS-only case failed: a row of its cell, and the cells no case covered named | `unmet/inside` an item not built: listed | tests/gates/ci.sh |
| the unmet list's §2.9 rows (`scripts/unmet.py`) | a library cell counts as in a routed block only when a design of block/designs.txt whose place step counted it (metrics/place.txt, whatever the instances are named) has a DEF, DRT 0, DRC 0 and deep LVS match; a design that did not is a row | for each design alone: `unmet/block-def-*` its DEF removed; `unmet/block-drt-*` DRT 1; `unmet/block-drc-*` DRC 1; `unmet/block-lvs-*` LVS mismatch; `unmet/block-place-*` its place metrics removed; `unmet/block-garbled-*` its DRC result without a number: each its row, its cells in the no-block row, the other design's not | `unmet/block-inside` both designs signed off, one placing nsrb_buf as rev_chain6 does: their cells in no §2.9 row | tests/gates/ci.sh |
| the CI summary's verdict (`scripts/ci_summary.sh`) | every stage's count as expected, none zero | `summary/not-run` a build where nothing ran | the run itself | tests/gates/ci.sh |
| a KLayout script that stops (`template.fail`; KLayout exits 0 on `raise SystemExit('text')`) | exit 1 with its message | `klayout-exit/past` a template number that is not a number; `klayout-exit/nan` one that is nan | `klayout-exit/inside` the template itself | tests/gates/klayout.sh |
| the release (`scripts/release.sh`) | the unmet list empty (§9.1) | `release/past` one row: refused, named; `release/not-run` no list | `release/inside` no row: cut | tests/gates/ci.sh |
| the README's figures (`scripts/readme_figures.py --check`, `make readme`; `docs/readme-figures.txt`) | each figure of the README's table equal to the cell of the file it is read from, one row matching; no figure in the README outside the table, or in `cells/library.txt`'s comments, but the consts, each held by its source | `readme/past-readme-up`, `readme/past-readme-down` ecrl_and2's mos_tt balance in the README one step of its last digit above (below) the report's; `readme/past-report-up`, `readme/past-report-down` the report's the same; `readme/past-last-row` the table's last row alone changed; `readme/row-missing`, `readme/two-rows` the report's row removed (doubled); `readme/report-missing` reports/block.md removed; `readme/column-missing` a column renamed; `readme/garbled` a report row with a cell missing; `readme/count` a line added to cells/library.txt; `readme/untied` a figure written into the README's prose; `readme/untied-bare` one in cells/library.txt's comments; `readme/const-drift` the specification's 60 minutes changed; `readme/no-spec` the specification missing; `readme/no-table` the table's end marker removed; `readme/write-garbled` `--write` on a garbled report: the README untouched | `readme/inside` the copy as committed; `readme/write` `--write` on a stale row gives the committed README | tests/gates/readme.sh |
