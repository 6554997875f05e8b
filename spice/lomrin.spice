.subckt lomrin VDD VSS VCM IREF CLK RST_N PD EXC INP INN OUTP OUTN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE

xanalog VDD VSS VCM IREF CLK PD EXC INP INN OUTP OUTN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 hs trk q ckl lomrin_analog

* sequencer on Icarus through d_cosim
* the receiving blocks buffer the bridge outputs with their own inverters
ainputs [ckl RST_N PD q] [clock_d reset_d pd_d comp_d] lomrin_to_logic
actrl [clock_d reset_d pd_d comp_d] [code5_d code4_d code3_d code2_d code1_d code0_d hs_d trk_d done_d] lomrin_logic
aoutputs [code5_d code4_d code3_d code2_d code1_d code0_d hs_d trk_d done_d]
+ [CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 hs trk DONE] lomrin_from_logic

.model lomrin_to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model lomrin_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lomrin_ctrl.vvp"] delay=10p
.model lomrin_from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.5n t_fall=0.5n)
.ends
