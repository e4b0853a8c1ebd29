* Virlo macro top: analog front end and wake controller

* CORE
* The controller takes its supply on a pin of its own (VDD_LOGIC), so that a bench can
* read the logic's share of the current. The macro ties it to VDD.
.subckt virlo_core VDD VDD_LOGIC VSS MEMS SFOUT IBIAS CLK EN TRIM3 TRIM2 TRIM1 TRIM0 HOLD2 HOLD1
+ HOLD0 WUP ARMED
xafe VDD VSS MEMS SFOUT IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0
+ SETTLE_SF SETTLE_OA SETTLE_AMP2 NORMAL BIAS_OK CMP1 CMP0 virlo_afe
xctrl CLK EN BIAS_OK CMP1 CMP0 HOLD2 HOLD1 HOLD0 WUP ARMED NORMAL SETTLE_SF SETTLE_OA SETTLE_AMP2
+ VDD_LOGIC VSS virlo_ctrl
cw_settle_sf SETTLE_SF VSS 5f
cw_settle_oa SETTLE_OA VSS 5f
cw_settle_amp2 SETTLE_AMP2 VSS 5f
cw_normal NORMAL VSS 5f
cw_bias_ok BIAS_OK VSS 5f
.ends

* MACRO
.subckt virlo VDD VSS MEMS SFOUT IBIAS CLK EN TRIM3 TRIM2 TRIM1 TRIM0 HOLD2 HOLD1 HOLD0 WUP ARMED
xcore VDD VDD VSS MEMS SFOUT IBIAS CLK EN TRIM3 TRIM2 TRIM1 TRIM0 HOLD2 HOLD1 HOLD0 WUP ARMED
+ virlo_core
.ends
