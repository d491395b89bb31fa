# Blocks

Written by `make block` (block/report.py) from the run folders `build/block/<design>/`: the
designs of `block/designs.txt` placed, power-clock-strapped and routed by OpenROAD
(`block/flow/`), the merged GDS filled from the cells' own GDS, the kit's DRC
(`run_drc.py --no_density`) and LVS (`run_lvs.py --run_mode=deep`, judged from its output)
against a CDL written from the design's Verilog and the cells' hand CDLs.

| design | die (um) | core (um) | rows | utilisation | instances | flipped about y (MY, R180): left / put back | wire length (um) | PC straps / Via2 | DRT violations | DRC errors | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| serial_adder | 48.00 x 20.16 | 34.56 x 10.08 | 2 | 0.500 | ecrl_and2 3, ecrl_inv 2, fill1 4, fill2 2, fill4 16 | 0 / 2 | 204.42 | 8 / 11 | 0 | 0 | match |
| rev_chain6 | 63.36 x 25.20 | 48.00 x 15.12 | 3 | 0.600 | fill1 4, fill2 4, fill4 27, nsrb_buf 6 | 0 / 1 | 355.22 | 18 / 36 | 0 | 0 | match |

Wall time per step (s, one core per step; this machine):

| design | 1_floorplan | 2_place | 3_power | 4_route | 5_gds | cdl | 6_drc | 7_lvs |
|---|---|---|---|---|---|---|---|---|
| serial_adder | 0.7 | 0.5 | 0.6 | 16.7 | 6.7 | 0.6 | 66.3 | 15.9 |
| rev_chain6 | 0.4 | 0.6 | 0.6 | 32.7 | 8.0 | 0.3 | 66.5 | 15.6 |

Damaged copies of the merged GDS (klayout/block_damage.py), each to be caught by the block's LVS:

| design | damage | LVS | what |
|---|---|---|---|
| serial_adder | via2_removed | mismatch | Via2 at 20.4,6.93 (ecrl_and2 PC1) removed |
| serial_adder | straps_swapped | mismatch | straps at y 6.510 and 6.930 exchanged between the spines at x 5.040 and 6.000 |
| serial_adder | m3_in_cell | mismatch | Metal3 over strap tracks 5 and 6 in cell ecrl_and2 |
| serial_adder | wire_cut | mismatch | Metal2 segment (23.18,11.45;23.38,19.53) cut at 23.28,15.49 |
| serial_adder | vdd_pin_removed | mismatch | 1 VDD label(s) and 1 pin shape(s) removed |
| rev_chain6 | via2_removed | mismatch | Via2 at 17.52,13.23 (nsrb_buf PC2) removed |
| rev_chain6 | straps_swapped | mismatch | straps at y 6.510 and 6.930 exchanged between the spines at x 5.040 and 6.000 |
| rev_chain6 | m3_in_cell | mismatch | Metal3 over strap tracks 5 and 6 in cell nsrb_buf |
| rev_chain6 | wire_cut | mismatch | Metal2 segment (49.58,11.87;49.78,24.25) cut at 49.68,18.06 |
| rev_chain6 | vdd_pin_removed | mismatch | 1 VDD label(s) and 1 pin shape(s) removed |

## After extraction

Written by `make block-sim` (tests/run_block_sim.sh). The merged GDS extracted flat by Magic
(the kit's magicrc, coupling capacitance) and simulated by the block bench
(`spice/block_bench.py`, block/sim/<design>.yaml): the power-clocks of specification §4.1
(spice/pclock.inc), a 14-bit input sequence, 5 fF on every output rail, the corners of
tech/corners.txt. Function: every output rail in every hold window against the design's
function (>= 0.9 Vdd, <= 0.1 Vdd, specification §2.4). Energies per cycle of the steady-state
cycles (one bit per period, so per bit too), over every line (power-clocks, inputs, VDD):
*E* net, *drawn* the positive part of v*i per line, *recovered* 1 - E / drawn (specification
§5.5); *ramps up / returned / holds* the net energy of the ramped lines while rising, falling
and holding (returned / up beside it, ramps alone). *kpex*: the same bench on the klayout-pex
extraction (its 2.5D engine, the independent second path). *static*: the same function from
the kit's cells at the same throughput (spice/static_ref.py: serial adder sg13g2_xor2_1 +
sg13g2_dfrbpq_1, the chain one sg13g2_dfrbpq_1; clock period 4T / 6T, 0.15 ns edges, the same
data and start, 5 fF on Q).

| design | corner | T | function (levels) | E fJ | drawn fJ | recovered | ramps up / returned / holds fJ (returned/up) | kpex E fJ (kpex/Magic) | static E fJ | E / static |
|---|---|---|---|---|---|---|---|---|---|---|
| serial_adder | typ_1p20V_25C | 10n | PASS (1.1996 / 0.0466 V) | 43.9 | 255.1 | 82.8 % | 213.8 / 175.6 / 5.6 (82.2 %) | 34.6 (0.79) | 51.3 | 0.86 |
| serial_adder | typ_1p20V_25C | 100n | PASS (1.2000 / 0.0188 V) | 47.4 | 260.4 | 81.8 % | 209.2 / 177.6 / 15.6 (84.9 %) | 40.3 (0.85) | 51.9 | 0.91 |
| serial_adder | typ_1p20V_25C | 150n | PASS (1.2000 / 0.0180 V) | 54.3 | 267.5 | 79.7 % | 208.4 / 177.8 / 23.6 (85.3 %) | 48.3 (0.89) | 52.1 | 1.04 |
| serial_adder | typ_1p20V_25C | 1u | PASS (1.2000 / 0.0142 V) | 310.2 | 523.6 | 40.7 % | 205.6 / 178.3 / 282.8 (86.7 %) | 333.4 (1.07) | 54.8 | 5.67 |
| serial_adder | slow_1p08V_125C | 10n | PASS (1.0794 / 0.0538 V) | 37.8 | 207.1 | 81.7 % | 173.9 / 140.8 / 4.6 (81.0 %) | 29.0 (0.77) | 41.4 | 0.91 |
| rev_chain6 | typ_1p20V_25C | 10n | PASS (1.1606 / 0.0079 V) | 114.4 | 976.4 | 88.3 % | 607.2 / 561.5 / 68.7 (92.5 %) | 70.1 (0.61) | 37.3 | 3.07 |
| rev_chain6 | typ_1p20V_25C | 100n | PASS (1.1697 / 0.0011 V) | 93.9 | 971.3 | 90.3 % | 599.5 / 571.0 / 65.3 (95.2 %) | 59.4 (0.63) | 37.8 | 2.49 |
| rev_chain6 | typ_1p20V_25C | 150n | PASS (1.1712 / 0.0008 V) | 92.2 | 970.6 | 90.5 % | 598.6 / 571.7 / 65.2 (95.5 %) | 58.5 (0.63) | 38.0 | 2.43 |
| rev_chain6 | typ_1p20V_25C | 1u | PASS (1.1777 / 0.0001 V) | 88.3 | 968.5 | 90.9 % | 595.1 / 573.6 / 66.7 (96.4 %) | 57.0 (0.65) | 40.7 | 2.17 |
| rev_chain6 | slow_1p08V_125C | 10n | PASS (1.0398 / 0.0094 V) | 107.9 | 803.4 | 86.6 % | 500.9 / 451.7 / 58.5 (90.2 %) | 65.2 (0.60) | 30.1 | 3.58 |

Per line (fJ per cycle, Magic; net = up + hold - returned + low, the low part is 0 where the line sits at 0 V): T = 10n and T = 1u.

| design | T | line | net | drawn | ramp up | hold | returned |
|---|---|---|---|---|---|---|---|
| serial_adder | 10n | VDD | 0.1 | 8.1 | - | - | - |
| serial_adder | 10n | PC1 | -1.1 | 56.5 | 56.5 | -22.1 | 35.5 |
| serial_adder | 10n | PC2 | 13.1 | 59.3 | 55.5 | 3.3 | 45.8 |
| serial_adder | 10n | PC3 | 7.6 | 58.9 | 53.9 | 5.0 | 51.2 |
| serial_adder | 10n | PC4 | 28.5 | 63.7 | 39.3 | 24.4 | 35.1 |
| serial_adder | 10n | a | -1.3 | 4.3 | 4.1 | -1.6 | 3.8 |
| serial_adder | 10n | ab | -3.1 | 4.4 | 4.4 | -3.4 | 4.1 |
| serial_adder | 1u | VDD | 0.1 | 7.6 | - | - | - |
| serial_adder | 1u | PC1 | -5.0 | 51.5 | 51.5 | -22.1 | 34.4 |
| serial_adder | 1u | PC2 | 126.4 | 173.5 | 52.6 | 120.5 | 46.8 |
| serial_adder | 1u | PC3 | 166.5 | 218.7 | 53.8 | 164.9 | 52.2 |
| serial_adder | 1u | PC4 | 26.6 | 63.7 | 39.1 | 24.6 | 37.0 |
| serial_adder | 1u | a | -1.3 | 4.2 | 4.1 | -1.7 | 3.7 |
| serial_adder | 1u | ab | -3.1 | 4.4 | 4.4 | -3.4 | 4.1 |
| rev_chain6 | 10n | VDD | -0.0 | 28.2 | - | - | - |
| rev_chain6 | 10n | PC1 | -32.8 | 102.8 | 86.8 | -40.1 | 79.5 |
| rev_chain6 | 10n | PC2 | 26.9 | 175.0 | 105.1 | 19.7 | 97.9 |
| rev_chain6 | 10n | PC3 | 22.7 | 173.8 | 108.4 | 14.1 | 99.9 |
| rev_chain6 | 10n | PC4 | 17.3 | 168.2 | 106.7 | 9.9 | 99.3 |
| rev_chain6 | 10n | PC5 | 14.0 | 162.5 | 102.1 | 6.1 | 94.3 |
| rev_chain6 | 10n | PC6 | 65.5 | 149.7 | 86.0 | 58.5 | 78.9 |
| rev_chain6 | 10n | a | -1.8 | 3.1 | 3.1 | -1.5 | 3.4 |
| rev_chain6 | 10n | ab | -2.2 | 2.4 | 2.4 | -2.1 | 2.5 |
| rev_chain6 | 10n | z | 1.9 | 4.3 | 2.3 | 2.0 | 2.4 |
| rev_chain6 | 10n | zb | 2.8 | 6.2 | 4.2 | 2.0 | 3.5 |
| rev_chain6 | 1u | VDD | 0.1 | 27.8 | - | - | - |
| rev_chain6 | 1u | PC1 | -36.9 | 101.9 | 84.7 | -40.2 | 81.4 |
| rev_chain6 | 1u | PC2 | 22.6 | 173.8 | 103.1 | 19.3 | 99.8 |
| rev_chain6 | 1u | PC3 | 17.7 | 172.3 | 106.1 | 13.7 | 102.1 |
| rev_chain6 | 1u | PC4 | 12.5 | 166.8 | 104.6 | 9.6 | 101.6 |
| rev_chain6 | 1u | PC5 | 9.7 | 161.3 | 99.9 | 5.9 | 96.1 |
| rev_chain6 | 1u | PC6 | 62.2 | 148.6 | 84.7 | 58.0 | 80.6 |
| rev_chain6 | 1u | a | -1.9 | 3.2 | 3.1 | -1.5 | 3.5 |
| rev_chain6 | 1u | ab | -2.3 | 2.4 | 2.4 | -2.1 | 2.6 |
| rev_chain6 | 1u | z | 1.9 | 4.3 | 2.3 | 2.0 | 2.4 |
| rev_chain6 | 1u | zb | 2.7 | 6.1 | 4.1 | 2.0 | 3.5 |

Targets (block/sim/targets.txt, `senrec targets`; the unmet ones are listed in block/sim/unmet.txt and printed at the end of CI):

| verdict | target | measured |
|---|---|---|
| met | serial_adder.function.typ.10n: specification §8.2 "simulated after extraction at T = 10 ns, 100 ns and 1 us (typ) and 10 ns (slow): function, levels as §2.4" | PASS |
| met | serial_adder.function.typ.100n: specification §8.2 "simulated after extraction at T = 10 ns, 100 ns and 1 us (typ) and 10 ns (slow): function, levels as §2.4" | PASS |
| met | serial_adder.function.typ.1u: specification §8.2 "simulated after extraction at T = 10 ns, 100 ns and 1 us (typ) and 10 ns (slow): function, levels as §2.4" | PASS |
| met | serial_adder.function.slow.10n: specification §8.2 "simulated after extraction at T = 10 ns, 100 ns and 1 us (typ) and 10 ns (slow): function, levels as §2.4" | PASS |
| met | rev_chain6.function.typ.10n: specification §8.2 "simulated after extraction at T = 10 ns, 100 ns and 1 us (typ) and 10 ns (slow): function, levels as §2.4" | PASS |
| met | rev_chain6.function.typ.100n: specification §8.2 "simulated after extraction at T = 10 ns, 100 ns and 1 us (typ) and 10 ns (slow): function, levels as §2.4" | PASS |
| met | rev_chain6.function.typ.1u: specification §8.2 "simulated after extraction at T = 10 ns, 100 ns and 1 us (typ) and 10 ns (slow): function, levels as §2.4" | PASS |
| met | rev_chain6.function.slow.10n: specification §8.2 "simulated after extraction at T = 10 ns, 100 ns and 1 us (typ) and 10 ns (slow): function, levels as §2.4" | PASS |
| unmet | serial_adder.e1u_le_e10n: specification §8.2 "E(1 us) <= E(10 ns)" | 7.069 (3.103e-13 / 4.389e-14) |
| met | rev_chain6.e1u_le_e10n: specification §8.2 "E(1 us) <= E(10 ns)" | 0.7723 (8.834e-14 / 1.144e-13) |
| unmet | serial_adder.static_100n: specification §8.3 "at most 0.5x its static reference at T = 100 ns" | 0.9137 (4.738e-14 / 5.185e-14) |
| met | serial_adder.static_10n: specification §8.3 "and below it at T = 10 ns" | 0.856 (4.389e-14 / 5.127e-14) |
| unmet | rev_chain6.recovered_150n: specification §8.4 "recovered fraction >= 95 % at T = 150 ns" | 0.905 |
| unmet | rev_chain6.e1u_half_e10n: specification §8.4 "E(1 us) <= 0.5 x E(10 ns)" | 0.7723 (8.834e-14 / 1.144e-13) |

Damage: the serial adder with u_p's input rails a/ab exchanged in its Verilog, placed, routed, extracted and simulated like the real one: function FAIL (`FAIL block_serial_adder typ_1p20V_25C fault=none: 14 windows, 8 failing; high >= -0.0055 V, low <= 1`).
