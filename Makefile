# ngspice's d_cosim runs the vvp files on the libvvp of Icarus 13 and refuses
# files written by another version, such as Debian's Icarus 12 in /usr/bin
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

RTL = rtl/phasegen.sv
RTL_TB = tests/rtl/phasegen_tb.sv

# hold-off lengths the logic testbench runs with: the product value, a short one, none
RTL_TEST_HOLDS = 256 4 0

.PHONY: all cosim synth rtl-test test loop crossings clean

all: cosim synth

cosim: build/phasegen.vvp build/phasegen_loop.vvp

build/phasegen.vvp: $(RTL) | build
	$(IVERILOG) -g2012 -o $@ $(RTL)

build/phasegen_loop.vvp: $(RTL) | build
	$(IVERILOG) -g2012 -P phasegen.HOLD_FRAMES=0 -o $@ $(RTL)

synth: $(RTL) tools/synth.tcl | build/synth
	$(YOSYS) -q -l build/synth/yosys.log -c tools/synth.tcl
	@grep -E "cells|sky130_fd_sc_hd__" build/synth/stat.txt

# one line, failures = N, summed over the hold-off lengths; a run that breaks exits non-zero
rtl-test: | build/rtl
	@total=0; \
	for hold in $(RTL_TEST_HOLDS); do \
	  log=build/rtl/phasegen_tb_$$hold.log; \
	  { $(IVERILOG) -g2012 -P phasegen_tb.HOLD_FRAMES=$$hold -o build/rtl/phasegen_tb_$$hold.vvp \
	      $(RTL_TB) $(RTL) && $(VVP) -n build/rtl/phasegen_tb_$$hold.vvp; } > $$log 2>&1 \
	    || { cat $$log >&2; exit 1; }; \
	  count=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $$log); \
	  [ -n "$$count" ] || { cat $$log >&2; exit 1; }; \
	  total=$$((total + count)); \
	done; \
	echo "failures = $$total"

# the project's own tests: measurement scripts and the logic testbench
test: cosim
	python3 -m pytest -q tests
	$(MAKE) -s rtl-test

# the main job, the loop at the typical corner
loop: cosim
	signoff sim signoff/orpine.toml loop --corner tt

# crossing corners, outside CI: each block's shortest bench once at each crossing, two
# simulations at a time; the comparator and electrode benches exist only here, so they
# also run at the signed-off corners
CROSSINGS_CONFIG = crossings/orpine.toml
CROSSINGS = ff_hot_1v62,ff_cold_1v98,ss_hot_1v98,ss_cold_rc_low,ff_hot_rc_high
SIGNED_CORNERS = tt,ss_cold,ff_hot

# the longest bench goes first, so the short ones fill the other core behind it
CROSSING_BENCHES = chargegain switch clockdrv ota1 ota2 startup qref_crossings comparator electrode
SIGNED_BENCHES = comparator electrode

# signoff refuses the qref row as it stands, which would stop every bench of its call
SEPARATE_BENCHES = qref

# a missed row or a failed run shows in the summary, which sets the exit status
crossings: | build/crossings
	@start=$$(date +%s); \
	echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ', with local changes')" \
	  > build/crossings/run.txt; \
	for set in "crossings:$(CROSSING_BENCHES):$(CROSSINGS)" "signed:$(SIGNED_BENCHES):$(SIGNED_CORNERS)" \
	  "separate:$(SEPARATE_BENCHES):$(CROSSINGS)"; do \
	  name=$${set%%:*}; rest=$${set#*:}; benches=$${rest%%:*}; corners=$${rest#*:}; \
	  echo "signoff sim $(CROSSINGS_CONFIG) $$benches --corner $$corners -j 2" | tee -a build/crossings/run.txt; \
	  signoff sim $(CROSSINGS_CONFIG) $$benches --corner $$corners -j 2 --out build/crossings/$$name \
	    > build/crossings/$$name.log 2>&1; \
	  grep -E "^(row |SIGNOFF)" build/crossings/$$name.log || true; \
	done; \
	echo "$$(( ($$(date +%s) - start) / 60 )) minutes" | tee -a build/crossings/run.txt; \
	python3 crossings/figures.py --config $(CROSSINGS_CONFIG) --folder build/crossings \
	  crossings.log:$(shell echo $(CROSSING_BENCHES) | tr ' ' ','):$(CROSSINGS) \
	  signed.log:$(shell echo $(SIGNED_BENCHES) | tr ' ' ','):$(SIGNED_CORNERS) \
	  separate.log:$(shell echo $(SEPARATE_BENCHES) | tr ' ' ','):$(CROSSINGS)

build build/synth build/rtl build/crossings:
	mkdir -p $@

clean:
	rm -rf build
