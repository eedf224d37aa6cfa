clkgen_check: phases, non-overlap, early phases and retimed reset of the clock generator

.param period = 50n
.param tclk = 10n

vsup vdd 0 {vdd}

* 20 MHz clock, 1 ns edges, through 50 ohm
vclock clksrc 0 pulse(0 {vdd} {tclk} 1n 1n {period/2 - 1n} {period})
rclock clksrc clk 50

* sequencer outputs: rst1 and mask2 0.3 ns after the rising clock edge of cycle 3, rst2 and
* mask1 2 ns after it; all fall again in cycle 5 with the other delay
.param c3 = {tclk + 0.5n + 3*period}
.param c5 = {tclk + 0.5n + 5*period}
vrst1 rst1src 0 pwl(0 0 {c3 + 0.3n} 0 {c3 + 0.5n} {vdd} {c5 + 2n} {vdd} {c5 + 2.2n} 0)
vrst2 rst2src 0 pwl(0 0 {c3 + 2n} 0 {c3 + 2.2n} {vdd} {c5 + 0.3n} {vdd} {c5 + 0.5n} 0)
vmask1 mask1src 0 pwl(0 0 {c3 + 2n} 0 {c3 + 2.2n} {vdd} {c5 + 0.3n} {vdd} {c5 + 0.5n} 0)
vmask2 mask2src 0 pwl(0 0 {c3 + 0.3n} 0 {c3 + 0.5n} {vdd} {c5 + 2n} {vdd} {c5 + 2.2n} 0)
rrst1 rst1src rst1 500
rrst2 rst2src rst2 500
rmask1 mask1src mask1 500
rmask2 mask2src mask2 500

* stage 3 stays in reset here, as in the specification mode
vrst3 rst3 0 0
vmask3 mask3 0 0

xclock clk rst1 rst2 mask1 mask2 rst3 mask3 p1 p1b p2 p2b p1e p1eb p2e p2eb ckc
+ r1 r1b r2 r2b r3 r3b m1 m1b m2 m2b m3 m3b md3 md3b vdd 0 clkgen

* switch gate loads of three stages, estimates
cp1 p1 0 350f
cp1b p1b 0 350f
cp2 p2 0 350f
cp2b p2b 0 350f
cp1e p1e 0 180f
cp1eb p1eb 0 180f
cp2e p2e 0 180f
cp2eb p2eb 0 180f
cckc ckc 0 60f
cr1 r1 0 60f
cr1b r1b 0 60f
cr2 r2 0 60f
cr2b r2b 0 60f
cm1 m1 0 60f
cm1b m1b 0 60f
cm2 m2 0 60f
cm2b m2b 0 60f
cr3 r3 0 60f
cr3b r3b 0 60f
cm3 m3 0 60f
cm3b m3b 0 60f
cmd3 md3 0 60f
cmd3b md3b 0 60f

.control
set num_threads=1
save v(vdd) v(clk) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb) v(p2e) v(p2eb) v(ckc) v(r1) v(r1b) v(m1) vsup#branch
tran 20p 360n
meas tran supply find v(vdd) at=1n
let half = supply / 2
let low = supply / 10
let high = supply * 9 / 10
set half = "$&half"
set low = "$&low"
set high = "$&high"

* cycle 3: clock rises at 160.5 ns and falls at 185.5 ns
meas tran p1_rise when v(p1)=$half rise=1 from=160n
meas tran p1_fall when v(p1)=$half fall=1 from=170n
meas tran p1b_rise when v(p1b)=$half rise=1 from=170n
meas tran p1e_fall when v(p1e)=$half fall=1 from=170n
meas tran p1eb_rise when v(p1eb)=$half rise=1 from=170n
meas tran p2_rise when v(p2)=$half rise=1 from=170n
meas tran p2b_fall when v(p2b)=$half fall=1 from=170n
meas tran p2_fall when v(p2)=$half fall=1 from=200n
meas tran p2b_rise when v(p2b)=$half rise=1 from=200n
meas tran p2e_fall when v(p2e)=$half fall=1 from=200n
meas tran p2eb_rise when v(p2eb)=$half rise=1 from=200n
meas tran p1_next when v(p1)=$half rise=1 from=200n
meas tran p1b_next when v(p1b)=$half fall=1 from=200n
meas tran ckc_rise when v(ckc)=$half rise=1 from=200n

* a switch is off once both of its gates are, and on as soon as either is
let p1_off = (p1_fall + p1b_rise + abs(p1_fall - p1b_rise)) / 2
let p2_on = (p2_rise + p2b_fall - abs(p2_rise - p2b_fall)) / 2
let p2_off = (p2_fall + p2b_rise + abs(p2_fall - p2b_rise)) / 2
let p1_on = (p1_next + p1b_next - abs(p1_next - p1b_next)) / 2
let gap12_ns = (p2_on - p1_off) * 1e9
let gap21_ns = (p1_on - p2_off) * 1e9

* early phases: fully off before the main phase starts to open
let p1e_off = (p1e_fall + p1eb_rise + abs(p1e_fall - p1eb_rise)) / 2
let p2e_off = (p2e_fall + p2eb_rise + abs(p2e_fall - p2eb_rise)) / 2
let p1_opens = (p1_fall + p1b_rise - abs(p1_fall - p1b_rise)) / 2
let p2_opens = (p2_fall + p2b_rise - abs(p2_fall - p2b_rise)) / 2
let early1_ns = (p1_opens - p1e_off) * 1e9
let early2_ns = (p2_opens - p2e_off) * 1e9
let ckc_ns = (ckc_rise - p2_fall) * 1e9

* rst1 rises 0.3 ns after the clock edge of cycle 3 and must reach r1 only after p1 falls
meas tran r1_set when v(r1)=$high rise=1 from=160n
meas tran r1b_set when v(r1b)=$low fall=1 from=160n
meas tran r1_peak max v(r1) from=160.5n to=p1_fall
let r1_settled = (r1_set + r1b_set + abs(r1_set - r1b_set)) / 2
let r1_delay_ns = (r1_settled - p1_fall) * 1e9
let r1_in_phi1 = r1_peak gt half

* edges, 10 to 90 percent, at the heaviest loads
meas tran p1_tr trig v(p1) val=$low rise=1 from=160n targ v(p1) val=$high rise=1 from=160n
meas tran p1_tf trig v(p1) val=$high fall=1 from=170n targ v(p1) val=$low fall=1 from=170n
meas tran p1b_tr trig v(p1b) val=$low rise=1 from=170n targ v(p1b) val=$high rise=1 from=170n
meas tran p1b_tf trig v(p1b) val=$high fall=1 from=160n targ v(p1b) val=$low fall=1 from=160n
meas tran p1e_tf trig v(p1e) val=$high fall=1 from=170n targ v(p1e) val=$low fall=1 from=170n
meas tran p1eb_tr trig v(p1eb) val=$low rise=1 from=170n targ v(p1eb) val=$high rise=1 from=170n
let edge_a = (p1_tr + p1_tf + abs(p1_tr - p1_tf)) / 2
let edge_b = (p1b_tr + p1b_tf + abs(p1b_tr - p1b_tf)) / 2
let edge_c = (p1e_tf + p1eb_tr + abs(p1e_tf - p1eb_tr)) / 2
let edge_ab = (edge_a + edge_b + abs(edge_a - edge_b)) / 2
let edge_ns = (edge_ab + edge_c + abs(edge_ab - edge_c)) / 2 * 1e9

meas tran supply_current avg vsup#branch from=60n to=360n
let power_uw = -supply_current * supply * 1e6

print gap12_ns gap21_ns early1_ns early2_ns r1_delay_ns r1_in_phi1 ckc_ns edge_ns power_uw
.endc

.end
