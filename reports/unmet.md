# Unmet figures

Generated at the end of `make test` (scripts/unmet.py; specification §9.1): every row of §1, check of §2 per cell and corner, fault of §2.8 and target of §6 and §8, and every deliverable of the requirements, that is not met or not built yet, with the figure measured. *since*: the commit that first listed the row, or for a measured row the last commit that changed its sources. A check that did not run is a row. `make release` refuses while this list holds a row.

**86 rows.**

| # | § | item | measured | required | since |
|---|---|---|---|---|---|
| 1 | §1 | ecrl_and2d: outside the library (no-layout) | the routing ladder finds no routing (every rung at 11 sites, 47 CPU minutes; no better at 14 to 20 sites or with six times the knots budget): each input rail gates one device of the pull-down and one of the drain to the own clock, and no two devices of a gate share a diffusion node. Its schematic meets what ecrl_and2 misses with the gate it drives: E(1 us) <= E(10 ns) and a falling E(T) on the pair (schematic, typ: 4.24 / 2.77 / 2.45 fJ per cycle at T = 10 ns / 100 ns / 1 us, ecrl_and2 23.9 / 20.7 / 55.0), balance 5.0 % / 5.2 % (mos_tt / mos_ss) | in the library, §2 at every corner of §3 | 0664768 |
| 2 | §1.1 | row §1.1: ecrl_inv | ecrl_inv: §2.4, §5.2 | every cell in the library, §2 at every corner of §3 | 0664768 |
| 3 | §1.2 | row §1.2: ecrl_and2 | ecrl_and2: §2.4, §2.6, §2.8, §5.2, §6 | every cell in the library, §2 at every corner of §3 | dd3aee9 |
| 4 | §1.3 | row §1.3: scrb_buf | scrb_buf outside the library (laid-out): composed of five two-rail parts (30 sites since the routing ladder lays in_tg2 out at 6 sites; the figures here were measured at 32; cells/parts/in_tg2, iso_p2, kr2, cross_p2, rst_tg2), DRC 0, LVS match, pin access 2, clean with the power-clock straps drawn, harness passes at mos_tt/mos_ss (T = 10 ns), balance 6.3 % / 6.5 % (bound 10 %), swap, iso and dummy faults caught; but its energy grows with the ramp time (extracted 20 fJ at T = 10 ns, 84 fJ at 100 ns, 795 fJ at 1 us mos_tt; the schematic 15 / 81 / 794 fJ), so the E(T) fit is 97 % off (bound 30 %): the reset MR (gate PC3, to VSS) conducts against PC1's falling ramp through the restoration path (a circuit finding, as cal_inv) | every cell in the library, §2 at every corner of §3 | 65a81bf |
| 5 | §1.4 | row §1.4: scrb_tg6 | scrb_tg6 outside the library (laid-out): composed of five two-rail parts (32 sites since the routing ladder lays in_tg2 out at 6 sites; the figures here were measured at 34; cells/parts/in_tg2, iso_tg2, kr2, cross_p2, rst_tg2), DRC 0, LVS match, pin access 2, clean with the power-clock straps drawn, harness passes at mos_tt/mos_ss (T = 10 ns), balance 6.3 % / 6.5 %, swap, iso and dummy faults caught; but its energy grows with the ramp time (extracted 64 fJ at T = 10 ns, 516 fJ at 100 ns, 5.1 pJ at 1 us; the schematic 58 / 511 / 5080 fJ), so the E(T) fit fails (99 % off): its reset and restoration paths conduct between clock phases (a circuit finding) | every cell in the library, §2 at every corner of §3 | 65a81bf |
| 6 | §1.5 | row §1.5: nsrb_buf | nsrb_buf: §2.4 | every cell in the library, §2 at every corner of §3 | 65a81bf |
| 7 | §1.6 | row §1.6: cal_inv | cal_inv outside the library (laid-out): energy grows with the ramp time (0.09 pJ at T = 100 ns, 0.9 pJ at 1 us, the schematic too): the CX-gated pull-down conducts against the rising power-clock for the whole ramp, so E(T) does not fit a/T + b (a circuit finding) | every cell in the library, §2 at every corner of §3 | 4ddce40 |
| 8 | §1.7 | row §1.7: lpal_inv | lpal_inv outside the library (laid-out): twin rails bring the extracted balance to 6.9 % (mos_tt) / 7.1 % (mos_ss), bound 10 %, but at mos_ss the cell fails the harness for T <= 3 ns (the schematic at 1 and 3 ns too, also with every device at 1.2 um), so its mos_ss E(T) fit is 70 % off (bound 30 %) | every cell in the library, §2 at every corner of §3 | d82cddc |
| 9 | §1.8 | row §1.8: ecrl_xor2 | ecrl_xor2 outside the library (no-layout): the block's power-clock straps (tech/template.txt strap_tracks 3..8) leave a composed cell four Metal3 tracks, and a power-clock wire fits only two of them (2 and 9, where its Via2 lands on the bars): PC2 and PC3 reach every part of its three AND2s, PC1 those of P and Q, PC4 those of R, so its parts (cells/parts/ecrl_ld, ecrl_dum, ecrl_pdn, three per AND2; senrec compose: proved infeasible) or any split of them need three to four power-clock wires side by side besides the inputs a/ab/b/bb that P and Q share; as one 48-device cell the placer finds no placement within its budget. Before the straps (ten Metal3 tracks) it was laid out DRC- and LVS-clean, with an extracted balance of 18.5 % / 23.9 % (bound 10 %) | every cell in the library, §2 at every corner of §3 | 8ccd0c6 |
| 10 | §1.9 | row §1.9: puf_bit | puf_bit: §2.4, §2.5, §2.6, §2.7, §2.8, §2.9, §2.12 | every cell in the library, §2 at every corner of §3 | 4ddce40 |
| 11 | §1.10 | row §1.10: trng_bit | trng_bit: §2.4, §2.7, §2.8, §2.9, §2.12 | every cell in the library, §2 at every corner of §3 | 4ddce40 |
| 12 | §1.11 | row §1.11: tamper_pc | tamper_pc: §2.4, §2.5, §2.7, §2.8, §2.9, §2.12 | every cell in the library, §2 at every corner of §3 | dd3aee9 |
| 13 | §1.12 | row §1.12: inv buf tiehi tielo fill1 fill2 fill4 decap | inv: §2.4, §2.9, §2.12; buf: §2.4, §2.9, §2.12; tiehi: §2.4, §2.9, §2.12; tielo: §2.4, §2.9, §2.12; fill1: §2.4; fill2: §2.4; fill4: §2.4; decap: §2.4, §2.9, §2.12 | every cell in the library, §2 at every corner of §3 | 4ddce40 |
| 14 | §1.13 | row §1.13: conv_c2dr conv_dr2c | conv_c2dr: §2.4, §2.5, §2.6, §2.8, §2.9, §2.12; conv_dr2c: §2.4, §2.5, §2.6, §2.8, §2.9, §2.12 | every cell in the library, §2 at every corner of §3 | 1ccb9d4 |
| 15 | §1.14 | row §1.14 | not built: no cell | in the library, §2 at every corner of §3 | e6219ac |
| 16 | §1.15 | row §1.15 | not built: no cell | in the library, §2 at every corner of §3 | e6219ac |
| 17 | §2.4 | §2.4 harness or DC test, §2.5 fit, §2.7 balance at typ_1p20V_25C: inv, buf, tiehi, tielo, decap, fill1, fill2, fill4, ecrl_inv, puf_bit, trng_bit, conv_dr2c, conv_c2dr, ecrl_and2, tamper_pc, nsrb_buf | not run: the cell benches run at mos_ss, mos_tt (Vdd 1.2 V, 27 C) | every corner of §3 | b5d230f |
| 18 | §2.4 | §2.4 harness or DC test, §2.5 fit, §2.7 balance at slow_1p08V_125C: inv, buf, tiehi, tielo, decap, fill1, fill2, fill4, ecrl_inv, puf_bit, trng_bit, conv_dr2c, conv_c2dr, ecrl_and2, tamper_pc, nsrb_buf | not run: the cell benches run at mos_ss, mos_tt (Vdd 1.2 V, 27 C) | every corner of §3 | b5d230f |
| 19 | §2.4 | §2.4 harness or DC test, §2.5 fit, §2.7 balance at fast_1p32V_m40C: inv, buf, tiehi, tielo, decap, fill1, fill2, fill4, ecrl_inv, puf_bit, trng_bit, conv_dr2c, conv_c2dr, ecrl_and2, tamper_pc, nsrb_buf | not run: the cell benches run at mos_ss, mos_tt (Vdd 1.2 V, 27 C) | every corner of §3 | b5d230f |
| 20 | §2.4 | ecrl_and2: the harness after extraction at mos_tt.1n | fails (FAIL ecrl_and2 mos_tt fault=none: 10 windows, 4 failing; high >= 1.0463 V, low <= 0.0124 V; E/cycle 23.464 fJ) | pass; high >= 0.9 Vdd, low <= 0.1 Vdd | e6219ac |
| 21 | §2.4 | ecrl_and2: the harness after extraction at mos_ss.1n | fails (FAIL ecrl_and2 mos_ss fault=none: 10 windows, 10 failing; high >= 0.8608 V, low <= 0.0190 V; E/cycle 24.496 fJ) | pass; high >= 0.9 Vdd, low <= 0.1 Vdd | e6219ac |
| 22 | §2.4 | nsrb_buf: the harness after extraction at mos_tt.1n | fails (FAIL nsrb_buf mos_tt fault=none: 8 windows, 8 failing; high >= 0.8336 V, low <= 0.4764 V; E/cycle 24.206 fJ) | pass; high >= 0.9 Vdd, low <= 0.1 Vdd | e6219ac |
| 23 | §2.4 | nsrb_buf: the harness after extraction at mos_ss.1n | fails (FAIL nsrb_buf mos_ss fault=none: 8 windows, 8 failing; high >= 0.6189 V, low <= 0.7402 V; E/cycle 27.286 fJ) | pass; high >= 0.9 Vdd, low <= 0.1 Vdd | e6219ac |
| 24 | §2.4 | puf_bit_n: the harness after extraction at mos_tt.1n | fails (FAIL puf_bit_n mos_tt fault=none: 6 windows, 6 failing; high >= 0.6061 V, low <= 0.4554 V; E/cycle 21.515 fJ; ones 0 of 6) | pass; high >= 0.9 Vdd, low <= 0.1 Vdd | e6219ac |
| 25 | §2.4 | puf_bit_n: the harness after extraction at mos_ss.1n | fails (FAIL puf_bit_n mos_ss fault=none: 6 windows, 6 failing; high >= 0.5314 V, low <= 0.4383 V; E/cycle 21.204 fJ; ones 0 of 6) | pass; high >= 0.9 Vdd, low <= 0.1 Vdd | e6219ac |
| 26 | §2.4 | puf_bit_p: the harness after extraction at mos_tt.1n | fails (FAIL puf_bit_p mos_tt fault=none: 6 windows, 6 failing; high >= 0.7026 V, low <= 0.3601 V; E/cycle 19.186 fJ; ones 0 of 6) | pass; high >= 0.9 Vdd, low <= 0.1 Vdd | e6219ac |
| 27 | §2.4 | puf_bit_p: the harness after extraction at mos_ss.1n | fails (FAIL puf_bit_p mos_ss fault=none: 6 windows, 6 failing; high >= 0.5931 V, low <= 0.3691 V; E/cycle 19.321 fJ; ones 0 of 6) | pass; high >= 0.9 Vdd, low <= 0.1 Vdd | e6219ac |
| 28 | §2.4 | tamper_pc: the harness after extraction at mos_ss.1n | fails (FAIL tamper_pc mos_ss fault=none: 8 windows, 8 failing; high >= 1.0472 V, low <= 0.0054 V; E/cycle 48.399 fJ) | pass; high >= 0.9 Vdd, low <= 0.1 Vdd | e6219ac |
| 29 | §2.4 | trng_bit: the harness at every T of §4.3 | run at T = 10 ns only | every T of §4.3 | b15efa5 |
| 30 | §2.5 | conv_c2dr at mos_ss: E(T) = a/T + b | worst residual 94.9 % | <= 30 % | 1ccb9d4 |
| 31 | §2.5 | conv_c2dr at mos_tt: E(T) = a/T + b | worst residual 97.8 % | <= 30 % | 1ccb9d4 |
| 32 | §2.5 | conv_dr2c at mos_ss: E(T) = a/T + b | worst residual 98.2 % | <= 30 % | 1ccb9d4 |
| 33 | §2.5 | conv_dr2c at mos_tt: E(T) = a/T + b | worst residual 98.5 % | <= 30 % | 1ccb9d4 |
| 34 | §2.5 | puf_bit_n at mos_ss: E(T) = a/T + b | worst residual 93.2 % | <= 30 % | 022fbb4 |
| 35 | §2.5 | puf_bit_n at mos_tt: E(T) = a/T + b | worst residual 97.4 % | <= 30 % | 022fbb4 |
| 36 | §2.5 | puf_bit_p at mos_ss: E(T) = a/T + b | worst residual 94.0 % | <= 30 % | 022fbb4 |
| 37 | §2.5 | puf_bit_p at mos_tt: E(T) = a/T + b | worst residual 97.6 % | <= 30 % | 022fbb4 |
| 38 | §2.5 | tamper_pc at mos_ss: E(T) = a/T + b | worst residual 99.4 % | <= 30 % | dd3aee9 |
| 39 | §2.5 | tamper_pc at mos_tt: E(T) = a/T + b | worst residual 99.4 % | <= 30 % | dd3aee9 |
| 40 | §2.6 | conv_c2dr at mos_ss: E(1 us) against E(10 ns) | 302 fJ against 12.2 fJ (24.76x) | E(1 us) <= E(10 ns) | 1ccb9d4 |
| 41 | §2.6 | conv_c2dr at mos_tt: E(1 us) against E(10 ns) | 912 fJ against 16.8 fJ (54.24x) | E(1 us) <= E(10 ns) | 1ccb9d4 |
| 42 | §2.6 | conv_dr2c at mos_ss: E(1 us) against E(10 ns) | 3.42e+03 fJ against 63.2 fJ (54.10x) | E(1 us) <= E(10 ns) | 1ccb9d4 |
| 43 | §2.6 | conv_dr2c at mos_tt: E(1 us) against E(10 ns) | 4.51e+03 fJ against 75.2 fJ (59.98x) | E(1 us) <= E(10 ns) | 1ccb9d4 |
| 44 | §2.6 | puf_bit_n at mos_ss: E(1 us) against E(10 ns) | 271 fJ against 14.5 fJ (18.64x) | E(1 us) <= E(10 ns) | 022fbb4 |
| 45 | §2.6 | puf_bit_n at mos_tt: E(1 us) against E(10 ns) | 926 fJ against 19.2 fJ (48.14x) | E(1 us) <= E(10 ns) | 022fbb4 |
| 46 | §2.6 | puf_bit_p at mos_ss: E(1 us) against E(10 ns) | 271 fJ against 12.8 fJ (21.16x) | E(1 us) <= E(10 ns) | 022fbb4 |
| 47 | §2.6 | puf_bit_p at mos_tt: E(1 us) against E(10 ns) | 923 fJ against 17.5 fJ (52.81x) | E(1 us) <= E(10 ns) | 022fbb4 |
| 48 | §2.6 | ecrl_and2: ecrl_and2.pair-sch.e1u_le_e10n.typ | 2.302 (5.501e-14 / 2.39e-14) | E(1 us) <= E(10 ns) | 8399012 |
| 49 | §2.6 | ecrl_and2: ecrl_and2.pair-sch.e1u_le_e10n.slow | 1.875 (3.916e-14 / 2.089e-14) | E(1 us) <= E(10 ns) | 8399012 |
| 50 | §2.6 | ecrl_and2: ecrl_and2.pair-magic.e1u_le_e10n.typ | 1.795 (5.318e-14 / 2.962e-14) | E(1 us) <= E(10 ns) | 8399012 |
| 51 | §2.6 | ecrl_and2: ecrl_and2.pair-magic.e1u_le_e10n.slow | 1.498 (3.889e-14 / 2.596e-14) | E(1 us) <= E(10 ns) | 8399012 |
| 52 | §2.7 | puf_bit: balance of the clock charge over the input classes | not asserted by its bench (puf_bit_n, puf_bit_p) | <= 10 % | 022fbb4 |
| 53 | §2.7 | trng_bit: balance of the clock charge over the input classes | not asserted by its bench (trng_bit) | <= 10 % | b15efa5 |
| 54 | §2.7 | tamper_pc: balance of the clock charge over the input classes | not asserted by its bench (tamper_pc) | <= 10 % | ace038b |
| 55 | §2.8 | puf_bit: faults | not built: an inner node or the isolation gate cut; a dummy-branch device deleted | each caught for its own reason | 022fbb4 |
| 56 | §2.8 | trng_bit: faults | not built: an inner node or the isolation gate cut; a dummy-branch device deleted | each caught for its own reason | b15efa5 |
| 57 | §2.8 | conv_dr2c: faults | not built: a dummy-branch device deleted | each caught for its own reason | 022fbb4 |
| 58 | §2.8 | conv_c2dr: faults | not built: inputs swapped | each caught for its own reason | 022fbb4 |
| 59 | §2.8 | ecrl_and2: faults | not built: an inner node or the isolation gate cut | each caught for its own reason | dde29ca |
| 60 | §2.8 | tamper_pc: faults | not built: inputs swapped; an inner node or the isolation gate cut; a dummy-branch device deleted | each caught for its own reason | ace038b |
| 61 | §2.9 | cells in no routed block: inv, buf, tiehi, tielo, decap, puf_bit, trng_bit, conv_dr2c, conv_c2dr, tamper_pc | not placed in a block that signed off | placed and routed by OpenROAD, DRC 0, deep LVS match | 6cb3f86 |
| 62 | §2.10 | liberty | not built: Liberty at every corner of §3 (lib/senrec_<corner>.lib) from our own ngspice runs: none written | built | e6219ac |
| 63 | §2.10 | timing-checks | not built: the Verilog models' $setuphold and $width checks of the power-clocked cells: their specify blocks name the paths only | built | e6219ac |
| 64 | §2.10 | datasheets | not built: a one-page datasheet per cell, with PUF bias and random-bit balance from Monte Carlo: none written | built | e6219ac |
| 65 | §2.11 | kit-area-delay | not built: area and delay of the dual-rail, security and converter cells beside the kit's cell of the same function (§6 gives energy only): not reported | built | e6219ac |
| 66 | §2.12 | two ports exchanged in the .SUBCKT line a block reads: inv, buf, tiehi, tielo, decap, puf_bit, trng_bit, conv_dr2c, conv_c2dr, tamper_pc | not built: in no routed block (a cell's own LVS pairs ports by name, so only a block that connects the cell by position sees it) | LVS fails each, for its reason | 6cb3f86 |
| 67 | §3 | block-sta | not built: the blocks timed at the three corners with the RC rules of §3: not timed | built | e6219ac |
| 68 | §4.4 | sdc | not built: the SDC of each block from the one waveform definition: none written | built | e6219ac |
| 69 | §5.2 | ecrl_inv: ecrl_inv.pair-sch.fit.slow | 0.3315 | <= 30 % | 8399012 |
| 70 | §5.2 | ecrl_and2: ecrl_and2.pair-sch.fit.typ | 0.5748 | <= 30 % | 8399012 |
| 71 | §5.2 | ecrl_and2: ecrl_and2.pair-sch.fit.slow | 0.4988 | <= 30 % | 8399012 |
| 72 | §5.2 | ecrl_and2: ecrl_and2.pair-magic.fit.typ | 0.4636 | <= 30 % | 8399012 |
| 73 | §5.2 | ecrl_and2: ecrl_and2.pair-magic.fit.slow | 0.3834 | <= 30 % | 8399012 |
| 74 | §5.3 | liberty-checks | not built: the Liberty checks (one arc per cell re-simulated between table points within 10 %, every entry type against an independent simulation, a halved delay caught): no Liberty to check | built | e6219ac |
| 75 | §6 | ecrl_and2: ecrl_and2.kit.10n | 1.873 (1.398e-14 / 7.466e-15) | ECRL AND2/NAND2; T = 10 ns; <= 1.0x | 8399012 |
| 76 | §6 | ecrl_and2: ecrl_and2.kit.100n | 1.504 (1.134e-14 / 7.539e-15) | ECRL AND2/NAND2; T = 100 ns; <= 0.75x | 8399012 |
| 77 | §6 | generator: ecrl_maj3 beside - | not routed: the 12-device majority (tests/cases/gen/unmet): stage 0 proves its placements unroutable (30 placements, 12 to 20 sites), each of the two jumpers placements takes 230 s to prove unroutable at 12 sites and the knots placements run out of their budget (about 45 s each); the whole ladder would take about 35 CPU minutes, more than CI's share on 2 cores, so it is not in make gen | no wider than the kit's cell of the same function and transistor count | dd3aee9 |
| 78 | §6 | nsrb-kit | not built: the next-stage-controlled reversible buffer against sg13g2_inv_1 (<= 1.0x with 95 % recovered at 10 ns, <= 0.5x at 100 ns): not a target yet (recovered 81.5 % at 10 ns, mos_tt, reports/energy.md) | built | e6219ac |
| 79 | §8.1 | every-cell-block | not built: a block that uses every library cell: the two blocks use ecrl_and2, ecrl_inv and nsrb_buf (and the fills) | built | e6219ac |
| 80 | §8.2 | serial_adder: serial_adder.e1u_le_e10n | 7.069 (3.103e-13 / 4.389e-14) | E(1 us) <= E(10 ns) | 857f65e |
| 81 | §8.3 | serial_adder: serial_adder.static_100n | 0.9137 (4.738e-14 / 5.185e-14) | at most 0.5x its static reference at T = 100 ns | 857f65e |
| 82 | §8.4 | rev_chain6: rev_chain6.recovered_150n | 0.905 | recovered fraction >= 95 % at T = 150 ns | 857f65e |
| 83 | §8.4 | rev_chain6: rev_chain6.e1u_half_e10n | 0.7723 (8.834e-14 / 1.144e-13) | E(1 us) <= 0.5 x E(10 ns) | 857f65e |
| 84 | §9.2 | CI on a clean clone | 87 min 11 s on 2 cores | within 60 minutes on 2 cores | - |
| 85 | the requirements, CI | opensta | not built: OpenSTA reads the Liberty file: no Liberty | built | e6219ac |
| 86 | the requirements, use case 3 | sizing-loop | not built: the sizing loop (widths against a weighted energy/delay/area objective, every candidate recorded, the final point replayed by CI): the cells are hand-sized | built | e6219ac |
