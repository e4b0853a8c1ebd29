* Test board around the macro: reference current, pin drivers and microphone

* IBIAS SOURCE
* A PMOS mirror on the board sources 100 nA into IBIAS and starts with VDD.
.subckt board_ibias IBIAS VDD
iref MREF 0 100n
xref MREF MREF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout IBIAS MREF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* PIN DRIVERS
* A board logic output with its source resistance and the pin and trace capacitance.
.subckt board_drive IN OUT
rdrive IN OUT 1k
cpin OUT 0 50f
.ends

* A kit buffer on the board's supply, for benches where the pins must follow a supply ramp
* or the logic's own current is measured.
.subckt board_pin IN OUT VDD VSS
xbuf IN VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_2
.ends

* MICROPHONE
* Capacitive MEMS element as a tone source behind 1 pF, with 0.3 pF on the node.
.subckt board_mems SRC MEMS
cmems SRC MEMS 1p
cpar MEMS 0 0.3p
.ends
