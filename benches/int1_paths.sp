int1_paths: stage-1 charge of the input path against the dac path, integrator 1 with its switches and loads

* The bottom-plate wiring couples to the Cf1 net (vgp, vgn) directly, about 1.2 fF against 0.3 fF
* to the other side in the extraction, outside the top-plate switch. That coupling sees every move
* of the bottom plate: the move onto the input in phi1 is returned in phi2, so only the change of
* the dac level from one phi2 to the next stays, and over a frame it sums to the difference of the
* last and first levels. A single dac step counts it as gain, about 0.4 %, which the converter
* does not show. Each path is therefore measured over two cycles that end on the dac level they
* start from: dac +1 then 0 against -1 then 0, and input +0.72 V then 0 against -0.72 V then 0.

.include $ROOT/spice/int1.spice

* supply, reference bank and bias
vsupply vdd 0 {vdd}
.include $ROOT/benches/bank.inc

* bias line into the bias cell; its second output draws its share from the supply
ibias_line vdd ibias 10u
xbias ibias ib ib_spare ib3 0 vcmi vdd 0 bias
vspare vdd ib_spare 0

* phases as in int1_step: cycle k starts at k*tc, P1 from 2.0 to 25.5 ns, P2 from 27.5 to 50.5 ns
vp1 p1_source 0 pulse(0 {vdd} 2.0n 0.2n 0.2n 23.3n 50n)
vp1b p1b_source 0 pulse({vdd} 0 2.0n 0.2n 0.2n 23.3n 50n)
vp1e p1e_source 0 pulse(0 {vdd} 2.0n 0.2n 0.2n 22.3n 50n)
vp1eb p1eb_source 0 pulse({vdd} 0 2.0n 0.2n 0.2n 22.3n 50n)
vp2 p2_source 0 pulse(0 {vdd} 27.5n 0.2n 0.2n 22.8n 50n)
vp2b p2b_source 0 pulse({vdd} 0 27.5n 0.2n 0.2n 22.8n 50n)
vp2e p2e_source 0 pulse(0 {vdd} 27.5n 0.2n 0.2n 21.8n 50n)
vp2eb p2eb_source 0 pulse({vdd} 0 27.5n 0.2n 0.2n 21.8n 50n)
vckc ckc_source 0 pulse({vdd} 0 27.5n 0.2n 0.2n 22.8n 50n)

* reset held for 20 cycles while the common-mode loop settles, released after P1 falls in cycle 20
vr1 r1_source 0 pwl(0 {vdd} 1025.7n {vdd} 1025.9n 0)
vr1b r1b_source 0 pwl(0 0 1025.7n 0 1025.9n {vdd})
vm1 m1_source 0 0
vm1b m1b_source 0 {vdd}

* one integration a cycle, decisions set 1.5 ns after P2 falls and inputs in the gap after P1 falls
*   cycle 20: u = 0, d1 = 0          cycle 21: u = 0, d1 = +1         cycle 22: u = 0, d1 = 0
*   cycle 23: u = 0, d1 = -1         cycle 24: u = 0, d1 = 0
*   cycle 25: u = +0.72 V, d1 = 0    cycle 26: u = 0, d1 = 0
*   cycle 27: u = -0.72 V, d1 = 0    cycle 28: u = 0, d1 = 0
vd1p d1p_source 0 pwl(0 0 1051.9n 0 1052.1n {vdd} 1101.9n {vdd} 1102.1n 0)
vd1n d1n_source 0 pwl(0 0 1151.9n 0 1152.1n {vdd} 1201.9n {vdd} 1202.1n 0)
vinp inp_source 0 pwl(0 0.8 1226n 0.8 1227n 1.16 1276n 1.16 1277n 0.8 1326n 0.8 1327n 0.44 1376n 0.44 1377n 0.8)
vinn inn_source 0 pwl(0 0.8 1226n 0.8 1227n 0.44 1276n 0.44 1277n 0.8 1326n 0.8 1327n 1.16 1376n 1.16 1377n 0.8)
rinp inp_source inp 1k
rinn inn_source inn 1k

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

xstage1 inp inn refp refn vcm vcmi ib d1p d1n m1 m1b r1 r1b
+ p1 p1b p2 p2b p1e p1eb p2e p2eb v1p v1n vdd 0 int1

* Cs2 of stage 2 with its switches, as in int1_step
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

* quantizer-1 comparators as load on V1, on the bank's thresholds
xcompp v1p v1n thh thl ckc qp qpb vdd 0 strongarm
xcompn v1n v1p thh thl ckc qn qnb vdd 0 strongarm
cqp qp 0 5f
cqpb qpb 0 5f
cqn qn 0 5f
cqnb qnb 0 5f

.save v(v1p) v(v1n) v(refp) v(refn) v(inp) v(inn)

.control
set num_threads=1
tran 50p 1455n

* V1 just before the virtual-ground switch opens at the end of each phi2
let vd = v(v1p) - v(v1n)
meas tran v1_20 find vd at=1049.3n
meas tran v1_22 find vd at=1149.3n
meas tran v1_24 find vd at=1249.3n
meas tran v1_26 find vd at=1349.3n
meas tran v1_28 find vd at=1449.3n

* sampled input at the end of phi1 and reference at the end of phi2, at the pins
let refd = v(refp) - v(refn)
let ind = v(inp) - v(inn)
meas tran in_25 find ind at=1275n
meas tran in_27 find ind at=1375n
meas tran ref_21 find refd at=1099n
meas tran ref_23 find refd at=1199n

* The pairs of each path start and end on mirrored V1 levels, so offset, injection and the
* finite-gain leak cancel in their difference. Both gains are in V1 per volt at the bench
* sources (0.72 V of input, 0.8 V of reference), as the model takes them.
let dac_up_mv = (v1_22 - v1_20) * 1000
let dac_down_mv = (v1_24 - v1_22) * 1000
let input_up_mv = (v1_26 - v1_24) * 1000
let input_down_mv = (v1_28 - v1_26) * 1000
let dac_gain = (v1_24 - v1_22 - v1_22 + v1_20) / (2 * 0.8)
let input_gain = (v1_26 - v1_24 - v1_28 + v1_26) / (2 * 0.72)
let input_ratio = input_gain / dac_gain
let input_pin_gain = (v1_26 - v1_24 - v1_28 + v1_26) / (in_25 - in_27)
let dac_pin_gain = (v1_24 - v1_22 - v1_22 + v1_20) / (ref_21 + ref_23)
print dac_up_mv dac_down_mv input_up_mv input_down_mv
print dac_gain input_gain input_pin_gain dac_pin_gain
print input_ratio
.endc

.end
