
## Circuits

Hand schematics of the dual-rail, security and converter cells: `cells/<cell>/<cell>.cdl`
(header: paper section and the choices made where the text is silent) and `<cell>.yaml`.

### Pin roles
- `PC` / `PC1` is the cell's own power-clock; `PCn` is the phase n-1 after it (four-phase:
  `PC3` = two phases later, high in the cell's wait phase, used by reset devices (ecrl_and2
  resets through PC3 and `PC2`, the next phase, in series: both are up only while PC1 ramps down
  and waits); `PC4` = the previous phase, e.g. CAL's CX). Six-phase cells: `PC5` = phase-2,
  `PC6` = phase-1 (Ye & Roy's IS = Phi(i-2), ISbar = Phi(i+1), C = Phi(i+2), Cbar = Phi(i-1)).
- In a block (block/*.v, Use case 4) a cell whose own phase is k takes, on its pin `PCn`, the
  block's phase net `PC((k + n - 2) mod P + 1)` of P phases. nsrb_buf at stage i of the six-phase
  chain (Ye & Roy sec.4, Fig.6(c)): `PC1` = Phi(i) (input and set-up gates' source), `PC2` =
  Phi(i+1) = ISbar (gate of the isolation pmos MPI), `PC3` = Phi(i+2) = C (gate of the control
  nmos MNC), `PC5` = Phi(i-2) = IS (gate of the isolation nmos MNI), `PC6` = Phi(i-1) = Cbar (gate
  of the control pmos MPC); its `z`/`zb` take the next stage's output y(i+1). ecrl_and2 on phase k:
  `PC1` = Phi(k), `PC2` = Phi(k+1), `PC3` = Phi(k+2); ecrl_inv's (and ecrl_and2d's) `PC` = Phi(k).
- tamper_pc: `mon` is the monitored phase-1 line (a signal pin), `PC1` the clean reference.
  Two stages: a ratioed cross-coupled pmos pair on `PC2` with the sense nmos directly on its
  nodes (gate `mon` 0.50u against gate `PC1` 0.30u, 5:3) decides during `PC2`'s ramp while
  `mon` and `PC1` hold; an ECRL buffer on `PC3` reads it, so `flag`/`flagb` are valid in `PC3`'s
  hold (one phase after the decision; reset by `PC1`). Detection threshold: `flag` = 1 when the
  hold level of `mon` is below about 0.82 x `PC1`, i.e. 0.97-0.99 V at 1.2 V (simulated trip
  0.974 V mos_tt, 0.993 V mos_ss, 0.946 V mos_ff); quiet at 1.2 and 1.14 V (5 % droop), flags at
  0.84 V (30 % droop). The ratioed stage draws static current while `PC1` is high (about
  0.3-0.5 pJ per cycle, more with a healthy line than a drooped one).

### Waveforms (spice/pclock.inc, the only definition)
Four-phase: wait T, ramp up T, hold T, ramp down T; six-phase: ramp T, hold 2T, ramp T, low 2T.
Phase k ramps up at k*T (+ cycle * period). Bench inputs are `pcdata` lines shaped like the
previous phase whose data enable changes only while that phase is low.

### Benches and harness
- `spice/benches/<bench>.yaml`: the cell, data per cycle, outputs and their phase, the pair the
  swap fault exchanges (`swap:`), the isolation devices and the net their gates are tied to for
  the isolation fault (`iso:`).
- `spice/bench.py` writes the ngspice deck (cell netlist from `senrec spice`), the Icarus testbench
  (same input sequence, `lib/senrec.v`) and the window file. `spice/run_bench.sh` runs all three.
  A bench's `noise:` (trng_bit) is a current of Gaussian samples (`rms`, every `step`, joined
  linearly) from a fixed `seed`, written as a PWL source: ngspice's own `trnoise` seeds itself from
  the process id (neither `.options seed`, `set rndseed` nor `setseed` fixed it in ngspice 45), so
  runs differed in their bits and in their run time (5 to over 25 CPU minutes post-layout).
- `senrec sim-check` (src/sim/simcheck.cpp): a rail is 1 in a hold window when its minimum is
  >= 0.9 Vdd, 0 when its maximum is <= 0.1 Vdd; every rail must equal the Verilog model bit for bit
  (`resolve` mode, trng_bit: every pair must be full-swing complementary). Energy per cycle is the
  net energy flow (integral of v*i over VDD, every power-clock and input line) over the
  steady-state cycles. Exit 0 pass, 3 functional failure.
- `make -C spice -j$(nproc) test`: every bench at mos_tt and mos_ss, the swap and isolation faults
  (must exit 3), and the harness self-tests in `tests/cases/circuits/`. `make -C spice report`
  writes `reports/circuits.md`.

### Block benches (block/sim/<design>.yaml, spice/block_bench.py)
- A block bench names the design's dual-rail inputs (phase and data; an input that `follows`
  another carries the same data), its outputs and their phase, its function (`accumulate_xor`:
  s(c) = a(c) xor s(c-1), the serial adder; `delay`: y(c) = a(c), the chain, whose six stages
  each take one phase of the same period), its defined start and its static reference.
- The chain's last set-up gate takes `z`/`zb`, the output of a seventh stage that is not there:
  the bench drives them as a copy of y's data shaped like the phase after PC6 (phase 7, phase 1 of
  the next period), as nsrb_buf's own bench drives its z.
- The serial adder has no reset: the bench drives s(-1) = 0 through a switch during the warm-up
  period and lets go before cycle 0 (docs/design.md).
- In a block an ECRL gate's output is loaded by the gates it drives, not by a capacitor alone:
  the pair benches (below) load each dual-rail logic cell with the cell it drives.

### Pair benches (spice/pairs/<cell>.yaml, `next:` in spice/bench.py)
A cell (10 fF per rail) drives the inputs of the cell it drives in the blocks, one phase later
(10 fF per rail too): ecrl_inv drives ecrl_inv (u_r drives u_s in the serial adder), ecrl_and2
drives ecrl_and2 (u_p drives u_x) on a, the driven cell's b a line of its own. The driven cell's
pins are `n_<pin>` in the deck, its power-clock on a source of its own, so the pair's energy is
counted line by line; the Verilog testbench instantiates both models and the harness checks both
cells' outputs. Run at the typ and slow corners of specification §3 (bench.py takes a
cornerMOSlv.lib section or a tech/corners.txt corner), in the schematic and after extraction, over
the ramp sweep; the fit, E(1 us) <= E(10 ns) and the §6 ratios are targets (spice/targets.txt,
`senrec targets`; the unmet ones in spice/unmet.txt). A cell bench with a capacitor load cannot
see a loss that happens in the driven gate: the former ecrl_and2 reset its outputs into its own
clock through two nmos gated by the next two phases, which lifted its low output to about 0.37 V
while its clock ramped down and the driven gate held, and the driven gate's pull-down then
conducted from its clock to VSS for a fixed part of the ramp (schematic pair, typ: 23.9 / 20.7 /
55.0 fJ per cycle at T = 10 ns / 100 ns / 1 us; 14 fJ alone at 10 ns, where the bench saw
nothing).

### ecrl_inv and ecrl_and2d: a drain to the cell's own clock
An ECRL output follows its clock down only to the pmos threshold (about 0.3 V): the rail that was
high keeps it through the low phase, and the next evaluation starts from it when the data repeats.
Both cells add, beside each pmos load, nmos from the rail to the cell's own clock gated by the
input rails that make that rail high (ecrl_inv: MU1 out-[inb]-PC, MU2 outb-[in]-PC; ecrl_and2d:
the pull-down network's dual, y-[a]-u-[b]-PC, yb-[ab]-u, yb-[bb]-PC). While the clock is low the
inputs rise and empty both rails, the will-be-low one to VSS through the pull-down and the
will-be-high one into the clock (at 0 V); in the evaluation and the hold the drain conducts only
from the clock to the rail it raises, and in the recovery its gate is low. No reset, no path to
VSS, and the clock charge no longer depends on the data's history:

| ecrl_inv, schematic, T = 10 ns | 2N-2N2P (before) | with the drain, cross-coupled nmos kept | with the drain (the cell) |
|---|---|---|---|
| clock charge, data repeated / changed | 12.5 / 20.0 fC | 21.7 / 21.7 fC | 19.7 / 19.7 fC |
| E per cycle alone, mos_tt | 4.6 fJ | 2.1 fJ | 1.5 fJ |
| E per cycle of the pair, typ, T = 10 ns / 100 ns / 1 us | 9.75 / 6.31 / 4.74 fJ | 4.39 / 2.77 / 2.23 fJ | 3.37 / 2.01 / 1.57 fJ |

After extraction (6 sites, knots rung): balance 6.2 % / 6.4 % (mos_tt / mos_ss; the device order
of the CDL, mirrored about the pmos pair; 12.5 % with the plain order), 1.73 fJ per cycle at
10 ns, 0.91 fJ at 1 us; the pair 4.05 / 2.35 / 1.90 fJ at typ and 4.14 / 2.32 / 3.65 fJ at slow
(T = 10 ns / 100 ns / 1 us): at 125 C the leakage of the holds grows with T and the E(T) fit
leaves 28.8 % (20.4 % at typ; the schematic pair at slow 33 %, an unmet row). Against the kit's
sg13g2_inv_1 (specification §6, both given data with every transition equally often): the ratios
are in reports/energy.md, "Against the kit's cells", from the run that wrote it. Driven by ecrl_and2, whose
reset lifts the low input rail while the inverter holds, the drain is a second path that
conducts: in the serial adder PC3's hold (u_r) draws 165 fJ per bit at T = 1 us, against 96 fJ
with the former inverter (reports/block.md); the cure is in the AND2, not the inverter.

ecrl_and2d (10 devices, one power-clock) is the same idea for the AND2: its schematic pair
falls with T (4.24 / 2.77 / 2.45 fJ typ) where ecrl_and2's grows (23.9 / 20.7 / 55.0 fJ), at a
balance of 5.0 % / 5.2 %. Each input rail gates a pull-down device and a drain device that share
no diffusion node, and the routing ladder finds no routing for it (cells/outside.txt, the CDL's
header), so ecrl_and2 stays the library's AND2 and its pair targets stay unmet.

### Verilog models (lib/senrec.v)
A power-clock port is 1 during that clock's hold phase. Outputs are valid only then and X
otherwise (lpal_inv with mode = 0 keeps its outputs; conv_dr2c is static). Each model captures
its dual-rail inputs while they are valid and forgets them at the end of its own hold.

### ecrl_and2: a clock charge independent of the inputs
The balance figure (docs/design.md, "Balance") compares the charge each clock phase delivers per
cycle across input combinations with the same history class. The former 9-device AND2 (the
fully connected CVSL network, PC3 resets on y and yb and a third PC3 nmos MND on yb as its
"dummy") spread by 29.8 % in the schematic, for three reasons found with per-line charges:
1. **Stale inner node** (input lines, 29 %): with a=1, b=0 the series node n1 hangs on the rising
   yb, rises to about 0.8 V and floats once the inputs fall; nothing clears it. In the next
   cycle b's and ab's gates see it (1.41 fC instead of 1.17 fC each).
2. **n1 on the rising output only for a=1, b=0** (PC1, +1.8 fC of 25 fC).
3. **Two resets on yb, one on y** (PC1 and PC3: the reset overlaps PC1's ramp, so a rising yb
   fights twice the current of a rising y: +3.4 fC).

The balanced form (cells/ecrl_and2/ecrl_and2.cdl, 16 devices, pins a ab b bb y yb PC1 PC2 PC3):
- a dummy node x fully connected the other way (yb-[ab]-x, y-[a]-x), so the rising output carries
  exactly one inner node for every input and every input rail drives the same gates;
- every node (y, yb, n1, x) reset by two identical nmos in series, gates PC3 and PC2, the outputs
  to PC1 and the inner nodes to VSS: every node is at 0 when the inputs ramp.

A reset gated by PC3 alone (the former cell, and this cell's first, 12-device form) is balanced
(2.4 % schematic, 3.1 % extracted) but conducts against PC1's ramps: PC3 falls while PC1 rises
with the pull-down on, and rises while PC1 falls with the high rail's pmos on, so the energy grows
with the ramp time (17 fJ at 10 ns, 1.1 pJ at 1 us; the former cell 1.2 pJ) and the E(T) fit fails
(98 % > 30 %). Without any reset the cell is adiabatic (3 fJ) but the |Vtp| left on the last high
rail makes the charge depend on the previous output (50-60 %). PC2 AND PC3 are both up only from
PC1's ramp down to the inputs' ramp; then the inputs are low (no pull-down path) and a rail reset
into PC1 follows PC1 down with no path to VSS. Results (T = 10 ns):

| | schematic tt / ss | extracted tt / ss |
|---|---|---|
| balance (bench) | 2.8 % / 2.9 % | 6.6 % / 6.7 % |
| balance, all 16 input transitions | 3.3 % / 3.4 % | 6.7 % / 6.9 % |
| energy per cycle | 11.5 fJ / 12.3 fJ | 14.1 fJ / 14.8 fJ |
| `dummy` fault (x branch: MX1, MX2, MRX, MRX2) | 16.9 % | 18.7 % |

E(T) fit over 1 ns .. 1 us: residual 8.8 % (mos_tt) and 9.6 % (mos_ss) extracted. At T = 1 ns the
extracted cell misses the 0.9 Vdd swing in some hold windows (a sweep point, reported, not
asserted). What is left in the schematic comes from yb and x having one source/drain fewer than
y and n1 (MN4 and MN2 have no partner). An always-off nmos from yb to x evens that (0.23 % with
PC3-only resets), but its gate must be at VSS, and the template routes no gate to a rail: with the
tie structure that needs (two more devices) the 15-device PC3-only form is proved unroutable
(stage 2, every placement tried at 14, 16 and 18 sites).

Layout: 20 sites, second routing stage (docs/design.md). The extracted balance depends on the
routing, which depends on the width and the CDL's device order: seven distinct layouts gave
6.6 % to 22 %, most with y's wiring heavier than yb's (y has MN4's drain more); the CDL keeps the
order of the best one. (The 12-device form: 3.1 % at 16 sites, 21 % at 14 where the ab pin wire
spanned the cell.)

Tried and dropped: equalisers gated by PC3 (n1-x, y-yb) instead of resets (5-6 %, the inner nodes
are not equal); a PC3-gated yb-x link (5.9 %); a pmos gated by PC1 as the always-off device
(2.0 %, a PC1 gate load); widths in place of the missing device (the input rails then drive
different gate areas: 4-8 %); a Metal1/GatPoly length-matching term for the twin pins in the
router's wire-length solve (no better: 14.5 %).

### ecrl_xor2: three balanced AND2s
The users ask for "an XOR built from three dual-rail AND2s". The cell now instantiates the
balanced 16-device ecrl_and2 three times at device level (48 devices): P = a.bb and Q = ab.b on
PC1 (each the AND2 with one input's rails swapped), R = pb.qb on PC2 (its resets on PC4 then PC3,
its outputs reset to PC2); y is R's NAND rail (the XOR), valid in PC2's hold phase. Schematic,
T = 10 ns, all four input combinations measured (spice/benches/ecrl_xor2.yaml, 10 cycles):

| form | balance mos_tt | balance mos_ss | E/cycle mos_tt | returned / up, ramps alone (the figure then called recovered) |
|---|---|---|---|---|
| three 9-device AND2s (27 devices, before) | 20.1 % | - | 42.9 fJ | 17 % |
| three balanced AND2s (48 devices) | 2.75 % | 2.59 % | 26.6 fJ | 68 % |

The dummy fault deletes stage R's constant-capacitance branch (R alone loads PC2, and the
balance is taken per phase): 12.6 % in the schematic. Deleting stage P's branch gives only 8.1 %
(P shares PC1 with Q). Layout: nine parts, three per AND2 (cells/parts/ecrl_ld: the pmos pair and
the output resets; ecrl_dum: node x and its reset; ecrl_pdn: the pull-down network and n1's
reset), 86 sites, DRC- and LVS-clean; the extracted balance is 18.5 % / 23.9 % (cells/outside.txt).

### scrb_buf and scrb_tg6: energy that grows with the ramp time
Laid out (composed cells, docs/design.md) and swept over T for the first time, both cells use
more energy per cycle the slower the ramp, in the schematic as in the extracted cell:

| cell | T = 10 ns | 100 ns | 1 us |
|---|---|---|---|
| scrb_buf, schematic (mos_tt) | 15.2 fJ | 81.1 fJ | 794 fJ |
| scrb_buf, extracted | 24.0 fJ | 83.8 fJ | 793 fJ |
| scrb_tg6, schematic | 57.5 fJ | 511 fJ | 5080 fJ |
| scrb_tg6, extracted | 64.5 fJ | 515 fJ | 5081 fJ |

Per line and per sixteenth of a cycle (scrb_buf, T = 1 us): PC1 delivers about 490 fJ during its
own ramp down, while the charged rail y follows it back through the restoration path. In
four-phase timing the reset MR (gate PC3, to VSS) turns on during that ramp (PC3 ramps up while
PC1 ramps down), so current flows PC1 -> restoration gate -> m -> MPC -> y -> MR -> VSS for the
whole ramp: a crowbar whose energy is proportional to T, like cal_inv's and puf_bit's. The series
reset to PC1 of ecrl_and2 (MR y-PC3-mr, MRR mr-PC2-PC1) was tried in the schematic: the rail then
recovers into PC1, but the other rail's reset now connects it to PC1 while its keeper MK (gate y,
high) holds it at VSS, so the crowbar moves there (72 fJ at 100 ns, 524 fJ at 1 us). A reset that
acts only after PC1 has returned to 0 (PC3's hold) and never during PC1's ramps needs a gate
signal the four clock phases do not give an nmos; the keeper, added for charge sharing, is part
of the problem. The cells stay outside the library until the circuit is changed.
