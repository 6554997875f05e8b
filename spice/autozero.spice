.subckt autozero SP SN AP AN OP ON VCM P1 P1B P1E P1EB P2 P2B VDD VSS

* feedback capacitors
* 24.34 square: 1.2 pF
xcfp SP fp sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xcfn SN fn sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34

* offset storage
* 44.6 square, 4 pF: the switch noise frozen at the amplifier input falls to
* about 0.3 of its power at 1 pF, and the input capacitance takes 3 % of the signal
xccp SP AP sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xccn SN AN sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* summing-node reset
* low-threshold switches throughout, because a standard pfet barely conducts at mid-rail at 1.62 V
* 2/0.35 and 4/0.35: settle 6 pF well inside phase 1
xrspn SP P1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrspp SP P1EB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsnn SN P1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsnp SN P1EB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* summing-node difference
* the reset switches alone let the sensor's difference charge decay over about 50 ns at ss and 1.62 V, and the
* amplifier followed it through cc too slowly to finish, so its input at the end of phase 1 kept the sign of the
* previous conversion
* 4/0.35 and 8/0.35: twice the reset switches. 10/0.35 and 20/0.35 left less at ss_cold but slowed phase-2
* settling at ss with res and cap low, which moves by about 1 ns per fF on the summing nodes.
xrsdn SP P1E SN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsdp SP P1EB SN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* feedback capacitor output plate
* both cf plates sit at VCM in phase 1, so cf holds no charge when phase 2 connects it to the output
* 10/0.35: in series with cf inside the loop, a few hundred ohm over the whole output swing
xfopn fp P2 OP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfopp fp P2B OP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfonn fn P2 ON VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfonp fn P2B ON VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1/0.35 and 2/0.35: only discharge cf
xfrpn fp P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfrpp fp P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfrnn fn P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfrnp fn P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* auto-zero t-switches
* 12/0.35: at 4 um with a 1 pF cc the auto-zero loop rang at ss and 0 C. The pole with the 4 pF cc is
* about 2.7 times slower (2.3 pF against 0.85 pF in series), and only the stability bench checks it.
xazp1n OP P1E tp VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xazp1p OP P1EB tp VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xazp2n tp P1E AP VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xazp2p tp P1EB AP VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xazn1n ON P1E tn VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xazn1p ON P1EB tn VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xazn2n tn P1E AN VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xazn2p tn P1EB AN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* the middle node is parked at VCM in phase 2, so the open switches' drain-source capacitance never bridges the output and cc
* 1/0.35: only holds a node
xaztpn tp P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaztpp tp P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaztnn tn P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaztnp tn P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase-1 load capacitors
* 10/0.35: keeps cla tied to the output well above the ring frequency. A 4/0.15 standard pair left it floating at 1.62 V.
xlapn OP P1 lp VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlapp OP P1B lp VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlann ON P1 ln VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlanp ON P1B ln VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 30/12 twice: about 6 pF in inversion at the 0.75 V trip point
xclp1 VSS lp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=12 ad=8.7 as=8.7 pd=60.58 ps=60.58
xclp2 VSS lp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=12 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcln1 VSS ln VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=12 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcln2 VSS ln VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=12 ad=8.7 as=8.7 pd=60.58 ps=60.58

.ends autozero
