Virlo AMP2 alone: differential loop phase margin from the OA's outputs into two comparators
.include $ROOT/benches/board.sp

* SUPPLY AND BIAS
* One diode of each polarity fed from the board reference sets the 25 nA units on VBN and VBP.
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
vsw SW_AMP2 0 0
vswb SW_AMP2B 0 {vdd}

* SOURCE AND LOAD
* The OA's outputs are about 3 MOhm each at their bias. Each AMP2 output drives the
* inputs of both comparators, 0.75 pF of kit MIM apiece.
vinp SRCP 0 dc {vdd/2} ac 0
vinn SRCN 0 dc {vdd/2} ac 0
rinp SRCP INP 3meg
rinn SRCN INN 3meg
xdut VDD VSS INP INN OUTP OUTN VBP VBN VCM SW_AMP2 SW_AMP2B virlo_amp2
xlp0 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1
xlp1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1
xln0 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1
xln1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1

* LOOP INJECTION
* The loop is cut between each output and its Cf, as in the stability bench. The series
* voltage enters as a current Y*vx copied from a replica Cf and moved from OUTN (OUTP)
* into SP (SN), so the cell is measured as drawn.
vcut_drive CUTREP VSS dc 0 ac 0
xcut_replica CUTREP CUTRET sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
vcut_return CUTRET VSS 0
fcut_p OUTN xdut.SP vcut_return 1
fcut_n OUTP xdut.SN vcut_return -1
icut_p VSS OUTN dc 0 ac 0
icut_n OUTP VSS dc 0 ac 0

* The default gmin of 1e-12 would swamp the pseudo-resistors, and the open-switch
* point at ss 0 C is lost below 1e-14.
.option gmin=1e-14

.control
set num_threads=1
op

* CLOSED-LOOP GAIN
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5
ac dec 40 100 10meg
let amp2_db = db(v(OUTP, OUTN)/v(INP, INN))
meas ac amp2_closed_db_1k find amp2_db at=1k
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0

* A lost operating point leaves AMP2 far from its 12 dB (Cin/Cf = 4), and the margin
* would be read on a dead circuit, so it is printed only near 12 dB.
let op_ok = abs(amp2_closed_db_1k - 12.04) lt 1
set op_ok = "$&op_ok"
if $op_ok = 0
  echo "amp2: the closed-loop gain is $&amp2_closed_db_1k dB at 1 kHz, so the operating point is not the asleep one"
end

* DIFFERENTIAL LOOP
* Voltage injection, then current injection, both opposite on the two halves. The
* replica's current in the first run is the admittance of Cf.
alter @vcut_drive[acmag] = 1
ac dec 40 1 100meg
set vrun = $curplot
let v_return = (v(OUTN) - v(OUTP))/2
let t_voltage = -v_return/(v_return + 1)
let y_cf = i(vcut_return)
alter @vcut_drive[acmag] = 0
alter @icut_p[acmag] = 1
alter @icut_n[acmag] = 1
ac dec 40 1 100meg
let t_voltage = {$vrun}.t_voltage
let y_cf = {$vrun}.y_cf
let i_forward = y_cf*(v(OUTN) - v(xdut.SP) - v(OUTP) + v(xdut.SN))/2
let t_current = (1 - i_forward)/i_forward
let loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac amp2_unity_hz when loop_mag = 1 fall=last
meas ac amp2_phase find loop_deg at=amp2_unity_hz
let amp2_pm_deg = 180 + amp2_phase - 360*ceil(amp2_phase/360)
if $op_ok
  echo "amp2_pm_deg = $&amp2_pm_deg"
end

.endc
.end
