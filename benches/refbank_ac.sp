refbank_ac: reference bank on its lines to 64 columns, loop gain of each buffer at idle and busy load

* the ramps serve the start-up transient alone, op and ac take the dc values
vsupply vdd 0 dc {vdd} pwl(0 0 200n {vdd})
vbank vdd ibank_source 0
ibank ibank_source ibank 10u

* bench reference, 10 kohm a line
vin_refp source_refp 0 dc 1.2 ac 0 pwl(0 0 200n 1.2)
vin_refn source_refn 0 dc 0.4 ac 0 pwl(0 0 200n 0.4)
vin_vcm source_vcm 0 dc 0.8 ac 0 pwl(0 0 200n 0.8)
rin_refp source_refp in_refp 10k
rin_refn source_refn in_refn 10k
rin_vcm source_vcm in_vcm 10k

xbank in_refp in_refn in_vcm ibank refp refn vcm thh thl vdd 0 refbank

* column loads: capacitance on the line in phi2 and average DAC current, a column
* busy: Cs1, Cr2 and the switch on REFP and REFN, 217 fC and 175 fC a phi2 at 20 MHz
* VCM carries no average DAC charge, so it gets an allowance of 0.5 uA a column
.param ccol_ref = 20f
.param ccol_vcm = 20f
.param ccol_th = 10f
.param icol_refp = 0
.param icol_refn = 0
.param icol_vcm = 0

* one column of line: met4, 3 um wide, 20 um pitch
.subckt column a b ccol=20f icol=0
rline a b sky130_fd_pr__res_generic_m4 w=3 l=20
cload b 0 {ccol}
iload b 0 {icol}
.ends

.subckt line8 a b ccol=20f icol=0
x1 a n1 column ccol={ccol} icol={icol}
x2 n1 n2 column ccol={ccol} icol={icol}
x3 n2 n3 column ccol={ccol} icol={icol}
x4 n3 n4 column ccol={ccol} icol={icol}
x5 n4 n5 column ccol={ccol} icol={icol}
x6 n5 n6 column ccol={ccol} icol={icol}
x7 n6 n7 column ccol={ccol} icol={icol}
x8 n7 b column ccol={ccol} icol={icol}
.ends

.subckt line64 a b ccol=20f icol=0
x1 a n1 line8 ccol={ccol} icol={icol}
x2 n1 n2 line8 ccol={ccol} icol={icol}
x3 n2 n3 line8 ccol={ccol} icol={icol}
x4 n3 n4 line8 ccol={ccol} icol={icol}
x5 n4 n5 line8 ccol={ccol} icol={icol}
x6 n5 n6 line8 ccol={ccol} icol={icol}
x7 n6 n7 line8 ccol={ccol} icol={icol}
x8 n7 b line8 ccol={ccol} icol={icol}
.ends

xline_refp refp far_refp line64 ccol={ccol_ref} icol={icol_refp}
xline_refn refn far_refn line64 ccol={ccol_ref} icol={icol_refn}
xline_vcm vcm far_vcm line64 ccol={ccol_vcm} icol={icol_vcm}
xline_thh thh far_thh line64 ccol={ccol_th} icol=0
xline_thl thl far_thl line64 ccol={ccol_th} icol=0

* output impedance probes at the bank's pins
iz_refp 0 refp dc 0 ac 0
iz_refn 0 refn dc 0 ac 0
iz_vcm 0 vcm dc 0 ac 0

.option reltol=1e-5

.control
set num_threads=1
let worst = 180
set index = 0

* start-up from the supply ramp with no initial conditions, idle columns
tran 0.5n 2u
let startup = 0
foreach line refp refn vcm thh thl
  let final = v({$line})[length(time) - 1]
  let late = (abs(v({$line}) - final) gt 1m) * time
  let settled = vecmax(late) * 1e9
  echo {$line}_startup_ns = $&settled
  if settled > startup
    let startup = settled
  end
end
echo startup_ns = $&startup
meas tran supply_current avg i(vsupply) from = 1.8u to = 2u
let supply_ma = -1000 * supply_current
echo bank_supply_tran_ma = $&supply_ma

foreach load idle busy
  if $index > 0
    alterparam ccol_ref = 270f
    alterparam ccol_vcm = 100f
    alterparam icol_refp = 4.34u
    alterparam icol_refn = -3.5u
    alterparam icol_vcm = 0.5u
    reset
  end

  * static errors against the bench reference, in mV
  op
  let diff_error = 1000 * (v(refp) - v(refn) - v(in_refp) + v(in_refn))
  let vcm_error = 1000 * (v(vcm) - v(in_vcm))
  let refp_error = 1000 * (v(refp) - v(in_refp))
  let refn_error = 1000 * (v(refn) - v(in_refn))
  let threshold = 1000 * (v(thh) - v(thl))
  let threshold_cm = 1000 * ((v(thh) + v(thl)) / 2 - v(vcm))
  echo ref_diff_error_{$load}_mv = $&diff_error
  echo refp_error_{$load}_mv = $&refp_error
  echo refn_error_{$load}_mv = $&refn_error
  echo vcm_error_{$load}_mv = $&vcm_error
  echo threshold_{$load}_mv = $&threshold
  echo threshold_cm_{$load}_mv = $&threshold_cm
  set index = 1

  foreach buffer refp refn vcm
    * The feedback gate sits on the output net inside the cell, so the loop is opened in the algebra.
    * With a current driven into the output and the reference source at rest, the pass gate node x
    * follows -A v(out), A taking in the pair and the 10 kohm reference pin that the pair's tail drags.
    * With the reference driven, v(out) / v(x) is the pass stage. The loop gain is their product,
    * which is what a break at the feedback gate gives.
    alter vin_{$buffer} acmag = 1
    ac dec 40 10 1g
    alter vin_{$buffer} acmag = 0
    let x1 = v(xbank.x{$buffer})
    let out1 = v({$buffer})
    set driven = $curplot

    alter iz_{$buffer} acmag = 1
    ac dec 40 10 1g
    alter iz_{$buffer} acmag = 0
    let x2 = v(xbank.x{$buffer})
    let out2 = v({$buffer})
    let loop = -x2 / out2 * {$driven}.out1 / {$driven}.x1
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    let dc_gain = loop_db[0]
    meas ac f_unity when loop_db = 0
    meas ac loop_phase find loop_deg at = f_unity
    let pm = 180 + loop_phase
    let f_mhz = f_unity / 1e6
    echo {$buffer}_pm_{$load}_deg = $&pm
    echo {$buffer}_unity_{$load}_mhz = $&f_mhz
    echo {$buffer}_dc_gain_{$load}_db = $&dc_gain

    * output impedance at the pin, from the current run, at the clock frequency and a decade below
    meas ac z20 find vm({$buffer}) at = 20e6
    meas ac z2 find vm({$buffer}) at = 2e6
    echo {$buffer}_zout_20mhz_{$load}_ohm = $&z20
    echo {$buffer}_zout_2mhz_{$load}_ohm = $&z2

    set acplot = $curplot
    setplot const
    let candidate = {$acplot}.pm
    if candidate < worst
      let worst = candidate
    end
    setplot $acplot
  end
end

setplot const
echo phase_margin_deg = $&worst
.endc

.end
