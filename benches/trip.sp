Comparator trip point against trim code
.include $ROOT/benches/board.sp
.include build/xschem/virlo_cmp.spice
.include build/xschem/virlo_bias.spice

* SUPPLY AND BIAS
* VBP comes from the bias block and the board's reference, as in the macro.
vdd VDD 0 {vdd}
vddc VDDC VDD 0
vss VSS 0 0
xibias IBIAS VDD board_ibias
ven EN 0 {vdd}
vsettle SETTLE 0 0
vnormal NORMAL 0 0
xbias VDD VSS IBIAS EN SETTLE SETTLE SETTLE NORMAL VBP VBN VCM VB_SF BIAS_OK
+ SW_SF SW_SFB SW_OA SW_OAB SW_AMP2 SW_AMP2B NP NPB virlo_bias
vhalf HALF 0 {vdd/2}

* RUN SELECTION
* sweep=1 steps all codes with slow ramps, sweep=0 repeats code 5 with a fast
* ramp across its measured trip point and a short time step for the edges.
.param sweep=1 center=30m

* TRIM CODE
* One code per segment, counting up from 0, driven through kit inverters.
.param seg=12.2m edge=100n
.func drive(bit) {vdd*(1-sweep)*(1-bit)}
vt0 TRIMB0 0 pulse({vdd*sweep+drive(1)} {drive(1)} {seg} {edge} {edge} {seg-edge} {2*seg})
vt1 TRIMB1 0 pulse({vdd*sweep+drive(0)} {drive(0)} {2*seg} {edge} {edge} {2*seg-edge} {4*seg})
vt2 TRIMB2 0 pulse({vdd*sweep+drive(1)} {drive(1)} {4*seg} {edge} {edge} {4*seg-edge} {8*seg})
vt3 TRIMB3 0 pulse({vdd*sweep+drive(0)} {drive(0)} {8*seg} {edge} {edge} {8*seg-edge} {16*seg})
xpt0 TRIM0 TRIMB0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt0 TRIM0 TRIMB0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt1 TRIM1 TRIMB1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt1 TRIM1 TRIMB1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt2 TRIM2 TRIMB2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt2 TRIM2 TRIMB2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt3 TRIM3 TRIMB3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt3 TRIM3 TRIMB3 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT
* Each segment holds, rises and falls back geometrically between vlo and vhi,
* so every trip point sees the same relative slew and the comparator delay
* adds the same fraction to each. Each side carries half the differential
* signal behind an estimate of the AMP2 output resistance.
.param vlo=4m vhi=120m hold=0.2m rise={(seg-hold)/2}
.func ramp(i) {sweep*vlo*pow(vhi/vlo, i/12)/2}
vdp SRCP FINEP pwl(0 {ramp(0)} {hold} {ramp(0)} {hold+rise/12} {ramp(1)} {hold+2*rise/12} {ramp(2)}
+ {hold+3*rise/12} {ramp(3)} {hold+4*rise/12} {ramp(4)} {hold+5*rise/12} {ramp(5)} {hold+6*rise/12} {ramp(6)}
+ {hold+7*rise/12} {ramp(7)} {hold+8*rise/12} {ramp(8)} {hold+9*rise/12} {ramp(9)} {hold+10*rise/12} {ramp(10)}
+ {hold+11*rise/12} {ramp(11)} {hold+rise} {ramp(12)} {hold+rise+rise/12} {ramp(11)} {hold+rise+2*rise/12} {ramp(10)}
+ {hold+rise+3*rise/12} {ramp(9)} {hold+rise+4*rise/12} {ramp(8)} {hold+rise+5*rise/12} {ramp(7)}
+ {hold+rise+6*rise/12} {ramp(6)} {hold+rise+7*rise/12} {ramp(5)} {hold+rise+8*rise/12} {ramp(4)}
+ {hold+rise+9*rise/12} {ramp(3)} {hold+rise+10*rise/12} {ramp(2)} {hold+rise+11*rise/12} {ramp(1)}
+ {seg} {ramp(0)}) r=0
vdn FINEN SRCN pwl(0 {ramp(0)} {hold} {ramp(0)} {hold+rise/12} {ramp(1)} {hold+2*rise/12} {ramp(2)}
+ {hold+3*rise/12} {ramp(3)} {hold+4*rise/12} {ramp(4)} {hold+5*rise/12} {ramp(5)} {hold+6*rise/12} {ramp(6)}
+ {hold+7*rise/12} {ramp(7)} {hold+8*rise/12} {ramp(8)} {hold+9*rise/12} {ramp(9)} {hold+10*rise/12} {ramp(10)}
+ {hold+11*rise/12} {ramp(11)} {hold+rise} {ramp(12)} {hold+rise+rise/12} {ramp(11)} {hold+rise+2*rise/12} {ramp(10)}
+ {hold+rise+3*rise/12} {ramp(9)} {hold+rise+4*rise/12} {ramp(8)} {hold+rise+5*rise/12} {ramp(7)}
+ {hold+rise+6*rise/12} {ramp(6)} {hold+rise+7*rise/12} {ramp(5)} {hold+rise+8*rise/12} {ramp(4)}
+ {hold+rise+9*rise/12} {ramp(3)} {hold+rise+10*rise/12} {ramp(2)} {hold+rise+11*rise/12} {ramp(1)}
+ {seg} {ramp(0)}) r=0
* The fine run crosses the code 5 trip point up and down at 0.1 mV/us, and moves
* fast where the output cannot change. At that rate the latch trips 4 to 6 mV
* above the swept trip point and falls back 8 mV (ss) to 15 mV (ff) below it.
.param flo={(1-sweep)*(center-25m)/2} fup={(1-sweep)*(center-5m)/2}
.param fhi={(1-sweep)*(center+20m)/2} fdown={(1-sweep)*(center-3m)/2}
vfp FINEP VCM pwl(0 {flo} 20u {flo} 40u {fup} 290u {fhi} 310u {fdown} 530u {flo})
vfn VCM FINEN pwl(0 {flo} 20u {flo} 40u {fup} 290u {fhi} 310u {fdown} 530u {flo})
rsp SRCP INP 50k
rsn SRCN INN 50k

* COMPARATORS
* The second instance has swapped inputs, as in the macro, and loads the input.
* Each output drives a minimum inverter, the capture flop's clock input, and wire.
xcmp VDDC 0 INP INN TRIM3 TRIM2 TRIM1 TRIM0 OUT VBP EN virlo_cmp
xcmpn VDD 0 INN INP TRIM3 TRIM2 TRIM1 TRIM0 OUTN VBP EN virlo_cmp
xpl OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnl OUTB OUT 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpln OUTNB OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnln OUTNB OUTN 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cout OUT 0 3f
coutn OUTN 0 3f

.control
set num_threads=1
save v(INP) v(INN) v(OUT) v(HALF) v(VDD) i(vddc)
tran 2u 195.2m 0 5u

let vd = v(INP) - v(INN)
let vddv = v(VDD)[0]
let seglen = 12.2m
let trip = vector(16)
let ok = 1

* TRIP POINT OF EACH CODE
let k = 0
while k < 16
  let t0 = k*seglen
  let t1 = (k+1)*seglen
  let tripk = -1
  meas tran tripk find vd when v(OUT)=v(HALF) rise=1 from=$&t0 to=$&t1
  let trip[k] = 1000*tripk
  if tripk le 0
    let ok = 0
  end
  let val = trip[k]
  echo "trip_mv_c$&k = $&val"
  let k = k + 1
end

* SPAN AND STEPS
* A missing trip point prints 99 dB for the largest step, so the run fails.
let span_db = 0
let max_step_db = 99
let min_step_db = 0
if ok
  let step = vector(15)
  let k = 0
  while k < 15
    let step[k] = 20*log10(trip[k+1]/trip[k])
    let k = k + 1
  end
  let span_db = 20*log10(trip[15]/trip[0])
  let max_step_db = maximum(step)
  let min_step_db = minimum(step)
end
echo "span_db = $&span_db"
echo "max_step_db = $&max_step_db"
echo "min_step_db = $&min_step_db"

* HYSTERESIS AT CODE 5
let trip_fall = -1
meas tran trip_fall find vd when v(OUT)=v(HALF) fall=1 from=61m to=73.2m
let hysteresis_mv = -1
if ok and trip_fall gt 0
  let hysteresis_mv = trip[5] - 1000*trip_fall
end
echo "hysteresis_mv = $&hysteresis_mv"

* SUPPLY CURRENT AT CODE 5
* Averaged over the hold before the ramp, output low.
* A failed measure leaves the positive start value, which prints -1.
let icmp = 1
meas tran icmp avg i(vddc) from=61.05m to=61.19m
let cmp_current_na = -1
if icmp lt 0
  let cmp_current_na = -1e9*icmp
end
echo "cmp_current_na = $&cmp_current_na"

* EDGES AT CODE 5
let center = trip[5]/1000
let lo = 0.1*vddv
let hi = 0.9*vddv
set lo = $&lo
set hi = $&hi
alterparam sweep=0
alterparam center=$&center
reset
save v(OUT)
tran 2n 530u 0 10n
let edge_rise = -1
let edge_fall = -1
meas tran edge_rise trig v(OUT) val=$lo rise=1 targ v(OUT) val=$hi rise=1
meas tran edge_fall trig v(OUT) val=$hi fall=1 targ v(OUT) val=$lo fall=1
let edge_rise_ns = 1e9*edge_rise
let edge_fall_ns = 1e9*edge_fall
echo "edge_rise_ns = $&edge_rise_ns"
echo "edge_fall_ns = $&edge_fall_ns"
.endc
.end
