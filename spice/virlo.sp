* Virlo macro top: analog front end and wake controller

.subckt virlo VDD VSS MEMS SFOUT IBIAS CLK EN TRIM3 TRIM2 TRIM1 TRIM0 HOLD2 HOLD1 HOLD0 WUP ARMED
xafe VDD VSS MEMS SFOUT IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0
+ SETTLE_SF SETTLE_OA SETTLE_AMP2 NORMAL BIAS_OK CMP1 CMP0 virlo_afe
xctrl CLK EN BIAS_OK CMP1 CMP0 HOLD2 HOLD1 HOLD0 WUP ARMED NORMAL SETTLE_SF SETTLE_OA SETTLE_AMP2
+ VDD VSS virlo_ctrl
cw_settle_sf SETTLE_SF VSS 5f
cw_settle_oa SETTLE_OA VSS 5f
cw_settle_amp2 SETTLE_AMP2 VSS 5f
cw_normal NORMAL VSS 5f
cw_bias_ok BIAS_OK VSS 5f
.ends
