
## Circuits

Hand schematics of the dual-rail, security and converter cells (issue 3): `cells/<cell>/<cell>.cdl`
(header: paper section and the choices made where the text is silent) and `<cell>.yaml`.

### Pin roles
- `PC` / `PC1` is the cell's own power-clock; `PCn` is the phase n-1 after it (four-phase:
  `PC3` = two phases later, high in the cell's wait phase, used by reset devices; `PC4` = the
  previous phase, e.g. CAL's CX). Six-phase cells: `PC5` = phase-2, `PC6` = phase-1 (Ye & Roy's
  IS = Phi(i-2), ISbar = Phi(i+1), C = Phi(i+2), Cbar = Phi(i-1)).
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

### Verilog models (lib/senrec.v)
A power-clock port is 1 during that clock's hold phase. Outputs are valid only then and X
otherwise (lpal_inv with mode = 0 keeps its outputs; conv_dr2c is static). Each model captures
its dual-rail inputs while they are valid and forgets them at the end of its own hold.
