.subckt cmservo SP SN VCM VTRIM ISRV P1 P1B P1E P1EB P2 P2B P2E P2EB PD VDD VSS

* power-down buffer
* every logic pmos is 0.35 um long: at 0.15 um one leaks about 30 nA/um at ff and 70 C, over the power-down budget
xpdinvn pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdinvp pd_b PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdbufn pd_i pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdbufp pd_i pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch gate logic
* minimum gates: each drives one small transmission gate
xaznorna az P2EB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaznornb az PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaznorpa aznor_m P2EB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xaznorpb az PD aznor_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xazinvn az_b az VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazinvp az_b az VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxfnorna xfer P1EB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxfnornb xfer PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxfnorpa xfnor_m P1EB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xxfnorpb xfer PD xfnor_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xxfinvn xfer_b xfer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxfinvp xfer_b xfer VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* late phase 1 for the follower gate
* The integrator output carries its phase-2 auto-zero level into phase 1 and kicks ctl by up to 0.3 V,
* and a follower gate that saw the kick would leave VTRIM high. The gate switch therefore closes about 90 ns
* into phase 1, when the integration has settled. The delay is 100 fF discharged by one 1 uA sink.
xdlyrst dly P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdlysnk dly nbias dly_s VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdlysw dly_s P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdly dly VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* 0.42/2 inverter: the slow ramp on dly draws little crowbar current
xdlyinvn late dly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdlyinvp late dly VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlateinvn late_b late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlateinvp late_b late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrknorna track P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrknornb track PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrknornc track late_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrknorpa trknor_m1 P1B VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xtrknorpb trknor_m2 PD trknor_m1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xtrknorpc track late_b trknor_m2 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xtrkinvn track_b track VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrkinvp track_b track VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias from ISRV, 1 uA per unit
* lvt 2/2 units: low vsg leaves ISRV headroom at 1.62 V, long for matching
xbref0 ISRV ISRV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbref1 ISRV ISRV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbref2 ISRV ISRV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbref3 ISRV ISRV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbref4 ISRV ISRV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbmir nbias ISRV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/2 nmos diode, the reference of every 1 uA sink below
xbdio nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switches turn the mirrors off in power-down
xbpdp ISRV pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpdn nbias pd_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense capacitors from the summing nodes
* 100 fF each: under 2 % of a summing node, yet large against switch charge
xcsp SP sum sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn SN sum sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* integrator
* 65 fF: about 3 V at ctl per volt of summing-node error. The summing nodes move only 0.15 to 0.25 V per volt of VTRIM,
* because the ring amplifier holds its own input common mode, so the loop gain is 0.45 to 0.75 per cycle.
xcint sum ctl sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
* 200 fF holds ctl in phase 2
xchold ctl VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* integrator amplifier
* three 2/2 tail units, 3 uA: the integration still settles early in phase 1 at a feedback factor near 0.23
xa1tail0 a1_tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1tail1 a1_tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1tail2 a1_tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt 4/1 pair: inputs at VCM with tail headroom at 1.62 V
xa1inm a1_d sum a1_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1inp a1_o VCM a1_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt 1/0.5 mirror load: the mirror pole of a 2/2 pair sits near the unity-gain frequency at this feedback factor
xa1ldd a1_d a1_d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1ldo a1_o a1_d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt 8/2 output at 4 uA, the density of the load
xa1out a1_out a1_o VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* four 2/2 sinks, 4 uA: output pole well above the loop bandwidth in both phases
xa1snk0 a1_out nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1snk1 a1_out nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1snk2 a1_out nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1snk3 a1_out nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 150 fF miller capacitor, 40 kohm puts the zero in the left half plane
xa1cc a1_cc a1_o sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xa1rz a1_out a1_cc VSS sky130_fd_pr__res_high_po w=0.69 l=90
* minimum switch turns the output stage off in power-down
xa1pd a1_o pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* auto-zero in phase 2, transfer in phase 1
* The auto-zero opens at the early phase-2 edge, with the hold. Opening it with phase 2 caught part of the
* 15 mV kick that the opening Cf switches give the summing nodes, which left them about 0.5 mV high.
* lvt 0.84/0.84 auto-zero switch: under 30 kohm at ss, so the auto-zero settles in phase 2
xsazn sum az a1_out VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsazp sum az_b a1_out VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummies on the integrator input take back the opening charge
xdazn sum az_b sum VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdazp sum az sum VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt 0.84/0.42 transfer switch
* it opens with the summing-node reset at the early phase-1 edge, so the reset's own charge on the summing nodes is not integrated
xsxfern a1_out xfer ctl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsxferp a1_out xfer_b ctl VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower gate tracks ctl in late phase 1 and is held until then
* VTRIM then settles with the integration and reaches the Cref plates when phase 1 ends, one cycle after the sample.
* Holding it through phase 1 added a cycle of delay, which limited the loop gain to about 0.25.
* lvt 0.84/0.42 switch, 50 fF hold
xsfoln ctl track fol_g VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsfolp ctl track_b fol_g VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcfol fol_g VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* VTRIM follower
* native device: its gate sits 0.1 to 0.4 V below VTRIM, so ctl stays inside the amplifier swing up to a VTRIM of 1.3 V at 1.62 V
* 10/0.5: tens of uA when the Cref plates connect, and the follower only sources
xfol fol_d fol_g VTRIM VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 4/0.35 supply switch, open in power-down
xfolsw fol_d PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/2 sink, 1 uA
xfolsnk VTRIM nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three more 2/2 sinks in phase 1 only
* the follower only sources, so on 1 uA alone VTRIM falls too slowly after a step down of ctl
xfolsnk1 VTRIM nbias fol_s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfolsnk2 VTRIM nbias fol_s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfolsnk3 VTRIM nbias fol_s3 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfolsw1 fol_s1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfolsw2 fol_s2 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfolsw3 fol_s3 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down reset to VCM
* minimum lvt gates: the integrator restarts from zero charge
xrsumn sum pd_i VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsump sum pd_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrctln ctl pd_i VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrctlp ctl pd_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfoln fol_g pd_i VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfolp fol_g pd_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrtrimn VTRIM pd_i VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrtrimp VTRIM pd_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cmservo
