.subckt ringamp IP IN OP ON VCM IBIAS P1 P1B P2 P2B PD VDD VSS

* power-down decode
* 0.42/0.5: drives only switch gates, long to cut leakage in power-down
xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pmos bias from the reference
* 8/1: same unit as the tails, takes the 10 uA sunk at IBIAS
xbias IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.42/0.15: pulls the tail gates to VDD in power-down
xbiasoff IBIAS pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first-stage replica
* one unit of each first-stage group below, so vrep is the input level at which the pmos and nmos tails carry equal current
xreptp rtp IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreptri rtp vrep VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrepinp vrep vrep rtp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrepinn vrep vrep rtn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreptn rtn vrep ren VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 2.5/0.15: enable, a few mV at 15 uA
xrepen ren pdb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* pmos tail
* 8/1 units: about 10 uA each, saturated with 0.4 V across them at 1.62 V
xtp0 tp IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtp1 tp IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtp2 tp IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtp3 tp IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtp4 tp IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtp5 tp IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two of the eight units are steered by the sc cmfb in phase 2 and sit at the bias level in phase 1
xtpc0 tp vctl VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtpc1 tp vctl VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* triode cmfb
* 0.5/1 units: coarse, about 5 uA each, so the replica still sets the input common mode
xtrip0 tp xp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrip1 tp xp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrip2 tp xp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrip3 tp xp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrin0 tp xn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrin1 tp xn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrin2 tp xn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrin3 tp xn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pairs
* 8/0.35 pmos and 4/0.35 nmos units: 15 uA each in moderate inversion, 60 uA of current reuse per side
xinpp0 xp IP tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinpp1 xp IP tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinpp2 xp IP tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinpp3 xp IP tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinpn0 xn IN tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinpn1 xn IN tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinpn2 xn IN tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinpn3 xn IN tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinnp0 xp IP tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinnp1 xp IP tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinnp2 xp IP tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinnp3 xp IP tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinnn0 xn IN tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinnn1 xn IN tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinnn2 xn IN tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinnn3 xn IN tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos tail and enable
* 6/1 units: 15 uA each with about 0.13 V across them
xtn0 tn vrep en VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtn1 tn vrep en VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtn2 tn vrep en VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtn3 tn vrep en VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtn4 tn vrep en VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtn5 tn vrep en VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtn6 tn vrep en VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtn7 tn vrep en VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 20/0.15: a few mV at 120 uA
xen en pdb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 0.42/0.15: park the first-stage outputs at VDD in power-down
xxpoff xp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxnoff xn pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first-stage load
* the two 6.5 kohm halves set the first-stage gain to 6 at ss_rc_low and 9.5 at ff_rc_high. 3 kohm left 68 dB at ff_hot, 30 kohm rang by 47 mV at ss_cold, and 6 or 7 kohm settled ss_rc_low in 103 ns.
* the centre tap goes to the second-stage trip point, so the load also pulls the first-stage output common mode where the second stage needs it
xrdp xp v2rep VSS sky130_fd_pr__res_high_po_0p35 l=6.5
xrdn xn v2rep VSS sky130_fd_pr__res_high_po_0p35 l=6.5

* second-stage replica
* twice one second stage with its input tied to the middle of its rb. Its limit of six units is 1.5 times a stage's, which only ff reaches.
* double size: with an 11 um rb a full-size copy settled in 129 ns at ss_cold and 180 ns at ss_rc_low, against 93 and 99 ns
xrep2l0 c2s IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep2l1 c2s IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep2l2 c2s IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep2l3 c2s IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep2l4 c2s IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep2l5 c2s IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep2p c2p v2rep c2s VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep2a c2p v2rep VSS sky130_fd_pr__res_high_po_1p41 l=15
xrep2b v2rep c2n VSS sky130_fd_pr__res_high_po_1p41 l=15
xrep2n c2n v2rep c2e VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 4/0.15: opens the replica in power-down
xrep2en c2e pdb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stages
* 3/1 and 8/0.5: about 9 uA at ss_cold, so the stage slews the last-stage gates fast enough there. Half these sizes settled in 160 ns at ss_cold.
* four 8/1 units from the tail bias cap each stage near 40 uA. Unlimited, the stage drew 32 uA at ff_hot, and its drop across rb put the low-threshold pmos in triode, which held the amplifier at 2641 of gain.
* the fourth unit raises the drop across rb where the cap holds (tt and ff), so the last stage idles at 410 nA at ff_hot instead of 1.1 uA and
* settles there in 57 ns instead of 136 ns extracted. ss does not reach the cap. The replica keeps its six units, because eight took 248 uA at tt.
* rb 15 um of 0.35 um poly, about 14 kohm: 0.15 to 0.18 V of offset at ss, 0.38 to 0.57 V at tt and ff. 13 um left the output common mode still moving at the end of phase 2 at ss_cold (8000 of gain), 16 um settled in 111 and 117 ns at ss_cold and ss_rc_low.
* extracted with the present limits and last stage, 14 um left 5270 of gain at ss_cold against 14310 at 15 um.
* 2/0.15 transmission gates in series with rb open in power-down, so both output devices turn off and the outputs float. An output held at a rail leaked 1.7 uA into VCM through the open low-threshold switches at 70 C.
* at ss_cold the gates drop 0.25 V against 0.15 V across rb and so widen the dead zone there. 4/0.15 gates dropped 0.03 V but settled ss_cold in 215 ns extracted.
xs2lp0 s2p IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2lp1 s2p IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2lp2 s2p IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2lp3 s2p IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2pp cpp xp s2p VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbp cpp cbp VSS sky130_fd_pr__res_high_po_0p35 l=15
xrbswpn cbp pdb cnp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbswpp cbp PD cnp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2np cnp xp VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2ln0 s2n IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2ln1 s2n IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2ln2 s2n IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2ln3 s2n IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2pn cpn xn s2n VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbn cpn cbn VSS sky130_fd_pr__res_high_po_0p35 l=15
xrbswnn cbn pdb cnn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbswnp cbn PD cnn VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2nn cnn xn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output stages
* 2/0.5 pmos and 0.67/0.5 nmos: about 45 uA of slew at 1.8 V, so the common mode overshoots less when phase 2 moves it from the
* auto-zero level to VCM. Extracted, 3/0.5 and 1/0.5 settled ss_cold in 111 ns with 3923 of gain, as the common mode rang and
* kicked the differential output out of the dead zone. With a 14 um rb, 1.5/0.5 and 0.5/0.5 slewed too slowly at ss_rc_low (175 ns).
* With three-unit limits, 4/0.5 and 1.33/0.5 rang by 52 mV in phase 1 at ss_cold.
* 0.42/0.15: hold the pmos gates at VDD in power-down
xcppoff cpp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpnoff cpn pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3pp OP cpp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3np OP cnp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.67 l=0.5 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xs3pn ON cpn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3nn ON cnn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.67 l=0.5 ad=0.1943 as=0.1943 pd=1.92 ps=1.92

* switched-capacitor cmfb
* the sense capacitors sit at VCM in phase 1 and move onto the outputs in phase 2, so vctl leaves the bias level by the output common-mode error
* 10 square: 0.2 pF each, about 0.6 of the output error reaches the steered tail gates
xcsp sop vctl sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn son vctl sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 0.5/0.15 and 1/0.15: minimum switches, the loads are a few hundred fF
xswopn sop P2 OP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswopp sop P2B OP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswonn son P2 ON VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswonp son P2B ON VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswcpn sop P1 VCM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswcpp sop P1B VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswcnn son P1 VCM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswcnp son P1B VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswctn vctl P1 IBIAS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswctp vctl P1B IBIAS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctloff vctl pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ringamp
