.subckt hold AP AN OUTP OUTN PH TRK PD VDD VSS

* trk input buffer
* minimum inverters: the bridge drives only this gate
* every logic pmos is 0.35 um long: at 0.15 um one leaks about 30 nA/um at ff and 70 C, over the power-down budget
xtrk1n track_in TRK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrk1p track_in TRK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrk2n track_req track_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrk2p track_req track_in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* power-down complement
* minimum inverter
xpdinvn pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdinvp pd_b PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* track = PH and TRK and not PD
* 1.26 um stacked nmos: three in series
xtrknandna track_b0 PH trknand_m1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtrknandnb trknand_m1 track_req trknand_m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtrknandnc trknand_m2 pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtrknandpa track_b0 PH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrknandpb track_b0 track_req VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrknandpc track_b0 pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 3/8 um drivers: a sharp opening edge splits the channel charge evenly, which the half-size dummies assume
xgnn gate_n track_b0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgnp gate_n track_b0 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgpn gate_p gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgpp gate_p gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* positive side switch
* lvt 4/0.15 and 6/0.35: about 3.5 kohm at ss and 1.62 V, so 1 pF settles to 0.05 % in under 30 ns
* larger switches leave a signal-dependent charge that shows as gain error (1 % at 10/16)
xswpn AP gate_n OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswpp AP gate_p OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* half-size dummies on the held side take back the channel charge at opening
xdumpn OUTP gate_p OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdumpp OUTP gate_n OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* negative side switch
* lvt 4/0.15 and 6/0.35: about 3.5 kohm at ss and 1.62 V, so 1 pF settles to 0.05 % in under 30 ns
* larger switches leave a signal-dependent charge that shows as gain error (1 % at 10/16)
xswnn AN gate_n OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswnp AN gate_p OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* half-size dummies on the held side take back the channel charge at opening
xdumnn OUTN gate_p OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdumnp OUTN gate_n OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends hold
