# Run from the repository root: yosys -c flow/synth.tcl
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/synth
file mkdir $output

# Probe cells carry metal on every layer and lpflow cells need a second supply
set dont_use {}
foreach pattern {sky130_fd_sc_hd__probe* sky130_fd_sc_hd__lpflow_*} {
    lappend dont_use -dont_use $pattern
}

# READ
yosys read_liberty -lib $liberty
yosys read_slang --top virlo_ctrl rtl/virlo_ctrl.sv
yosys hierarchy -check -top virlo_ctrl

# MAP
yosys synth -top virlo_ctrl -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets -ports
yosys opt_clean -purge

# WUP and NORMAL share one flop. A buffer keeps the netlist free of assigns,
# which a SPICE netlist can't express.
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X

# Cells take the names of the nets that they drive, so each flop is named after its register
yosys rename -wire
yosys check -assert
yosys tee -o $output/virlo_ctrl_stat.txt stat -liberty $liberty

# WRITE
yosys write_verilog -noattr -noexpr -nohex -nodec $output/virlo_ctrl.v
