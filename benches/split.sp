Virlo asleep supply current split by block
.include $ROOT/spice/virlo_afe.sp
.include $ROOT/benches/board.sp
.include build/xschem/virlo_sf.spice
.include build/xschem/virlo_oa.spice
.include build/xschem/virlo_amp2.spice
.include build/xschem/virlo_cmp.spice
.include build/xschem/virlo_bias.spice

* SUPPLY AND STATIC PINS
* Asleep and armed: settle switches open, follower in low-power mode, code 5.
vsupply VDD 0 {vdd}
vss VSS 0 0
ven EN 0 {vdd}
vsettle SETTLE 0 0
vnormal NORMAL 0 0
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 {vdd}
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 {vdd}

* WHOLE FRONT END
vwhole VDD VDD_W 0
vref_w IBIAS_S IBIAS_W 0
xibias_w IBIAS_S VDD board_ibias
xmems_w 0 MEMS_W board_mems
xafe VDD_W VSS MEMS_W SFOUT_W IBIAS_W EN TRIM3 TRIM2 TRIM1 TRIM0
+ SETTLE SETTLE SETTLE NORMAL BIAS_OK_W CMP1_W CMP0_W virlo_afe
csfout_w SFOUT_W 0 200f             ; main channel's input

* THE SAME BLOCKS ON THEIR OWN AMMETERS
* A copy of the front end's top level, block for block; the whole one above checks the sum.
vbias VDD VDD_BIAS 0
vsf VDD VDD_SF 0
voa VDD VDD_OA 0
vamp2 VDD VDD_AMP2 0
vcmp VDD VDD_CMP 0
vref IBIAS_R IBIAS 0
xibias IBIAS_R VDD board_ibias
xmems 0 MEMS board_mems
xbias VDD_BIAS VSS IBIAS EN SETTLE SETTLE SETTLE NORMAL VBP VBN VCM VB_SF BIAS_OK
+ SW_SF SW_SFB SW_OA SW_OAB SW_AMP2 SW_AMP2B NP NPB virlo_bias
xsf VDD_SF VSS MEMS SFOUT VBP VBN VB_SF SW_SF NP NPB SW_SFB virlo_sf
xoa VDD_OA VSS SFOUT VSS OAP OAN VBP VBN VCM SW_OA SW_OAB virlo_oa
xamp2 VDD_AMP2 VSS OAP OAN AP AN VBP VBN VCM SW_AMP2 SW_AMP2B virlo_amp2
xcmp0 VDD_CMP VSS AP AN TRIM3 TRIM2 TRIM1 TRIM0 CMP0 VBP EN virlo_cmp
xcmp1 VDD_CMP VSS AN AP TRIM3 TRIM2 TRIM1 TRIM0 CMP1 VBP EN virlo_cmp
csfout SFOUT 0 200f                 ; main channel's input

* The pseudo-resistor nodes need a gmin far under the default; see the noise bench.
.option gmin=1e-13

.control
set num_threads=1
option numdgt=7
op
let whole_na = 1e9*(i(vwhole) + i(vref_w))
let reference_na = 1e9*i(vref)
let bias_na = 1e9*i(vbias)
let sf_na = 1e9*i(vsf)
let oa_na = 1e9*i(voa)
let amp2_na = 1e9*i(vamp2)
let cmp_na = 1e9*i(vcmp)
let sum_na = reference_na + bias_na + sf_na + oa_na + amp2_na + cmp_na
let split_error_pct = 100*(sum_na - whole_na)/whole_na
echo "whole_na = $&whole_na"
echo "reference_na = $&reference_na"
echo "bias_na = $&bias_na"
echo "sf_na = $&sf_na"
echo "oa_na = $&oa_na"
echo "amp2_na = $&amp2_na"
echo "cmp_na = $&cmp_na"
echo "split_error_pct = $&split_error_pct"
.endc
.end
