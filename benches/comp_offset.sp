comp_offset: trip point of the upper quantizer comparator against the bank threshold

.param vcm = 0.8
.param period = 50n
.param tfirst = 10n
.param thnom = 0.2

* coarse pass, 4 mV a cycle over 124 mV either side of the threshold
.param warm = 3
.param xlo = {thnom - 0.124}
.param xstep = 4m
.param steps = 62

vsup vdd 0 {vdd}

* differential input about vcm, held for the warm-up and then ramped so that the
* decision at each rising edge of ckc sees exactly one step more
.param tstart = {tfirst + warm*period}
.param tstop = {tstart + steps*period}
vrampp srcp 0 pwl(0 {vcm + xlo/2} {tstart} {vcm + xlo/2} {tstop} {vcm + (xlo + steps*xstep)/2})
vrampn srcn 0 pwl(0 {vcm - xlo/2} {tstart} {vcm - xlo/2} {tstop} {vcm - (xlo + steps*xstep)/2})
rsrcp srcp vp 1k
rsrcn srcn vn 1k

* integrator output wire and cs2, estimate
cloadp vp 0 250f
cloadn vn 0 250f

* comparator clock, rising edges at tfirst + k*period
vclock clksrc 0 pulse(0 {vdd} {tfirst - 0.25n} 0.5n 0.5n {period/2 - 0.5n} {period})
rclock clksrc ckc 100

.include $ROOT/spice/quant.spice

.include $ROOT/benches/bank.inc
xquant vp vn thh thl ckc dp dn vdd 0 quant

* two dac_tg decoders and the logic bridge
cdp dp 0 30f
cdn dn 0 30f

.control
set num_threads=1
save v(dp) v(thh) v(thl) v(vdd)

* The decision of each cycle is counted from the integral of dp over windows that start
* 10 ns after the clock edges, so the count needs no crossing that could fail to occur.
tran 0.2n 3.3u
meas tran supply find v(vdd) at=1n
let high = v(dp) / supply
meas tran coarse_first avg high from=170n to=420n
meas tran coarse_last avg high from=3020n to=3270n
meas tran coarse_high integ high from=170n to=3270n
let coarse_count = 62 - floor(coarse_high / 50n + 0.5)
let thnom = 0.2
let fine_low = thnom - 0.124 + (coarse_count - 1) * 4m - 5.5m
set supply = "$&supply"
set coarse_count = "$&coarse_count"
set fine_low = "$&fine_low"
set coarse_first = "$&coarse_first"
set coarse_last = "$&coarse_last"

* fine pass, 0.1 mV a cycle from 5.5 mV below the coarse interval to 1.5 mV above it,
* after eight cycles at its start so that the kickback ripple on the threshold taps settles.
* The coarse ramp reads the trip up to a step high, because the comparator keeps some
* memory of the previous cycle's input, hence the wider margin below.
alterparam warm = 8
alterparam xlo = $fine_low
alterparam xstep = 0.1m
alterparam steps = 110
reset
tran 0.2n 5.93u
let high = v(dp) / $supply
meas tran fine_high integ high from=420n to=5920n
meas tran thh_avg avg v(thh) from=420n to=5920n
meas tran thl_avg avg v(thl) from=420n to=5920n
let fine_count = 110 - floor(fine_high / 50n + 0.5)
let threshold = thh_avg - thl_avg
let trip = $fine_low + (fine_count - 0.5) * 0.1m
print fine_count trip threshold
echo coarse_count = $coarse_count

* The coarse ramp must start mostly low and end mostly high, and the fine count must fall
* inside its window, or the trip lies outside the ramp. Near the trip the decision can toggle
* from cycle to cycle over about a millivolt, and the count then gives its midpoint.
if $coarse_first < 0.5 & $coarse_last > 0.5 & fine_count > 0 & fine_count < 110
  let offset_mv = (trip - threshold) * 1000
  print offset_mv
else
  echo comp_offset: a ramp did not cross the trip point, so no value is given
end
.endc

.end
