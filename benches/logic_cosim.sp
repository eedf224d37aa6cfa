logic_cosim: sequencer and decimator in d_cosim over three specification frames and two high-speed frames

.include $ROOT/spice/logic.spice

vsupply vdd 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclock clk_source clk 1k
vreset rstn 0 pwl(0 0 70n 0 71n {vdd})

* high speed from frame 4 on, set in the last cycle of frame 3
vmode1 mode1 0 pwl(0 0 2560n 0 2561n {vdd})
vmode0 mode0 0 0

* Decisions change 3 ns after each rising edge, as the quantizer latches do.
* Frame words by hand from N = 3 sum (17 - n) d1[n] + 2 sum d2[n]:
*   frame 1: d1 = 0, d2[2..16] = 0, d2[17] = +1               N = 2 (0 without d2[17])
*   frame 2: d1 = +1, d2 = -1                                 N = 408 - 32 = 376 (378 without d2[17])
*   frame 3: d1 = + 0 - + 0 0 - + + 0 - 0 + - 0 +
*            d2[2..17] = 0 + - 0 + + 0 - 0 0 + - + 0 + -      N = 3 (18) + 2 (2) = 58 (60 without d2[17])
* The masked decisions d1[0] and d2[1] are driven to +1 and must not count.
* Frame 4 is the first high-speed frame, whose word is not flagged because stage 3 has just
* been biased. Frame 5 takes -1 from every quantizer, masked slots included:
*   N3 = -(9 * 120 + 6 * 36 + 4 * 8) = -1328, in cycle 2 of frame 6
vd1p d1p 0 pwl(
+ 0 0 53.0n 0 53.5n {vdd} 153.0n {vdd} 153.5n 0 953.0n 0 953.5n {vdd} 1903.0n {vdd}
+ 1903.5n 0 2003.0n 0 2003.5n {vdd} 2053.0n {vdd} 2053.5n 0 2203.0n 0 2203.5n {vdd} 2303.0n {vdd}
+ 2303.5n 0 2453.0n 0 2453.5n {vdd} 2503.0n {vdd} 2503.5n 0 2603.0n 0 2603.5n {vdd} 2703.0n {vdd}
+ 2703.5n 0)
vd1n d1n 0 pwl(
+ 0 0 1953.0n 0 1953.5n {vdd} 2003.0n {vdd} 2003.5n 0 2153.0n 0 2153.5n {vdd} 2203.0n {vdd}
+ 2203.5n 0 2353.0n 0 2353.5n {vdd} 2403.0n {vdd} 2403.5n 0 2503.0n 0 2503.5n {vdd} 2553.0n {vdd}
+ 2553.5n 0 3103.0n 0 3103.5n {vdd} 3553.0n {vdd} 3553.5n 0)
vd2p d2p 0 pwl(
+ 0 0 53.0n 0 53.5n {vdd} 203.0n {vdd} 203.5n 0 953.0n 0 953.5n {vdd} 1053.0n {vdd}
+ 1053.5n 0 1853.0n 0 1853.5n {vdd} 1903.0n {vdd} 1903.5n 0 1953.0n 0 1953.5n {vdd} 2003.0n {vdd}
+ 2003.5n 0 2103.0n 0 2103.5n {vdd} 2203.0n {vdd} 2203.5n 0 2403.0n 0 2403.5n {vdd} 2453.0n {vdd}
+ 2453.5n 0 2503.0n 0 2503.5n {vdd} 2553.0n {vdd} 2553.5n 0 2603.0n 0 2603.5n {vdd} 2653.0n {vdd}
+ 2653.5n 0 2703.0n 0 2703.5n {vdd} 2753.0n {vdd} 2753.5n 0)
vd2n d2n 0 pwl(
+ 0 0 1053.0n 0 1053.5n {vdd} 1853.0n {vdd} 1853.5n 0 2003.0n 0 2003.5n {vdd} 2053.0n {vdd}
+ 2053.5n 0 2253.0n 0 2253.5n {vdd} 2303.0n {vdd} 2303.5n 0 2453.0n 0 2453.5n {vdd} 2503.0n {vdd}
+ 2503.5n 0 2653.0n 0 2653.5n {vdd} 2703.0n {vdd} 2703.5n 0 3153.0n 0 3153.5n {vdd} 3603.0n {vdd} 3603.5n 0)
vd3p d3p 0 0
vd3n d3n 0 pwl(0 0 3203.0n 0 3203.5n {vdd} 3653.0n {vdd} 3653.5n 0)

xlogic rstn clk mode1 mode0 d1p d1n d2p d2n d3p d3n rst1 rst2 rst3 mask1 mask2 mask3 on3
+ valid code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd 0 antova_logic

.save v(vdd) v(clk) v(valid) v(rst1) v(rst2) v(rst3) v(mask1) v(mask2) v(mask3) v(on3)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13)

.control
set num_threads=1
tran 0.1n 3700n

meas tran supply find v(vdd) at=10n
let half = supply / 2
let expected = vector(4)
let expected[0] = 2
let expected[1] = 376
let expected[2] = 58
let expected[3] = -1328
let frames = vector(4)
let frames[0] = 1
let frames[1] = 2
let frames[2] = 3
let frames[3] = 5
let errors = 0
let frame = 1
repeat 4
  meas tran valid_at when v(valid)=$&half rise=$&frame
  let sample = valid_at + 10n
  let code = 0
  let weight = 1
  let bit = 0
  repeat 14
    meas tran level find v(code$&bit) at=$&sample
    if bit = 13
      let weight = -8192
    end
    if level > half
      let code = code + weight
    end
    let weight = weight * 2
    let bit = bit + 1
  end
  let number = frames[frame - 1]
  echo "code_frame$&number = $&code"
  if code <> expected[frame - 1]
    let errors = errors + 1
  end
  let frame = frame + 1
end

* the fourth word must be frame 5's, in cycle 2 of frame 6, and not frame 4's
if valid_at < 3.6e-6
  let errors = errors + 1
end
echo "word_errors = $&errors"

meas tran r1_on when v(rst1)=$&half rise=1
meas tran r2_on when v(rst2)=$&half rise=1
meas tran m1_on when v(mask1)=$&half rise=1
meas tran m2_on when v(mask2)=$&half rise=1
meas tran m3_on when v(mask3)=$&half rise=1
meas tran r3_off when v(rst3)=$&half fall=1
meas tran on3_on when v(on3)=$&half rise=1 td=1u
let r1_ns = r1_on * 1e9
let r2_ns = r2_on * 1e9
let m1_ns = m1_on * 1e9
let m2_ns = m2_on * 1e9
let m3_ns = m3_on * 1e9
let r3_ns = r3_off * 1e9
let on3_ns = on3_on * 1e9
echo "rst1_rise_ns = $&r1_ns"
echo "rst2_rise_ns = $&r2_ns"
echo "mask1_rise_ns = $&m1_ns"
echo "mask2_rise_ns = $&m2_ns"
echo "mask3_rise_ns = $&m3_ns"
echo "rst3_fall_ns = $&r3_ns"
echo "on3_rise_ns = $&on3_ns"
.endc

.end
