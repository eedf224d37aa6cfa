* integrating phase held
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* core pins: pair gates ap, an apart from the Cf1 nets fp, fn; sink gates cmca apart from the CMFB output cmcf
xcore botp botn topp topn fn fp an ap outp outn cmcf cmca vbn vcm ib1
+ p1 p1b p2 p2b vdd 0 int1_core

* Cs1 bottom plates held by the DAC through about 300 ohm, top plates through the phi2 switches
rdacp botp vcm 300
rdacn botn vcm 300
xsgp topp vdd fn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsgn topn vdd fp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates at the joins, as in int1
cwp ap 0 1f
cwn an 0 1f
cwc cmca 0 1f

* output load a side: Cs2, two comparator inputs and the wire to them
clp outp 0 185f
cln outn 0 185f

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
let tail_vds = v(vdd) - v(xcore.tail)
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
