Reference bank
==============

One reference bank serves a bank of 64 columns. It buffers the bench reference onto REFP, REFN and VCM
and holds a ladder across the buffered REFP and REFN, centred on VCM, that gives the quantizer
thresholds THH and THL. The thresholds therefore follow the reference in size and in common mode, and
no longer scale with VDD. The column keeps no ladder of its own, and its REFP, REFN, VCM, THH and THL
pins are lines from the bank.

Each of the three lines is a two-stage regulator. A differential pair with a mirror load drives a
common-source pass device (PMOS for REFP and VCM, NMOS for REFN), and the bank decoupling on the output
sets the dominant pole. A resistor in series with a capacitor from the pass gate to the rail lowers the
gate node's impedance at the crossover while the pair keeps its gain at DC. VCM has a fixed 100 µA
sink, so that it can both source and sink column charge. The ladder is eight 500 Ω res_high_po units
from REFP to REFN, with THH three units below REFP and THL three units above REFN, and its 200 µA is
the standing current of both pass devices.

The decoupling is MOS capacitors (nfet_01v8_lvt and pfet_01v8_lvt, W = 1000 µm, L = 4 µm units, about
29 pF each), about 0.11 mm² in all. Most of it sits between REFP and REFN, because the DAC charge
leaves REFP as it enters REFN, and a capacitor between the two lines holds their difference with a
quarter of the area of two capacitors to ground.

.. list-table::
   :header-rows: 1

   * - Decoupling
     - Units
     - Capacitance
   * - REFP to REFN
     - 8
     - about 235 pF
   * - REFP to VSS
     - 6
     - about 175 pF
   * - REFN to VSS
     - 6
     - about 130 pF at 0.4 V
   * - VCM to VSS
     - 3
     - about 88 pF
   * - THH, THL to VSS
     - 1 each
     - about 29 pF each

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VRP, VRN, VRC
     - analog input
     - bench reference, 1.2, 0.4 and 0.8 V, each through 10 kΩ from a shared divider; no DC current
   * - IBANK
     - analog input
     - 10 µA into the bank from the bias line
   * - REFP, REFN, VCM
     - analog output
     - buffered reference lines to the 64 columns
   * - THH, THL
     - analog output
     - VCM ± (REFP - REFN) / 8, the quantizer thresholds of every column
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Lines
-----

The benches place the bank at one end of five lines that run along 64 columns at a 20 µm pitch, each
line on metal4 3 µm wide (the kit's sky130_fd_pr__res_generic_m4, 0.31 Ω and an estimated 2 fF a column,
20 Ω end to end). convert puts its column at the far end of a lumped line of the same length. The bank
bench builds the 64 segments of each line and puts the victim column at the far end.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 18 14 34 34

   * - Row
     - Limit
     - Figure
     - Bench, corners, source
   * - bank_pm
     - ≥ 60°
     - 71.61 (ss_hot), 70.3 (ss_cold), 69.5 (tt), 66.38° (ff_hot), the worst of the three loops at idle
       and busy load
     - refbank_ac, every corner, schematic
   * - bank_startup
     - ≤ 1000 ns
     - 643 (tt), 558 (ss_cold), 750 (ss_hot), 709 ns (ff_hot), from an operating point in which the
       10 µA bias source has already charged the bank's mirror; from zero charge on every node the row
       fails, over 1000 ns at every corner
     - refbank_ac, every corner, schematic
   * - band_shift
     - ≤ 0.25 LSB
     - not met, see below
     - bank, every corner, schematic

refbank_ac opens each buffer's loop in two AC runs, the reference driven and then a current driven into
the output, and multiplies the two transfers. That product agreed with a break at the feedback gate
within 0.2° on a copy of the cell with that gate split. The load range runs from idle columns (20 fF a
column on each line) to every column busy (270 fF and 4.34 µA a column on REFP and REFN, which is
217 fC a phi2 and above the 70 fC that a busy column was measured to draw). Idle, REFP - REFN lies within
0.9 mV of the bench's 0.8 V at every corner, VCM within 1.3 mV, and THH - THL is 199.8 to 200.2 mV. The
bank draws 1.27 to 1.35 mA, 21 µA a column.

Band shift
----------

band_shift is the input-referred shift of a victim column at +0.72 V at the far end between quiet
aggressors (63 columns at u = 0, whose DACs mostly short) and busy ones (all at u = 0.9). The bank bench
runs the quiet and the busy case as two pipelines side by side, one thread each. Each first runs one
transistor column on the bank, at u = 0 or at u = 0.9, and records the current it draws from every
line. A second run at a RELTOL of 1e-5 holds the bank, the five lines of 64 segments, the transistor
victim at column 64, and the recorded currents copied into columns 1 to 63; the victim's word of
frame 0 is read in each case. Every run starts from the operating point at full supply and releases
RSTN after four cycles, because the bank's start-up is judged on refbank_ac and in convert, and ends
once frame 0's word is out. The recorded currents are thinned to the
points that linear interpolation needs within 25 nA, since every corner of a PWL source is a
breakpoint of the victim run; the bench prints the largest charge this loses in one cycle (0.36 fC
at tt, against about 70 fC a column).
The victim is read below one level from its word and its final stage-2 residue,
408 u = N + 2 (v2[17] - d2[17]), with V2 at the end of phi2 of cycle 0 in units of the 0.4 V step. The
reference error at the far column at the end of every phi2 is printed beside it.

A busy column draws 40 to 122 fC from REFP a phi2, about 70 fC on average, and pushes 26 to 106 fC into
REFN, almost all of it within 5 ns of phi2 rising. 63 busy columns then move up to 8.6 pC in one phi2,
against about 310 pF of differential decoupling, and the loops (crossover near 5 MHz) recover only a
few percent of that droop in the 19 ns before the columns' switches open. The row is missed by far.

.. list-table::
   :header-rows: 1
   :widths: 10 44 46

   * - Attempt
     - Bank
     - Figure
   * - 1
     - the first cut above
     - band_shift 1.685 LSB at tt: the victim reads 367.12 levels quiet and 369.81 busy (words 366 and
       369), and the far reference error reaches -12.53 mV busy against -0.26 mV quiet (bank bench, tt,
       schematic, in its first form with a supply ramp and RSTN released at 1070 ns). The proxy deck of
       attempt 2 gives -12.3 mV on the same bank. The bench in its present form, from the operating
       point, gives 1.757 LSB (367.03 and 369.83 levels) and -12.45 mV against -0.24 mV. With the
       third stage, whose Cd3 DAC at first drew d2's charge in the two-stage mode too, CI gave 1.856
       LSB (-20.52 mV); with that DAC masked while stage 3 is off, and the quiet and busy cases in two
       pipelines, the bench gives 1.782 LSB at tt (367.03 and 369.87 levels, -12.70 mV against
       -0.29 mV). The fresh-clone CI run of 1b018bb gives the same at tt, 2.712 LSB at ss_hot (-17.30
       against +0.85 mV) and 2.128 LSB at ff_hot (-17.08 against -1.87 mV); its busy victim run at
       ss_cold stopped with a time step too small at 727 ns (doc/design_failures.rst). With each
       line's last segment ending on the victim's pin, the fresh-clone CI run of 757ea3a gives 1.763
       LSB at tt (367.06 and 369.87 levels, -12.70 mV against -0.29 mV), 1.747 at ss_cold (-12.88
       against +0.20 mV), 2.743 at ss_hot (-17.30 against +0.79 mV) and 2.128 at ff_hot (-17.08
       against -1.87 mV). With the standard-vt comparator inputs the fresh-clone CI run of 456e505
       gives 1.969 LSB at tt (366.83 and 369.97 levels, -19.06 mV against -0.33 mV), 1.531 at ss_cold
       (-11.58 against +0.26 mV), 2.627 at ss_hot (-17.28 against +0.88 mV) and 2.516 at ff_hot
       (-23.53 against -1.16 mV); the same bench with the low-vt inputs gives 1.778 LSB at tt (367.03
       and 369.86 levels, -12.66 mV against -0.28 mV).
   * - 2
     - five sizings of the same topology: a 670 Ω ladder unit (1.2 mA through both pass devices),
       800 µA tails, larger pass devices, 36 units between the lines, and longer gate resistors
     - best -2.6 mV of busy-against-quiet reference error at tt on a proxy deck (the bank, the five lines
       and the recorded currents, no victim), nine times the 0.3 mV aimed at. That sizing missed bank_pm
       at ss_cold (51.8°), the idle error at ss_hot (1.9 mV) and the start-up at ff_hot (1165 ns), and
       was not kept.
   * - 3
     - the first cut with four times the decoupling between REFP and REFN (32 units, about 940 pF)
     - -9.8 mV on the proxy at tt, start-up 1578 ns, so the larger capacitance slows the loops nearly as
       much as it lowers the droop. Not kept.

An error of 0.3 mV after 19 ns needs the droop recovered by a factor of about 40 within the phase. With
about 1 nF between the lines that is a differential crossover near 30 MHz, about 0.4 to 0.5 S of output
transconductance in each line, with a separate slow loop to hold the mean. The other way out is a DAC
whose reference charge does not depend on the data. In stage 2 the DAC capacitors sample VCM in phi1,
so a dummy load for d = 0 makes their charge constant. Stage 1 takes its DAC charge through Cs1, which
also samples the input, so its charge Cs1 (0.4 - d x) a side depends on the input x as well, and a
constant charge needs a separate DAC capacitor in the drawn core. band_shift stays on the pending list
with the figures above.
