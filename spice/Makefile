# senrec schematic benches.
#   make -C spice test     every bench at mos_tt and mos_ss, the functional faults
#                          (must FAIL the harness) and the harness self-tests
#   make -C spice report   writes reports/circuits.md from the tt/ss runs
# Safe with -j: one folder per run under build/spice/.
ROOT    := $(abspath ..)
SENREC  ?= $(ROOT)/build/cmake/senrec
export OMP_NUM_THREADS := 1   # ngspice: one thread per run, make runs them in parallel (spice/spiceinit.sh)
export SENREC_TEMPLATE ?= $(ROOT)/tech/template.txt
OUT     := $(ROOT)/build/spice
BENCHES := $(basename $(notdir $(wildcard benches/*.yaml)))
CORNERS := mos_tt mos_ss
SWAP    := $(basename $(notdir $(shell grep -l '^swap:' benches/*.yaml)))
ISO     := $(basename $(notdir $(shell grep -l '^iso:' benches/*.yaml)))

RUNS    := $(foreach b,$(BENCHES),$(foreach c,$(CORNERS),$(OUT)/$(b).$(c).none/ok))
FAULTS  := $(foreach b,$(SWAP),$(OUT)/$(b).mos_tt.swap/caught) \
           $(foreach b,$(ISO),$(OUT)/$(b).mos_tt.iso/caught)
SELF    := $(basename $(notdir $(wildcard $(ROOT)/tests/cases/circuits/*.expect)))

.PHONY: test runs faults selftest report clean ka
test: runs faults selftest ka
	@echo "spice test: all $(words $(RUNS)) runs, $(words $(FAULTS)) faults, $(words $(SELF)) self-tests and $(words $(KA)) known answers passed"

runs: $(RUNS)
faults: $(FAULTS)

$(SENREC):
	cmake -S $(ROOT) -B $(ROOT)/build/cmake -DCMAKE_PREFIX_PATH=/opt/or-tools
	cmake --build $(ROOT)/build/cmake -j8

# a nominal run must pass (exit 0)
$(OUT)/%/ok: $(SENREC) bench.py second.py second_check.sh run_bench.sh pclock.inc $(ROOT)/lib/senrec.v
	@b=$$(echo $* | cut -d. -f1); c=$$(echo $* | cut -d. -f2); \
	mkdir -p $(OUT) && cd $(ROOT) && SENREC=$(SENREC) sh spice/run_bench.sh spice/benches/$$b.yaml $$c none $(OUT)/$* > $(OUT)/$*.log 2>&1; rc=$$?; \
	tail -1 $(OUT)/$*.log; \
	if [ $$rc -ne 0 ]; then cat $(OUT)/$*.log; echo "FAILED: $* (exit $$rc)"; exit 1; fi; touch $@

# a fault run must be caught by the harness: exit 3 (functional failure), not a broken run
$(OUT)/%/caught: $(SENREC) bench.py second.py second_check.sh run_bench.sh pclock.inc $(ROOT)/lib/senrec.v
	@b=$$(echo $* | cut -d. -f1); c=$$(echo $* | cut -d. -f2); f=$$(echo $* | cut -d. -f3); \
	mkdir -p $(OUT) && cd $(ROOT) && SENREC=$(SENREC) sh spice/run_bench.sh spice/benches/$$b.yaml $$c $$f $(OUT)/$* > $(OUT)/$*.log 2>&1; rc=$$?; \
	tail -1 $(OUT)/$*.log; \
	if [ $$rc -ne 3 ]; then cat $(OUT)/$*.log; echo "FAULT NOT CAUGHT: $* (exit $$rc, want 3)"; exit 1; fi; \
	mkdir -p $(dir $@); echo "ok   caught: $* (gate fault-sch/$*)" | tee $(dir $@)gate.log; touch $@

# known answers (ka.py): a power-clock of pclock.inc into R and C, whose figures have a closed form;
# senrec measure and the second code path (second.py) each within 0.5 % of it on every figure (the
# tolerance the given case c-delay-ka states for a sampled trapezoid). Points P:k:T:R:C:Vdd, both
# clockings, phases 0, 1, 2, 3 and 5, RC/T from 0.033 to 1
KA      := 4:1:10n:100k:10f:1.2 4:3:100n:200k:50f:1.08 6:2:3n:20k:20f:1.2 6:5:1n:100k:10f:1.2 \
           4:0:30n:10k:100f:1.32 4:2:1u:1meg:50f:1.2
KAW     := 0.005
kaname   = $(subst :,_,$(1))
define KARUN
$(OUT)/ka/$(call kaname,$(1))/ok: $(SENREC) ka.py second.py pclock.inc spiceinit.sh
	@d=$(OUT)/ka/$(call kaname,$(1)); rm -rf $$$$d; mkdir -p $$$$d; set -- $(subst :, ,$(1)); \
	python3 ka.py deck --P $$$$1 --k $$$$2 --T $$$$3 --R $$$$4 --C $$$$5 --vdd $$$$6 --out $$$$d > $$$$d/ka.log 2>&1 && \
	sh spiceinit.sh > $$$$d/.spiceinit && (cd $$$$d && ngspice -b deck.sp > ngspice.log 2>&1) && \
	$(SENREC) measure --spec $$$$d/measure.txt --wave $$$$d/wave.txt --out $$$$d/measure.result >> $$$$d/ka.log 2>&1 && \
	python3 second.py figures $$$$d/meas.txt --out $$$$d/second.result >> $$$$d/ka.log 2>&1 || { cat $$$$d/ka.log; echo "KA $(1): the run failed"; exit 1; }; \
	for r in measure second; do $(SENREC) agree --within $(KAW) --keys $$$$(python3 ka.py keys) $$$$d/expect.result $$$$d/$$$$r.result \
	  > $$$$d/$$$$r.agree 2>&1 || { cat $$$$d/$$$$r.agree; echo "KA $(1): $$$$r differs from the closed form"; exit 1; }; done; \
	echo "ok   known answer $(1) (P:k:T:R:C:Vdd): senrec measure and second.py within $(KAW) of the closed form on every figure (gate ka/$(call kaname,$(1)))" > $$@
endef
$(foreach p,$(KA),$(eval $(call KARUN,$(p))))
ka: $(foreach p,$(KA),$(OUT)/ka/$(call kaname,$(p))/ok)
	@cat $^ | tee $(OUT)/ka/gate.log

# harness self-tests: tests/cases/circuits/NAME.{windows,wave,verilog,expect}
selftest: $(SENREC)
	@mkdir -p $(OUT) && cd $(ROOT)/tests/cases/circuits && for t in $(SELF); do \
	  v=""; [ -f $$t.verilog ] && v="--verilog $$t.verilog"; \
	  $(SENREC) sim-check --windows $$t.windows --wave $$t.wave $$v > $(OUT)/self.$$t.out 2>&1; rc=$$?; \
	  want=$$(sed -n 's/^exit //p' $$t.expect); \
	  if [ "$$rc" != "$$want" ]; then cat $(OUT)/self.$$t.out; echo "SELFTEST $$t: exit $$rc, want $$want"; exit 1; fi; \
	  grep '^match ' $$t.expect | sed 's/^match //' | while read -r pat; do \
	    grep -q -- "$$pat" $(OUT)/self.$$t.out || { cat $(OUT)/self.$$t.out; echo "SELFTEST $$t: no '$$pat'"; exit 1; }; \
	  done || exit 1; \
	  echo "ok   selftest $$t (gate harness-selftest/$$t)"; \
	done

report:
	-$(MAKE) -k runs
	python3 report.py $(OUT) $(ROOT)/reports/circuits.md

clean:
	rm -rf $(OUT)

# ---------------------------------------------------------------------------------------------
# Post-layout: the same benches on the cells' extracted netlists (Magic, parasitic C),
# for every laid-out cell (../cells/library.txt). Netlists come from the top Makefile
# (build/<cell>/pex/<cell>.pex.sp); `make pex` there builds them.
#   make -C spice post       harness at mos_tt/mos_ss, the T sweep and its fit, the balance
#                            bound, the post-layout faults, the CMOS reference cells
#   make -C spice energy     also writes reports/energy.md and the plots
# Bounds (stated in bounds.txt, read here): MAX_BALANCE, MAX_FIT_RESIDUAL.
include bounds.txt
LAID    := $(shell grep -v '^\#' $(ROOT)/cells/library.txt)
cellof   = $(shell sed -n 's/^cell: *//p' benches/$(1).yaml)
POSTB   := $(foreach b,$(BENCHES),$(if $(filter $(call cellof,$(b)),$(LAID)),$(b)))
SWEEP   := 1n 3n 10n 30n 100n 300n 1u
BAL     := $(basename $(notdir $(shell grep -l '^balance: *true' benches/*.yaml)))
POST    := $(OUT)/post
PEX      = $(ROOT)/build/$(call cellof,$(1))/pex/$(call cellof,$(1)).pex.sp

# one run: bench b, corner c, ramp time t, fault f; writes measure.result; $(4)=expect
#   ok: harness passes (and the balance bound where the bench asserts it, at T = 10n)
#   any: the run completes and is measured (sweep points); its harness verdict goes to the run's
#        `function` file, and every sweep point is a target of its own (`harness` below: a point
#        that fails must be listed in harness-unmet.txt, a listed one that passes fails the run)
#   fail: the harness must fail (functional fault); unbalanced: the bound must break
define POSTRUN
$(POST)/$(1).$(2).$(3).$(4)/done: $(call PEX,$(1)) $(SENREC) bench.py second.py second_check.sh run_bench.sh pclock.inc $(ROOT)/lib/senrec.v bounds.txt
	@mkdir -p $(POST); cd $(ROOT) && \
	BENCH_T=$(3) $(if $(and $(filter $(1),$(BAL)),$(filter 10n,$(3))),MAX_BALANCE=$(MAX_BALANCE)) SENREC=$(SENREC) \
	  sh spice/run_bench.sh spice/benches/$(1).yaml $(2) $(4) $(POST)/$(1).$(2).$(3).$(4) $(call PEX,$(1)) \
	  > $(POST)/$(1).$(2).$(3).$(4).log 2>&1; rc=$$$$?; log=$(POST)/$(1).$(2).$(3).$(4).log; \
	case "$(5):$$$$rc" in \
	  ok:0|any:0|any:3) ;; \
	  fail:3) grep -q '^FAIL ' $$$$log || { cat $$$$log; echo "POST $(1) $(4): failed, but not in the harness"; exit 1; } ;; \
	  unbalanced+fail:3) grep -q '^FAIL ' $$$$log && grep -q 'BALANCE BROKEN' $$$$log || { cat $$$$log; echo "POST $(1) $(4): not caught by both the harness and the balance bound"; exit 1; } ;; \
	  unbalanced:3) grep -q '^PASS ' $$$$log && grep -q 'BALANCE BROKEN' $$$$log || { cat $$$$log; echo "POST $(1) $(4): not caught by the balance bound alone"; exit 1; } ;; \
	  *) cat $$$$log; echo "POST $(1) $(2) T=$(3) fault=$(4): exit $$$$rc, expected $(5)"; exit 1 ;; \
	esac; \
	[ -s $(POST)/$(1).$(2).$(3).$(4)/measure.result ] || { echo "POST $(1): no measure result"; exit 1; }; \
	[ $$$$rc = 0 ] && echo PASS > $(POST)/$(1).$(2).$(3).$(4)/function || { echo FAIL > $(POST)/$(1).$(2).$(3).$(4)/function; \
	  grep -E '^(FAIL|BALANCE BROKEN) ' $$$$log > $(POST)/$(1).$(2).$(3).$(4)/check.log; }; \
	echo "$(if $(filter none,$(4)),post,ok   post) $(1) $(2) T=$(3) $(4): $(5) ($$$$(tail -1 $$$$log))$(if $(filter none,$(4)),, (gate fault-post/$(1).$(4)))" \
	  | tee $(if $(filter none,$(4)),/dev/null,$(POST)/$(1).$(2).$(3).$(4)/gate.log); touch $$@
endef
POSTDONE :=
NOSWEEP := $(basename $(notdir $(shell grep -l '^sweep: *false' benches/*.yaml)))
FITB    := $(filter-out $(NOSWEEP),$(POSTB))
$(foreach b,$(POSTB),$(foreach c,$(CORNERS),$(foreach t,$(if $(filter $(b),$(NOSWEEP)),10n,$(SWEEP)),\
  $(eval $(call POSTRUN,$(b),$(c),$(t),none,$(if $(filter 10n,$(t)),ok,any)))\
  $(eval POSTDONE += $(POST)/$(b).$(c).$(t).none/done))))
$(foreach b,$(filter $(POSTB),$(SWAP)),$(eval $(call POSTRUN,$(b),mos_tt,10n,swap,fail))$(eval POSTDONE += $(POST)/$(b).mos_tt.10n.swap/done))
$(foreach b,$(filter $(POSTB),$(ISO)),$(eval $(call POSTRUN,$(b),mos_tt,10n,iso,fail))$(eval POSTDONE += $(POST)/$(b).mos_tt.10n.iso/done))
CUT     := $(basename $(notdir $(shell grep -l '^cut:' benches/*.yaml)))
DUMMY   := $(basename $(notdir $(shell grep -l '^dummy:' benches/*.yaml)))
$(foreach b,$(filter $(POSTB),$(CUT)),$(eval $(call POSTRUN,$(b),mos_tt,10n,cut,fail))$(eval POSTDONE += $(POST)/$(b).mos_tt.10n.cut/done))
# a cell whose every branch works (`dummy_functional: true`, lpal_inv) has no spare branch to
# delete: the deletion must break the balance bound and the function both
DUMMYF  := $(basename $(notdir $(shell grep -l '^dummy_functional: *true' benches/*.yaml)))
$(foreach b,$(filter $(POSTB),$(DUMMY)),$(eval $(call POSTRUN,$(b),mos_tt,10n,dummy,$(if $(filter $(b),$(DUMMYF)),unbalanced+fail,unbalanced)))$(eval POSTDONE += $(POST)/$(b).mos_tt.10n.dummy/done))

# the E(T) = a/T + b fit per bench and corner, its residual asserted
# asserted for the dual-rail logic cells (`fit: true`); the others (converters with a static
# CMOS part, PUF/TRNG) are fitted and reported, not asserted
FITASSERT := $(basename $(notdir $(shell grep -l '^fit: *true' benches/*.yaml)))
# each fit's figures held to the second code path's (second.py fit: numpy's least squares on the same
# results) within 1 % (fit_agree); a fit that disagrees is removed and the run fails
fit_agree = python3 second.py fit $(2) --out $(1).second > $(1).second.log 2>&1 && \
	$(SENREC) agree --within 0.01 --keys $$$$(python3 second.py fit-keys) $(1) $(1).second > $(1).agree 2>&1 \
	|| { cat $(1).second.log $(1).agree; echo "senrec fit and second.py fit disagree: $(1)"; rm -f $(1); exit 1; }
define POSTFIT
$(POST)/$(1).$(2).fit: $(foreach t,$(SWEEP),$(POST)/$(1).$(2).$(t).none/done) second.py
	@$(SENREC) fit $(if $(filter $(1),$(FITASSERT)),--max-residual $(MAX_FIT_RESIDUAL)) --out $$@ $(foreach t,$(SWEEP),$(POST)/$(1).$(2).$(t).none/measure.result) \
	  > $$@.log 2>&1 || { cat $$@.log; rm -f $$@; exit 1; }; cat $$@.log
	@$(call fit_agree,$$@,$(foreach t,$(SWEEP),$(POST)/$(1).$(2).$(t).none/measure.result))
endef
FITS := $(foreach b,$(FITB),$(foreach c,$(CORNERS),$(POST)/$(b).$(c).fit))
$(foreach b,$(FITB),$(foreach c,$(CORNERS),$(eval $(call POSTFIT,$(b),$(c)))))

# static CMOS references at the same load, data and cycle: the kit's cells (kit netlist) and ours
KITSP   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
# name:netlist:subckt:drive:out:ties:verilog-module ('-' for none)
# Ours (extracted) also run the Verilog-versus-ngspice harness (senrec sim-check, compare mode)
# against lib/senrec.v at both corners: the post-layout function check of the static cells.
CMOSREF := kit_inv1:$(KITSP):sg13g2_inv_1:A:Y:-:- kit_and2_1:$(KITSP):sg13g2_and2_1:A:X:B=1:- \
           inv:$(ROOT)/build/inv/pex/inv.pex.sp:inv:A:Y:-:inv buf:$(ROOT)/build/buf/pex/buf.pex.sp:buf:A:Y:-:buf
# one static CMOS bench in the folder $(1): cmos_bench.py with the arguments $(2), ngspice, senrec
# measure and the second code path (run_cmos.sh); it fails unless the output switches and the two agree
cmos_sim = sh run_cmos.sh $(SENREC) $(1) $(2)
define CMOSRUN
$(POST)/cmos.$(1).$(6)/done: $(2) $(SENREC) cmos_bench.py run_cmos.sh second.py second_check.sh $(ROOT)/lib/senrec.v
	@$(call cmos_sim,$(POST)/cmos.$(1).$(6),--netlist $(2) --cell $(3) --drive $(4) --out $(5) $(if $(7),--tie $(7)) --corner $(6) $(if $(8),--verilog $(8))) \
	  || { echo "CMOS reference $(1) $(6): the run failed (above)"; exit 1; }
	$(if $(8),@d=$(POST)/cmos.$(1).$(6); iverilog -g2005 -o $$$$d/tb.vvp $$$$d/tb.v $(ROOT)/lib/senrec.v && (cd $$$$d && vvp -n tb.vvp > vvp.log) && \
	  $(SENREC) sim-check --windows $$$$d/windows.txt --wave $$$$d/wave.txt --verilog $$$$d/verilog.txt --result $$$$d/result.txt \
	  > $$$$d/check.log 2>&1; rc=$$$$?; cat $$$$d/check.log; [ $$$$rc = 0 ] || { echo "POST $(1) $(6): harness failed (exit $$$$rc)"; exit 1; })
	@touch $$@
endef
$(foreach r,$(CMOSREF),$(foreach c,$(CORNERS),$(eval $(call CMOSRUN,$(word 1,$(subst :, ,$(r))),$(word 2,$(subst :, ,$(r))),$(word 3,$(subst :, ,$(r))),$(word 4,$(subst :, ,$(r))),$(word 5,$(subst :, ,$(r))),$(c),$(filter-out -,$(word 6,$(subst :, ,$(r)))),$(filter-out -,$(word 7,$(subst :, ,$(r))))))))
CMOSDONE := $(foreach r,$(CMOSREF),$(foreach c,$(CORNERS),$(POST)/cmos.$(word 1,$(subst :, ,$(r))).$(c)/done))

# cells with no logic function: the stated DC test (spice/dc_check.py) on the extracted netlist
# at both corners, and damaged netlists it must catch (exit 3): a fill with a VDD-VSS leak, a
# tiehi without its pull-up, a decap without its capacitor devices (gate of the hi/lo pair kept)
DCCELLS := $(filter $(addsuffix :%,$(LAID)),tiehi:tie1 tielo:tie0 decap:decap fill1:fill fill2:fill fill4:fill)
DCNAME   = $(word 1,$(subst :, ,$(1)))
DCKIND   = $(word 2,$(subst :, ,$(1)))
$(POST)/decap.sch.sp: $(ROOT)/cells/decap/decap.cdl $(SENREC)
	@mkdir -p $(POST) && $(SENREC) spice --cdl $< --cell decap > $@.tmp && mv $@.tmp $@
define DCRUN
$(POST)/dc.$(1).$(3).$(4)/done: $(2) dc_check.py spiceinit.sh $(POST)/decap.sch.sp
	@rm -rf $(POST)/dc.$(1).$(3).$(4) && mkdir -p $(POST)/dc.$(1).$(3).$(4) && \
	python3 dc_check.py --netlist $(2) --cell $(1) --kind $(5) --corner $(3) --dir $(POST)/dc.$(1).$(3).$(4) \
	  --schematic $(POST)/decap.sch.sp > $(POST)/dc.$(1).$(3).$(4).log 2>&1; rc=$$$$?; cat $(POST)/dc.$(1).$(3).$(4).log; \
	case "$(4):$$$$rc" in none:0) ;; damaged:3) echo "ok   caught: dc $(1) damaged (gate dc-damage/$(1))" | tee $(POST)/dc.$(1).$(3).$(4)/gate.log ;; \
	  *) echo "DC $(1) $(3) $(4): exit $$$$rc, expected $(if $(filter none,$(4)),0,3)"; exit 1 ;; esac
	@touch $$@
endef
$(foreach d,$(DCCELLS),$(foreach c,$(CORNERS),$(eval $(call DCRUN,$(call DCNAME,$(d)),$(ROOT)/build/$(call DCNAME,$(d))/pex/$(call DCNAME,$(d)).pex.sp,$(c),none,$(call DCKIND,$(d))))))
DCDONE  := $(foreach d,$(DCCELLS),$(foreach c,$(CORNERS),$(POST)/dc.$(call DCNAME,$(d)).$(c).none/done))
DMG     := $(POST)/damaged
$(DMG)/fill1.sp: $(ROOT)/build/fill1/pex/fill1.pex.sp
	@mkdir -p $(DMG) && sed '/^\.ends/i Rleak VDD VSS 100meg' $< > $@
$(DMG)/tiehi.sp: $(ROOT)/build/tiehi/pex/tiehi.pex.sp
	@mkdir -p $(DMG) && grep -v 'sg13_lv_pmos' $< > $@
$(DMG)/decap.sp: $(ROOT)/build/decap/pex/decap.pex.sp
	@mkdir -p $(DMG) && grep -v -E '^X[0-9]+ (VDD|VSS) .* (VDD|VSS) (VDD|VSS) sg13_lv' $< > $@
$(foreach d,$(filter fill1:% tiehi:% decap:%,$(DCCELLS)),$(eval $(call DCRUN,$(call DCNAME,$(d)),$(DMG)/$(call DCNAME,$(d)).sp,mos_tt,damaged,$(call DCKIND,$(d)))))
DCDONE  += $(foreach d,$(filter fill1:% tiehi:% decap:%,$(DCCELLS)),$(POST)/dc.$(call DCNAME,$(d)).mos_tt.damaged/done)

# the harness at every sweep point (specification §2.4: every corner and every T of §4.3): each run a
# target of its own (harness.sh); the points that fail today are listed in harness-unmet.txt, and
# their rows with the figures go to $(OUT)/harness-unmet.txt for the unmet list
HARNESS  := $(filter %.none/done,$(POSTDONE))
.PHONY: harness
harness: $(HARNESS) harness-unmet.txt harness.sh
	@bash harness.sh $(SENREC) $(POST) $(OUT) harness-unmet.txt $(patsubst $(POST)/%/done,%,$(HARNESS))

.PHONY: post energy
post: $(POSTDONE) $(FITS) $(CMOSDONE) $(DCDONE) harness
	@printf '%s\n' $(POSTDONE) $(DCDONE) > $(POST)/expected.txt
	@echo "post-layout: $(words $(POSTDONE)) runs on $(words $(POSTB)) benches, $(words $(FITS)) fits ($(words $(filter $(FITASSERT),$(FITB)))x2 asserted within $(MAX_FIT_RESIDUAL)), $(words $(CMOSDONE)) CMOS references (ours with the harness), $(words $(DCDONE)) DC tests and damaged DC runs"
energy: post targets $(OUT)/six/gate.log
	python3 energy_report.py --post $(POST) --benches "$(POSTB)" --corners "$(CORNERS)" --sweep "$(SWEEP)" \
	  --cmos "$(foreach r,$(CMOSREF),$(word 1,$(subst :, ,$(r))))" --bounds bounds.txt --out $(ROOT)/reports/energy.md \
	  --targets $(OUT)/targets --pairs "$(PAIRS)" --pcorners "$(PCORNERS)" --targets-file $(ROOT)/spice/targets.txt --unmet $(OUT)/unmet.txt

# ---------------------------------------------------------------------------------------------
# Pair benches (pairs/<cell>.yaml, bench.py's `next:`): a dual-rail cell loaded, beside its 10 fF
# per rail, with the cell it drives one phase later, whose energy is counted on its own lines; the
# schematic (pair-sch) and the extracted cells (pair-magic) at the typ and slow corners of
# specification §3 over the ramp sweep. The harness must pass at T = 10 ns (every point is
# measured), and E(T) = a/T + b is fitted per pair, path and corner.
# The targets (targets.txt, `senrec targets`): on each pair, in the schematic and after extraction,
# the fit (§5.2) and no DC path (§2.6); the energy of the cell alone against the kit's cell of the
# same function (§6: extracted, typ, 10 fF, the same data, cycle 4T, at T = 10 ns and 100 ns). The
# ones not met are listed in unmet.txt and printed at the end of CI (build/spice/unmet.txt).
# Run folders, as `senrec targets` reads them: $(TGT)/<cell>/sim/<path>.<corner>.<T>/ with path
# pair-sch, pair-magic (the pair), fit-pair-sch, fit-pair-magic (its fit, T "sweep"), magic (the
# cell alone), kit (the kit's cell).
PAIRS    := $(basename $(notdir $(wildcard pairs/*.yaml)))
# after extraction: the pairs of laid-out cells (cells/library.txt); the others in the schematic only
PAIRSX   := $(foreach b,$(PAIRS),$(if $(filter $(b),$(LAID)),$(b)))
PCORNERS := typ_1p20V_25C slow_1p08V_125C
TGT      := $(OUT)/targets
nextof    = $(shell sed -n '/^next:/,$$p' pairs/$(1).yaml | sed -n 's/^ *cell: *//p' | head -1)
# one pair run: cell, path (sch|magic), corner, T
define PAIRRUN
$(TGT)/$(1)/sim/pair-$(2).$(3).$(4)/done: pairs/$(1).yaml $(SENREC) bench.py second.py second_check.sh run_bench.sh pclock.inc $(ROOT)/lib/senrec.v $(ROOT)/tech/corners.txt $(if $(filter magic,$(2)),$(call PEX,$(1)) $(call PEX,$(call nextof,$(1))),$(ROOT)/cells/$(1)/$(1).cdl $(ROOT)/cells/$(call nextof,$(1))/$(call nextof,$(1)).cdl)
	@d=$(TGT)/$(1)/sim/pair-$(2).$(3).$(4); rm -rf $$$$d; mkdir -p $$$$d; cd $(ROOT) && \
	BENCH_T=$(4) SENREC=$(SENREC) sh spice/run_bench.sh spice/pairs/$(1).yaml $(3) none $$$$d \
	  $(if $(filter magic,$(2)),$(call PEX,$(1)) $(if $(filter-out $(1),$(call nextof,$(1))),$(call PEX,$(call nextof,$(1))))) \
	  > $$$$d.log 2>&1; rc=$$$$?; \
	case "$(4):$$$$rc" in 10n:0|1n:[03]|3n:[03]|30n:[03]|100n:[03]|300n:[03]|1u:[03]) ;; \
	  *) cat $$$$d.log; echo "PAIR $(1) $(2) $(3) T=$(4): exit $$$$rc"; exit 1 ;; esac; \
	[ $$$$rc = 0 ] && echo PASS > $$$$d/function || echo FAIL > $$$$d/function; \
	[ -s $$$$d/measure.result ] || { cat $$$$d.log; echo "PAIR $(1): no measure result"; exit 1; }; \
	echo "pair $(1) $(2) $(3) T=$(4): $$$$(tail -1 $$$$d.log | sed 's/ (drawn.*)//')"; touch $$@
endef
# its E(T) = a/T + b fit, written where `senrec targets` reads it (PATH fit-pair-<path>, T "sweep")
define PAIRFIT
$(TGT)/$(1)/sim/fit-pair-$(2).$(3).sweep/measure.result: $(foreach t,$(SWEEP),$(TGT)/$(1)/sim/pair-$(2).$(3).$(t)/done) second.py
	@mkdir -p $$(dir $$@) && $(SENREC) fit --out $$@ $(foreach t,$(SWEEP),$(TGT)/$(1)/sim/pair-$(2).$(3).$(t)/measure.result) \
	  > $$@.log 2>&1 || { cat $$@.log; rm -f $$@; exit 1; }; echo "pair $(2) $(3): $$$$(cat $$@.log)"
	@$(call fit_agree,$$@,$(foreach t,$(SWEEP),$(TGT)/$(1)/sim/pair-$(2).$(3).$(t)/measure.result))
endef
PAIRDONE :=
PAIRFITS :=
$(foreach b,$(PAIRS),$(foreach p,sch $(if $(filter $(b),$(PAIRSX)),magic),$(foreach c,$(PCORNERS),$(foreach t,$(SWEEP),\
  $(eval $(call PAIRRUN,$(b),$(p),$(c),$(t)))$(eval PAIRDONE += $(TGT)/$(b)/sim/pair-$(p).$(c).$(t)/done))\
  $(eval $(call PAIRFIT,$(b),$(p),$(c)))$(eval PAIRFITS += $(TGT)/$(b)/sim/fit-pair-$(p).$(c).sweep/measure.result))))

# the specification §6 rows: the cell alone (extracted) and the kit's cell, typ, T = 10 ns and 100 ns,
# both given the same data, which meets §6's rule (every transition of each input equally often over
# the measured cycles, activity one half): the cell alone gets it through bench.py --data in place of
# its bench's own (which serves the balance classes and does not meet the rule); six_data.py checks
# both runs' measure specs (what `senrec measure` averaged over) and that they carry the same data
# kit cell of a bench: name:subckt:drive pins:data (one sequence per input):output
KIT6     := ecrl_inv:sg13g2_inv_1:A:001100110:Y ecrl_and2:sg13g2_and2_1:A,B:001100110,011001100:X
K6       = $(subst :, ,$(filter $(1):%,$(KIT6)))
T6       := 10n 100n
define SIXRUN
$(TGT)/$(1)/sim/magic.typ_1p20V_25C.$(2)/done: $(call PEX,$(1)) $(SENREC) bench.py second.py second_check.sh run_bench.sh pclock.inc $(ROOT)/lib/senrec.v $(ROOT)/tech/corners.txt Makefile
	@d=$(TGT)/$(1)/sim/magic.typ_1p20V_25C.$(2); rm -rf $$$$d; mkdir -p $$$$d; cd $(ROOT) && \
	BENCH_T=$(2) BENCH_DATA=$(word 4,$(call K6,$(1))) SENREC=$(SENREC) sh spice/run_bench.sh spice/benches/$(1).yaml typ_1p20V_25C none $$$$d $(call PEX,$(1)) > $$$$d.log 2>&1 \
	  || { cat $$$$d.log; echo "SIX $(1) T=$(2): the harness or the run failed"; exit 1; }; \
	echo "alone $(1) typ T=$(2): $$$$(tail -1 $$$$d.log | sed 's/ (drawn.*)//')"; touch $$@
$(TGT)/$(1)/sim/kit.typ_1p20V_25C.$(2)/done: $(KITSP) $(SENREC) cmos_bench.py run_cmos.sh second.py second_check.sh bench.py $(ROOT)/tech/corners.txt Makefile
	@$(call cmos_sim,$(TGT)/$(1)/sim/kit.typ_1p20V_25C.$(2),--netlist $(KITSP) --cell $(word 2,$(call K6,$(1))) \
	  $(foreach p,$(subst $(comma), ,$(word 3,$(call K6,$(1)))),--drive $(p)) \
	  $(foreach x,$(subst $(comma), ,$(word 4,$(call K6,$(1)))),--data $(x)) --out $(word 5,$(call K6,$(1))) \
	  --corner typ_1p20V_25C --T $(2)) || { echo "KIT $(1) T=$(2): the run failed (above)"; exit 1; }
	@rm -f $(TGT)/$(1)/sim/kit.typ_1p20V_25C.$(2)/wave.txt; touch $$@
$(TGT)/$(1)/sim/six-data.$(2): $(TGT)/$(1)/sim/magic.typ_1p20V_25C.$(2)/done $(TGT)/$(1)/sim/kit.typ_1p20V_25C.$(2)/done six_data.py
	@python3 six_data.py $(TGT)/$(1)/sim/magic.typ_1p20V_25C.$(2)/measure.txt $(TGT)/$(1)/sim/kit.typ_1p20V_25C.$(2)/measure.txt \
	  > $$@.log 2>&1 || { cat $$@.log; echo "SIX $(1) T=$(2): the data is not that of specification §6"; rm -f $$@; exit 1; }; \
	cat $$@.log; cp $$@.log $$@
endef
comma := ,
SIXB     := $(foreach k,$(KIT6),$(firstword $(subst :, ,$(k))))
SIXDONE  := $(foreach b,$(SIXB),$(foreach t,$(T6),$(TGT)/$(b)/sim/magic.typ_1p20V_25C.$(t)/done $(TGT)/$(b)/sim/kit.typ_1p20V_25C.$(t)/done $(TGT)/$(b)/sim/six-data.$(t)))
$(foreach b,$(SIXB),$(foreach t,$(T6),$(eval $(call SIXRUN,$(b),$(t)))))
# the given case of the §6 data rule (SHARED/cases/c-s6-data, read as it stands): its expected figures
# of sg13g2_inv_1 and the ECRL inverter, from an independent deck with data of activity one half,
# against the runs above at T = 10 ns (tests/six_case.py; its table of sequences runs in the gates)
SHARED   ?= $(ROOT)/../shared
SIX_CASE := $(SHARED)/cases/c-s6-data
$(OUT)/six/gate.log: $(SIXDONE) $(ROOT)/tests/six_case.py six_data.py $(SIX_CASE)/README.md
	@mkdir -p $(dir $@) && python3 $(ROOT)/tests/six_case.py figures $(SIX_CASE) $(TGT) > $@.tmp 2>&1; rc=$$?; cat $@.tmp; \
	[ $$rc = 0 ] && mv $@.tmp $@ || { rm -f $@.tmp; echo "the §6 runs differ from the case $(SIX_CASE) (exit $$rc)"; exit 1; }

.PHONY: pairs targets
pairs: $(PAIRDONE) $(PAIRFITS)
	@echo "pair benches: $(words $(PAIRDONE)) runs on $(words $(PAIRS)) pairs, $(words $(PAIRFITS)) fits"
# the targets met or listed as unmet (exit 3 on a target neither met nor listed, or listed but met)
targets: $(PAIRDONE) $(PAIRFITS) $(SIXDONE) targets.txt unmet.txt
	@$(SENREC) targets --targets targets.txt --runs $(TGT) --unmet unmet.txt --out $(OUT)/unmet.txt
