# ============================================================================
# synth_sequencer.tcl   sequencer synthesis to sky130_fd_sc_hd
# ============================================================================
# yosys -c scripts/synth_sequencer.tcl, from the project root

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty  "$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
set output   "build/synth/ulvr_sequencer.json"

file mkdir [file dirname $output]

# ----------------------------------------------------------------------------
# Read and elaborate
# ----------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_slang --top ulvr_sequencer rtl/ulvr_sequencer.sv
yosys hierarchy -check -top ulvr_sequencer
yosys synth -top ulvr_sequencer -flatten

# ----------------------------------------------------------------------------
# Map to the kit cells
# ----------------------------------------------------------------------------

yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# Constants go to tie cells, because a netlist of transistors has no rails
# for a literal 0 or 1.
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets -ports
yosys opt_clean -purge

# ----------------------------------------------------------------------------
# Checks and output
# ----------------------------------------------------------------------------

yosys select -assert-none t:\$*
yosys check -assert
yosys stat -liberty $liberty
yosys write_json $output
