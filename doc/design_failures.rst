Design failures
===============

Each entry is a failure met while the first-cut circuits were designed, with its cause and the change
that fixed it. Figures come from the schematic benches named in each entry.

OTA1 loop bandwidth
-------------------

The integrator-1 loop crossed over at only 37 MHz (ota1_ac, tt). A 160/2 input pair at 60 µA sat in
moderate inversion, and its 1.26 pF of gate capacitance lowered the feedback factor to 0.21. The pair was
changed to 320/1 at 80 µA a side with a 160 µA tail, which keeps the area and gives 75 MHz.

OTA1 offset from the folding sinks
----------------------------------

With each folding sink a single device whose gm was 1.55 times the pair's, the sinks set most of the
offset (ota1_offset, tt). Each sink was split into a long fixed device on its own bias and a small device
driven by the CMFB, which also keeps the CMFB's capacitive load small.

CMFB settling low
-----------------

The switched-capacitor CMFB settled the output common mode 36 mV below VCM (ota1_offset transient, tt).
The PMOS half of its transmission gates injected about twice the channel charge of the NMOS half, and
the refresh capacitors removed that charge every cycle. The PMOS half was narrowed to 0.42/0.35, and the
common mode now settles at 0.79 to 0.82 V at every corner.

Cascodes in triode at the swing edges
-------------------------------------

At ss_hot the DC gain fell to 46 dB at ±0.32 V a side, because the NMOS cascodes left saturation with the
folding node at 0.39 V (DC sweep of ota1). The fixed sinks were made twice as wide at the same offset
share, the sink drains were biased at 0.35 V, and wider cascodes with a lower PMOS overdrive were used.
The gain at the edges is now 58.6 dB.

Integrator step bench sampling a moving input
---------------------------------------------

The first int1_step runs read the mid-rail and shorted steps about 3 % low (int1_step, tt). The bench's
input edges fell on the falling edge of P1E, so the sample caught a moving input. The input edges were
moved into the gap after P1 falls.

Integrator step taken from a disturbed start
--------------------------------------------

Steps measured from V1 at the start of phi2 still carried the phi1 disturbance of Cs2 switching and the
CMFB kick, and read 1 to 4 % off (int1_step, tt). Each step is now taken from the end of the previous
integration.

Case-insensitive net names in int2
----------------------------------

The internal Cr2 nets of int2 were first named refp and refn, which SPICE merges with the REFP and REFN
ports because it ignores case. They were renamed crp and crn before the first simulation.

Virtual-ground common mode after power-up
-----------------------------------------

With a reset that only shorted the two virtual grounds together, nothing set their common mode, which
moved from 0 V towards VCMI only by charge sharing with Cs1, by a factor of 2/3 each cycle (scratch
transient of int1, tt). The reset now ties both virtual grounds to VCMI, which shorts them together and
sets their common mode.

Comparator hysteresis from the latch load
-----------------------------------------

With a NAND set-reset latch on the StrongARM outputs, the load on each output depended on the latch
state, and the trip point moved by more than 20 mV with the previous decision (comp_offset, tt). Equal
inverters now buffer the StrongARM outputs into a NOR set-reset latch, which holds the decision in the
same way.

Comparator trip following the common mode
-----------------------------------------

With the signal and threshold pairs on one clocked tail, the tail voltage was set by the two inputs near
0.9 V, so the comparator mostly compared VP with THH. Its trip moved 1.4 mV for each mV of common-mode
difference between V1 (VCM, fixed by the bench) and the ladder taps (which scale with VDD), and at
ss_cold it fell more than 60 mV below the threshold (comp_offset). Each input branch now has its own
always-on degeneration device to the shared tail, which makes its current more linear in its gate
voltage and cuts the shift to 0.37 mV/mV (scratch sweep of the signal common mode at 0.7, 0.8 and
0.9 V, tt). Separate clocked switches per branch cut it further but left the branch sources floating
between decisions, so decisions depended on history. Regrouped pairs with a tail each followed their
own common modes (0.6 mV/mV). The remaining shift is open, and sampling the threshold on capacitors is
the known cure.

Offset bench missing samples
----------------------------

The first comp_offset ramp covered too narrow a window, and two of 30 samples tripped below it, so the
row had no figure. The bench now runs a coarse ramp of 4 mV a cycle over ±124 mV and then a fine ramp
of 0.1 mV a cycle, counts decisions by integrating DP over windows after each clock edge, and prints a
figure only when both ramps bracket the trip.

Converter deck run twice
------------------------

The first converter deck ran its transient inside the control block, and ngspice's batch mode then ran
the .tran line a second time, so the bench hit its time limit. The control block now ends in quit.

OTA1 layout via ends
--------------------

The first drawing of OTA1 had 856 Magic DRC errors, all via.5a (metal1 end overlap of via1), on a
flattened layout checked in Magic's full rules. Each via1 sat on a source or drain strip of the device
generator, which is 0.23 µm wide, so the strip's metal1 reached past the 0.26 µm via only along its
length and not across the via's full width. Every via1 now carries its own metal1 pad of 0.26 by
0.32 µm and metal2 pad of 0.32 by 0.26 µm, and the part passes drc and lvs (signoff run on a
configuration of the part alone, --only drc,lvs).

Capacitor array pitch against capm.11
-------------------------------------

With the Cs1/Cf1 units at a column pitch of 7.6 um, the metal3 of each bottom plate came within
1.09 um of its neighbour's capm, and Magic's full rules flagged capm.11 (1.34 um to unrelated metal3)
on every unit (Magic DRC of the array alone). The pitch is now 8.0 um, and the channel tracks keep
1.4 um from every capm.

Floating shield line under the capacitor array
----------------------------------------------

The metal4 link that ties the lower shield line to the dummy ring stopped 60 nm short of the dummy
column, so the line was a net of its own in the extracted netlist and Magic reported a metal4 spacing
error (``signoff run`` with drc and lvs on the array alone). The link now overlaps the dummy column by
1 um.

Tap contacts of abutting NMOS guard rings
-----------------------------------------

At the 1.78 um column pitch that the PMOS guard rings need to share their sides, the NMOS guard rings
sat 30 nm apart and their side contacts broke licon.2 (Magic DRC of CMFB1 alone). The NMOS rings are
now drawn without side contacts and the gap is filled with tap and local interconnect.

Routing coupling in the Cs1/Cf1 array
-------------------------------------

The array's channels, trunk bundles and crossing lines ran top-plate and bottom-plate nets side by side
at 0.35 to 0.4 um. In the extracted int1_core (``signoff run signoff/int1_core.toml``, coupling
capacitors summed by net pair) TOPP held 27.3 fF to V1P, VGP held 27.2 fF to V1P where the Cf1 units
account for about 20 fF, and the stage-1 gain Cs1/Cf1 of int1_step on the extracted core was 8 % low.
Each channel now carries plates of one kind. Top-plate tracks run on metal4 over a VSS plane, and
trunks and crossing lines are grouped by plate kind with VSS between the groups. The VG and V1 pins
are on risers beside the axis, which removes the parallel VG and V1 tracks below the array. The same
sums are now 1.4 fF (TOPP to V1P) and 21.0 fF (VGP to V1P). Of the 1.4 fF, about 0.74 fF is the
coupling between neighbouring units in a row, which the pitch fixes.

Crossing lines against the VSS landing
--------------------------------------

With the crossing lines at the minimum metal3 spacing, the first signal line came within 0.25 um of the
0.5 um via pad that lands VSS on the lowest line, and both KLayout and Magic reported m3.2
(``signoff run signoff/int1_core.toml``). The signal lines now start at y = 4.05 um in the array.
Comparator offset, first attempt: larger input pairs
----------------------------------------------------

The comparator offset sigma was 10.27 mV over 30 fixed-seed samples against the 10 mV limit
(comp_offset, tt, `signoff sim signoff/antova.toml comp_offset --corner tt --samples 30`). The four
input devices were widened from 4/0.5 to 8/0.5, which halves their offset variance. Sigma stayed at
10.40 mV over the same 30 samples, so the limit was still missed and the input devices were not the
main source. The change was dropped.

Comparator offset, second attempt: longer latch devices
-------------------------------------------------------

The cross-coupled latch devices were 1/0.15, the smallest devices in the signal path. They were made
2/0.3, four times the area at the same W/L. Sigma fell to 7.78 mV over the same 30 samples (comp_offset,
tt), which meets the 10 mV limit, and the mean offset is 2.8 mV. The nominal trip error moved from
4.85 to 1.85 mV at tt, -30.95 to -24.65 mV at ss_cold and -21.95 to -15.15 mV at ss_hot (comp_offset
without samples). At ff_hot the old comparator gave no figure, because its fine ramp missed the trip,
and the new one reads 13.15 mV. This is the design that was kept.

Comparator offset, third attempt: longer degeneration devices as well
---------------------------------------------------------------------

With the 2/0.3 latch devices, the four degeneration devices were also taken from 0.5/1.6 to 1/3.2,
the same resistance at four times the area. Sigma fell further to 7.08 mV (comp_offset, tt, 30
samples), but the nominal trip error grew to -34.95 mV at ss_cold, -23.95 mV at ss_hot and 33.35 mV at
ff_hot. That common-mode shift costs more than the 0.7 mV of sigma gained, so the degeneration
devices were left at 0.5/1.6.

Model rounding at the threshold ties
------------------------------------

The first model disagreed with the design equation at four of the 4001 points of the ideal DC sweep
(the model's harness, u = ±0.3 and ±0.85). There a stage state lands exactly on ±1/2, for example
5 × 0.3 - 1, and the model formed it in another order of floating-point operations, so it rounded to
the other side of the threshold. The model now follows the equation's order of operations, with the
Cd2 term written against Cs2, so that the ideal set forms 1.5 (v1 - d1) exactly. It then gives the
equation's word at every point of the sweep.

Flow timing without wire delays
-------------------------------

The first flow script extracted parasitics in its own OpenROAD session, which the timing engine never
read, so 391 drivers were timed without wires. The script now reads the flow's own SPEF and fails if
any net that has a load lacks parasitics. Nets that drive nothing (unused adder outputs and three
clock-load cells) have no parasitics and are left out of that check.

Clock tree missing from the SPEF
--------------------------------

With antova_logic as the flow's top, the clock is a bit of the input vector, and the clock tree's
buffers and nets were named after in[4]. The SPEF reader could not match those names (STA-1650 and
STA-1648), so even the flow's own final timing had no parasitics on the clock tree. The flow's top is
now a wrapper with plain port names around the same antova_logic that d_cosim runs.

Empty routing report
--------------------

The detailed router leaves its DRC report empty when there is no violation, so the report alone cannot
tell a clean route from a missing one. The flow script takes the count from the router's metrics file,
which must hold it, and checks it against the number of entries in the report.

Kit guard-ring contacts on a narrow resistor ring
-------------------------------------------------

The first attempt to tie the bias resistors' guard rings to VSS turned on the resistor generator's own
ring contacts (viagb, viagt, viagl and viagr at 100) around the 1.65 µm wide res_high_po_0p35 ring. At
the ring's corners the contacts came too close together (mcon.2 and ct.2 in 16 places) and metal1 was
too narrow (m1.1). The kit ring is now drawn without its contact options, and the core's own ring
procedure adds the mcon and metal1, keeping the contacts 0.48 µm from the corners as on the pair's ring.

Reference pass device off its mirror's density
----------------------------------------------

In the first reference bank the pass device of each buffer was short and ran at another current
density than the mirror that drives it, so its gate sat 180 mV from the mirror's and REFP carried a
2.4 mV systematic offset (refbank_ac, tt). Each pass device now has the mirror's length and the mirror's
density at the idle ladder current.

REFN pair out of saturation at ff_hot
-------------------------------------

The PMOS pair of the REFN buffer left saturation at ff_hot, where its drain margin REFN + |Vth,p| minus
the mirror's gate voltage is smallest. The mirror and pass device of that buffer are now LVT NMOS.

Bank start-up held back by its compensation
-------------------------------------------

The pass gate's series RC must charge to the pass device's gate-source voltage through its resistor,
and with 60 pF the bank took about 1.0 µs to start at tt. A 1.5 µs ring appeared when that capacitor
returned to the mirror's diode instead of the rail. The capacitor now returns to the rail and is 20 to
30 pF on a 400 µA first-stage tail, a time constant near 70 ns, and the bank starts within 750 ns at
every corner.

Loop gain read through the reference pin
----------------------------------------

The first loop-gain reading of the bank took the buffer as H/(1 - H) with the 10 kΩ reference pin as a
fixed input, and put REFP at ss_cold under full load at 85° where it was 57.8°. The pair's tail pulls on
that pin, which is a second feedback path. refbank_ac now opens the loop in two AC runs, the reference
driven and then a current into the output, and their product agrees with a break at the feedback gate
within 0.2° on a copy with that gate split. The pair area was cut from 320 to 80 µm², so that the tail
pulls less on the pin.

Input path weaker than the DAC path
-----------------------------------

The transistor codes at tt were about 0.5 % low against the model, which a Cs1/Cf1 ratio cannot cause
because Cs1 carries both the input and the DAC charge. int1_paths measures the input path 0.4 % weaker
on the extracted core. The bottom-plate wiring couples about 1.2 fF straight to the Cf1 net outside the
top-plate switch (0.3 fF to the other side), and that coupling returns the input's step in phi2 while it
keeps the DAC's. The model takes the ratio as input_ratio. Routing the bottom plates clear of the Cf1 net
would remove it, and is left to the next drawing of the core.

Noise referred through the whole phase-2 output
-----------------------------------------------

The model's noise estimate divided the whole phase-2 output noise of the integrator network by a1, about
860 µV a sample at tt. Only the charge that Cf1 keeps, Cs1 times the voltage across it when the switches
open, carries into the next sample, and that referral gives 270 µV at tt. A seeded transient noise run
confirms the referral (doc/noise.rst).

Mismatch draws of a block deck run by hand
------------------------------------------

A block deck run by hand, without signoff's initialisation folder (ngbehavior=hsa), drew other mismatch
for the same seed: comparator seed 1 gave +1.1 and +4.7 mV where signoff's run gave -6.1 and +16.2 mV.
Every run by hand now sets SPICE_USERINIT_DIR to that folder.

Comparator offset draws that follow the netlist
-----------------------------------------------

Once the thresholds came from the reference bank, comp_offset's 30 fixed seeds gave 11.53 mV of sigma
with one version of the bank and 8.41 mV with the next, because every device ahead of the comparator in
the netlist takes its own draws and so shifts the comparator's. Over 90 samples the sigma is 8.24 mV.
The row holds with the committed bank, and its margin is thin against the row's 10 mV: a comparator with
less offset is the cure, not another order of the netlist.

Stage 3's d2 DAC drawing reference charge while stage 3 is off
--------------------------------------------------------------

Stage 3 was built from the int2 cell with its Cd3 DAC on MASK2, stage 2's own mask. In the
specification mode stage 3 is unbiased and held in reset, yet that DAC still switched Cd3 between
REFP and REFN with every d2, so each column drew the charge of Cd3 from the bank for nothing. In the
fresh-clone CI run of 1209db5 band_shift at tt rose from 1.757 to 1.856 LSB and the far reference error
from -12.45 to -20.52 mV. The clock generator now latches MASK2 or RST3 into a mask of its own, MD3, for
that DAC: it equals M2 while ON3 is high, because RST3 then rises only in MASK2's cycle, and it masks
the DAC while stage 3 is held. The bank bench at tt gives 1.782 LSB and -12.70 mV.

CI past its time limit
----------------------

With the third stage and its benches, the fresh-clone CI run of 1209db5 took about 126 minutes and the
landing CI was stopped at 120. Two things set its length. The planted fault on Cr2 runs the model bench
at four corners in a copy of the project with one core (signoff shares the cores among the five faults),
and each model bench ran its block decks one after another, about 12 minutes a corner. The bank bench
ran its aggressor and victim runs in turn, up to 60 minutes a corner with every core busy. The model's
block decks, comparator samples and worst-sign searches now run side by side (3.6 minutes at tt, same
figures), convert simulates its blocks while its converter deck runs, the bank bench runs its quiet and
busy cases as two pipelines (37 minutes at tt with five other runs on the machine), and the project
rows with the longest benches come first in signoff/antova.toml, so that signoff starts them early.

With those changes CI ran signoff with twice as many workers as cores, so that the long benches start
at once. In the fresh-clone CI run of 73c8fc5 every run then had about half a core: the converter
deck at each corner and the high-speed converter at ss_cold and ff_hot ran past their 50-minute time-outs
and the flow its 15-minute one, so their rows gave no value and the run ended SIGNOFF FAIL after 83
minutes (the bank bench took 61 to 64 minutes a corner, convert_fine 65, the model bench 19, the
faults 8). The time-outs now allow for that load: 100 minutes for each converter bench, 45 for the
model bench and the flow. A time-out is how long a run may take, not a limit of the specification.

With those time-outs the fresh-clone CI run of 1b018bb ended with exit status 0 after 92 minutes:
the converter runs took about 80 minutes a corner, and every row gave its figures except band_shift at ss_cold.

The bank bench's busy victim run at ss_cold
-------------------------------------------

In the CI run of 1b018bb the bank bench's busy victim run at ss_cold stopped at 727 ns with a time step
too small at the branch of vpin_thl, the 0 V source that joined the THL line's far end to the victim
column's pin, so band_shift had no figure at ss_cold in that run; the same bench gave 2.122 LSB there at
1209db5. A rerun of the bench at ss_cold stopped at the same time, 727 ns, just before phi2 of cycle 10
starts, where the comparators' kick and the DAC's charge meet on the lines. The likely cause: the
source added a branch current as an unknown, and at the bench's RELTOL of 1e-5 the run had to resolve
that current, a few microamperes that
change within picoseconds, to a few tens of picoamperes. Each line's last segment now ends on the
victim's pin itself, so the pin is a node whose voltage is resolved to the usual tolerance. With that
change ``signoff sim`` of the bank bench at ss_cold at 3c99de3 runs to the end and gives band_shift
1.747 LSB (366.98 levels quiet, 369.76 busy; far reference error -12.88 mV busy against +0.20 mV
quiet).

A model gain that two errors held in place
------------------------------------------

``make modes`` at 1b018bb missed fine_agreement at ss_hot and ff_hot (1.743 mV against 1.56), with the
model's high-resolution words 14 to 16 levels of 3672 outside the transistors'. Two errors of the
model's comparison, of opposite sign, caused it:

* The model drew the reference charge of 64 columns from the bank, as the model bench's rows assume,
  while convert puts one column on the bank. That raised the model's words by the bank's droop, about
  0.3 % at tt and more at the hot corners, where the bank's error per picocoulomb is larger (0.70 mV/pC
  at tt, 0.88 at ss_hot, 1.09 at ff_hot, from the model's bank_error deck).
* int1_paths read the input path about 0.4 % weaker than the DAC path from single DAC steps. The
  bottom-plate wiring's coupling to the Cf1 net returns the plate's move onto the input within each
  cycle and keeps only the change of the DAC level from one φ2 to the next, which over a frame sums to
  the difference of the last and first levels. A single step counts it as gain; the converter does not.

At tt and ss_cold the two nearly cancelled. Rerunning the model on the run folders of ``make modes``
with one column on the bank and no input-path loss put its words within 10 levels of the transistors'
at all four corners (within 4 at tt), against 8 to 16 before.

The model now takes the number of columns on the bank as a parameter, bank_columns: 64 in the model
bench and 1 in convert. int1_paths measures each path over two cycles that end on the DAC level they
start from (DAC +1 then 0 against -1 then 0, input +0.72 V then 0 against -0.72 V then 0), which gives
input_ratio 1.0007 at tt and 0.9995 at ss_hot on the extracted core, against 0.9964 and 0.9961 from
single steps (scratch runs of the new deck with the corner headers and cells of ``make modes``).

Comparator offset at the limit
------------------------------

comp_offset gave σ 8.41 mV over 30 samples of the upper comparator at tt, read from one ramp
direction on the bank's thresholds, and passed on that draw. The bench now reads both comparators of
a quantizer, each offset the mean of the trips of a rising and a falling ramp, on threshold sources of
its own so that no bank device sits ahead of the comparator in the netlist, and two rows judge 120
seeds at ss_hot. On the low-vt comparator it gave 9.90 and 10.59 mV at ss_hot and 9.27 to 9.89 mV
over 30 seeds at the other corners (``signoff sim signoff/antova.toml comp_offset --corner ss_hot
--samples 120`` at f0b7928), so comp_sigma_lower missed.

A 20 mV source in series with each gate in turn (nominal ss_hot) moved the trip by about 1.05 times its
value for each of the four input devices, 0.4 for the degeneration devices and 0.5 for the latch nmos,
and by less than 0.05 for every other device. With the kit's sigmas the input devices set about 60 %
of the variance. The input devices are now standard-vt nfet_01v8 at the same 4/0.5, whose threshold
mismatch is 3.356 against 5.456 mV µm. At their lower overdrive they also take a larger share of the
branch gain, so the latch and degeneration devices carry 0.1 to 0.35 of their offset. The comparator
gives 7.54 and 7.14 mV at ss_hot over 120 seeds and 6.00 to 7.48 mV over 30 at the other corners
(dbdb4ef). The decision at 3 to 5 mV of overdrive takes 3.6 ns at ss_cold against 2.6 ns, and the trip
moves 0.5 to 0.7 mV for each mV of common mode between V1 and the thresholds, against 0.22 to 0.28 mV
(nominal scratch runs of the comp_offset deck).

A reading at ff_hot had given rising and falling trips up to 33 mV apart for nominal devices. That
difference comes from the transient's time step. With the default truncation tolerance they moved
apart by up to 20 mV at 0.25 ns steps and up to 70 mV at 0.5 ns, and at 0.1 or 0.05 ns, or with
trtol=1 at 1 ns, they agree within one 2 mV step (eight seeds at ff_hot and eight at ss_hot). comp_offset
runs at trtol=1. ngspice itself reduces trtol to 1 in the converter and bank decks, because they hold
XSPICE devices (their logs say so). The model's comparator decks ran at the default tolerance with
0.2 ns steps, which put one mismatch sample's trips at 8.525 and 7.625 mV where 0.05 ns steps give
-1.475 and 5.375 mV (seed 1 at tt). They now run at trtol=1 with 1 ns steps, which gives the 0.05 ns
trips exactly on that seed and on the nominal deck in a fifth to a seventh of the CPU time. The model's
comparator sigma at tt went from 4.794 to 4.663 mV and its SNDR figures moved by less than 0.01 dB
(``signoff sim`` of the model at 359c94f).

The listed misses against the comparator change: model_sndr_high_resolution went from 60.773,
61.400, 59.080 and 57.398 dB (CI run of 757ea3a) to 61.288, 61.878, 59.541 and 57.979 dB (tt,
ss_cold, ss_hot, ff_hot; fresh-clone run of 456e505). band_shift went from 1.763, 1.747, 2.743 and
2.128 LSB to 1.969, 1.531, 2.627 and 2.516 LSB, so its figure, the largest over the corners, fell
from 2.743 to 2.627 LSB, while tt rose by 11.7 % and ff_hot by 18.2 %. The same bank bench with the
low-vt inputs gave 1.778 LSB at tt (victim decks of ``signoff sim`` at 456e505 with the low-vt
schematic, run to their end by hand), so tt's rise, 10.7 % against that, is the comparator's, not
the bench's: its busy word is 369 against 371 and its far reference error in the busy frame -19.06
against -12.66 mV. Against 757ea3a that error moved by -6.5 to +1.3 mV over the corners. Neither
listed figure is worse by a tenth; two of band_shift's four corners are.

CI past its 120 minutes
-----------------------

The landing run of 780131f did not finish within CI's 120 minutes, and a fresh-clone run of 5f785e7
on this 8-core machine had not finished its converter decks after 100. The run folders' times show
why. signoff starts runs in the order of the rows, locked rows first, on twice as many workers as
cores; once the locked comparator row read 30 samples at each of four corners, its 120 short runs
came ahead of the project rows, and the bank, high-resolution and high-speed benches started 17 to
21 minutes in. Each converter and model run also started up to eight block decks of its own, so the
load rose to 20 to 48. The high-resolution converter ended at 110 minutes. The comparator change
itself adds no converter time: the first 2 µs of the converter deck at tt took 477 s of CPU with the
standard-vt comparator and 468 s with the low-vt one (scratch runs, one thread each), and the whole
convert bench at tt, block decks included, took 47 CPU minutes alone (36 minutes of wall time,
``signoff sim`` at 780131f).

Three changes were tried, none of which drops a row, a corner or a sample: the planted Cr2 fault is caught by
a test of the stage-2 capacitor ratios (the model bench, which the fault reran at four corners, took
about 27 CPU minutes a corner), which stays; block decks two at a time in each bench run, not eight; and,
for one run, signoff got four workers a core, so that the project rows' long benches start early.
Twelve copies of a converter deck on 8 cores took 164 to 212 s of CPU each against 191 s alone, and
28 copies of a shorter one 69 to 86 s against 66 s, so in that test the extra workers cost little
CPU.

The first fresh-clone run with these changes, of fe3af70, started the long benches 7.6 minutes in
and its high-speed converter finished, but it did not pass either. Its model bench, with its block
decks two at a time at a load of 30 to 55, ran past its 45-minute time-out at every corner, and its
four converter decks ran past their 115-minute one after 2600 s of CPU each, against 47 CPU minutes
for the whole convert bench at tt alone. Large decks side by side cost more CPU than alone in that
run, while a scratch test of many copies of the converter deck's first 500 ns did not show it. The
model's time-out was raised to 115 minutes for one commit; both that and the two block decks at a
time are undone, because fewer decks at once only lengthened the model run and no run showed it
saving CPU, and a longer time-out only let a slow run fail later. signoff is back to two workers a
core, because at four the int1_step decks ran past their 30-minute time-out. int1_paths at a 0.2 ns TSTEP
in place of 50 ps took 130 s of CPU where its runs in CI took 5 to 6 minutes, but it moved
input_ratio at tt from 1.000718 to 1.000791 and model_sndr_high_resolution at tt from 61.294 to
61.211 dB (``signoff sim`` of the model), a listed miss, so it stays at 50 ps. The sum of CPU is still far above what 120 minutes on 8 cores
allow: the bank bench's eight victim runs at RELTOL 1e-5, the seven converter decks and the block
decks that each converter and model run simulates again make up most of it.

The block decks are now simulated once a corner. Each deck is keyed by its text and the project and
run-folder files that it includes, comments left out, and its log is kept in build/blocks, so
convert, convert_fine, convert_fast, the model and int1_step share one run of each block at a corner;
the model bench lists the converter's cells so that the netlists, and so the keys, are equal. The
run that owns a deck copies ngspice's closed log into the store itself, and a deck whose owner
stopped first is run again by the bench that waits for it. int1_step is a command bench on the same
deck, with the figures of the plain deck (13.436 ns at tt). With the comparator decks at trtol=1
(above), ``signoff sim`` of the model at tt took 10 CPU minutes, against 21.6 with only int1_step
read from the store. The model bench took 25 minutes a corner under CI's load in the run of afbbe64, within its
45-minute time-out (raised to 90 for that run and put back), and signoff has four workers a core
again, because the int1_step runs that ran past their time-out at four now read the store.

The plan reads quiet and busy aggressors in one victim transient per corner. That bench was built
and measured at tt: one aggressor run of two frames took 984 s of CPU and one victim run of
2010 ns had used over 4500 s when it was stopped, against 387 s for one aggressor frame and 1749 s
for one victim frame of the two-pipeline bench. It saves about a tenth of the CPU and puts both
victim frames in one serial run, which doubles the bench's longest chain, so the two pipelines
stay. On the first 300 ns the victim's cost comes from RELTOL 1e-5 (about 2.6 times the aggressor's
CPU, through about 3.8 times the steps) and from the replay's corners, after each of which ngspice
restarts at first order (about 1.4 times more); the line network costs nothing measurable.

ngspice reduces trtol to 1 in every deck that holds XSPICE devices, which includes the converter
and bank decks, and ``set xtrtol`` undoes that. On the converter deck's first 2.1 µs xtrtol=7
saved 37 % at tt and 38 % at ss_cold with every quantizer decision unchanged, but moved V2 by up to
2.6 mV within a frame, against about 1.5 mV of the deck's own step error (its change at a 0.1 ns
TMAX). agreement sits at one code level (1.255 LSB) at tt against a limit of 2 LSB, so a single
flipped decision would fail it, and the converter decks keep trtol=1. In the bank bench at tt
xtrtol=7 cut the aggressor runs from about 12 to 7.5 CPU minutes and the victim runs from about 41
to 26 (``signoff sim`` of the bank at tt, both on the same machine at a load of 4 to 8), and the
quiet frame was the same (level 366.81 against 366.83), but the busy frame's word moved from 369
to 367 and band_shift from 1.969 to 0.775 LSB. A setting that moves the figure by more than its
distance to the limit cannot be taken on the strength of one corner, so the bank keeps trtol=1 as
well. The run without it (1.969 LSB at tt, far reference error -19.06 mV busy against -0.33 mV
quiet) is the first band_shift figure with the standard-vt comparator; 757ea3a gave 1.763 LSB at tt
with the low-vt one.

The fresh-clone run of afbbe64, with the store and four workers a core, ended with exit status 0
after 122 minutes on 8 cores, still past CI's 120. Its long benches started 6.4 minutes in. It used
968 CPU minutes: each converter deck 47 to 49 where one takes about 31 alone, and each bank victim
run over 48 before the bank bench reached its 115-minute time-out at every corner, so band_shift
had no value. Every other row gave its figure, the converter rows at every corner with the
standard-vt comparator among them. The bank's eight victim runs and the seven converter decks
hold about three quarters of the CPU, and neither can be cut by a solver setting without moving
a figure (above).

That CPU was inflated by the number of decks on the machine. A converter or bank deck holds 0.7 to
0.9 GB; the bank's aggressor deck spends 21 s and 0.9 GB expanding its subcircuits and parameters
before its first step. 30 copies of that deck over 150 ns side by side filled this machine's 24 GB
and the kernel killed five of them, and 16 or 30 copies took 1.15 times the CPU of 8 each (76.5 s
against 67 s), where 8 took the same as one (scratch runs). The standard-vt comparator does not
slow these decks: the aggressor deck's first 400 ns took 143 s with it and 145 s with the low-vt
inputs at the default RELTOL, and 385 s against 394 s at 1e-5. Every ngspice deck of the command
benches now waits for one of scripts/slot.sh's slots, one a core: the block decks and the bank's
aggressor runs first, because other runs wait for them, then the converter and victim runs.
signoff's own deck runs, such as the comparator and OTA samples, do not pass through the slots. The
first try counted the cores with nproc, which gave one slot under signoff's OMP_NUM_THREADS=1; a
test now covers that. In the next fresh-clone run, of 3dfe12c, the converter decks took four
slots in the first minute, the aggressor runs waited behind the block decks until 18 and 30
minutes in, and at 59 minutes three victim runs were still waiting for a slot, so the aggressors
now share the first class with the block decks.

Replaying the aggressors' currents through XSPICE's filesource, which sets no breakpoints, in place
of the thinned PWL sources took 530 s against 586 s of CPU for the busy victim's first 500 ns at
tt, with the far references within 40 µV (scratch runs); a tenth of the victim's CPU, so the PWL
sources stay.

The fresh-clone run of 456e505, with the slots, ended with exit status 0 after 98 minutes on this
8-core machine (5870 s), with every row's figure and 688 CPU minutes in all, against 968 for the
run of afbbe64 that ended at its time-outs. The aggressor runs took 8.2 to 9.6 CPU minutes, the
victim runs 31.5 to 38.0, the spec-mode converter decks 32.8 to 35.8, the high-resolution one 36.1
and the high-speed ones 22.8 and 23.6. Fifteen such runs on 8 slots set the length: the last four
victim runs and one converter deck waited for a slot until 59 to 61 minutes in and ended 94 to 97
minutes in. That leaves 22 minutes against CI's 120 on a machine like this one, and none on 2 cores.
