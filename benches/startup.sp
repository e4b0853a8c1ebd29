Virlo power-up with EN high, reset from the bias-good detector
.include $ROOT/spice/virlo_afe.sp
.include $ROOT/spice/virlo.sp
.include $ROOT/spice/virlo_ctrl_cosim.sp
.include $ROOT/benches/board.sp
.include ../build/xschem/virlo_sf.spice
.include ../build/xschem/virlo_oa.spice
.include ../build/xschem/virlo_amp2.spice
.include ../build/xschem/virlo_cmp.spice
.include ../build/xschem/virlo_bias.spice

.param ramp=1m tone_at=3.5m tone_peak=1m

* SUPPLY RAMP
vsupply VSUPPLY 0 pwl(0 0 {ramp} {vdd})
rsupply VSUPPLY VDD 10
cboard VDD 0 100p
vss VSS 0 0
xibias IBIAS VDD board_ibias

* PINS
* EN, TRIM and HOLD follow the board supply, so EN is high through the ramp.
ven_s EN_S 0 pwl(0 0 {ramp} {vdd})
xpin_en EN_S EN VDD VSS board_pin
vclk_s CLK_S 0 pulse(0 {vdd} 5u 5n 5n 15.2538u 30.5176u)
xpin_clk CLK_S CLK VDD VSS board_pin
xpin_trim3 VSS TRIM3 VDD VSS board_pin
xpin_trim2 EN_S TRIM2 VDD VSS board_pin
xpin_trim1 VSS TRIM1 VDD VSS board_pin
xpin_trim0 EN_S TRIM0 VDD VSS board_pin
xpin_hold2 EN_S HOLD2 VDD VSS board_pin
xpin_hold1 VSS HOLD1 VDD VSS board_pin
xpin_hold0 EN_S HOLD0 VDD VSS board_pin

* MICROPHONE
* The source is 1.32 times the wanted peak at MEMS, for the 1 pF to 0.3 pF divider.
btone TONE 0 V = (time >= {tone_at}) ? {1.32 * tone_peak} * sin(6283.185307 * (time - {tone_at})) : 0
xmems TONE MEMS board_mems

* MACRO
xdut VDD VSS MEMS SFOUT IBIAS CLK EN TRIM3 TRIM2 TRIM1 TRIM0 HOLD2 HOLD1 HOLD0 WUP ARMED virlo
csfout SFOUT 0 200f
cwup WUP 0 50f
carmed ARMED 0 50f

.save v(WUP) v(ARMED) v(VDD)
.control
set num_threads=1
tran 1u 6m 0 5u
* .control can't read .param values, so the ramp end (1 ms) and tone onset (3.5 ms) are repeated here
meas tran armed_at when v(ARMED)={vdd/2} rise=1
meas tran wup_at when v(WUP)={vdd/2} rise=1
let armed_ms = (armed_at - 1e-3) * 1e3
let latency_ms = (wup_at - 3.5e-3) * 1e3
echo "armed_ms = $&armed_ms"
echo "latency_ms = $&latency_ms"
.endc
.end
