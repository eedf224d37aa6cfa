ota2_ac: ota2 with cmfb2 in the integrating-phase network of integrator 2, differential and common-mode loop gain

vsupply vdd 0 {vdd}
iref vdd ibias 10u
.include $ROOT/benches/bank.inc
xbias ibias ib1 ib2 ib3 0 vcmi vdd 0 bias

* integrating phase held
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

xota ap an outp outn cmca vbn ib2 vdd 0 ota2
xcmfb outp outn vcm vbn cmcf p1 p1b p2 p2b vdd 0 cmfb2

* feedback network a side: Cf2, Cs2 with Cd2 and Cr2, switch and wire estimate
cfp outn fp 100f
cfn outp fn 100f
csp fp 0 275f
csn fn 0 275f
cwp fp 0 20f
cwn fn 0 20f

* output load a side: two comparator inputs
clp outp 0 20f
cln outn 0 20f

* middlebrook probes, series voltage and shunt current
* the input pair is driven in antiphase, so only the differential loop is seen
vpp ap fp dc 0 ac 0
vpn an fn dc 0 ac 0
ipp 0 ap dc 0 ac 0
ipn 0 an dc 0 ac 0
vpc cmca cmcf dc 0 ac 0
ipc 0 cmca dc 0 ac 0

* The ideal inductors below exist in this testbench only. They set the
* operating point and are open at every frequency measured: the virtual
* grounds sit at VCMI, and CMC sits at VBN plus the output common-mode error,
* which is the charge the sensing capacitors hold in steady state.
lvgp vcmi fp 1e12
lvgn vcmi fn 1e12
lcsp outp ocm 1e12
lcsn outn ocm 1e12
vshift ocm shifted 0
lcmc shifted cmcf 1e12

.control
set num_threads=1

* operating point
op
let shift = 0.8 - v(vbn)
alter vshift dc = shift
op
let tail_vds = v(vdd) - v(xota.tail)
let out_cm = (v(outp) + v(outn)) / 2
print out_cm tail_vds

* differential, voltage injection
alter @vpp[acmag] = 1
alter @vpn[acmag] = 1
alter @vpn[acphase] = 180
ac dec 20 10 10g
let tv = -(v(fp) - v(fn)) / (v(ap) - v(an))
let gain = (v(outp) - v(outn)) / (v(ap) - v(an))
set vplot = $curplot

* differential, current injection
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 1
alter @ipn[acmag] = 1
alter @ipn[acphase] = 180
ac dec 20 10 10g
let idiff = -(i(vpp) - i(vpn))
let ti = -idiff / (idiff + 2)
let loop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_db = db({$vplot}.gain[0])
print dc_gain_db
meas ac f_unity when loop_db = 0
if f_unity > 10
  meas ac loop_phase find loop_deg at = f_unity
  let phase_margin_deg = 180 + loop_phase
  print phase_margin_deg
end

* common mode, voltage then current injection
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
alter @vpc[acmag] = 1
ac dec 20 10 10g
let tvc = -v(cmcf) / v(cmca)
set cplot = $curplot
alter @vpc[acmag] = 0
alter @ipc[acmag] = 1
ac dec 20 10 10g
let ic = -i(vpc)
let tic = -ic / (ic + 1)
let loopc = ({$cplot}.tvc * tic - 1) / ({$cplot}.tvc + tic + 2)
let loopc_db = db(loopc)
let loopc_deg = 180 / pi * cph(loopc)
meas ac fc_unity when loopc_db = 0
if fc_unity > 10
  meas ac loopc_phase find loopc_deg at = fc_unity
  let cm_phase_margin_deg = 180 + loopc_phase
  print cm_phase_margin_deg
end
.endc
