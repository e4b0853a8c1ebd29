Virlo asleep current after a fast power-up, controller as kit cells
.include $ROOT/spice/virlo_afe.sp
.include $ROOT/spice/virlo.sp
.include $ROOT/build/synth/virlo_ctrl_cells.spice
.include $ROOT/benches/board.sp
.include ../build/xschem/virlo_sf.spice
.include ../build/xschem/virlo_oa.spice
.include ../build/xschem/virlo_amp2.spice
.include ../build/xschem/virlo_cmp.spice
.include ../build/xschem/virlo_bias.spice


* SUPPLIES
* The board logic has its own supply, so the measured current is the macro's
* VDD pin plus the IBIAS reference and nothing else.
vsupply VSUPPLY 0 pwl(0 0 10u {vdd})
rsupply VSUPPLY VDD_S 10
vmeasure VDD_S VDD 0
cdecouple VDD 0 100p
vboard VIO 0 pwl(0 0 10u {vdd})
vhalf HALF 0 {vdd/2}
vss VSS 0 0
vmeasure_bias IBIAS_S IBIAS 0
xibias IBIAS_S VIO board_ibias

* PINS
* EN follows the board supply, so only BIAS_OK can reset the controller.
xpin_en VIO EN VIO VSS board_pin
vclk_s CLK_S 0 pulse(0 {vdd} 5u 5n 5n 15.2538u 30.5176u)
xpin_clk CLK_S CLK VIO VSS board_pin
xpin_trim3 VSS TRIM3 VIO VSS board_pin
xpin_trim2 VIO TRIM2 VIO VSS board_pin
xpin_trim1 VSS TRIM1 VIO VSS board_pin
xpin_trim0 VIO TRIM0 VIO VSS board_pin
xpin_hold2 VIO HOLD2 VIO VSS board_pin
xpin_hold1 VSS HOLD1 VIO VSS board_pin
xpin_hold0 VIO HOLD0 VIO VSS board_pin

* MICROPHONE IN SILENCE
xmems VSS MEMS board_mems

* MACRO
xdut VDD VSS MEMS SFOUT IBIAS CLK EN TRIM3 TRIM2 TRIM1 TRIM0 HOLD2 HOLD1 HOLD0 WUP ARMED virlo
csfout SFOUT 0 200f
cwup WUP 0 50f
carmed ARMED 0 50f

* POWER-UP STATE
* The flops are started awake and armed with the silence count one period
* from its end, so a missing power-on reset shows as an early ARMED or a WUP.
* The operating point at VDD = 0 holds these nodes, because a start with uic
* stopped at 44 ns with a time step too small on TRIM3.
.ic v(ARMED)=1.8 v(WUP)=1.8 v(xdut.NORMAL)=1.8 v(xdut.xctrl.silence_7)=1.8
+ v(xdut.xctrl.silence_6)=1.8 v(xdut.xctrl.silence_5)=1.8 v(xdut.xctrl.silence_4)=1.8
+ v(xdut.xctrl.reset_n)=1.8 v(xdut.xctrl.reset_meta_n)=1.8

.save v(WUP) v(ARMED) v(xdut.BIAS_OK) v(HALF) i(vmeasure) i(vmeasure_bias)
.control
set num_threads=1
tran 1u 2.5m 0 5u

meas tran half find v(HALF) at=1m
meas tran bias_ok_at when v(xdut.BIAS_OK)=v(HALF) rise=1
meas tran armed_at when v(ARMED)=v(HALF) rise=1
meas tran armed_early max v(ARMED) from=10u to=0.5m
meas tran wup_max max v(WUP) from=10u to=2.5m
let stop = armed_at + 1m
meas tran i_macro avg i(vmeasure) from=$&armed_at to=$&stop
meas tran i_reference avg i(vmeasure_bias) from=$&armed_at to=$&stop

* A stuck ARMED or any WUP means the power-up state survived, so no figure is printed
if armed_early < half and wup_max < half
  let armed_ms = (armed_at - 10u) * 1e3
  let bias_ok_us = (bias_ok_at - 10u) * 1e6
  let i_asleep_ua = (i_macro + i_reference) * 1e6
  echo "armed_ms = $&armed_ms"
  echo "bias_ok_us = $&bias_ok_us"
  echo "i_asleep_ua = $&i_asleep_ua"
else
  echo "idle: the power-up state survived the ramp"
end
.endc
.end
