# yosys -c rtl/synth.tcl, from the project's root: the sequencer in the kit's cells, for simulation
yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

yosys read_slang rtl/sequencer.sv --top sequencer
yosys synth -top sequencer -flatten

# the flow's own exclusions: probe cells and the power-domain cells
set dont_use {-dont_use sky130_fd_sc_hd__probe* -dont_use sky130_fd_sc_hd__lpflow_*}
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

yosys tee -o build/cosim/sequencer_cells.txt stat -liberty $liberty
yosys write_verilog -noattr build/cosim/sequencer.v
