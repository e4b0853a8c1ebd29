Virlo asleep current after a fast power-up, controller as routed kit cells
.include $ROOT/spice/virlo_afe.sp
.include $ROOT/spice/virlo.sp
.include $ROOT/build/synth/virlo_ctrl_routed.spice
.include $ROOT/benches/board.sp
.include ../build/xschem/virlo_sf.spice
.include ../build/xschem/virlo_oa.spice
.include ../build/xschem/virlo_amp2.spice
.include ../build/xschem/virlo_cmp.spice
.include ../build/xschem/virlo_bias.spice


* SUPPLIES
* The board logic has its own supply, so the measured current is the macro's
* VDD pin plus the IBIAS reference and nothing else. The dc values are for the
* operating point with EN low at the end, and the transient starts from the
* ramps.
vsupply VSUPPLY 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply VSUPPLY VDD_S 10
vmeasure VDD_S VDD 0
cdecouple VDD 0 100p
vboard VIO 0 dc {vdd} pwl(0 0 10u {vdd})
vhalf HALF 0 {vdd/2}
vss VSS 0 0
vmeasure_bias IBIAS_S IBIAS 0
xibias IBIAS_S VIO board_ibias

* PINS
* EN follows the board supply, so only BIAS_OK can reset the controller. It
* falls at 1.86 ms for the disabled current.
ven_s EN_S 0 dc 0 pwl(0 0 10u {vdd} 1.86m {vdd} 1.860005m 0)
xpin_en EN_S EN VIO VSS board_pin

* The clock source has 0.1 ns edges, so that its breakpoints hold the time
* step to picoseconds while the pin buffer and the flops switch. With 5 ns
* edges the buffer's whole output edge fell inside one 2 ns step and the
* phase counter took its next state twice. A pulse source can also lose the
* breakpoint at the end of a rise where its period starts, so this is a PWL
* that repeats from the middle of the low phase.
vclk_s CLK_S 0 dc 0 pwl(0 0 5u 0 5.0001u {vdd} 20.2587890625u {vdd} 20.2588890625u 0
+ 27.7587890625u 0 35.517578125u 0 35.517678125u {vdd} 50.7763671875u {vdd}
+ 50.7764671875u 0 58.2763671875u 0 r=27.7587890625u)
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
* The controller's supply pin goes through its own ammeter to the macro's VDD.
vlogic VDD VDD_LOGIC 0
xdut VDD VDD_LOGIC VSS MEMS SFOUT IBIAS CLK EN TRIM3 TRIM2 TRIM1 TRIM0 HOLD2 HOLD1 HOLD0 WUP ARMED
+ virlo_core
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

* SIMULATOR
* Gear integration, because the trapezoidal rule rings on the cells' nodes
* once a step is far above their time constants (CLK overshot to 1.94 V).
.option method=gear klu

.save v(WUP) v(ARMED) v(xdut.BIAS_OK) v(xdut.xctrl.reset_n) v(HALF)
+ v(xdut.xafe.VBP) v(xdut.xafe.VBN) i(vmeasure) i(vmeasure_bias) i(vlogic)
.control
set num_threads=1
set good = 0
tran 1u 1.955m 0 5u

* Times repeat the deck's numbers, because .control can't read them: clock
* period 30.517578 us, EN falls at 1.86 ms, end 1.955 ms.
let period = 30.517578u
let disable_at = 1.86m
let stop_at = 1.955m

* Each measurement starts at -1, which a failed meas leaves in place
let vdd_half = -1
let bias_ok_at = -1
let release_at = -1
let armed_at = -1
meas tran vdd_half find v(HALF) at=1m
meas tran bias_ok_at when v(xdut.BIAS_OK)=v(HALF) rise=1
meas tran release_at when v(xdut.xctrl.reset_n)=v(HALF) rise=1 td=$&bias_ok_at
meas tran armed_at when v(ARMED)=v(HALF) rise=1
meas tran armed_early max v(ARMED) from=10u to=0.5m
meas tran wup_max max v(WUP) from=10u to=$&stop_at

* ASLEEP WINDOW
* Whole clock periods from a quarter period after ARMED, so every clock edge
* in the window is counted once.
let asleep_from = armed_at + period / 4
let asleep_to = asleep_from + 17 * period
meas tran armed_min min v(ARMED) from=$&asleep_from to=$&asleep_to
meas tran i_macro avg i(vmeasure) from=$&asleep_from to=$&asleep_to
meas tran i_reference avg i(vmeasure_bias) from=$&asleep_from to=$&asleep_to
meas tran i_cells avg i(vlogic) from=$&asleep_from to=$&asleep_to

* DISABLED WINDOW
* The cells settle within a period of EN falling, and their clock load is the
* larger part of what they draw, so their share is taken here.
let disabled_from = disable_at + period
let disabled_to = disabled_from + 2 * period
meas tran armed_disabled max v(ARMED) from=$&disabled_from to=$&disabled_to
meas tran i_cells_disabled avg i(vlogic) from=$&disabled_from to=$&disabled_to

* CHECKS
* An avg outside the run reads 0 without an error, so both windows are placed
* here. ARMED must come exactly 40 periods after the reset release.
let periods_to_armed = (armed_at - release_at) / period
let faults = 0
if vdd_half < 0 or bias_ok_at < 0 or release_at < 0 or armed_at < 0
  echo "idle: BIAS_OK, the reset release or ARMED never rose"
  let faults = faults + 1
end
if armed_early > vdd_half or wup_max > vdd_half
  echo "idle: the power-up state survived the ramp"
  let faults = faults + 1
end
if abs(periods_to_armed - 40) > 0.05
  echo "idle: ARMED came $&periods_to_armed periods after the reset release, not 40"
  let faults = faults + 1
end
if asleep_to > disable_at or disabled_to > stop_at
  echo "idle: the averaging windows do not fit in the run"
  let faults = faults + 1
end
if armed_min < vdd_half or armed_disabled > vdd_half
  echo "idle: ARMED did not hold through the asleep window or clear with EN low"
  let faults = faults + 1
end

* ASLEEP FIGURES
* The logic part is the cells' own supply branch, and the analog part is the
* rest of VDD plus IBIAS.
if faults = 0
  set good = 1
  let armed_ms = (armed_at - 10u) * 1e3
  let bias_ok_us = (bias_ok_at - 10u) * 1e6
  let i_asleep_ua = (i_macro + i_reference) * 1e6
  let i_logic_ua = i_cells * 1e6
  let i_analog_ua = i_asleep_ua - i_logic_ua
  echo "armed_ms = $&armed_ms"
  echo "bias_ok_us = $&bias_ok_us"
  echo "i_asleep_ua = $&i_asleep_ua"
  echo "i_analog_ua = $&i_analog_ua"
  echo "i_logic_ua = $&i_logic_ua"
  set disabled_logic = "$&i_cells_disabled"
end

* DISABLED OPERATING POINT
* After EN falls the analog nodes drift for seconds on their pseudo-resistors
* and leakage, so a transient of a few periods still reads charge moving and
* not the leakage. Its analog part comes from the operating point with EN and
* CLK low instead, and the clocked cells' part from the transient above.
op
if $good > 0
  if v(xdut.xafe.VBP) < 2 * v(HALF) - 0.01 or v(xdut.xafe.VBN) > 0.01 or v(xdut.BIAS_OK) > 0.01
    echo "idle: the bias did not power down at the operating point with EN low"
  else
    let i_analog_disabled = i(vmeasure) + i(vmeasure_bias) - i(vlogic)
    let i_disabled_ua = (i_analog_disabled + $disabled_logic) * 1e6
    echo "i_disabled_ua = $&i_disabled_ua"
  end
end
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
