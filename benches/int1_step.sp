int1_step: integrator-1 settling in the integrating phase with stage-2 and quantizer loads

.include $ROOT/spice/int1.spice

.param tc = 50n

* supply, reference bank and bias
vsupply vdd 0 {vdd}
.include $ROOT/benches/bank.inc

* bias line into the bias cell; its second output draws its share from the supply
ibias_line vdd ibias 10u
xbias ibias ib ib_spare ib3 0 vcmi vdd 0 bias
vspare vdd ib_spare 0

* Phases for cycle k start at k*tc, when CLK rises. P2 falls at 0.5 ns, P1 is high from 2.0 to
* 25.5 ns and P2 from 27.5 to 50.5 ns, and the early phases fall 1 ns ahead of their own phase.
vp1 p1_source 0 pulse(0 {vdd} 2.0n 0.2n 0.2n 23.3n {tc})
vp1b p1b_source 0 pulse({vdd} 0 2.0n 0.2n 0.2n 23.3n {tc})
vp1e p1e_source 0 pulse(0 {vdd} 2.0n 0.2n 0.2n 22.3n {tc})
vp1eb p1eb_source 0 pulse({vdd} 0 2.0n 0.2n 0.2n 22.3n {tc})
vp2 p2_source 0 pulse(0 {vdd} 27.5n 0.2n 0.2n 22.8n {tc})
vp2b p2b_source 0 pulse({vdd} 0 27.5n 0.2n 0.2n 22.8n {tc})
vp2e p2e_source 0 pulse(0 {vdd} 27.5n 0.2n 0.2n 21.8n {tc})
vp2eb p2eb_source 0 pulse({vdd} 0 27.5n 0.2n 0.2n 21.8n {tc})
vckc ckc_source 0 pulse({vdd} 0 27.5n 0.2n 0.2n 22.8n {tc})

* The reset is held for 20 cycles while the common-mode loop settles from the operating point,
* and released in the gap after P1 falls in cycle 20.
vr1 r1_source 0 pwl(0 {vdd} 1025.7n {vdd} 1025.9n 0)
vr1b r1b_source 0 pwl(0 0 1025.7n 0 1025.9n {vdd})
vm1 m1_source 0 0
vm1b m1b_source 0 {vdd}

* decisions change 1.5 ns after P2 falls, as the quantizer latch does
*   cycle 20: d1 = -1, V1 rises 0.4 V      cycle 21: d1 = +1, full-scale DAC step down
*   cycle 22: d1 = -1                       cycle 23: d1 = +1 with 0.1 V at mid-rail
*   cycle 24: d1 = 0 with 0.72 V            cycle 25: d1 = +1
vd1p d1p_source 0 pwl(0 0 1051.9n 0 1052.1n {vdd} 1101.9n {vdd} 1102.1n 0
+ 1151.9n 0 1152.1n {vdd} 1201.9n {vdd} 1202.1n 0 1251.9n 0 1252.1n {vdd})
vd1n d1n_source 0 pwl(0 0 1001.9n 0 1002.1n {vdd} 1051.9n {vdd} 1052.1n 0
+ 1101.9n 0 1102.1n {vdd} 1151.9n {vdd} 1152.1n 0)

* every control passes 1 kohm and a kit buffer
rp1 p1_source p1_in 1k
rp1b p1b_source p1b_in 1k
rp1e p1e_source p1e_in 1k
rp1eb p1eb_source p1eb_in 1k
rp2 p2_source p2_in 1k
rp2b p2b_source p2b_in 1k
rp2e p2e_source p2e_in 1k
rp2eb p2eb_source p2eb_in 1k
rckc ckc_source ckc_in 1k
rr1 r1_source r1_in 1k
rr1b r1b_source r1b_in 1k
rm1 m1_source m1_in 1k
rm1b m1b_source m1b_in 1k
rd1p d1p_source d1p_in 1k
rd1n d1n_source d1n_in 1k
xbp1 p1_in p1 vdd 0 logic_buf
xbp1b p1b_in p1b vdd 0 logic_buf
xbp1e p1e_in p1e vdd 0 logic_buf
xbp1eb p1eb_in p1eb vdd 0 logic_buf
xbp2 p2_in p2 vdd 0 logic_buf
xbp2b p2b_in p2b vdd 0 logic_buf
xbp2e p2e_in p2e vdd 0 logic_buf
xbp2eb p2eb_in p2eb vdd 0 logic_buf
xbckc ckc_in ckc vdd 0 logic_buf
xbr1 r1_in r1 vdd 0 logic_buf
xbr1b r1b_in r1b vdd 0 logic_buf
xbm1 m1_in m1 vdd 0 logic_buf
xbm1b m1b_in m1b vdd 0 logic_buf
xbd1p d1p_in d1p vdd 0 logic_buf
xbd1n d1n_in d1n vdd 0 logic_buf

* input through 1 kohm a side, changed in the gap after P1 falls, a cycle ahead of its sample
vinp inp_source 0 pwl(0 0.8 1126n 0.8 1127n 0.85 1176n 0.85 1177n 1.16 1226n 1.16 1227n 0.8)
vinn inn_source 0 pwl(0 0.8 1126n 0.8 1127n 0.75 1176n 0.75 1177n 0.44 1226n 0.44 1227n 0.8)
rinp inp_source inp 1k
rinn inn_source inn 1k

xstage1 inp inn refp refn vcm vcmi ib d1p d1n m1 m1b r1 r1b
+ p1 p1b p2 p2b p1e p1eb p2e p2eb v1p v1n vdd 0 int1

* Cs2 of stage 2 with its switches. In phi2 its top plates go to VCMI in place of the
* stage-2 virtual ground, which leaves the load on V1 unchanged.
xs2pn v1p p1 s2p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2pp v1p p1b s2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2nn v1n p1 s2n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2np v1n p1b s2n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2zn s2p p2 s2n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2zp s2p p2b s2n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2p t2p s2p sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
xc2n t2n s2n sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
xt2p t2p p1e vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt2n t2n p1e vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg2p t2p p2e vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2n t2n p2e vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* quantizer-1 comparators on V1, thresholds from the bank
xcompp v1p v1n thh thl ckc qp qpb vdd 0 strongarm
xcompn v1n v1p thh thl ckc qn qnb vdd 0 strongarm
cqp qp 0 5f
cqpb qpb 0 5f
cqn qn 0 5f
cqnb qnb 0 5f

.save v(v1p) v(v1n) v(refp) v(refn) v(inp) v(inn)

.control
set num_threads=1
tran 50p 1305n

let vd = v(v1p) - v(v1n)
let band = 0.001

* One transition: phi2 starts at t0 and the VG switch opens at tend. The step runs from the
* end of the previous integration to tend, and the last sample outside 0.1 % of it before tend
* gives the settling time, so no measure can fail quietly.
* A step more than 5 % off its ideal size is reported as 1000 ns.
let t0 = vector(3)
let tend = vector(3)
let ideal = vector(3)
let t0[0] = 1077.5e-9
let tend[0] = 1099.3e-9
let t0[1] = 1227.5e-9
let tend[1] = 1249.3e-9
let t0[2] = 1177.5e-9
let tend[2] = 1199.3e-9
let settle = vector(3)
let step = vector(3)
let error = 1000 + vector(3) * 0

* ideal steps from the references and inputs as sampled
let refd = v(refp) - v(refn)
let ind = v(inp) - v(inn)
meas tran ref_a find refd at=1098n
meas tran ref_c find refd at=1198n
meas tran in_b find ind at=1222n
meas tran in_c find ind at=1172n
let ideal[0] = -0.5 * ref_a
let ideal[1] = 0.5 * in_b
let ideal[2] = 0.5 * (in_c - ref_c)

let k = 0
while k < 3
  let window = (time ge t0[k]) * (time le tend[k])
  let held = (time ge tend[k] - 50n - 60p) * (time le tend[k] - 50n)
  let first = vecmax(held * vd + (1 - held) * -10)
  let final = vecmax(window * (time ge tend[k] - 60p) * vd + (1 - window * (time ge tend[k] - 60p)) * -10)
  let step[k] = final - first
  let outside = window * (abs(vd - final) gt (band * abs(step[k])))
  let settle[k] = (vecmax(outside * time) - t0[k]) * 1e9
  let error[k] = 100 * (step[k] - ideal[k]) / ideal[k]
  if abs(error[k]) gt 5
    let settle[k] = 1000
  end
  let k = k + 1
end

let settle_dac_ns = settle[0]
let settle_short_ns = settle[1]
let settle_mid_ns = settle[2]
let settle_ns = vecmax(settle)
let step_dac_mv = step[0] * 1000
let step_short_mv = step[1] * 1000
let step_mid_mv = step[2] * 1000
let step_dac_err_pct = error[0]
let step_short_err_pct = error[1]
let step_mid_err_pct = error[2]
print settle_ns settle_dac_ns settle_short_ns settle_mid_ns
print step_dac_mv step_short_mv step_mid_mv
print step_dac_err_pct step_short_err_pct step_mid_err_pct
.endc

.end
