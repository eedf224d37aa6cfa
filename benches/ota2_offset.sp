ota2_offset: input-referred offset of ota2 with cmfb2 clocked, unity differential feedback

* supply ramp from zero, every capacitor starts without charge
vsupply vdd 0 pwl(0 0 100n {vdd})
iref vdd ibias 10u
.include $ROOT/benches/bank.inc
xbias ibias ib1 ib2 ib3 0 vcmi vdd 0 bias

* non-overlapping phases at 20 MHz with 1 ns edges, started after the ramp
vp1 p1_source 0 pulse(0 {vdd} 150n 1n 1n 22n 50n)
vp1b p1b_source 0 pulse({vdd} 0 150n 1n 1n 22n 50n)
vp2 p2_source 0 pulse(0 {vdd} 175n 1n 1n 22n 50n)
vp2b p2b_source 0 pulse({vdd} 0 175n 1n 1n 22n 50n)
rp1 p1_source p1 200
rp1b p1b_source p1b 200
rp2 p2_source p2 200
rp2b p2b_source p2b 200

xota inp inn outp outn cmc vbn ib2 vdd 0 ota2
xcmfb outp outn vcm vbn cmc p1 p1b p2 p2b vdd 0 cmfb2

* Each output drives the opposite input through a 0.4 V level shift, which
* puts the inputs at VCMI while the outputs sit at VCM. Under unity
* differential feedback the output difference settles to the offset times
* A/(1 + A), so it reads the input-referred offset 1 : 1 within 0.1%.
vshiftp outn inp_shift 0.4
vshiftn outp inn_shift 0.4
rinp inp_shift inp 1k
rinn inn_shift inn 1k
cinp inp 0 200f
cinn inn 0 200f

* heavy load damps the unity-feedback loop
cloadp outp 0 2p
cloadn outn 0 2p

.save v(outp) v(outn) v(inp) v(inn) v(cmc)

.control
set num_threads=1
tran 0.5n 1650n
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
meas tran out_diff avg diff from = 1600n to = 1650n
meas tran out_cm avg cm from = 1600n to = 1650n
let offset_mv = 1000 * out_diff
print out_cm offset_mv
.endc
