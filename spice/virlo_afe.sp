* Virlo analog front end: follower, open-loop amplifier, AMP2, two comparators and bias

.subckt virlo_afe VDD VSS MEMS SFOUT IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0
+ SETTLE_SF SETTLE_OA SETTLE_AMP2 NORMAL BIAS_OK CMP1 CMP0

* BIAS AND SWITCH DRIVERS
xbias VDD VSS IBIAS EN SETTLE_SF SETTLE_OA SETTLE_AMP2 NORMAL VBP VBN VCM VB_SF BIAS_OK
+ SW_SF SW_SFB SW_OA SW_OAB SW_AMP2 SW_AMP2B NP NPB virlo_bias

* SIGNAL PATH
xsf VDD VSS MEMS SFOUT VBP VBN VB_SF SW_SF NP NPB SW_SFB virlo_sf
* The OA reference side is AC-coupled to VSS, because VCM comes from a nanoamp
* diode string whose noise would reach the input unfiltered.
xoa VDD VSS SFOUT VSS OAP OAN VBP VBN VCM SW_OA SW_OAB virlo_oa
xamp2 VDD VSS OAP OAN AP AN VBP VBN VCM SW_AMP2 SW_AMP2B virlo_amp2

* One comparator for each polarity, so a tone stored as offset when a settle
* switch opens still crosses one of the two thresholds.
xcmp0 VDD VSS AP AN TRIM3 TRIM2 TRIM1 TRIM0 CMP0 VBP EN virlo_cmp
xcmp1 VDD VSS AN AP TRIM3 TRIM2 TRIM1 TRIM0 CMP1 VBP EN virlo_cmp

* WIRE LOADS BETWEEN BLOCKS
* Estimates for about 100 um of metal 2 at 0.1 fF/um, with the next block's pin.
cw_sfout SFOUT VSS 10f
cw_oap OAP VSS 10f
cw_oan OAN VSS 10f
cw_ap AP VSS 15f
cw_an AN VSS 15f
cw_vcm VCM VSS 20f
cw_cmp0 CMP0 VSS 10f
cw_cmp1 CMP1 VSS 10f
.ends
