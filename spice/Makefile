# senrec schematic benches (issue 3).
#   make -C spice test     every bench at mos_tt and mos_ss, the functional faults
#                          (must FAIL the harness) and the harness self-tests
#   make -C spice report   writes reports/circuits.md from the tt/ss runs
# Safe with -j: one folder per run under build/spice/.
ROOT    := $(abspath ..)
SENREC  ?= $(ROOT)/build/cmake/senrec
OUT     := $(ROOT)/build/spice
BENCHES := $(basename $(notdir $(wildcard benches/*.yaml)))
CORNERS := mos_tt mos_ss
SWAP    := $(basename $(notdir $(shell grep -l '^swap:' benches/*.yaml)))
ISO     := $(basename $(notdir $(shell grep -l '^iso:' benches/*.yaml)))

RUNS    := $(foreach b,$(BENCHES),$(foreach c,$(CORNERS),$(OUT)/$(b).$(c).none/ok))
FAULTS  := $(foreach b,$(SWAP),$(OUT)/$(b).mos_tt.swap/caught) \
           $(foreach b,$(ISO),$(OUT)/$(b).mos_tt.iso/caught)
SELF    := $(basename $(notdir $(wildcard $(ROOT)/tests/cases/circuits/*.expect)))

.PHONY: test runs faults selftest report clean
test: runs faults selftest
	@echo "spice test: all $(words $(RUNS)) runs, $(words $(FAULTS)) faults and $(words $(SELF)) self-tests passed"

runs: $(RUNS)
faults: $(FAULTS)

$(SENREC):
	cmake -S $(ROOT) -B $(ROOT)/build/cmake -DCMAKE_PREFIX_PATH=/opt/or-tools
	cmake --build $(ROOT)/build/cmake -j8

# a nominal run must pass (exit 0)
$(OUT)/%/ok: $(SENREC) bench.py run_bench.sh pclock.inc $(ROOT)/lib/senrec.v
	@b=$$(echo $* | cut -d. -f1); c=$$(echo $* | cut -d. -f2); \
	mkdir -p $(OUT) && cd $(ROOT) && SENREC=$(SENREC) sh spice/run_bench.sh spice/benches/$$b.yaml $$c none $(OUT)/$* > $(OUT)/$*.log 2>&1; rc=$$?; \
	tail -1 $(OUT)/$*.log; \
	if [ $$rc -ne 0 ]; then cat $(OUT)/$*.log; echo "FAILED: $* (exit $$rc)"; exit 1; fi; touch $@

# a fault run must be caught by the harness: exit 3 (functional failure), not a broken run
$(OUT)/%/caught: $(SENREC) bench.py run_bench.sh pclock.inc $(ROOT)/lib/senrec.v
	@b=$$(echo $* | cut -d. -f1); c=$$(echo $* | cut -d. -f2); f=$$(echo $* | cut -d. -f3); \
	mkdir -p $(OUT) && cd $(ROOT) && SENREC=$(SENREC) sh spice/run_bench.sh spice/benches/$$b.yaml $$c $$f $(OUT)/$* > $(OUT)/$*.log 2>&1; rc=$$?; \
	tail -1 $(OUT)/$*.log; \
	if [ $$rc -ne 3 ]; then cat $(OUT)/$*.log; echo "FAULT NOT CAUGHT: $* (exit $$rc, want 3)"; exit 1; fi; \
	echo "caught: $*"; mkdir -p $(dir $@); touch $@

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
	  echo "selftest $$t ok"; \
	done

report:
	-$(MAKE) -k runs
	python3 report.py $(OUT) $(ROOT)/reports/circuits.md

clean:
	rm -rf $(OUT)
