.subckt comparator INP INN CK Q QB VDD VSS

* clock buffer
* 0.5/0.15 and 1/0.2: small load on the phase generator
* pmos is never shorter than 0.2 um, because it leaks tens of nA per um at ff and 70 C
xck1n ckb CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xck1p ckb CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5/0.15 and 1/0.2: drives two gate inputs only
xck2n ckd ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xck2p ckd ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The comparator resets itself once it has decided, and CK low only re-arms it.
* The pair is then already quiet when CK falls and the hold opens, so no reset
* kick lands on the held sample.

* arm latch, set by CK low, cleared by a decision
* 0.5/0.15 and 1/0.2 nand gates: logic only
xarm1 armed ckd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarm2 armed fired VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarm3 armed ckd arms VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xarm4 arms fired VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfir1 fired decided_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfir2 fired armed VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfir3 fired decided_n firs VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfir4 firs armed VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* decision detect
* 2/0.2 series pmos and 0.5/0.15 nmos nor: logic only
xdec1 decs onb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec2 decided_n opb decs VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec3 decided_n onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdec4 decided_n opb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* internal strobe, ck and armed
* 0.5/0.15 and 1/0.2 nand: drives one inverter
xstb1 strobe_n ckd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb2 strobe_n armed VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb3 strobe_n ckd stbs VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstb4 stbs armed VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2/0.15 and 4/0.2: drive the tail and the five reset gates
xstb5 strobe strobe_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstb6 strobe strobe_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail
* 4/0.5: fast integration, long enough to keep its leakage low in reset
xtail tail strobe VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 36/1 each: vt mismatch 3.36 mV um / sqrt(36) gives 0.79 mV for the pair,
* leaving room for the current-factor and latch terms within 1.5 mV
xinp xn INP tail VSS sky130_fd_pr__nfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xinn xp INN tail VSS sky130_fd_pr__nfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58

* regenerative latch
* 4/0.5: its mismatch, divided by the pair gain, stays well below the pair's
xlatn1 on op xn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatn2 op on xp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.5: same size as the nmos, although pmos mismatch per area is 1.7 times larger
xlatp1 on op VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatp2 op on VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset to VDD
* 1/0.2: precharge in well under 1 ns
xrst1 on strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst2 op strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.2: clears the pair drains so that no decision is remembered
xrst3 xn strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst4 xp strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The tail is raised to VDD as well, so the pair is off between strobes. A
* floating tail creeps up through the pair and drags the held sample with it.
* 1/0.2: settles within a few ns of the decision
xrst5 tail strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* Inverters rather than the sr gates load on and op, because a gate whose
* capacitance follows the stored state gives the comparator hysteresis.
* 0.5/0.15 and 1/0.2: light, equal load on both sides
xinvn1 onb on VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp1 onb on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn2 opb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp2 opb op VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sr latch, holds the decision until the next one
* 2/0.2 series pmos and 1/0.15 nmos nor gates: drive the logic bridge
xsq1 sqp opb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsq2 Q QB sqp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsq3 Q opb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsq4 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsqb1 sqbp onb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsqb2 QB Q sqbp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsqb3 QB onb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsqb4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
