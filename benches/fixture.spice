* sensor with leads and a 17-step stepping network
.subckt mems_sensor EXC INP INN STEP VSS rest=2p baseline=0
rplate EXC plate 1k
rleadp sensep INP 1k
rleadn sensen INN 1k
cbasep plate sensep {rest+baseline/2-0.4p}
cbasen plate sensen {rest-baseline/2-0.4p}

* thermometer units, 50 fF each
* P unit k is in when STEP > k-0.5, N unit k is in when STEP < k-0.5, so that
* STEP = 8 is the rest position and 0 and 16 are -FS and +FS
xu1 plate sensep sensen STEP VSS sensor_unit threshold=0.5
xu2 plate sensep sensen STEP VSS sensor_unit threshold=1.5
xu3 plate sensep sensen STEP VSS sensor_unit threshold=2.5
xu4 plate sensep sensen STEP VSS sensor_unit threshold=3.5
xu5 plate sensep sensen STEP VSS sensor_unit threshold=4.5
xu6 plate sensep sensen STEP VSS sensor_unit threshold=5.5
xu7 plate sensep sensen STEP VSS sensor_unit threshold=6.5
xu8 plate sensep sensen STEP VSS sensor_unit threshold=7.5
xu9 plate sensep sensen STEP VSS sensor_unit threshold=8.5
xu10 plate sensep sensen STEP VSS sensor_unit threshold=9.5
xu11 plate sensep sensen STEP VSS sensor_unit threshold=10.5
xu12 plate sensep sensen STEP VSS sensor_unit threshold=11.5
xu13 plate sensep sensen STEP VSS sensor_unit threshold=12.5
xu14 plate sensep sensen STEP VSS sensor_unit threshold=13.5
xu15 plate sensep sensen STEP VSS sensor_unit threshold=14.5
xu16 plate sensep sensen STEP VSS sensor_unit threshold=15.5
.ends

* a unit that is out floats, so that it adds no load to the sense line
.subckt sensor_unit plate sensep sensen STEP VSS threshold=0.5
vthreshold ref VSS {threshold}
cp sensep bottomp 50f
cn sensen bottomn 50f
sp bottomp plate STEP ref sensor_switch
sn bottomn plate ref STEP sensor_switch
.model sensor_switch sw vt=0 vh=0.05 ron=1 roff=1e13
.ends

* reference current from a PMOS mirror with compliance to its own supply
.subckt iref_source IREF VSUPPLY VSS
isink diode VSS 10u
xdiode diode diode VSUPPLY VSUPPLY sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xout IREF diode VSUPPLY VSUPPLY sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends

* common mode through 100 ohm, clock from 50 ohm with 2 ns edges
.subckt bench_sources VCM CLK VSS
vvcm vcmsource VSS {vcm}
rvcm vcmsource VCM 100
vclk clksource VSS pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk clksource CLK 50
.ends

* ADC sampling capacitors
.subckt adc_load OUTP OUTN VSS
cp OUTP VSS 1p
cn OUTN VSS 1p
.ends


* sequencer outputs held by the bench: code 100000, H static, hold tracking
.subckt fixed_code D5 D4 D3 D2 D1 D0 HS TRK VSS
vd5 D5 VSS {vdd}
vd4 D4 VSS 0
vd3 D3 VSS 0
vd2 D2 VSS 0
vd1 D1 VSS 0
vd0 D0 VSS 0
vhs HS VSS 0
vtrk TRK VSS {vdd}
.ends

* kit MIM of a given geometry, measured by a 1 V/us ramp
.subckt mim_probe VSS w=1 l=1
vramp top VSS pwl(0 0 1u 1)
vsense top plate 0
xcap plate VSS sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
.ends
