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
* the two 3 kohm halves cut the first-stage gain to about 5 and move its pole near 300 MHz. With the full gain the loop rang at tt and at ss.
* the centre tap goes to the second-stage trip point, so the load also pulls the first-stage output common mode where the second stage needs it
xrdp xp v2rep VSS sky130_fd_pr__res_high_po_0p35 l=3
xrdn xn v2rep VSS sky130_fd_pr__res_high_po_0p35 l=3

* second-stage replica
* copy of one second stage with its input tied to the middle of its rb
* full size, because a half-size copy left the output common mode ringing at ss and 0 C
xrep2p c2p v2rep VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep2a c2p v2rep VSS sky130_fd_pr__res_high_po_0p35 l=11
xrep2b v2rep c2n VSS sky130_fd_pr__res_high_po_0p35 l=11
xrep2n c2n v2rep c2e VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/0.15: opens the replica in power-down
xrep2en c2e pdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stages
* 1.5/1 and 4/0.5: about 16 uA at 1.8 V, trip point near the first stage's
* rb 22 um of 0.35 um poly, about 21 kohm: 0.3 V of offset at 1.8 V, growing with VDD as the last-stage thresholds overlap more. 20 um rang past 150 ns at ss_cold and 24 um at ff_hot.
* 2/0.15 transmission gates in series with rb open in power-down, so both output devices turn off and the outputs float. An output held at a rail leaked 1.7 uA into VCM through the open low-threshold switches at 70 C.
xs2pp cpp xp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrbp cpp cbp VSS sky130_fd_pr__res_high_po_0p35 l=22
xrbswpn cbp pdb cnp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbswpp cbp PD cnp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2np cnp xp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2pn cpn xn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrbn cpn cbn VSS sky130_fd_pr__res_high_po_0p35 l=22
xrbswnn cbn pdb cnn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbswnp cbn PD cnn VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2nn cnn xn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stages
* 3/0.5 pmos and 1/0.5 nmos: 60 to 70 uA of slew at 1.8 V, enough for 0.4 V in 20 ns. Four times larger ones overshot beyond what the dead zone could stop.
* 0.42/0.15: hold the pmos gates at VDD in power-down
xcppoff cpp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpnoff cpn pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3pp OP cpp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs3np OP cnp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3pn ON cpn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs3nn ON cnn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
