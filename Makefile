# senrec: build the library (`make`) and test it (`make test`). Safe with -j$(nproc).
# Stages per cell, each a target you can run and inspect alone (run folder build/<cell>/):
#   plan   build/<cell>/<cell>.plan.json   senrec place-route (CP-SAT placement + routing)
#   gds    build/<cell>/<cell>.gds         klayout/assemble.py (SG13_dev PCells + shapes)
#   drc    build/<cell>/drc.result         kit run_drc.py --no_density (full rule set)
#   lvs    build/<cell>/lvs.result         kit run_lvs.py against cells/<cell>/<cell>.cdl
#   pins   build/<cell>/pins.result        klayout/pin_access.py on the GDS alone
# e.g. `make build/inv/inv.gds`, `make drc-inv`, `make cell-inv` (all stages of one cell).
SHELL    := /bin/bash
ROOT     := $(abspath .)
B        := $(ROOT)/build
SENREC   := $(B)/cmake/senrec
export OMP_NUM_THREADS := 1   # ngspice: one thread per run, make runs them in parallel (spice/spiceinit.sh)
export SENREC_TEMPLATE := $(ROOT)/tech/template.txt
export PDK_ROOT ?= /opt/pdk
KLAYOUT  := scripts/klayout.sh
KIT_LEF  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
ST       := scripts/stamp.sh
# the kit's DRC and the check that a run held its full rule set (scripts/drc.sh)
DRC      := scripts/drc.sh scripts/drc_rules.py scripts/kit_drc_rules.tsv
CELLS    := $(shell grep -v "^\#" cells/library.txt)
# laid out but kept out of the library ('laid-out' in cells/outside.txt): they get the per-cell
# stage rules (`make cell-lpal_inv`), not the library targets; reports/cells.md lists them with
# their DRC and LVS, and the twin-rails check (`make twins`) uses lpal_inv
EXTRA    := $(shell awk '$$2 == "laid-out" {print $$1}' cells/outside.txt)
# cores for the parallel stages: nproc honours OMP_NUM_THREADS (exported above as 1 for ngspice),
# so ask it without (with it, every sub-make and the senrec build ran with -j1)
NPROC    := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)


.PHONY: pex post energy
.PHONY: all test cells checks report tools unit faults lvs-only abut flip gates release spice-test lef lef-test xor twins straps block block-sim gen readme clean $(addprefix cell-,$(CELLS)) \
        $(addprefix drc-,$(CELLS)) $(addprefix lvs-,$(CELLS)) $(addprefix pins-,$(CELLS))
.DELETE_ON_ERROR:

all: report

# ---- tools (installed / checked on first use) ----
tools: $(B)/tools.ok
$(B)/tools.ok: scripts/setup.sh
	bash scripts/setup.sh
	@mkdir -p $(B) && touch $@

$(SENREC): $(B)/tools.ok CMakeLists.txt $(shell find src -name '*.cpp' -o -name '*.h')
	cmake -S $(ROOT) -B $(B)/cmake -DCMAKE_PREFIX_PATH=/opt/or-tools -DCMAKE_BUILD_TYPE=Release > /dev/null
	+cmake --build $(B)/cmake -j$(NPROC)
	@touch $@

# ---- parts of composed cells (cells/parts/<part>.cdl/.yaml): routed like a cell, never a cell alone ----
PARTS    := $(basename $(notdir $(wildcard cells/parts/*.cdl)))
define PART_RULES
$(B)/parts/$(1)/$(1).plan.json: cells/parts/$(1).cdl cells/parts/$(1).yaml tech/template.txt $(SENREC)
	@mkdir -p $(B)/parts/$(1)
	$(ST) place-route $(SENREC) place-route --cdl cells/parts/$(1).cdl --sizes cells/parts/$(1).yaml --cell $(1) --out $(B)/parts/$(1)
endef
$(foreach p,$(PARTS),$(eval $(call PART_RULES,$(p))))
# a composed cell (`parts: [..]` in its generator input) is its parts' plans joined on Metal3
parts_of = $(shell sed -n 's/^parts: *\[\(.*\)\]/\1/p' cells/$(1)/$(1).yaml | tr ',' ' ')
part_plan = $(if $(wildcard cells/parts/$(1).cdl),$(B)/parts/$(1)/$(1).plan.json,$(B)/$(1)/$(1).plan.json)

# ---- per-cell stages ----
# the stages after the plan, for a cell NAME with run folder DIR and hand CDL: LAYOUT_RULES NAME,DIR,CDL
define LAYOUT_RULES
$(2)/$(1).gds: $(2)/$(1).plan.json klayout/assemble.py klayout/template.py
	$(ST) assemble $(KLAYOUT) -r klayout/assemble.py -rd plan=$$< -rd out=$$@
$(2)/drc.result: $(2)/$(1).gds $(DRC)
	$(ST) drc scripts/drc.sh $$< $(1) $(2)/drc $$@ || [ $$$$? = 1 ]
$(2)/lvs.result: $(2)/$(1).gds $(3) scripts/lvs.sh
	$(ST) lvs scripts/lvs.sh $$< $(3) $(1) $(2)/lvs $$@ || [ $$$$? = 1 ]
$(2)/pins.result: $(2)/$(1).gds klayout/pin_access.py
	$(ST) pin-access $(KLAYOUT) -r klayout/pin_access.py -rd gds=$$< -rd out=$$@ || [ -f $$@ ]
$(2)/pex/$(1).pex.sp: $(2)/$(1).gds $(3) scripts/extract.sh scripts/check_extracted.sh magic/extract.tcl
	$(ST) extract scripts/extract.sh $$< $(1) $(3) $(2)/pex
endef
define CELL_RULES
ifeq ($(strip $(call parts_of,$(1))),)
$(B)/$(1)/$(1).plan.json: cells/$(1)/$(1).cdl cells/$(1)/$(1).yaml tech/template.txt $(SENREC)
	@mkdir -p $(B)/$(1)
	$(ST) place-route $(SENREC) place-route --cdl cells/$(1)/$(1).cdl --sizes cells/$(1)/$(1).yaml --cell $(1) --out $(B)/$(1)
else
$(B)/$(1)/$(1).plan.json: cells/$(1)/$(1).cdl cells/$(1)/$(1).yaml tech/template.txt $(SENREC) $(foreach p,$(call parts_of,$(1)),$(call part_plan,$(p)) $(wildcard cells/parts/$(p).cdl))
	@mkdir -p $(B)/$(1)
	$(ST) compose $(SENREC) compose --cdl cells/$(1)/$(1).cdl --sizes cells/$(1)/$(1).yaml --cell $(1) --cells cells --build $(B) --out $(B)/$(1)
endif
$(call LAYOUT_RULES,$(1),$(B)/$(1),cells/$(1)/$(1).cdl)
drc-$(1): $(B)/$(1)/drc.result
lvs-$(1): $(B)/$(1)/lvs.result
pins-$(1): $(B)/$(1)/pins.result
cell-$(1): $(B)/$(1)/drc.result $(B)/$(1)/lvs.result $(B)/$(1)/pins.result
endef
$(foreach c,$(CELLS) $(EXTRA),$(eval $(call CELL_RULES,$(c))))

cells: $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds)
pex: $(foreach c,$(CELLS),$(B)/$(c)/pex/$(c).pex.sp)
checks: $(foreach c,$(CELLS),cell-$(c))

# ---- generator test cells (tests/cases/gen/<cell>.cdl and .yaml: the CDL and a generator input
#      holding only the pin order and power-clock phases): each routed by place-route's ladder alone,
#      laid out and checked by the kit's DRC and LVS like a library cell, in its run folder
#      build/gen/<cell>/; tests/run_gen.sh checks every row and writes reports/generator.md ----
GEN      := $(basename $(notdir $(wildcard tests/cases/gen/*.cdl)))
GB       := $(B)/gen
define GEN_RULES
$(GB)/$(1)/$(1).plan.json: tests/cases/gen/$(1).cdl tests/cases/gen/$(1).yaml tech/template.txt $(SENREC)
	@mkdir -p $(GB)/$(1)
	$(ST) gen-place-route $(SENREC) place-route --cdl tests/cases/gen/$(1).cdl --sizes tests/cases/gen/$(1).yaml --cell $(1) --out $(GB)/$(1)
$(call LAYOUT_RULES,$(1),$(GB)/$(1),tests/cases/gen/$(1).cdl)
endef
$(foreach c,$(GEN),$(eval $(call GEN_RULES,$(c))))
gen: $(foreach c,$(GEN),$(GB)/$(c)/drc.result $(GB)/$(c)/lvs.result $(GB)/$(c)/pins.result) tests/run_gen.sh tests/run_gen_gates.sh tests/cases/gen/expect.txt $(SENREC)
	$(ST) gen bash -c 'bash tests/run_gen.sh $(SENREC) $(GB) $(KIT_LEF) && bash tests/run_gen_gates.sh $(SENREC) $(GB) $(KIT_LEF)' 2>&1 | tee $(B)/gen.log; exit $${PIPESTATUS[0]}

# ---- abutment array: every cell beside every other, four orientations, rows sharing rails ----
#      (and the mixed rows: a cell flipped about the y axis beside an unflipped one, where the LEF allows it)
$(B)/abut/abut.gds: $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds) klayout/abut.py klayout/rows.py lib/senrec.lef
	@mkdir -p $(B)/abut
	$(KLAYOUT) -r klayout/abut.py -rd cells="$(CELLS)" -rd build=$(B) -rd lef=lib/senrec.lef -rd out=$@
$(B)/abut/drc.result: $(B)/abut/abut.gds $(DRC)
	$(ST) drc-abut scripts/drc.sh $< abut $(B)/abut/drc $@ || [ $$? = 1 ]
abut: $(B)/abut/drc.result
# every ordered pair N beside FN, FN beside N, FS beside S and S beside FS, whatever the LEF allows
# (the given case c-abut-flip):
# a DRC item only where the LEF forbids the flip (tests/run_flip.sh)
FLIP_CASE := inv buf ecrl_inv ecrl_and2 tiehi decap conv_dr2c puf_bit
flip: $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds) lib/senrec.lef klayout/abut.py klayout/rows.py tests/run_flip.sh tests/flip_pairs.py tests/flip_judge.py $(DRC)
	$(ST) flip bash tests/run_flip.sh $(B) "$(FLIP_CASE)" $(CELLS) 2>&1 | tee $(B)/flip.log; exit $${PIPESTATUS[0]}

# ---- LEF of the library (committed; written from the GDS) ----
lef: lib/senrec.lef
lib/senrec.lef: $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds) klayout/lef_writer.py cells/library.txt
	$(KLAYOUT) -r klayout/lef_writer.py -rd cells="$(CELLS)" -rd build=$(B) -rd out=$@
# the LEF against the GDS, OpenROAD reading it, and the committed LEF equal to the regenerated one
lef-test: lib/senrec.lef $(SENREC)
	$(SENREC) lef-check --lef lib/senrec.lef --build $(B) $(CELLS)
	$(ST) lef-test bash tests/run_lef.sh $(B) 2>&1 | tee $(B)/lef-test.log; exit $${PIPESTATUS[0]}

# ---- blocks (block/): each design of block/designs.txt placed, power-clock-strapped and routed by
#      OpenROAD (block/flow/1_floorplan .. 4_route), its merged GDS filled from the cells' own GDS
#      (klayout/def2gds.py), signed off by the kit's DRC and deep LVS against a CDL written from its
#      Verilog (block/flow/cdl.tcl); run folder build/block/<design>/, reports/block.md ----
BLOCKS   := $(shell awk '!/^\#/ && NF {print $$1}' block/designs.txt)
BB       := $(B)/block
OR       := openroad -exit -no_init
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
FLOW_TCL := block/flow/common.tcl tech/template.txt block/designs.txt lib/senrec.lef block/run.sh
# the cells a design instantiates (block/<design>.v: "cell name (" lines), and the fills
block_cells = $(sort $(shell block/cells.sh $(1)) fill1 fill2 fill4)
define BLOCK_RULES
$(BB)/$(1)/1_floorplan.odb: block/$(1).v block/flow/1_floorplan.tcl $(FLOW_TCL)
	@mkdir -p $(BB)/$(1)
	$(ST) block-floorplan block/run.sh $(BB)/$(1) 1_floorplan $(OR) block/flow/1_floorplan.tcl
$(BB)/$(1)/2_place.odb: $(BB)/$(1)/1_floorplan.odb block/flow/2_place.tcl block/flow/unflip.tcl
	$(ST) block-place block/run.sh $(BB)/$(1) 2_place $(OR) block/flow/2_place.tcl
$(BB)/$(1)/3_power.odb: $(BB)/$(1)/2_place.odb block/flow/3_power.tcl
	$(ST) block-power block/run.sh $(BB)/$(1) 3_power $(OR) block/flow/3_power.tcl
$(BB)/$(1)/$(1).def: $(BB)/$(1)/3_power.odb block/flow/4_route.tcl
	$(ST) block-route block/run.sh $(BB)/$(1) 4_route $(OR) block/flow/4_route.tcl
$(BB)/$(1)/$(1).gds: $(BB)/$(1)/$(1).def klayout/def2gds.py $(foreach c,$(call block_cells,$(1)),$(B)/$(c)/$(c).gds)
	$(ST) block-gds block/run.sh $(BB)/$(1) 5_gds $(KLAYOUT) -r klayout/def2gds.py -rd def=$$< \
	    -rd lefs="$(TECH_LEF) $(ROOT)/lib/senrec.lef" -rd build=$(B) -rd out=$$@
$(BB)/$(1)/$(1).cdl: block/$(1).v block/flow/cdl.tcl $(FLOW_TCL) $(foreach c,$(call block_cells,$(1)),cells/$(c)/$(c).cdl)
	@mkdir -p $(BB)/$(1)
	$(ST) block-cdl block/run.sh $(BB)/$(1) cdl $(OR) block/flow/cdl.tcl
$(BB)/$(1)/drc.result: $(BB)/$(1)/$(1).gds $(DRC)
	$(ST) block-drc block/run.sh $(BB)/$(1) 6_drc scripts/drc.sh $$< $(1) $(BB)/$(1)/drc $$@ || [ -f $$@ ]
$(BB)/$(1)/lvs.result: $(BB)/$(1)/$(1).gds $(BB)/$(1)/$(1).cdl scripts/lvs.sh
	$(ST) block-lvs block/run.sh $(BB)/$(1) 7_lvs scripts/lvs.sh $$< $(BB)/$(1)/$(1).cdl $(1) $(BB)/$(1)/lvs $$@ deep || [ -f $$@ ]
block-$(1): $(BB)/$(1)/drc.result $(BB)/$(1)/lvs.result
endef
$(foreach d,$(BLOCKS),$(eval $(call BLOCK_RULES,$(d))))
# the sign-off of every design and its damaged copies (tests/run_block.sh), then reports/block.md
block: $(foreach d,$(BLOCKS),block-$(d)) klayout/block_damage.py block/report.py
	$(ST) block-test bash tests/run_block.sh $(B) $(BLOCKS) 2>&1 | tee $(B)/block.log; exit $${PIPESTATUS[0]}

# ---- blocks after extraction (block/sim/<design>.yaml, `make block-sim`, part of `make test`): the
#      merged GDS extracted flat by Magic (scripts/extract.sh flat) and by klayout-pex (scripts/kpex.sh,
#      the independent second path), each simulated by the block bench (spice/block_bench.py, the
#      waveforms of spice/pclock.inc) at every point of BSIM_POINTS (specification §8.2, §8.4), and the
#      static reference from the kit's cells (spice/static_ref.py, §8.3) in the same run; run folders
#      build/block/<design>/sim/<path>.<corner>.<T>/; tests/run_block_sim.sh judges them ----
SIMSPECS   := $(basename $(notdir $(wildcard block/sim/*.yaml)))
$(if $(filter-out $(BLOCKS),$(SIMSPECS)),$(error block/sim: a bench for $(filter-out $(BLOCKS),$(SIMSPECS)), which block/designs.txt does not list))
SIMD       := $(filter $(SIMSPECS),$(BLOCKS))
BSIM_POINTS := typ_1p20V_25C:10n typ_1p20V_25C:100n typ_1p20V_25C:150n typ_1p20V_25C:1u slow_1p08V_125C:10n
BSIM_PATHS := magic kpex static
KPEX_VENV  := $(B)/kpex
$(KPEX_VENV)/ok: scripts/kpex_setup.sh
	$(ST) kpex-setup bash scripts/kpex_setup.sh $(KPEX_VENV)
	@touch $@
bsim_net = $(if $(filter magic,$(2)),$(BB)/$(1)/pex/$(1).pex.sp,$(if $(filter kpex,$(2)),$(BB)/$(1)/kpex/$(1).kpex.sp))
define BSIM_RULES
$(BB)/$(1)/pex/$(1).pex.sp: $(BB)/$(1)/$(1).gds $(BB)/$(1)/$(1).cdl scripts/extract.sh scripts/check_extracted.sh magic/extract.tcl $(SENREC)
	$(ST) block-pex scripts/extract.sh $$< $(1) $(BB)/$(1)/$(1).cdl $(BB)/$(1)/pex flat
$(BB)/$(1)/kpex/$(1).kpex.sp: $(BB)/$(1)/$(1).gds $(BB)/$(1)/$(1).cdl scripts/kpex.sh scripts/check_extracted.sh klayout/flatten.py $(KPEX_VENV)/ok $(SENREC)
	$(ST) block-kpex env KPEX=$(KPEX_VENV)/bin/kpex scripts/kpex.sh $$< $(1) $(BB)/$(1)/$(1).cdl $(BB)/$(1)/kpex
endef
$(foreach d,$(SIMD),$(eval $(call BSIM_RULES,$(d))))
# one run: design, path, corner, T
define BSIM_RUN
$(BB)/$(1)/sim/$(2).$(3).$(4)/done: block/sim/$(1).yaml $(call bsim_net,$(1),$(2)) spice/run_block_bench.sh spice/block_bench.py spice/static_ref.py spice/blockspec.py spice/bench.py spice/second.py spice/second_check.sh spice/pclock.inc tech/corners.txt $(SENREC)
	$(ST) block-sim sh spice/run_block_bench.sh block/sim/$(1).yaml $(2) $(3) $(4) $(BB)/$(1)/sim/$(2).$(3).$(4) $(call bsim_net,$(1),$(2))
endef
$(foreach d,$(SIMD),$(foreach p,$(BSIM_PATHS),$(foreach x,$(BSIM_POINTS),$(eval $(call BSIM_RUN,$(d),$(p),$(word 1,$(subst :, ,$(x))),$(word 2,$(subst :, ,$(x))))))))
BSIM_DONE  := $(foreach d,$(SIMD),$(foreach p,$(BSIM_PATHS),$(foreach x,$(BSIM_POINTS),$(BB)/$(d)/sim/$(p).$(subst :,.,$(x))/done)))
block-sim: $(BSIM_DONE) block tests/run_block_sim.sh block/sim/targets.txt block/sim/unmet.txt block/report.py
	$(ST) block-sim-test bash tests/run_block_sim.sh $(B) "$(BSIM_POINTS)" $(SIMD) 2>&1 | tee $(B)/block-sim.log; exit $${PIPESTATUS[0]}

# ---- report (committed) ----
report: reports/cells.md lib/senrec.lef
# the cells outside the library (cells/outside.txt) are listed too; the laid-out ones among
# them (EXTRA) are rebuilt and DRC/LVS-checked for it
reports/cells.md: checks $(B)/abut/drc.result cells/outside.txt $(foreach c,$(EXTRA),$(B)/$(c)/drc.result $(B)/$(c)/lvs.result $(B)/$(c)/pins.result)
	$(SENREC) report-cells --build $(B) --kit-lef $(KIT_LEF) \
	    --abut $(B)/abut/drc.result --outside cells/outside.txt --cells-dir cells --out $@ $(CELLS)

# ---- tests ----
# verdict: every cell DRC-clean, LVS-matched, pin access >= 2 and equal to the solver's count
test: all unit faults lvs-only spice-test lef-test flip xor energy twins straps block block-sim gen gates readme
	$(SENREC) verdict --build $(B) --abut $(B)/abut/drc.result $(CELLS)
	python3 tests/check_gates.py docs/gates.md $(GATE_LOGS)
	@bash scripts/ci_summary.sh $(B) $(CELLS)

# the README's figures (scripts/readme_figures.py, docs/readme-figures.txt): each equal to the report
# this run wrote it to, after every one of them is written (cells.md by `make`, energy.md by `make
# energy`, block.md by `make block` and `make block-sim`); no other figure in the README or in
# cells/library.txt's comments
readme: reports/cells.md energy block block-sim scripts/readme_figures.py docs/readme-figures.txt
	$(ST) readme python3 scripts/readme_figures.py --check README.md --shared $(SHARED) --bare cells/library.txt \
	    2>&1 | tee $(B)/readme.log; exit $${PIPESTATUS[0]}

# a release: refused while the unmet list (reports/unmet.md, written at the end of `make test`) holds a
# row (specification §9.1), naming the rows; otherwise the views packed into build/release/
release: test
	bash scripts/release.sh reports/unmet.md $(B)/release

unit: $(SENREC)
	$(ST) unit bash tests/run_unit.sh $(SENREC) 2>&1 | tee $(B)/unit.log; exit $${PIPESTATUS[0]}

faults: $(B)/inv/inv.gds $(B)/ecrl_inv/ecrl_inv.gds $(B)/ecrl_and2/pins.result
	$(ST) damage bash tests/run_faults.sh $(B) 2>&1 | tee $(B)/faults.log; exit $${PIPESTATUS[0]}

# damages that only LVS sees (specification §2.12), each on a copy of a schematic, judged by the kit's
# LVS for its reason (tests/run_lvs_only.sh): W and L at the setup's tolerance, two ports exchanged in
# the .SUBCKT line a block reads; and the case given in $(LVS_CASE) (its expected.txt)
SHARED   ?= $(ROOT)/../shared
LVS_CASE ?= $(SHARED)/cases/c-lvs-only
lvs-only: $(foreach c,$(CELLS),$(B)/$(c)/lvs.result) $(foreach d,$(BLOCKS),$(BB)/$(d)/lvs.result) \
          tests/run_lvs_only.sh tests/lvs_only.py tests/lvs_damage.py klayout/lvs_reason.py scripts/lvs.sh
	$(ST) lvs-only bash tests/run_lvs_only.sh $(B) $(LVS_CASE) "$(BLOCKS)" $(CELLS) 2>&1 | tee $(B)/lvs-only.log; exit $${PIPESTATUS[0]}

# no senrec cell equals a kit cell (XOR of Activ, GatPoly, Metal1), and a copied one is caught
xor: $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds)
	$(ST) xor bash tests/run_xor.sh $(B) $(CELLS) 2>&1 | tee $(B)/xor.log; exit $${PIPESTATUS[0]}

# cells with twin rails (`twins:` in the generator input), in the library or not: the plan mirrors them
# (a composed cell's `twins` mirror its Metal3 join instead, senrec compose; its balance is measured)
TWINS    := $(foreach c,$(CELLS) $(EXTRA),$(if $(shell grep -l '^twins:' cells/$(c)/$(c).yaml),$(if $(call parts_of,$(c)),,$(c))))
twins: $(foreach c,$(TWINS),$(B)/$(c)/$(c).plan.json)
	$(ST) twins bash -c 'for p in $^; do python3 tests/check_twins.py $$p || exit 1; done'

# the block's power-clock straps (tech/template.txt strap_tracks): every laid-out cell leaves them
# room, the gate's just-past cases (tests/cases/straps), the composed cells strapped (DRC, LVS)
# and a damaged copy shorted through a strap (tests/run_straps.sh)
COMPOSED := $(foreach c,$(CELLS) $(EXTRA),$(if $(call parts_of,$(c)),$(c)))
straps: $(foreach c,$(CELLS) $(EXTRA),$(B)/$(c)/$(c).gds) $(B)/inv/inv.gds $(B)/fill4/fill4.gds $(SENREC) klayout/straps.py klayout/damage.py
	$(ST) straps bash tests/run_straps.sh $(B) $(SENREC) $(COMPOSED) -- $(CELLS) $(EXTRA) 2>&1 | tee $(B)/straps.log; exit $${PIPESTATUS[0]}

spice-test: $(SENREC)
	$(ST) spice-schem $(MAKE) -C spice -j$(NPROC) test 2>&1 | tee $(B)/spice-test.log; exit $${PIPESTATUS[0]}
	$(MAKE) -C spice report   # reports/circuits.md from the runs just made (no new simulation)

# ---- post-layout: extracted netlists, benches, energy figures, reports/energy.md ----
post: pex $(SENREC)
	$(MAKE) -C spice -j$(NPROC) post
energy: pex $(SENREC)
	$(ST) post-layout $(MAKE) -C spice -j$(NPROC) energy SHARED=$(SHARED) 2>&1 | tee $(B)/energy.log; exit $${PIPESTATUS[0]}

clean:
	rm -rf $(B)

# the gates' own cases (docs/gates.md, tests/run_gates.sh): every gate just past its limit and just
# inside it; tests/check_gates.py then requires every case of docs/gates.md to have passed in the logs
# of this run (these groups' and the other stages', whose cases carry "gate <id>"; the bench runs that
# make leaves up to date keep their line in their run folder, gate.log)
GATE_LOGS = '$(B)/gates/*.log' $(B)/unit.log $(B)/faults.log $(B)/lvs-only.log $(B)/spice-test.log $(B)/lef-test.log $(B)/flip.log \
            $(B)/xor.log $(B)/straps.log $(B)/block.log $(B)/block-sim.log $(B)/gen.log '$(B)/spice/*/gate.log' '$(B)/spice/post/*/gate.log'
gates: $(SENREC) $(B)/inv/inv.gds $(B)/inv/drc.result $(DRC) tests/feol_damage.py $(B)/ecrl_inv/ecrl_inv.gds $(B)/ecrl_inv/pex/ecrl_inv.pex.sp $(B)/ecrl_and2/pins.result lib/senrec.lef \
       $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds) $(foreach c,$(TWINS),$(B)/$(c)/$(c).plan.json) scripts/readme_figures.py
	$(ST) gates env SHARED=$(SHARED) bash tests/run_gates.sh $(SENREC) $(B) 2>&1 | tee $(B)/gates.txt; exit $${PIPESTATUS[0]}
