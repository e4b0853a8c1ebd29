Virlo input-referred noise of the asleep signal path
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
* Asleep and armed: every settle switch open, follower in low-power mode.
ven EN 0 {vdd}
vsettle_sf SETTLE_SF 0 0
vsettle_oa SETTLE_OA 0 0
vsettle_amp2 SETTLE_AMP2 0 0
vnormal NORMAL 0 0
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 {vdd}
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 {vdd}

* MICROPHONE AND MACRO
vtone TONE 0 dc 0 ac 1
xmems TONE MEMS board_mems
xafe VDD VSS MEMS SFOUT IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0
+ SETTLE_SF SETTLE_OA SETTLE_AMP2 NORMAL BIAS_OK CMP1 CMP0 virlo_afe
csfout SFOUT 0 200f

* LEAKAGE NOISE ON MEMS
* BSIM4 junctions and gmin make no noise in .noise. Each junction on MEMS gets a
* 4kTG current into the node from a resistor that a 0 V source shorts, with G set
* from the operating point below. MEMS sits on VB_SF, so the junctions are at zero
* bias. G includes the gmin that ngspice adds to every junction, which reads a
* little high but keeps the simulated node's conductance from being noiseless.
rleak_mrb1 LEAK_MRB1 0 1e12
vleak_mrb1 LEAK_MRB1 0 0
fleak_mrb1 MEMS 0 vleak_mrb1 1
rleak_mrb2 LEAK_MRB2 0 1e12
vleak_mrb2 LEAK_MRB2 0 0
fleak_mrb2 MEMS 0 vleak_mrb2 1
rleak_msw LEAK_MSW 0 1e12
vleak_msw LEAK_MSW 0 0
fleak_msw MEMS 0 vleak_msw 1

* The default gmin of 1e-12 would replace the pseudo-resistors at the floating
* nodes. 1e-14 loses the operating point at ss 0 C with the comparators' long load
* stacks. At 1e-13 the high-pass corners it sets stay under 0.2 Hz, far below the band.
.option gmin=1e-13

* KLU returns no noise vectors, so the matrix solver is Sparse.
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* JUNCTIONS ON MEMS
op
let leak_xmrb1 = @m.xafe.xsf.xmrb1.msky130_fd_pr__pfet_01v8[gbd]
let leak_xmrb2 = @m.xafe.xsf.xmrb2.msky130_fd_pr__pfet_01v8[gbs]
let leak_xmsw = @m.xafe.xsf.xmsw.msky130_fd_pr__pfet_01v8_lvt[gbd]
wrdata leakage.dat leak_xmrb1 leak_xmrb2 leak_xmsw
let r_mrb1 = 1 / leak_xmrb1
let r_mrb2 = 1 / leak_xmrb2
let r_msw = 1 / leak_xmsw
alter rleak_mrb1 = $&r_mrb1
alter rleak_mrb2 = $&r_mrb2
alter rleak_msw = $&r_msw

* GAIN AT THE SETTLED POINT
ac lin 141 600 2000
let gain_mems = mag(v(xafe.AP, xafe.AN) / v(MEMS))
let gain_source = mag(v(MEMS))
wrdata gain.dat gain_mems gain_source

* NOISE
* Every MOSFET needs nrd and nrs above zero. With zero, the kit's tnoimod=1 adds
* 1e3 S drain and source resistors in this analysis alone, its own operating point
* then fails, and ngspice falls back to a transient that leaves the chain dead.
* The analysis leaves the spectra in the plot before the integrals. Every device
* spectrum is kept so that the density can be split by block.
noise v(xafe.AP, xafe.AN) vtone lin 141 600 2000 1
setplot previous
wrdata spectrum.dat all
.endc
.end
