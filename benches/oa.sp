Virlo OA alone: 1 kHz gain into the AMP2 input capacitors
.include $ROOT/benches/board.sp

* SUPPLY AND BIAS
* The bias block hands each cell 25 nA units on VBP and VBN; here one diode of each
* is fed from the board reference.
vsupply VDD 0 {vdd}
vss VSS 0 0
xibias IBIAS VDD board_ibias
xdn IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 m=4
xsn VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 m=4
xdp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 m=4
rvbn IBIAS VBN 1k
vcm VCM_S 0 {vdd/2}
rvcm VCM_S VCM 100k

* SETTLE SWITCHES OPEN
vsw SW_OA 0 0
vswb SW_OAB 0 {vdd}

* SOURCE AND LOAD
* The follower's output resistance at 100 nA drives IN, REF is tied to VSS as in the
* macro, and each output sees AMP2's four input units into its virtual ground.
vin SRC 0 dc 0 ac 1
rsrc SRC IN 300k
xoa VDD VSS IN VSS OUTP OUTN VBP VBN VCM SW_OA SW_OAB virlo_oa
xlp0 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xlp1 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xlp2 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xlp3 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xln0 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xln1 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xln2 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xln3 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
vvgp LOADP 0 0
vvgn LOADN 0 0

* The pseudo-resistor nodes need a gmin far under the default; see the gain bench.
.option gmin=1e-15

.control
set num_threads=1
ac dec 20 10 100k
let oa_db = db(v(OUTP, OUTN)/v(IN))
meas ac oa_gain_db find oa_db at=1k
let oa_ref = oa_gain_db - 3.0103
meas ac oa_upper_hz when oa_db = oa_ref cross=last from=1k to=100k
.endc
.end
