.subckt lomrin_analog VDD VSS VCM IREF CLK PD EXC INP INN OUTP OUTN D5 D4 D3 D2 D1 D0 HS TRK Q CKL

* clocking and bias
xphases CLK PD p1 p1b p1e p1eb p2 p2b p2e p2eb ckc CKL VDD VSS phases
xbias IREF PD ira isrv VDD VSS bias

* charge amplifier
xamp ap an aop aon VCM ira p1 p1b p2 p2b PD VDD VSS ringamp
xaz INP INN ap an aop aon VCM p1 p1b p1e p1eb p2 p2b VDD VSS autozero

* excitation, common-mode servo and calibration array on the summing nodes
xexc EXC INP INN vtrim VCM p1 p1b p2 p2b PD VDD VSS excitation
xservo INP INN VCM vtrim isrv p1 p1b p1e p1eb p2 p2b p2e p2eb PD VDD VSS cmservo
xdac D5 D4 D3 D2 D1 D0 HS INP INN VCM p1 p1b p2 p2b PD VDD VSS caldac

* output and sign
* the amplifier inverts, so OUTP is taken from the N-side output
xhold aon aop OUTP OUTN p2e TRK PD VDD VSS hold
xcomp OUTP OUTN ckc Q qb VDD VSS comparator

* estimated wire loads
* the ring amplifier's own wiring, up to its pins, comes from its extraction
cwinp INP VSS 60f
cwinn INN VSS 60f
cwoutp OUTP VSS 30f
cwoutn OUTN VSS 30f
cwvtrim vtrim VSS 20f
cwp1 p1 VSS 80f
cwp1b p1b VSS 80f
cwp1e p1e VSS 60f
cwp1eb p1eb VSS 60f
cwp2 p2 VSS 80f
cwp2b p2b VSS 80f
cwp2e p2e VSS 40f
cwp2eb p2eb VSS 40f
cwckc ckc VSS 20f
.ends
