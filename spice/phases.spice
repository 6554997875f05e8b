.subckt phases CLK PD P1 P1B P1E P1EB P2 P2B P2E P2EB CKC CKL VDD VSS

* power-down input buffer
* 0.5/0.15 and 1/0.2: logic only
xpdi1n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdi1p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdi2n pdd pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdi2p pdd pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock gate
* The gate latch is set while CLK is high and PD high, and cleared while CLK
* is high and PD low, so the internal clock only stops or restarts in phase 1.
* Each gate that sees CLK has its output held by the latch, so a running CLK
* toggles no internal node in power-down.
* 1/0.15 and 1/0.2 nand3 and nand2 latch: logic only
xgsetpa set_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsetpb set_n pdd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsetpc set_n gated_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsetna set_n CLK gsets1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsetnb gsets1 pdd gsets2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsetnc gsets2 gated_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgclrpa clear_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgclrpb clear_n pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgclrpc clear_n gated VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgclrna clear_n CLK gclrs1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgclrnb gclrs1 pdb gclrs2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgclrnc gclrs2 gated VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xglat1pa gated set_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xglat1pb gated gated_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xglat1na gated set_n glat1s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xglat1nb glat1s gated_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xglat2pa gated_n clear_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xglat2pb gated_n gated VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xglat2na gated_n clear_n glat2s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xglat2nb glat2s gated VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5/0.15 and 2/0.2 nor: clk enters through it
xginpa gins CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xginpb low gated gins VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xginna low CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xginnb low gated VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The falling edge of the internal clock waits for low and its delayed copy,
* so a pulse of low narrower than the delay, left by a latch that resolves
* late, never reaches the phases.
* 0.5/0.5 and 1/0.5: four slow stages set the filter width
xgfan lowm1 low VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgfap lowm1 low VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgfbn lowm2 lowm1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgfbp lowm2 lowm1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgfcn lowm3 lowm2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgfcp lowm3 lowm2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgfdn lowd lowm3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgfdp lowd lowm3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15 and 1/0.2 nand: logic only
xgoutpa clki low VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgoutpb clki lowd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgoutna clki low gouts VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgoutnb gouts lowd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15 and 2/0.2: drives the two phase nor gates and the ckl buffer
xgckn clkb clki VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgckp clkb clki VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* non-overlap, phase 1 side
* 0.5/0.15 and 2/0.2 nor, 0.5/0.15 and 1/0.2 inverters: logic only
xn1pa n1s clkb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1pb s1 t23 n1s VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1na s1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1nb s1 t23 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd11an s1m s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd11ap s1m s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd11bn t11 s1m VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd11bp t11 s1m VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um long inverters on 1.2/2 mos capacitors: early-edge lead, about 2 ns
xd12an d12m t11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd12ap d12m t11 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd12ca VSS d12m VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
xd12bn t12 d12m VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd12bp t12 d12m VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd12cb VSS t12 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 1 um long inverters on 1.2/2 mos capacitors: gap ahead of phase 2
xd13an d13m t12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd13ap d13m t12 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd13ca VSS d13m VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
xd13bn t13 d13m VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd13bp t13 d13m VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd13cb VSS t13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* non-overlap, phase 2 side
* as on the phase 1 side
xn2pa n2s clki VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2pb s2 t13 n2s VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2na s2 clki VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2nb s2 t13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd21an s2m s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd21ap s2m s2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd21bn t21 s2m VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd21bp t21 s2m VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd22an d22m t21 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd22ap d22m t21 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd22ca VSS d22m VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
xd22bn t22 d22m VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd22bp t22 d22m VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd22cb VSS t22 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
xd23an d23m t22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd23ap d23m t22 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd23ca VSS d23m VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
xd23bn t23 d23m VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd23bp t23 d23m VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd23cb VSS t23 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* phase drivers
* The early phase is the and of the first and second taps, so it rises with
* its phase and falls one delay ahead of it. Each true output sees a nand and
* three inverters, its complement a nand and two, with the last stages equal.
* 1/0.15 and 2/0.2 inner stages, 4/0.15 and 8/0.2 last stages: 0.5 pF of
* switch gates in about 1 ns
xdp1gpa dp1x t12 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1gpb dp1x t12 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1gna dp1x t12 dp1gs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1gnb dp1gs t12 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp11n dp1y dp1x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp11p dp1y dp1x VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp12n dp1z dp1y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp12p dp1z dp1y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp1cn P1B dp1y VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp1cp P1B dp1y VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp13n P1 dp1z VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp13p P1 dp1z VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp1egpa dp1ex t11 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1egpb dp1ex t12 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1egna dp1ex t11 dp1egs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1egnb dp1egs t12 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1e1n dp1ey dp1ex VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1e1p dp1ey dp1ex VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp1e2n dp1ez dp1ey VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1e2p dp1ez dp1ey VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp1ecn P1EB dp1ey VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp1ecp P1EB dp1ey VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp1e3n P1E dp1ez VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp1e3p P1E dp1ez VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp2gpa dp2x t22 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2gpb dp2x t22 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2gna dp2x t22 dp2gs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2gnb dp2gs t22 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp21n dp2y dp2x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp21p dp2y dp2x VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp22n dp2z dp2y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp22p dp2z dp2y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp2cn P2B dp2y VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2cp P2B dp2y VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp23n P2 dp2z VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp23p P2 dp2z VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp2egpa dp2ex t21 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2egpb dp2ex t22 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2egna dp2ex t21 dp2egs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2egnb dp2egs t22 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2e1n dp2ey dp2ex VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2e1p dp2ey dp2ex VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp2e2n dp2ez dp2ey VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2e2p dp2ez dp2ey VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp2ecn P2EB dp2ey VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2ecp P2EB dp2ey VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp2e3n P2E dp2ez VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2e3p P2E dp2ez VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.5/0.15 and 1/0.2 inner stages, 1/0.15 and 2/0.2 last stages: comparator
* and logic clocks, light loads
xdckcgpa ckcx t22 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdckcgpb ckcx t22 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdckcgna ckcx t22 dckcgs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdckcgnb dckcgs t22 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdckc1n ckcy ckcx VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdckc1p ckcy ckcx VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdckc2n ckcz ckcy VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdckc2p ckcz ckcy VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdckc3n CKC ckcz VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdckc3p CKC ckcz VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdckl1n ckly clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdckl1p ckly clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdckl2n cklz ckly VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdckl2p cklz ckly VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdckl3n CKL cklz VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdckl3p CKL cklz VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends phases
