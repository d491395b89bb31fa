# Blocks

Written by `make block` (block/report.py) from the run folders `build/block/<design>/`: the
designs of `block/designs.txt` placed, power-clock-strapped and routed by OpenROAD
(`block/flow/`), the merged GDS filled from the cells' own GDS, the kit's DRC
(`run_drc.py --no_density`) and LVS (`run_lvs.py --run_mode=deep`, judged from its output)
against a CDL written from the design's Verilog and the cells' hand CDLs.

| design | die (um) | core (um) | rows | utilisation | instances | wire length (um) | PC straps / Via2 | DRT violations | DRC errors | LVS |
|---|---|---|---|---|---|---|---|---|---|---|
| serial_adder | 49.92 x 20.16 | 36.48 x 10.08 | 2 | 0.500 | ecrl_and2 3, ecrl_inv 2, fill1 4, fill2 2, fill4 17 | 181.76 | 8 / 11 | 0 | 0 | match |
| rev_chain6 | 63.36 x 25.20 | 48.00 x 15.12 | 3 | 0.600 | fill1 4, fill2 4, fill4 27, nsrb_buf 6 | 355.22 | 18 / 36 | 0 | 0 | match |

Wall time per step (s, one core per step; this machine):

| design | 1_floorplan | 2_place | 3_power | 4_route | 5_gds | cdl | 6_drc | 7_lvs |
|---|---|---|---|---|---|---|---|---|
| serial_adder | 0.1 | 0.1 | 0.1 | 6.8 | 2.5 | 0.1 | 30.4 | 5.5 |
| rev_chain6 | 0.1 | 0.1 | 0.2 | 10.9 | 2.0 | 0.1 | 25.8 | 6.6 |

Damaged copies of the merged GDS (klayout/block_damage.py), each to be caught by the block's LVS:

| design | damage | LVS | what |
|---|---|---|---|
| serial_adder | via2_removed | mismatch | Via2 at 22.32,6.93 (ecrl_and2 PC1) removed |
| serial_adder | straps_swapped | mismatch | straps at y 6.510 and 6.930 exchanged between the spines at x 5.040 and 6.000 |
| serial_adder | m3_in_cell | mismatch | Metal3 over strap tracks 5 and 6 in cell ecrl_and2 |
| serial_adder | wire_cut | mismatch | Metal2 segment (26.06,9.77;26.26,19.53) cut at 26.16,14.65 |
| rev_chain6 | via2_removed | mismatch | Via2 at 17.52,13.23 (nsrb_buf PC2) removed |
| rev_chain6 | straps_swapped | mismatch | straps at y 6.510 and 6.930 exchanged between the spines at x 5.040 and 6.000 |
| rev_chain6 | m3_in_cell | mismatch | Metal3 over strap tracks 5 and 6 in cell nsrb_buf |
| rev_chain6 | wire_cut | mismatch | Metal2 segment (49.58,11.87;49.78,24.25) cut at 49.68,18.06 |
