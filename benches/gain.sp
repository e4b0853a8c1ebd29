Virlo signal path gain and high-pass corners, asleep and armed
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

* The default gmin of 1e-12 would set the corners and the settled point in place
* of the pseudo-resistors. Below 1e-13 the open-switch point at ss 0 C is not found.
* At 1e-13 it is comparable to the pseudo-resistors at ff 70 C and far above them at
* tt and ss, so it raises the measured corners, which errs high.
.option gmin=1e-13

.control
set num_threads=1
option numdgt=7

* SETTLED OPERATING POINT
* The pseudo-resistor nodes settle over seconds, so the asleep point is taken
* from .op with the switches open and compared with the point that they force when closed.
op
let vddv = v(VDD)
alter vsettle dc = $&vddv
op
let shift = vector(10)
let shift[0] = abs(op1.v(MEMS) - op2.v(MEMS))
let shift[1] = abs(op1.v(SFOUT) - op2.v(SFOUT))
let shift[2] = abs(op1.v(xafe.xoa.GA) - op2.v(xafe.xoa.GA))
let shift[3] = abs(op1.v(xafe.xoa.GB) - op2.v(xafe.xoa.GB))
let shift[4] = abs(op1.v(xafe.OAP) - op2.v(xafe.OAP))
let shift[5] = abs(op1.v(xafe.OAN) - op2.v(xafe.OAN))
let shift[6] = abs(op1.v(xafe.xamp2.SP) - op2.v(xafe.xamp2.SP))
let shift[7] = abs(op1.v(xafe.xamp2.SN) - op2.v(xafe.xamp2.SN))
let shift[8] = abs(op1.v(xafe.AP) - op2.v(xafe.AP))
let shift[9] = abs(op1.v(xafe.AN) - op2.v(xafe.AN))
print op1.v(xafe.VB_SF) op1.v(MEMS) op1.v(SFOUT) op1.v(xafe.xoa.GA) op1.v(xafe.xoa.GB) op1.v(xafe.OAP) op1.v(xafe.OAN) op1.v(xafe.VCM) op1.v(xafe.xamp2.SP) op1.v(xafe.xamp2.SN) op1.v(xafe.AP) op1.v(xafe.AN)
print shift
let op_shift_mv = 1000*vecmax(shift)
echo "op_shift_mv = $&op_shift_mv"
alter vsettle dc = 0

ac dec 20 10u 1meg
let sf = v(SFOUT)/v(MEMS)
let oa = v(xafe.OAP, xafe.OAN)/v(SFOUT)
let amp2 = v(xafe.AP, xafe.AN)/v(xafe.OAP, xafe.OAN)
let chain = v(xafe.AP, xafe.AN)/v(MEMS)
let mems_db = db(v(MEMS))
let oa_db = db(oa)
let amp2_db = db(amp2)
let chain_db = db(chain)
let sf_mag = mag(sf)
meas ac sf_gain_1k find sf_mag at=1k
meas ac oa_gain_db_1k find oa_db at=1k
meas ac amp2_gain_db_1k find amp2_db at=1k
meas ac chain_gain_db_1k find chain_db at=1k
meas ac mems_db_1k find mems_db at=1k
let mems_ref = mems_db_1k - 3.0103
let oa_ref = oa_gain_db_1k - 3.0103
let amp2_ref = amp2_gain_db_1k - 3.0103
let chain_ref = chain_gain_db_1k - 3.0103
meas ac mems_corner_hz when mems_db = mems_ref cross=last from=10u to=1k
meas ac oa_corner_hz when oa_db = oa_ref cross=last from=10u to=1k
meas ac amp2_corner_hz when amp2_db = amp2_ref cross=last from=10u to=1k
meas ac chain_low_hz when chain_db = chain_ref cross=last from=10u to=1k
meas ac chain_upper_hz when chain_db = chain_ref cross=1 from=1k to=1meg

* DRIFT FROM 27 C
set chain_hot = "$&chain_gain_db_1k"
set oa_hot = "$&oa_gain_db_1k"
option temp=27
ac dec 20 10u 1meg
let chain_room_db = db(v(xafe.AP, xafe.AN)/v(MEMS))
let oa_room_db = db(v(xafe.OAP, xafe.OAN)/v(SFOUT))
meas ac chain_gain_db_1k_27c find chain_room_db at=1k
meas ac oa_gain_db_1k_27c find oa_room_db at=1k
let chain_drift_db = $chain_hot - chain_gain_db_1k_27c
let oa_drift_db = $oa_hot - oa_gain_db_1k_27c
echo "chain_drift_db = $&chain_drift_db"
echo "oa_drift_db = $&oa_drift_db"
.endc
.end
