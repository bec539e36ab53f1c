# ngspice's d_cosim runs the vvp files on the libvvp of Icarus 13 and refuses
# files written by another version, such as Debian's Icarus 12 in /usr/bin
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

RTL = rtl/phasegen.sv
RTL_TB = tests/rtl/phasegen_tb.sv

# hold-off lengths the logic testbench runs with: the product value, a short one, none
RTL_TEST_HOLDS = 256 4 0

PYTHON_EXE ?= python3

.PHONY: all cosim synth layout extract flow rtl-test test loop crossings linearity spectrum overload clean

all: cosim synth layout extract flow

cosim: build/phasegen.vvp build/phasegen_loop.vvp

build/phasegen.vvp: $(RTL) | build
	$(IVERILOG) -g2012 -o $@ $(RTL)

# the loop deck's copy starts running from a state that the wrapper sets
build/phasegen_loop.vvp: $(RTL) benches/phasegen_start.sv | build
	$(IVERILOG) -g2012 -s phasegen_start -o $@ benches/phasegen_start.sv $(RTL)

synth: $(RTL) tools/synth.tcl | build/synth
	$(YOSYS) -q -l build/synth/yosys.log -c tools/synth.tcl
	@grep -E "cells|sky130_fd_sc_hd__" build/synth/stat.txt

# drawn blocks; klayout.db comes with $(PYTHON_EXE)
layout: build/gds/integrator1.gds build/gds/integrator2.gds build/gds/comparator.gds build/gds/clockdrv.gds \
        build/gds/tgate.gds build/gds/bias.gds

build/gds/%.gds: layout/%.py layout/shared.py cells/%.spice | build/gds
	$(PYTHON_EXE) layout/$*.py $@

# Magic's netlist of each drawn block, then one instance for each set of parallel devices
extract: build/extracted/integrator1_merged.spice build/extracted/integrator2_merged.spice build/extracted/comparator_merged.spice \
         build/extracted/clockdrv_merged.spice build/extracted/clockdrv_lumped.spice build/extracted/bias_merged.spice

build/extracted/%_merged.spice: build/gds/%.gds tools/merge_parallel.py layout/extract.toml
	signoff extract layout/extract.toml $*
	python3 tools/merge_parallel.py build/extracted/$*.spice $@

# the clock drivers for the benches of the other blocks, with their couplings lumped to ground
build/extracted/clockdrv_lumped.spice: build/extracted/clockdrv_merged.spice
	python3 tools/merge_parallel.py --lump-to vss build/extracted/clockdrv.spice $@

# the phase generator through OpenROAD-flow-scripts; flow/run.sh starts from an empty build/flow
FLOW_SOURCES = flow/run.sh flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/corner_report.tcl
FLOW_GDS = build/flow/results/sky130hd/phasegen/base/6_final.gds

flow: $(FLOW_GDS)

$(FLOW_GDS): $(RTL) $(FLOW_SOURCES)
	bash flow/run.sh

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

# the project's own tests: measurement scripts, the model, the plot script and the logic testbench; the
# Python packages that they import come first, so that a fresh machine needs no other step
test: cosim
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	python3 -m pytest -q tests
	$(MAKE) -s rtl-test

# the main job, the loop at the typical corner from the model's state, on the drawn blocks' extractions.
# signoff sim also judges the loop's rows and exits non-zero on any that misses, pending ones too, so the target
# passes when the loop has run and printed its figures; signoff run gives the verdicts
loop: cosim extract
	signoff sim signoff/orpine.toml loop --corner tt | tee build/loop.log
	@grep -q "^loop tt: mean=" build/loop.log || { echo "the loop printed no figures"; exit 1; }

# crossing corners, outside CI: each block's shortest bench once at each crossing, two
# simulations at a time
CROSSINGS_CONFIG = crossings/orpine.toml
CROSSINGS = ff_hot_1v62,ff_cold_1v98,ss_cold_1v98,ss_hot_1v98,ss_cold_rc_low,ff_hot_rc_high

# the longest bench goes first, so the short ones fill the other core behind it
CROSSING_BENCHES = chargegain switch clockdrv ota1 ota2 ota2_drawn cmhold startup qref comparator electrode

# signoff prints each row's verdict at each crossing, and leaves its table in build/crossings/crossings/spec
crossings: | build/crossings
	@start=$$(date +%s); \
	echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ', with local changes')" \
	  > build/crossings/run.txt; \
	echo "signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 2" | tee -a build/crossings/run.txt; \
	signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 2 --out build/crossings/crossings \
	  > build/crossings/crossings.log 2>&1; \
	grep -E "^(row |SIGNOFF)" build/crossings/crossings.log || true; \
	echo "$$(( ($$(date +%s) - start) / 60 )) minutes" | tee -a build/crossings/run.txt

# records too long for CI at the typical corner, two on the model and the transistor overload run;
# doc/records.md keeps their results
RECORDS_CONFIG = records/orpine.toml

linearity spectrum overload: cosim extract | build/records
	signoff sim $(RECORDS_CONFIG) $@ --corner tt --out build/records/$@ | tee build/records/$@.log
	@grep -q "^$@ tt: " build/records/$@.log || { echo "the $@ record printed no figures"; exit 1; }

build build/synth build/rtl build/gds build/crossings build/records:
	mkdir -p $@

clean:
	rm -rf build
