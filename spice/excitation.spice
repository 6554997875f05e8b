.subckt excitation EXC SP SN VTRIM VCM P1 P1B P2 P2B PD VDD VSS

* power-down complement
* every logic pmos is 0.35 um long: at 0.15 um one leaks about 30 nA/um at ff and 70 C, over the power-down budget
xpdinvn pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdinvp pd_b PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch gate logic
* 1 um nmos in the nand: the plate and Cref VSS switches are the largest gates
xexcvssna exc_vss P1B excvss_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexcvssnb excvss_m pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexcvsspa exc_vss P1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexcvsspb exc_vss pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefvssna ref_vss P2B refvss_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefvssnb refvss_m pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefvsspa ref_vss P2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefvsspb ref_vss pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nor then inverter: complementary drive of the lvt transmission gates
xexcvcmna exc_vcm P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xexcvcmnb exc_vcm PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xexcvcmpa excvcm_m P2B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xexcvcmpb exc_vcm PD excvcm_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xexcvcmin exc_vcm_b exc_vcm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexcvcmip exc_vcm_b exc_vcm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreftrimna ref_trim P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreftrimnb ref_trim PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreftrimpa reftrim_m P1B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreftrimpb ref_trim PD reftrim_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreftrimin ref_trim_b ref_trim VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreftrimip ref_trim_b ref_trim VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* plate driver, VSS in phase 1 and VCM in phase 2
* 10/0.15 to VSS and lvt 20/40 to VCM: below 600 ohm at ss, 130 ohm at tt
xexcsvss exc_drv exc_vss VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xexcsvcmn exc_drv exc_vcm VCM VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexcsvcmp exc_drv exc_vcm_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 540 ohm: with the 1 kohm leads each sensor charges with about 5 ns at 2 pF
xexcramp exc_drv EXC VSS sky130_fd_pr__res_high_po w=1.41 l=1.15

* P side Cref and its antiphase driver, VTRIM in phase 1 and VSS in phase 2
* 2 pF
xcrefp SP refp_bot sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
* 2 kohm ramp resistor: 5 ns into 2 pF, the same as the sensor behind its lead
xrefpramp refp_drv refp_bot VSS sky130_fd_pr__res_high_po w=1.41 l=8.1
* 4/0.15 to VSS and lvt 10/20 to VTRIM: under 1.2 kohm at ss
xrefpsvss refp_drv ref_vss VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefpstrimn refp_drv ref_trim VTRIM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrefpstrimp refp_drv ref_trim_b VTRIM VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* N side Cref and its antiphase driver, VTRIM in phase 1 and VSS in phase 2
* 2 pF
xcrefn SN refn_bot sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
* 2 kohm ramp resistor: 5 ns into 2 pF, the same as the sensor behind its lead
xrefnramp refn_drv refn_bot VSS sky130_fd_pr__res_high_po w=1.41 l=8.1
* 4/0.15 to VSS and lvt 10/20 to VTRIM: under 1.2 kohm at ss
xrefnsvss refn_drv ref_vss VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefnstrimn refn_drv ref_trim VTRIM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrefnstrimp refn_drv ref_trim_b VTRIM VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends excitation
