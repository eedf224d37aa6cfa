comp_offset: trip points of both quantizer comparators, each the mean of a rising and a falling ramp

.param vcm = 0.8
.param period = 50n
.param tfirst = 10n
.param thnom = 0.2

* 2 mV a cycle over 72 mV about each threshold, n decisions a segment
.param step = 2m
.param span = 36m
.param n = 36
.param warm = 4
.param jump = 4

* A decision taken within a few mV of the trip depends on how finely the first ns of the
* evaluation is integrated. With the default truncation tolerance the rising and falling trips
* at ff_hot moved apart by up to 20 mV at 0.25 ns steps and 70 mV at 0.5 ns, and with trtol=1
* they agree at 1 ns steps as they do at 0.05 ns.
.option trtol=1

vsup vdd 0 {vdd}

* Differential input x = vp - vn. The upper comparator sees x rise and fall through +thnom,
* then x jumps and the lower comparator sees -x rise and fall through +thnom. Decision k of
* a segment starting at ts is taken at the clock edge ts + k*period and sees exactly k steps.
.param t1 = {tfirst + warm*period}
.param t2 = {t1 + n*period}
.param t3 = {t2 + n*period}
.param t4 = {t3 + jump*period}
.param t5 = {t4 + n*period}
.param t6 = {t5 + n*period}
.param xa = {thnom - span}
.param xb = {thnom + span}
vx x 0 pwl(0 {xa} {t1} {xa} {t2} {xb} {t3} {xa} {t4} {-xa} {t5} {-xb} {t6} {-xa})
bsrcp srcp 0 v = {vcm} + v(x)/2
bsrcn srcn 0 v = {vcm} - v(x)/2
rsrcp srcp vp 1k
rsrcn srcn vn 1k

* integrator output wire and cs2, estimate
cloadp vp 0 250f
cloadn vn 0 250f

* thresholds as the bank drives them, low impedance and decoupled
vthh thh_source 0 {vcm + thnom/2}
vthl thl_source 0 {vcm - thnom/2}
rthh thh_source thh 20
rthl thl_source thl 20
cthh thh 0 0.7p
cthl thl 0 0.7p

* Comparator clock from the clock generator's own driver, an inverter on phi2 that carries all
* six comparators, so rising edges of ckc follow the falling edges of phi2 at tfirst + k*period.
vphi2 phi2 0 pulse({vdd} 0 {tfirst - 0.5n} 0.5n 0.5n {period/2 - 0.5n} {period})
xdrvn ckc phi2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xdrvp ckc phi2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.121 nrs=0.121 sa=0 sb=0 sd=0
* the other two quantizers and the clock wire
cckc ckc 0 50f

.include $ROOT/spice/quant.spice
xquant vp vn thh thl ckc dp dn vdd 0 quant

* two dac_tg decoders and the logic bridge
cdp dp 0 30f
cdn dn 0 30f

.control
set num_threads=1
save v(dp) v(dn) v(vdd)
tran 1n 7620n
meas tran supply find v(vdd) at=1n
let half = supply / 2
let up = v(dp) / supply
let lo = v(dn) / supply

* each trip is taken at the first decision of the other level, a few ns after its clock edge
meas tran first_upper_rise avg up from=215n to=245n
meas tran first_upper_fall avg up from=2015n to=2045n
meas tran first_lower_rise avg lo from=4015n to=4045n
meas tran first_lower_fall avg lo from=5815n to=5845n
meas tran t_upper_rise when v(dp)=half rise=1 from=205n
meas tran t_upper_fall when v(dp)=half fall=1 from=2005n
meas tran t_lower_rise when v(dn)=half rise=1 from=4005n
meas tran t_lower_fall when v(dn)=half fall=1 from=5805n
let k_upper_rise = floor((t_upper_rise - 210n) / 50n)
let k_upper_fall = floor((t_upper_fall - 2010n) / 50n)
let k_lower_rise = floor((t_lower_rise - 4010n) / 50n)
let k_lower_fall = floor((t_lower_fall - 5810n) / 50n)
let upper_rise = 0.164 + (k_upper_rise - 0.5) * 0.002
let upper_fall = 0.236 - (k_upper_fall - 0.5) * 0.002
let lower_rise = 0.164 + (k_lower_rise - 0.5) * 0.002
let lower_fall = 0.236 - (k_lower_fall - 0.5) * 0.002
let hysteresis_upper_mv = (upper_rise - upper_fall) * 1000
let hysteresis_lower_mv = (lower_rise - lower_fall) * 1000
print k_upper_rise k_upper_fall k_lower_rise k_lower_fall hysteresis_upper_mv hysteresis_lower_mv

* a trip outside either of its ramps gives no value
if first_upper_rise < 0.5 & first_upper_fall > 0.5 & k_upper_rise > 0 & k_upper_rise < 36 & k_upper_fall > 0 & k_upper_fall < 36
  let offset_mv = ((upper_rise + upper_fall) / 2 - 0.2) * 1000
  print offset_mv
else
  echo comp_offset: the upper comparator did not trip inside its ramps
end
if first_lower_rise < 0.5 & first_lower_fall > 0.5 & k_lower_rise > 0 & k_lower_rise < 36 & k_lower_fall > 0 & k_lower_fall < 36
  let offset_lower_mv = ((lower_rise + lower_fall) / 2 - 0.2) * 1000
  print offset_lower_mv
else
  echo comp_offset: the lower comparator did not trip inside its ramps
end
.endc

.end
