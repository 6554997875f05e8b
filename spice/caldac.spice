.subckt caldac D5 D4 D3 D2 D1 D0 HS SP SN VCM P1 P1B P2 P2B PD VDD VSS

* code input buffers
* minimum first inverter for the bridge, then 1/2 um stages for the select gates of bits 3 to 5
* every logic pmos is 0.35 um long: at 0.15 um one leaks about 30 nA/um at ff and 70 C, over the power-down budget
xbit5inn bit5_in D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit5inp bit5_in D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit5bufn bit5 bit5_in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit5bufp bit5 bit5_in VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit5invn bit5_b bit5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit5invp bit5_b bit5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit4inn bit4_in D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4inp bit4_in D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit4bufn bit4 bit4_in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4bufp bit4 bit4_in VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit4invn bit4_b bit4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4invp bit4_b bit4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit3inn bit3_in D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3inp bit3_in D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit3bufn bit3 bit3_in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3bufp bit3 bit3_in VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit3invn bit3_b bit3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3invp bit3_b bit3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit2inn bit2_in D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2inp bit2_in D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit2bufn bit2 bit2_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2bufp bit2 bit2_in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit2invn bit2_b bit2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2invp bit2_b bit2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit1inn bit1_in D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1inp bit1_in D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit1bufn bit1 bit1_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1bufp bit1 bit1_in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit1invn bit1_b bit1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1invp bit1_b bit1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit0inn bit0_in D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0inp bit0_in D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit0bufn bit0 bit0_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0bufp bit0 bit0_in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit0invn bit0_b bit0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0invp bit0_b bit0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhalfinn half_in HS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalfinp half_in HS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhalfbufn half half_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalfbufp half half_in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhalfinvn half_b half VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalfinvp half_b half VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* power-down complement
xpdinvn pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdinvp pd_b PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* rail gate logic
* minimum gates: each drives one rail switch
xrinvssna rin_vss P1B rinvss_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrinvssnb rinvss_m pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrinvsspa rin_vss P1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrinvsspb rin_vss pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrinvcmna rin_vcm P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrinvcmnb rin_vcm PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrinvcmpa rinvcm_m P2B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrinvcmpb rin_vcm PD rinvcm_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrinvcmin rin_vcm_b rin_vcm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrinvcmip rin_vcm_b rin_vcm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrantivssna ranti_vss P2B rantivss_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrantivssnb rantivss_m pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrantivsspa ranti_vss P2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrantivsspb ranti_vss pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrantivcmna ranti_vcm P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrantivcmnb ranti_vcm PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrantivcmpa rantivcm_m P1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrantivcmpb ranti_vcm PD rantivcm_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrantivcmin ranti_vcm_b ranti_vcm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrantivcmip ranti_vcm_b ranti_vcm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* in-phase rail, VSS in phase 1 and VCM in phase 2
* 2/0.15 to VSS and lvt 4/8 to VCM stay under 3 kohm at ss against the 7 kohm ramp resistor
xrinsvss rin_drv rin_vss VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrinsvcmn rin_drv rin_vcm VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrinsvcmp rin_drv rin_vcm_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 7 kohm into about 0.6 pF: a 4 to 5 ns ramp like the plate and Cref
xrinramp rin_drv rin VSS sky130_fd_pr__res_high_po w=1.41 l=30

* antiphase rail, VCM in phase 1 and VSS in phase 2
* same sizes as the in-phase rail so both ramps match
xrantisvss ranti_drv ranti_vss VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrantisvcmn ranti_drv ranti_vcm VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrantisvcmp ranti_drv ranti_vcm_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrantiramp ranti_drv ranti VSS sky130_fd_pr__res_high_po w=1.41 l=30

* P side H, 1 unit
* 8.5 fF units, one instance each so every unit draws its own mismatch
xcph_0 SP bp_h sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
* lvt 0.42/0.42 select: the unit adds under 0.2 ns to the rail ramp
xsphn bp_h half ranti VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsphp bp_h half_b ranti VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum nmos holds the static unit at VSS
xsphvss bp_h half_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* P side bit 0, 1 unit
* 8.5 fF units, one instance each so every unit draws its own mismatch
xcp0_0 SP bp_0 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
* lvt select scaled with the group (0.42 um pmos per unit): under 0.3 ns on the rail ramp at ss
xsp0inn bp_0 bit0 rin VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp0inp bp_0 bit0_b rin VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp0antin bp_0 bit0_b ranti VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp0antip bp_0 bit0 ranti VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* P side bit 1, 2 units
* 8.5 fF units, one instance each so every unit draws its own mismatch
xcp1_0 SP bp_1 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp1_1 SP bp_1 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
* lvt select scaled with the group (0.42 um pmos per unit): under 0.3 ns on the rail ramp at ss
xsp1inn bp_1 bit1 rin VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1inp bp_1 bit1_b rin VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp1antin bp_1 bit1_b ranti VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1antip bp_1 bit1 ranti VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* P side bit 2, 4 units
* 8.5 fF units, one instance each so every unit draws its own mismatch
xcp2_0 SP bp_2 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp2_1 SP bp_2 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp2_2 SP bp_2 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp2_3 SP bp_2 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
* lvt select scaled with the group (0.42 um pmos per unit): under 0.3 ns on the rail ramp at ss
xsp2inn bp_2 bit2 rin VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2inp bp_2 bit2_b rin VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsp2antin bp_2 bit2_b ranti VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2antip bp_2 bit2 ranti VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* P side bit 3, 8 units
* 8.5 fF units, one instance each so every unit draws its own mismatch
xcp3_0 SP bp_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp3_1 SP bp_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp3_2 SP bp_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp3_3 SP bp_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp3_4 SP bp_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp3_5 SP bp_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp3_6 SP bp_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp3_7 SP bp_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
* lvt select scaled with the group (0.42 um pmos per unit): under 0.3 ns on the rail ramp at ss
xsp3inn bp_3 bit3 rin VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsp3inp bp_3 bit3_b rin VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsp3antin bp_3 bit3_b ranti VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsp3antip bp_3 bit3 ranti VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* P side bit 4, 16 units
* 8.5 fF units, one instance each so every unit draws its own mismatch
xcp4_0 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp4_1 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp4_2 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp4_3 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp4_4 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp4_5 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp4_6 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp4_7 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp4_8 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp4_9 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp4_10 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp4_11 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp4_12 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp4_13 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp4_14 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp4_15 SP bp_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
* lvt select scaled with the group (0.42 um pmos per unit): under 0.3 ns on the rail ramp at ss
xsp4inn bp_4 bit4 rin VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsp4inp bp_4 bit4_b rin VDD sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xsp4antin bp_4 bit4_b ranti VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsp4antip bp_4 bit4 ranti VDD sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* P side bit 5, 32 units
* 8.5 fF units, one instance each so every unit draws its own mismatch
xcp5_0 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_1 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_2 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_3 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_4 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_5 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_6 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_7 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_8 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_9 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_10 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_11 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_12 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_13 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_14 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_15 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_16 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_17 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_18 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_19 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_20 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_21 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_22 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_23 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_24 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_25 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_26 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_27 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_28 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_29 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_30 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcp5_31 SP bp_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
* lvt select scaled with the group (0.42 um pmos per unit): under 0.3 ns on the rail ramp at ss
xsp5inn bp_5 bit5 rin VSS sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xsp5inp bp_5 bit5_b rin VDD sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.35 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xsp5antin bp_5 bit5_b ranti VSS sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xsp5antip bp_5 bit5 ranti VDD sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.35 ad=3.8976 as=3.8976 pd=27.46 ps=27.46

* N side H, 1 unit
* 8.5 fF units, one instance each so every unit draws its own mismatch
xcnh_0 SN bn_h sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
* lvt 0.42/0.42 select: the unit adds under 0.2 ns to the rail ramp
xsnhn bn_h half rin VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnhp bn_h half_b rin VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum nmos holds the static unit at VSS
xsnhvss bn_h half_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* N side bit 0, 1 unit
* 8.5 fF units, one instance each so every unit draws its own mismatch
xcn0_0 SN bn_0 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
* lvt select scaled with the group (0.42 um pmos per unit): under 0.3 ns on the rail ramp at ss
xsn0inn bn_0 bit0_b rin VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn0inp bn_0 bit0 rin VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn0antin bn_0 bit0 ranti VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn0antip bn_0 bit0_b ranti VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* N side bit 1, 2 units
* 8.5 fF units, one instance each so every unit draws its own mismatch
xcn1_0 SN bn_1 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn1_1 SN bn_1 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
* lvt select scaled with the group (0.42 um pmos per unit): under 0.3 ns on the rail ramp at ss
xsn1inn bn_1 bit1_b rin VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1inp bn_1 bit1 rin VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn1antin bn_1 bit1 ranti VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1antip bn_1 bit1_b ranti VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* N side bit 2, 4 units
* 8.5 fF units, one instance each so every unit draws its own mismatch
xcn2_0 SN bn_2 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn2_1 SN bn_2 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn2_2 SN bn_2 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn2_3 SN bn_2 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
* lvt select scaled with the group (0.42 um pmos per unit): under 0.3 ns on the rail ramp at ss
xsn2inn bn_2 bit2_b rin VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn2inp bn_2 bit2 rin VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsn2antin bn_2 bit2 ranti VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn2antip bn_2 bit2_b ranti VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* N side bit 3, 8 units
* 8.5 fF units, one instance each so every unit draws its own mismatch
xcn3_0 SN bn_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn3_1 SN bn_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn3_2 SN bn_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn3_3 SN bn_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn3_4 SN bn_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn3_5 SN bn_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn3_6 SN bn_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn3_7 SN bn_3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
* lvt select scaled with the group (0.42 um pmos per unit): under 0.3 ns on the rail ramp at ss
xsn3inn bn_3 bit3_b rin VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsn3inp bn_3 bit3 rin VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsn3antin bn_3 bit3 ranti VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsn3antip bn_3 bit3_b ranti VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* N side bit 4, 16 units
* 8.5 fF units, one instance each so every unit draws its own mismatch
xcn4_0 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn4_1 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn4_2 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn4_3 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn4_4 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn4_5 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn4_6 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn4_7 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn4_8 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn4_9 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn4_10 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn4_11 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn4_12 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn4_13 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn4_14 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn4_15 SN bn_4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
* lvt select scaled with the group (0.42 um pmos per unit): under 0.3 ns on the rail ramp at ss
xsn4inn bn_4 bit4_b rin VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsn4inp bn_4 bit4 rin VDD sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xsn4antin bn_4 bit4 ranti VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsn4antip bn_4 bit4_b ranti VDD sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* N side bit 5, 32 units
* 8.5 fF units, one instance each so every unit draws its own mismatch
xcn5_0 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_1 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_2 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_3 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_4 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_5 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_6 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_7 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_8 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_9 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_10 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_11 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_12 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_13 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_14 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_15 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_16 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_17 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_18 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_19 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_20 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_21 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_22 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_23 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_24 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_25 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_26 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_27 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_28 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_29 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_30 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xcn5_31 SN bn_5 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
* lvt select scaled with the group (0.42 um pmos per unit): under 0.3 ns on the rail ramp at ss
xsn5inn bn_5 bit5_b rin VSS sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xsn5inp bn_5 bit5 rin VDD sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.35 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xsn5antin bn_5 bit5 ranti VSS sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xsn5antip bn_5 bit5_b ranti VDD sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.35 ad=3.8976 as=3.8976 pd=27.46 ps=27.46

.ends caldac
