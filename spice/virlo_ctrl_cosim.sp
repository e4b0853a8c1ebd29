* Wake controller as its RTL, run by Icarus through d_cosim

* The image is built by: iverilog -g2012 -o build/rtl/virlo_ctrl_cosim.vvp
* rtl/virlo_ctrl_cosim.sv rtl/virlo_ctrl.sv. A relative sim_args path is taken
* from the folder that ngspice runs in, and a missing image hangs the run
* instead of stopping it, so the path starts at $ROOT.

.subckt virlo_ctrl CLK EN BIAS_OK CMP1 CMP0 HOLD2 HOLD1 HOLD0 WUP ARMED NORMAL SETTLE_SF SETTLE_OA SETTLE_AMP2 VDD VSS

* INPUTS
ain [%vd(CLK VSS) %vd(EN VSS) %vd(BIAS_OK VSS) %vd(CMP1 VSS) %vd(CMP0 VSS)
+ %vd(HOLD2 VSS) %vd(HOLD1 VSS) %vd(HOLD0 VSS)]
+ [clk_d en_d bias_ok_d cmp1_d cmp0_d hold2_d hold1_d hold0_d] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* CONTROLLER
acore [clk_d en_d bias_ok_d cmp1_d cmp0_d hold2_d hold1_d hold0_d]
+ [wup_d armed_d normal_d settle_sf_d settle_oa_d settle_amp2_d] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/virlo_ctrl_cosim.vvp"]

* OUTPUTS
aout [wup_d armed_d normal_d settle_sf_d settle_oa_d settle_amp2_d]
+ [%vd(WUP VSS) %vd(ARMED VSS) %vd(NORMAL VSS) %vd(SETTLE_SF VSS) %vd(SETTLE_OA VSS)
+ %vd(SETTLE_AMP2 VSS)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.ends virlo_ctrl
