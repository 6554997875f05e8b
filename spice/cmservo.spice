.subckt cmservo SP SN VCM VTRIM ISRV P1 P1B P1E P1EB P2 P2B P2E P2EB PD VDD VSS

* power-down buffer
* every logic pmos is 0.35 um long: at 0.15 um one leaks about 30 nA/um at ff and 70 C, over the power-down budget
xpdinvn pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdinvp pd_b PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdbufn pd_i pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdbufp pd_i pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch gate logic
* minimum gates: each drives one small transmission gate
xaznorna az P1EB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaznornb az PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaznorpa aznor_m P1EB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xaznorpb az PD aznor_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xazinvn az_b az VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazinvp az_b az VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xintnorna int P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xintnornb int PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xintnorpa intnor_m P2B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xintnorpb int PD intnor_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xintinvn int_b int VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xintinvp int_b int VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsmpnorna smp P2EB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmpnornb smp PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmpnorpa smpnor_m P2EB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsmpnorpb smp PD smpnor_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsmpinvn smp_b smp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmpinvp smp_b smp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xflpnorna flp P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflpnornb flp PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflpnorpa flpnor_m P1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xflpnorpb flp PD flpnor_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xflpinvn flp_b flp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflpinvp flp_b flp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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
* 65 fF: about 2.5 V of VTRIM per volt of summing-node error, a loop gain of 0.4 to 0.7 per cycle
* the ring amplifier holds its own input common mode, so most of the Cref charge moves its output common mode
* and the summing nodes move only 0.15 to 0.25 V per volt of VTRIM, against 0.3 with an ideal amplifier
xcint sum ctl sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55

* integrator amplifier
* three 2/2 tail units, 3 uA: at a feedback factor near 0.2 the integration still settles to a few tenths of a mV in phase 2
xa1tail0 a1_tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1tail1 a1_tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1tail2 a1_tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt 4/1 pair: inputs at VCM with tail headroom at 1.62 V
xa1inm a1_d sum a1_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1inp a1_o VCM a1_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt 1/0.5 mirror load: the mirror pole of a 2/2 pair sat near the unity-gain frequency and the auto-zero rang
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

* auto-zero in phase 1, integration in phase 2
* the error is integrated during phase 2 itself, so VTRIM carries it into the very next phase 1
* integrating in phase 1 instead added a cycle of delay, and that loop could be either fast or damped, not both
* lvt 0.84/0.84 auto-zero switch: under 30 kohm at ss, so the auto-zero settles in phase 1
xsazn sum az a1_out VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsazp sum az_b a1_out VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummies on the integrator input take back the opening charge
xdazn sum az_b sum VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdazp sum az sum VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt 0.84/0.84 integrator switch
xsintn a1_out int ctl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsintp a1_out int_b ctl VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummies on ctl: the charge left there when the switch opens is integrated like an input error
xdintn ctl int_b ctl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdintp ctl int ctl VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inverting sample of the integrator output
* the flying capacitor takes ctl against VCM at the end of phase 2 and is turned over onto the follower gate in phase 1,
* so fol_g = 2 VCM - ctl, which restores the loop sign that integrating in phase 2 inverts
* 100 fF: about four times the follower gate, and half the kick a larger one gave the integrator when phase 2 starts
xcfly fly_a fly_b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* lvt 0.84/0.42 switches
xssmpan ctl smp fly_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xssmpap ctl smp_b fly_a VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xssmpbn fly_b smp VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xssmpbp fly_b smp_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsflpan fly_a flp VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsflpap fly_a flp_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsflpbn fly_b flp fol_g VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsflpbp fly_b flp_b fol_g VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VTRIM follower
* native device: VTRIM sits 0.1 to 0.4 V above its gate
* 10/0.5: tens of uA when the Cref plates connect, and the follower only sources
xfol fol_d fol_g VTRIM VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 4/0.35 supply switch, open in power-down
xfolsw fol_d PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/2 sink, 1 uA
xfolsnk VTRIM nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three more 2/2 sinks in phase 1 only
* at 1 uA the follower was still charging the Cref plates at the end of phase 1, and the current through Cref kept the summing nodes 1.7 mV off VCM at ss_cold
xfolsnk1 VTRIM nbias fol_s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfolsnk2 VTRIM nbias fol_s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfolsnk3 VTRIM nbias fol_s3 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum switches under the sinks
xfolsw1 fol_s1 flp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfolsw2 fol_s2 flp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfolsw3 fol_s3 flp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down reset to VCM
* minimum lvt gates: the integrator restarts from zero charge
xrsumn sum pd_i VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsump sum pd_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrctln ctl pd_i VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrctlp ctl pd_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrflyan fly_a pd_i VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrflyap fly_a pd_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrflybn fly_b pd_i VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrflybp fly_b pd_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfoln fol_g pd_i VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfolp fol_g pd_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrtrimn VTRIM pd_i VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrtrimp VTRIM pd_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cmservo
