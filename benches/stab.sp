Virlo AMP2 and OA feedback loop phase margins, asleep and armed
.include $ROOT/spice/virlo_afe.sp
.include $ROOT/benches/board.sp
.include build/xschem/virlo_sf.spice
.include build/xschem/virlo_oa.spice
.include build/xschem/virlo_amp2.spice
.include build/xschem/virlo_cmp.spice
.include build/xschem/virlo_bias.spice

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
vtone TONE 0 dc 0 ac 1
xmems TONE MEMS board_mems
xafe VDD VSS MEMS SFOUT IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0
+ SETTLE SETTLE SETTLE NORMAL BIAS_OK CMP1 CMP0 virlo_afe
csfout SFOUT 0 200f

* LOOP INJECTION
* Every loop closes inside a cell, so no series source can be placed in it. Each
* loop is opened instead at the transconductance that closes it (Bode's return
* ratio): a current of gm times u is drawn where the drain of that device meets
* the loop, which acts as an extra gate signal u, and T = -w/(u + w) where w is
* the gate signal the loop returns. No source carries DC, so the point holds.
ioa_foot xafe.xoa.VFOOT VSS dc 0 ac 0
iamp2_cm1 xafe.xamp2.X1 VSS dc 0 ac 0
iamp2_cm2 xafe.xamp2.X2 VSS dc 0 ac 0
iamp2_dm1 xafe.AP VSS dc 0 ac 0
iamp2_dm2 VSS xafe.AN dc 0 ac 0

* The default gmin of 1e-12 would swamp the pseudo-resistors, and the open-switch
* point at ss 0 C does not converge below 1e-15.
.option gmin=1e-15

.control
set num_threads=1

* TRANSCONDUCTANCES AT THE OPERATING POINT
op
let gm_foot = @m.xafe.xoa.xmf.msky130_fd_pr__nfet_01v8[gm]
let gm_load1 = @m.xafe.xamp2.xm3.msky130_fd_pr__pfet_01v8[gm]
let gm_load2 = @m.xafe.xamp2.xm4.msky130_fd_pr__pfet_01v8[gm]
let gm_out1 = @m.xafe.xamp2.xm5.msky130_fd_pr__pfet_01v8[gm]
let gm_out2 = @m.xafe.xamp2.xm6.msky130_fd_pr__pfet_01v8[gm]
set gm_foot = "$&gm_foot"
set gm_load1 = "$&gm_load1"
set gm_load2 = "$&gm_load2"
set gm_out1 = "$&gm_out1"
set gm_out2 = "$&gm_out2"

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
echo "oa_cmfb_pm_deg = $&oa_cmfb_pm_deg"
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
echo "amp2_cmfb_pm_deg = $&amp2_cmfb_pm_deg"
alter @iamp2_cm1[acmag] = 0
alter @iamp2_cm2[acmag] = 0

* AMP2 DIFFERENTIAL LOOP
* Opened at both output devices at once with opposite signs, which holds only
* while the two halves and their loads are symmetric.
alter @iamp2_dm1[acmag] = $gm_out1
alter @iamp2_dm2[acmag] = $gm_out2
ac dec 40 1 1g
let w = (v(xafe.xamp2.X1) - v(xafe.xamp2.X2))/2
let loop = -w/(1 + w)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac amp2_unity_hz when loop_mag = 1 fall=last
meas ac amp2_phase find loop_deg at=amp2_unity_hz
let amp2_pm_deg = 180 + amp2_phase - 360*ceil(amp2_phase/360)
echo "amp2_pm_deg = $&amp2_pm_deg"
.endc
.end
