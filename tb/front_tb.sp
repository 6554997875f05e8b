Lomrin front end: caldac, excitation, cmservo and hold around an ideal amplifier

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include spice/caldac.spice
.include spice/excitation.spice
.include spice/cmservo.spice
.include spice/hold.spice

.param vdd=1.8 vcm=0.9
.temp 27

.model sw_bench sw vt=0.9 vh=0.1 ron=200 roff=1e12

* one front end with its sensor and an ideal amplifier in place of ringamp and autozero
.subckt front vdd vcm_src isrv pd p1 p1b p1e p1eb p2 p2b p2e p2eb trk d5 d4 d3 d2 d1 d0 hs cs=2p dcs=0

* VCM pin through 100 ohm, excitation charge measured apart
rvcm vcm_src vcmp 100
vexcvcm vcmp vcm_exc 0

* block supplies, measured apart
vcaldac vdd vdd_caldac 0
vexc vdd vdd_exc 0
vcmservo vdd vdd_cmservo 0
vhold vdd vdd_hold 0

* sensor with 1 kohm leads on a shared plate
csp exc sp_lead {cs+dcs}
csn exc sn_lead {cs-dcs}
rleadp sp_lead sp 1k
rleadn sn_lead sn 1k

* ideal amplifier: each side inverting, output common mode at VCM
eop op vcm_src sn sp 1e4
eon on vcm_src sp sn 1e4
cfp op sp 1.2p
cfn on sn 1.2p
cinp sp 0 0.3p
cinn sn 0 0.3p
sfp op sp p1 0 sw_bench
sfn on sn p1 0 sw_bench
srp sp vcmp p1e 0 sw_bench
srn sn vcmp p1e 0 sw_bench

xcaldac d5 d4 d3 d2 d1 d0 hs sp sn vcmp p1 p1b p2 p2b pd vdd_caldac 0 caldac
xexcitation exc sp sn vtrim vcm_exc p1 p1b p2 p2b pd vdd_exc 0 excitation
xcmservo sp sn vcmp vtrim isrv p1 p1b p1e p1eb p2 p2b p2e p2eb pd vdd_cmservo 0 cmservo

* OUTP from the amplifier side that rises with the P sensor
xhold on op outp outn p2e trk pd vdd_hold 0 hold
cadcp outp 0 1p
cadcn outn 0 1p
.ends front

vdd vdd 0 {vdd}
vcm vcm_src 0 {vcm}

* phases, 0.2 ns edges, times at mid-swing
vp1 p1 0 pulse(0 {vdd} 2.9n 0.2n 0.2n 248.8n 500n)
vp1b p1b 0 pulse({vdd} 0 2.9n 0.2n 0.2n 248.8n 500n)
vp1e p1e 0 pulse(0 {vdd} 2.9n 0.2n 0.2n 246.8n 500n)
vp1eb p1eb 0 pulse({vdd} 0 2.9n 0.2n 0.2n 246.8n 500n)
vp2 p2 0 pulse(0 {vdd} 254.9n 0.2n 0.2n 244.8n 500n)
vp2b p2b 0 pulse({vdd} 0 254.9n 0.2n 0.2n 244.8n 500n)
vp2e p2e 0 pulse(0 {vdd} 254.9n 0.2n 0.2n 242.8n 500n)
vp2eb p2eb 0 pulse({vdd} 0 254.9n 0.2n 0.2n 242.8n 500n)

* power-down until 450 ns and again from 13.5 us, bias current follows
vpd pd 0 pwl(0 {vdd} 449.75n {vdd} 450.25n 0 13500n 0 13500.5n {vdd})
iisrva isrv_a 0 pwl(0 0 440n 0 450n 5u 13500n 5u 13510n 0)
iisrvb isrv_b 0 pwl(0 0 440n 0 450n 5u 13500n 5u 13510n 0)

* code 31, then 32 from cycle 20 and 33 from cycle 24, with HS from cycle 22
* bridge edges of 0.5 ns just after the rising clock edge
vd5 d5 0 pwl(0 0 10000.5n 0 10001n {vdd})
vd4 d4 0 pwl(0 {vdd} 10000.5n {vdd} 10001n 0)
vd3 d3 0 pwl(0 {vdd} 10000.5n {vdd} 10001n 0)
vd2 d2 0 pwl(0 {vdd} 10000.5n {vdd} 10001n 0)
vd1 d1 0 pwl(0 {vdd} 10000.5n {vdd} 10001n 0)
vd0 d0 0 pwl(0 {vdd} 10000.5n {vdd} 10001n 0 12000.5n 0 12001n {vdd})
vhs hs 0 pwl(0 0 11000.5n 0 11001n {vdd})
* TRK low through cycle 24
vtrk trk 0 pwl(0 {vdd} 12000.5n {vdd} 12001n 0 12500.5n 0 12501n {vdd})

xa vdd vcm_src isrv_a pd p1 p1b p1e p1eb p2 p2b p2e p2eb trk d5 d4 d3 d2 d1 d0 hs front cs=1.6p
xb vdd vcm_src isrv_b pd p1 p1b p1e p1eb p2 p2b p2e p2eb trk d5 d4 d3 d2 d1 d0 hs front cs=2.4p

.control
set num_threads=1
save v(xa.sp) v(xa.sn) v(xa.vcmp) v(xb.sp) v(xb.sn) v(xb.vcmp) v(xa.vtrim) v(xb.vtrim)
+ v(xa.outp) v(xa.outn) v(xa.op) v(xa.on) v(xb.outp) v(xb.outn) v(xb.op) v(xb.on)
+ i(v.xa.vcaldac) i(v.xa.vexc) i(v.xa.vcmservo) i(v.xa.vhold) i(v.xa.vexcvcm) v(vcm_src)
+ i(v.xb.vcaldac) i(v.xb.vexc) i(v.xb.vcmservo) i(v.xb.vhold) i(v.xb.vexcvcm)
+ i(vdd) i(vcm) v(p2) v(xa.exc) v(xa.xexcitation.refp_bot)
tran 0.1n 14u 0 1n
linearize

* plate and Cref edges at the start of phase 2 in cycle 17
meas tran exc_rise_10_90 trig v(xa.exc) val=0.09 rise=1 td=8.75u targ v(xa.exc) val=0.81 rise=1 td=8.75u
meas tran exc_settle_99 trig v(p2) val=0.9 rise=1 td=8.75u targ v(xa.exc) val=0.891 rise=1 td=8.75u
meas tran cref_fall_90_10 trig v(xa.xexcitation.refp_bot) val=0.648 fall=1 td=8.75u targ v(xa.xexcitation.refp_bot) val=0.072 fall=1 td=8.75u

* summing-node common mode at the end of phase 2, against the VCM pin
let cm_1p6 = (v(xa.sp)+v(xa.sn))/2 - v(xa.vcmp)
let cm_2p4 = (v(xb.sp)+v(xb.sn))/2 - v(xb.vcmp)
let settle_1p6 = 1
let settle_2p4 = 1
let k = 1
while k le 19
  let n = k*5000 + 4970
  if abs(cm_1p6[n]) ge 1.8e-3
    let settle_1p6 = k + 1
  end
  if abs(cm_2p4[n]) ge 1.8e-3
    let settle_2p4 = k + 1
  end
  let k = k + 1
end
let cm_first_1p6_mv = cm_1p6[9970]*1e3
let cm_first_2p4_mv = cm_2p4[9970]*1e3
let cm_cycle16_1p6_mv = cm_1p6[16*5000+4970]*1e3
let cm_cycle16_2p4_mv = cm_2p4[16*5000+4970]*1e3
let cm_settle_cycles_1p6 = settle_1p6
let cm_settle_cycles_2p4 = settle_2p4
let vtrim_1p6 = v(xa.vtrim)[16*5000+2400]
let vtrim_2p4 = v(xb.vtrim)[16*5000+2400]
print cm_first_1p6_mv cm_first_2p4_mv cm_cycle16_1p6_mv cm_cycle16_2p4_mv
print cm_settle_cycles_1p6 cm_settle_cycles_2p4 vtrim_1p6 vtrim_2p4

* held output: value held from cycle k, read 200 ns into cycle k+1
let outd_1p6 = v(xa.outp) - v(xa.outn)
let outd_2p4 = v(xb.outp) - v(xb.outn)
let h19 = outd_1p6[20*5000+2000]
let h20 = outd_1p6[21*5000+2000]
let h21 = outd_1p6[22*5000+2000]
let h22 = outd_1p6[23*5000+2000]
let h23 = outd_1p6[24*5000+2000]
let h24 = outd_1p6[25*5000+2000]
let h25 = outd_1p6[26*5000+2000]
let held_code31_mv = h19*1e3
let lsb_step_mv = (h20 - h19)*1e3
let hs_step_mv = (h22 - h21)*1e3
let lsb_step_2p4_mv = (outd_2p4[21*5000+2000] - outd_2p4[20*5000+2000])*1e3
let hs_step_2p4_mv = (outd_2p4[23*5000+2000] - outd_2p4[22*5000+2000])*1e3
print held_code31_mv lsb_step_mv hs_step_mv lsb_step_2p4_mv hs_step_2p4_mv

* tracking at the end of phase 2 and the step left by the opening
let ampd_1p6 = v(xa.on) - v(xa.op)
let track_error_uv = (outd_1p6[21*5000+4970] - ampd_1p6[21*5000+4970])*1e6
let pedestal_diff_uv = (h21 - outd_1p6[21*5000+4970])*1e6
let pedestal_cm_mv = ((v(xa.outp)[22*5000+2000] + v(xa.outn)[22*5000+2000])/2 - (v(xa.outp)[21*5000+4970] + v(xa.outn)[21*5000+4970])/2)*1e3
print track_error_uv pedestal_diff_uv pedestal_cm_mv

* TRK low through cycle 24 while the code steps to 33
let hold_through_uv = (h24 - h23)*1e6
let droop_uv = (outd_1p6[24*5000+4970] - outd_1p6[24*5000+100])*1e6
let step_after_hold_mv = (h25 - h23)*1e3
print hold_through_uv droop_uv step_after_hold_mv

* supply current per block, cycles 17 to 19, sensor at 1.6 pF
let i_caldac_ua = mean(i(v.xa.vcaldac)[85000,100000])*1e6
let i_excitation_ua = mean(i(v.xa.vexc)[85000,100000])*1e6
let i_cmservo_ua = mean(i(v.xa.vcmservo)[85000,100000])*1e6
let i_hold_ua = mean(i(v.xa.vhold)[85000,100000])*1e6
let i_vcm_excitation_ua = mean(i(v.xa.vexcvcm)[85000,100000])*1e6
let i_vcm_pin_ua = mean((v(vcm_src)-v(xa.vcmp))[85000,100000])*1e4
print i_caldac_ua i_excitation_ua i_cmservo_ua i_hold_ua i_vcm_excitation_ua i_vcm_pin_ua
let i_cmservo_2p4_ua = mean(i(v.xb.vcmservo)[85000,100000])*1e6
print i_cmservo_2p4_ua

* power-down, both front ends, per front end
let ipd_vdd_na = -mean(i(vdd)[136000,137400])*1e9/2
let ipd_vcm_na = -mean(i(vcm)[136000,137400])*1e9/2
print ipd_vdd_na ipd_vcm_na
.endc
.end
