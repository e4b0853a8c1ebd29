Comparator trip point against trim code
.include build/xschem/virlo_cmp.spice

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
vddc VDDC VDD 0
ibp VBP 0 100n
xdbp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
ibn VDD VBN 100n
xdbn VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
vcm VCM 0 {vdd/2}
vhalf HALF 0 {vdd/2}

* TRIM CODE
* One code per 2 ms segment, counting up from 0, so the mismatch draw is shared by all codes.
.param seg=2m edge=100n
vt0 TRIM0 0 pulse(0 {vdd} {seg} {edge} {edge} {seg-edge} {2*seg})
vt1 TRIM1 0 pulse(0 {vdd} {2*seg} {edge} {edge} {2*seg-edge} {4*seg})
vt2 TRIM2 0 pulse(0 {vdd} {4*seg} {edge} {edge} {4*seg-edge} {8*seg})
vt3 TRIM3 0 pulse(0 {vdd} {8*seg} {edge} {edge} {8*seg-edge} {16*seg})

* INPUT RAMP
* Each segment holds -10 mV, ramps to +100 mV and back. Each side is half the
* differential ramp, behind an estimate of the AMP2 output resistance.
.param vlo=-10m vhi=100m
vdp SRCP VCM pwl(0 {vlo/2} 0.1m {vlo/2} 1.1m {vhi/2} 1.9m {vlo/2} 2m {vlo/2}) r=0
vdn VCM SRCN pwl(0 {vlo/2} 0.1m {vlo/2} 1.1m {vhi/2} 1.9m {vlo/2} 2m {vlo/2}) r=0
rsp SRCP INP 50k
rsn SRCN INN 50k

* COMPARATORS
* The second instance has swapped inputs, as in the macro, and loads the ramp.
xcmp VDDC 0 INP INN TRIM3 TRIM2 TRIM1 TRIM0 OUT VBP VBN virlo_cmp
xcmpn VDD 0 INN INP TRIM3 TRIM2 TRIM1 TRIM0 OUTN VBP VBN virlo_cmp
cout OUT 0 5f
coutn OUTN 0 5f

.control
set num_threads=1
save v(INP) v(INN) v(OUT) v(HALF) v(VDD) i(vddc)
tran 1u 32m 0 2u

let vd = v(INP) - v(INN)
let vddv = v(VDD)[0]
let lo = 0.1*vddv
let hi = 0.9*vddv
let seglen = 2m
let trip = vector(16)
let k = 0
while k < 16
  let t0 = k*seglen
  let t1 = (k+1)*seglen
  let tripk = 0
  meas tran tripk find vd when v(OUT)=v(HALF) rise=1 from=$&t0 to=$&t1
  let trip[k] = 1000*tripk
  let k = k + 1
end

* trip_mv_c0 .. trip_mv_c15
let k = 0
while k < 16
  let val = trip[k]
  echo "trip_mv_c$&k = $&val"
  let k = k + 1
end

let span_db = 20*log10(trip[15]/trip[0])
let step = vector(15)
let k = 0
while k < 15
  let step[k] = 20*log10(trip[k+1]/trip[k])
  let k = k + 1
end
let max_step_db = maximum(step)
let min_step_db = minimum(step)
echo "span_db = $&span_db"
echo "max_step_db = $&max_step_db"
echo "min_step_db = $&min_step_db"

* hysteresis and edges at code 5
let trip_fall = 0
meas tran trip_fall find vd when v(OUT)=v(HALF) fall=1 from=10m to=12m
let hysteresis_mv = trip[5] - 1000*trip_fall
echo "hysteresis_mv = $&hysteresis_mv"
let edge_rise = 0
let edge_fall = 0
meas tran edge_rise trig v(OUT) val=$&lo rise=1 targ v(OUT) val=$&hi rise=1 from=10m to=12m
meas tran edge_fall trig v(OUT) val=$&hi fall=1 targ v(OUT) val=$&lo fall=1 from=10m to=12m
let edge_rise_ns = 1e9*edge_rise
let edge_fall_ns = 1e9*edge_fall
echo "edge_rise_ns = $&edge_rise_ns"
echo "edge_fall_ns = $&edge_fall_ns"

* supply current at code 5, output low, before the ramp
let icmp = 0
meas tran icmp avg i(vddc) from=10.02m to=10.09m
let cmp_current_na = -1e9*icmp
echo "cmp_current_na = $&cmp_current_na"
.endc
.end
