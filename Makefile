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

.PHONY: all cosim synth layout rtl-test test loop clean

all: cosim synth layout

cosim: build/phasegen.vvp build/phasegen_loop.vvp

build/phasegen.vvp: $(RTL) | build
	$(IVERILOG) -g2012 -o $@ $(RTL)

build/phasegen_loop.vvp: $(RTL) | build
	$(IVERILOG) -g2012 -P phasegen.HOLD_FRAMES=0 -o $@ $(RTL)

synth: $(RTL) tools/synth.tcl | build/synth
	$(YOSYS) -q -l build/synth/yosys.log -c tools/synth.tcl
	@grep -E "cells|sky130_fd_sc_hd__" build/synth/stat.txt

# drawn first integrator; klayout.db comes with $(PYTHON_EXE)
layout: build/gds/integrator1.gds

build/gds/integrator1.gds: layout/integrator1.py cells/integrator1.spice | build/gds
	$(PYTHON_EXE) layout/integrator1.py $@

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

build build/synth build/rtl build/gds:
	mkdir -p $@

clean:
	rm -rf build
