# imacol control synthesis

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $liberty]} {
    puts stderr "no kit Liberty at $liberty; set PDK_ROOT"
    exit 1
}

# Pick the top and the output name
set top [expr {[info exists ::env(TOP)] ? $::env(TOP) : "imacol_ctrl"}]
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/ctrl"}]

# Load the kit cells as black boxes
yosys read_liberty -lib $liberty

# Read and elaborate the logic
# Keep the sequencer out as a black box for the mixed-signal view, which runs it in Icarus
set box [expr {[info exists ::env(CORE_BOX)] ? "--blackboxed-module imacol_core" : ""}]
yosys read_slang rtl/imacol_phase.sv rtl/imacol_sar.sv rtl/imacol_core.sv rtl/imacol_ctrl.sv --top $top {*}$box
yosys hierarchy -check -top $top

# Map to generic gates and flops
yosys synth -top $top -flatten
yosys opt -purge

# Map flops onto the kit
yosys dfflibmap -liberty $liberty

# Share the reset and clock inverters that flop mapping added
yosys opt

# Map logic onto the kit
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
yosys opt_clean -purge

# Check and report
yosys check -assert
yosys tee -o ${out}_stat.txt stat -liberty $liberty

# Write the gate netlist for Icarus and for the SPICE writer
yosys write_verilog -noattr ${out}_gates.v
yosys write_json $out.json
