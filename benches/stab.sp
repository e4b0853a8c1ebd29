Virlo AMP2 and OA feedback loop phase margins, asleep and armed
* The stability command bench fills in the devices that close the common-mode loops
* ({oa_foot}, {amp2_load1}, {amp2_load2}), because an extracted cell names its devices anew.

* SUPPLY AND BOARD
vsupply VDD 0 {vdd}
vss VSS 0 0
xibias IBIAS VDD board_ibias

* STATIC PINS
* Asleep and armed: settle switches open, follower in low-power mode, code 5.
ven EN 0 {vdd}
vsettle SETTLE 0 0
vnormal NORMAL 0 0
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 {vdd}
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 {vdd}

* MICROPHONE AND MACRO
vtone TONE 0 dc 0 ac 0
xmems TONE MEMS board_mems
xafe VDD VSS MEMS SFOUT IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0
+ SETTLE SETTLE SETTLE NORMAL BIAS_OK CMP1 CMP0 virlo_afe
csfout SFOUT 0 200f

* COMMON-MODE LOOP INJECTION
* Both common-mode loops close inside a cell, so each is opened at the transconductance
* that closes it (Bode's return ratio): a current of gm times u is drawn where the drain
* of that device meets the loop, which acts as an extra gate signal u, and T = -w/(u + w)
* where w is the gate signal the loop returns. No source carries DC, so the point holds.
ioa_foot xafe.xoa.VFOOT VSS dc 0 ac 0
iamp2_cm1 xafe.xamp2.X1 VSS dc 0 ac 0
iamp2_cm2 xafe.xamp2.X2 VSS dc 0 ac 0

* DIFFERENTIAL LOOP INJECTION
* The loop is cut between each output and its feedback capacitor and measured by Middlebrook's
* double injection. The series voltage vx enters as its Norton equivalent, a current Y*vx copied
* from a replica Cf and moved from OUTN (OUTP) into SP (SN), so the cell is measured as drawn.
vcut_drive CUTREP VSS dc 0 ac 0
xcut_replica CUTREP CUTRET sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
vcut_return CUTRET VSS 0
fcut_p xafe.AN xafe.xamp2.SP vcut_return 1
fcut_n xafe.AP xafe.xamp2.SN vcut_return -1
icut_p VSS xafe.AN dc 0 ac 0
icut_n xafe.AP VSS dc 0 ac 0

* The default gmin of 1e-12 would swamp the pseudo-resistors, and the open-switch
* point at ss 0 C is lost below 1e-13 (AMP2 then sits on a dead point).
.option gmin=1e-13

.control
set num_threads=1

* TRANSCONDUCTANCES AT THE OPERATING POINT
op
let gm_foot = @{oa_foot}[gm]
let gm_load1 = @{amp2_load1}[gm]
let gm_load2 = @{amp2_load2}[gm]
set gm_foot = "$&gm_foot"
set gm_load1 = "$&gm_load1"
set gm_load2 = "$&gm_load2"

* AMP2 CLOSED-LOOP PEAKING
* Gain from the OA outputs to the AMP2 outputs above 1 kHz, against its 1 kHz value.
alter @vtone[acmag] = 1
ac dec 40 100 10meg
let amp2_db = db(v(xafe.AP, xafe.AN)/v(xafe.OAP, xafe.OAN))
meas ac amp2_closed_db_1k find amp2_db at=1k
meas ac amp2_closed_max_db max amp2_db from=1k to=10meg
let amp2_peaking_db = amp2_closed_max_db - amp2_closed_db_1k
echo "amp2_peaking_db = $&amp2_peaking_db"
alter @vtone[acmag] = 0

* A lost operating point leaves AMP2 far from its 12 dB (Cin/Cf = 4), and its margins
* would be read on a dead circuit, so they are printed only near 12 dB.
let op_ok = abs(amp2_closed_db_1k - 12.04) lt 1
set op_ok = "$&op_ok"
if $op_ok = 0
  echo "stab: AMP2 gives $&amp2_closed_db_1k dB at 1 kHz, so the operating point is not the asleep one"
end

* OA COMMON MODE LOOP
* Phases are taken modulo 360 degrees, since cph can start a full turn away.
alter @ioa_foot[acmag] = $gm_foot
ac dec 40 1 1g
let w = v(xafe.xoa.VCMFB)
let loop = -w/(1 + w)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac oa_cmfb_unity_hz when loop_mag = 1 fall=last
meas ac oa_cmfb_phase find loop_deg at=oa_cmfb_unity_hz
let oa_cmfb_pm_deg = 180 + oa_cmfb_phase - 360*ceil(oa_cmfb_phase/360)
if $op_ok
  echo "oa_cmfb_pm_deg = $&oa_cmfb_pm_deg"
end
alter @ioa_foot[acmag] = 0

* AMP2 COMMON MODE LOOP
alter @iamp2_cm1[acmag] = $gm_load1
alter @iamp2_cm2[acmag] = $gm_load2
ac dec 40 1 1g
let w = v(xafe.xamp2.CMFB)
let loop = -w/(1 + w)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac amp2_cmfb_unity_hz when loop_mag = 1 fall=last
meas ac amp2_cmfb_phase find loop_deg at=amp2_cmfb_unity_hz
let amp2_cmfb_pm_deg = 180 + amp2_cmfb_phase - 360*ceil(amp2_cmfb_phase/360)
if $op_ok
  echo "amp2_cmfb_pm_deg = $&amp2_cmfb_pm_deg"
end
alter @iamp2_cm1[acmag] = 0
alter @iamp2_cm2[acmag] = 0

* AMP2 DIFFERENTIAL LOOP
* Voltage injection, then current injection, both opposite on the two halves. The
* replica's current in the first run is the admittance of Cf.
alter @vcut_drive[acmag] = 1
ac dec 40 1 100meg
set vrun = $curplot
let v_return = (v(xafe.AN) - v(xafe.AP))/2
let t_voltage = -v_return/(v_return + 1)
let y_cf = i(vcut_return)
alter @vcut_drive[acmag] = 0
alter @icut_p[acmag] = 1
alter @icut_n[acmag] = 1
ac dec 40 1 100meg
let t_voltage = {$vrun}.t_voltage
let y_cf = {$vrun}.y_cf
let i_forward = y_cf*(v(xafe.AN) - v(xafe.xamp2.SP) - v(xafe.AP) + v(xafe.xamp2.SN))/2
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
alter @icut_p[acmag] = 0
alter @icut_n[acmag] = 0

.endc
.end
