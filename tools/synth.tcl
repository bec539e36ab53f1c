set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/synth
set dont_use "-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*"

if {[catch {yosys read_slang rtl/phasegen.sv}]} {
  yosys read_verilog -sv rtl/phasegen.sv
}
yosys hierarchy -check -top phasegen

# no latch may come out of proc
yosys proc
yosys select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr

yosys synth -top phasegen -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# every cell mapped, no latch cell
yosys select -assert-none t:\$*
yosys select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr* t:sky130_fd_sc_hd__*dlclkp*

yosys tee -q -o $out/stat.txt stat -liberty $liberty
yosys write_verilog -noattr $out/phasegen.v
