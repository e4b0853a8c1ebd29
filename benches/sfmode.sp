Virlo follower normal-mode current after NORMAL rises with the settle windows
.include $ROOT/benches/board.sp
.include build/xschem/virlo_sf.spice
.include build/xschem/virlo_oa.spice
.include build/xschem/virlo_amp2.spice
.include build/xschem/virlo_cmp.spice
.include build/xschem/virlo_bias.spice

* SUPPLY AND STATIC PINS
* Armed and asleep at the start, code 5.
vsupply VDD 0 {vdd}
vss VSS 0 0
xibias IBIAS VDD board_ibias
ven EN 0 {vdd}
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 {vdd}
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 {vdd}

* CONTROLLER OUTPUTS
* NORMAL and the three settle signals rise on one clock edge at 100 us, as at a
* WUP rise; SETTLE_SF falls 16 periods later, SETTLE_OA 18 and SETTLE_AMP2 20
* (one period 30.5176 us). Edges of 2 ns through the board's pin drive.
vnormal_s NORMAL_S 0 pwl(0 0 100u 0 100.002u {vdd})
vsettle_sf_s SETTLE_SF_S 0 pwl(0 0 100u 0 100.002u {vdd} 588.2816u {vdd} 588.2836u 0)
vsettle_oa_s SETTLE_OA_S 0 pwl(0 0 100u 0 100.002u {vdd} 649.3168u {vdd} 649.3188u 0)
vsettle_amp2_s SETTLE_AMP2_S 0 pwl(0 0 100u 0 100.002u {vdd} 710.352u {vdd} 710.354u 0)
xdrive_normal NORMAL_S NORMAL board_drive
xdrive_settle_sf SETTLE_SF_S SETTLE_SF board_drive
xdrive_settle_oa SETTLE_OA_S SETTLE_OA board_drive
xdrive_settle_amp2 SETTLE_AMP2_S SETTLE_AMP2 board_drive

* MICROPHONE
xmems 0 MEMS board_mems

* FRONT END
* The top level of virlo_afe, block for block, with the follower on its own
* ammeter so that no source sits inside the macro.
vsf VDD VDD_SF 0
xbias VDD VSS IBIAS EN SETTLE_SF SETTLE_OA SETTLE_AMP2 NORMAL VBP VBN VCM VB_SF BIAS_OK
+ SW_SF SW_SFB SW_OA SW_OAB SW_AMP2 SW_AMP2B NP NPB virlo_bias
xsf VDD_SF VSS MEMS SFOUT VBP VBN VB_SF SW_SF NP NPB SW_SFB virlo_sf
xoa VDD VSS SFOUT VSS OAP OAN VBP VBN VCM SW_OA SW_OAB virlo_oa
xamp2 VDD VSS OAP OAN AP AN VBP VBN VCM SW_AMP2 SW_AMP2B virlo_amp2
xcmp0 VDD VSS AP AN TRIM3 TRIM2 TRIM1 TRIM0 CMP0 VBP EN virlo_cmp
xcmp1 VDD VSS AN AP TRIM3 TRIM2 TRIM1 TRIM0 CMP1 VBP EN virlo_cmp
cw_sfout SFOUT VSS 10f
cw_oap OAP VSS 10f
cw_oan OAN VSS 10f
cw_ap AP VSS 15f
cw_an AN VSS 15f
cw_vcm VCM VSS 20f
csfout SFOUT 0 200f                 ; main channel's input

* The pseudo-resistor nodes need a gmin far under the default; see the noise bench.
.option gmin=1e-13

.save i(vsf) v(SFOUT) v(MEMS)
.control
set num_threads=1
tran 0.2u 2.2m 0 2u

* CURRENT AT THE END OF THE SF WINDOW AND SETTLED
* .control can't read .param values, so the window edges are repeated here.
* The first average ends 0.5 us before SETTLE_SF falls at 16 periods.
meas tran asleep_a avg i(vsf) from=80u to=99u
meas tran window_a avg i(vsf) from=578.28u to=587.78u
meas tran settled_a avg i(vsf) from=2.09m to=2.1m
let normal_current_ua = settled_a * 1e6
let asleep_current_na = asleep_a * 1e9
let normal_current_ratio = window_a / settled_a
echo "asleep_current_na = $&asleep_current_na"
echo "normal_current_ua = $&normal_current_ua"
echo "normal_current_ratio = $&normal_current_ratio"
.endc
.end
