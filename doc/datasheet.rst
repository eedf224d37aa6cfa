Antova column ADC
=================

Antova is one column of a column-parallel incremental ADC for a high-frame-rate CMOS image sensor,
built on SKY130. Two first-order switched-capacitor incremental stages are cascaded (MASH 1-1), each
with a 3-level quantizer, at an oversampling ratio of 16. A 20 MHz clock gives 16 integrating cycles
and one reset cycle a conversion, so a word is delivered every 17 clock cycles, at 1.176 MS/s. The
input is integrated while it moves, with no sample-and-hold in front of the converter, and the
decimator's triangular weighting sets the signal response. A third stage opens a high-resolution
mode (3672 levels at the same rate) and a high-speed mode (540 levels at 2.222 MS/s), chosen by the
pins MODE1 and MODE0 (doc/modes.rst). This datasheet describes the specification mode unless a
section names another.

.. code-block:: text

               +--------+  V1   +--------+  V2
    INP/INN -->|  int1  |--+--->|  int2  |--+
               +--------+  |    +--------+  |
                  ^        v       ^   ^    v
                  |    +-------+   |   | +-------+
                  |    | quant1|   |   | | quant2|
                  |    +-------+   |   | +-------+
                  |   d1  |  |     |   |  d2 |
                  +-------+  +-----+   +-----+-------> decimator --> CODE[13:0], VALID
                dac1          dac2 (d1)  dac2 (d2)        ^
                                                          |
    CLK --> clkgen (phi1, phi2, early phases) <-- sequencer (RST1, RST2, MASK1, MASK2)

Stage 1 integrates the input against the reference that its DAC selects from its own decision d1.
Stage 2 samples the stage-1 output, takes d1 back through a capacitor of the same ratio, and so
integrates the stage-1 quantization error with a gain of 1.5 (Cs2 : Cf2 = 6 : 4). The decimator forms
the word

.. math::

   N = 3 \sum_{n=1}^{16} (17 - n)\, d_1[n] + 2 \sum_{n=1}^{17} d_2[n]

which is a signed integer in -408 .. +408. One code is 0.8 V / 408 = 1.96 mV of differential input,
and the input is u = N / 408 of the reference with an error below one code. Figures in LSB refer to
the 9-bit scale of 3.125 mV.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Function
   * - int1
     - OTA1, CMFB1 and the Cs1/Cf1 array (one drawn cell, int1_core), switches
     - stage-1 integrator, Cs1 = 200 fF and Cf1 = 400 fF a side in 50 fF units
   * - int2
     - OTA2, CMFB2, capacitor array, switches, two DACs
     - stage-2 integrator, Cs2 : Cd2 : Cr2 : Cf2 = 6 : 3 : 2 : 4 in 25 fF units
   * - int3
     - the int2 cell, on its own bias line with an enable
     - stage-3 integrator of the three-stage modes, unbiased in the specification mode
   * - quant1, quant2, quant3
     - two StrongARM comparators with set-reset latches each
     - 3-level quantizers on the bank's thresholds, ±(REFP - REFN) / 4 differential
   * - clkgen
     - non-overlap generator and retiming latches
     - φ1, φ2, early φ1e and φ2e and their complements, retimed RST and MASK
   * - bias
     - mirrors and a common-mode divider
     - bias currents of the three OTAs from IBIAS, the stage-3 enable, and VCMI
   * - sequencer, decimator
     - synthesised logic
     - 17- or 9-cycle counter, mode register, resets and masks, cascaded accumulators
   * - refbank (shared)
     - three regulators, threshold ladder, bank decoupling
     - REFP, REFN, VCM, THH and THL for 64 columns (doc/bank.rst)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - analog input
     - ±0.8 V differential full scale around VCM; the benches drive each side through 1 kΩ
   * - REFP, REFN
     - analog input
     - VCM + 0.4 V and VCM - 0.4 V from the reference bank, carrying only DAC charge
   * - VCM
     - analog input
     - 0.8 V from the reference bank, output common mode of both integrators
   * - THH, THL
     - analog input
     - quantizer thresholds from the reference bank, VCM + 0.1 V and VCM - 0.1 V
   * - IBIAS
     - analog input
     - 10 µA into the column from the bias line
   * - CLK
     - digital input
     - 20 MHz, 50% duty cycle
   * - RSTN
     - digital input
     - synchronous reset of the sequencer and decimator, active low
   * - MODE1, MODE0
     - digital input
     - 00 specification, 01 high resolution, 10 high speed, 11 read as 00; read at the frame boundary,
       with the same timing budget as RSTN
   * - CODE[13:0]
     - digital output
     - word N or N3 in two's complement, sign-extended in every mode, saturating at ±8191
   * - VALID
     - digital output
     - high for one clock cycle while CODE holds a new word
   * - D1P, D1N, D2P, D2N, D3P, D3N
     - digital output
     - quantizer decisions (above the upper threshold, below the lower one), for test
   * - V1P, V1N, V2P, V2N, V3P, V3N
     - analog output
     - integrator outputs, for test only; any load adds to the integrators' own

Frame timing
------------

CLK high holds φ1 and CLK low holds φ2. The comparators latch at the falling edge of φ2 and the
decimator registers D1 and D2 at the falling edge of CLK. The sequencer changes RST1, RST2, MASK1 and
MASK2 at the rising edge of CLK, and the clock generator retimes them so that each reset starts and
ends in the gap after φ1 falls.

.. list-table::
   :header-rows: 1

   * - Cycle
     - φ1
     - φ2
   * - 0
     - stage 2 samples V1 after its 16th integration
     - stage 1 reset, stage 2 integrates its 16th error
   * - 1
     - stage 1 reset continues, stage 1 samples u[0]
     - stage 1 integrates u[0] with d1 forced to 0, stage 2 reset
   * - 2
     - stage 2 reset continues, stage 1 samples u[1], stage 2 samples V1
     - both integrate, d2 forced to 0
   * - 3 to 16
     - stage 1 samples u[k-1], stage 2 samples V1
     - both integrate

The last stage-2 decision d2[17] is taken after φ2 of cycle 0 and registered in cycle 1 of the next
frame, so the word of a frame appears with VALID at the falling edge of CLK in cycle 1 of the next
frame, 17 cycles (850 ns) after the falling edge at which stage 1 samples u[0]. After RSTN is released the first word
follows the first complete frame. After power-up RSTN must be held low until the reference bank has settled, which
from zero charge takes longer than 1 µs, because a frame converted earlier is converted against an unsettled
reference.

In the three-stage modes stage 3 is reset in φ2 of cycle 2 and φ1 of cycle 3 and takes d3 forced
to 0 in cycle 3. Its last decision d3[M+2] is registered in cycle 2 of the next frame, so the word
appears with VALID at the falling edge of CLK in cycle 2. The high-speed frame has 9 cycles, of which
8 integrate. The first three-stage word after a reset or after a two-stage frame is not flagged
VALID, because stage 3's common-mode loop is still settling after its bias returns, and CODE keeps
its last value until the next flagged word.

Conversion modes
----------------

.. list-table::
   :header-rows: 1

   * - Mode
     - MODE1, MODE0
     - Frame, rate
     - Levels
     - Model SNDR, tt
     - Power, tt
   * - specification
     - 00
     - 17 cycles, 1.176 MS/s
     - 408
     - 52.03 dB
     - 0.860 mW
   * - high resolution
     - 01
     - 17 cycles, 1.176 MS/s
     - 3672
     - 61.29 dB (row of 62 dB missed)
     - 1.044 mW
   * - high speed
     - 10
     - 9 cycles, 2.222 MS/s
     - 540
     - 53.79 dB
     - 1.047 mW

Levels come from the ideal bench (model with ideal blocks). The model SNDR is for a -1 dBFS sine at
bin 1021 of 4096 with tt's block parameters and three-sigma terms (model bench, tt). Power is the
column plus its share of the bank, from convert and convert_fine at tt in the fresh-clone CI run of 456e505 and
convert_fast at tt by hand at 008fa96, before the comparator change, on the extracted core. doc/modes.rst holds the other corners and the change of mode.

Results
-------

The figures below come from one ``bash .ci/run`` in a fresh clone of commit 456e505, which ended with
exit status 0 after 98 minutes on an 8-core machine: SIGNOFF OPEN for signoff/antova.toml, with band_shift
and model_sndr_high_resolution open on signoff/pending, and SIGNOFF PASS for signoff/int1_core.toml. The
comparator has standard-vt input devices. Rows that name 757ea3a come from the CI run of that tree, with
the low-vt comparator. Rows
with "every corner" hold at tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high),
ss_hot (1.62 V, 85 C, high) and ff_hot (1.98 V, 85 C, low). The source says what was simulated: the
extracted layout of the integrator-1 core with every other block from its schematic, the schematic
alone, the real-number model, or the logic in Icarus or the OpenROAD flow. Every converter bench takes
its references and thresholds from the bank.

.. list-table::
   :header-rows: 1
   :widths: 18 14 30 38

   * - Row
     - Limit
     - Figure
     - Bench, corners, source
   * - function_typical
     - ≤ 4 LSB
     - 0.807 LSB
     - convert, tt, extracted core, on the bank
   * - dc_codes
     - ≤ 4 LSB
     - 0.807 (tt, ss_cold, ff_hot), 0.860 (ss_hot)
     - convert, every corner, extracted core
   * - startup
     - ≤ 4 LSB
     - 0.063 (tt, ss_cold, ff_hot), 0.690 (ss_hot)
     - convert, every corner, extracted core
   * - power
     - ≤ 4.6 mW
     - 0.8595 mW (column 0.8226, bank share 0.0369)
     - convert, tt, extracted core
   * - agreement
     - ≤ 2 LSB
     - 1.255 (tt, ss_cold, ss_hot), 0.627 (ff_hot) LSB
     - convert against the model with the same run's block parameters and one column on the bank
   * - v1_hold
     - ≤ 10 mV
     - 1.292 (ff_hot) to 1.675 mV (tt)
     - convert, every corner, extracted core
   * - convert_words
     - 0
     - 0 at every corner
     - convert, every corner, extracted core
   * - ota1_gain
     - ≥ 60 dB
     - 63.86 (ff_hot) to 69.42 dB
     - ota1_ac, every corner, extracted core
   * - ota1_pm
     - ≥ 60°
     - 71.77° (ff_hot) to 72.21°
     - ota1_ac, every corner, extracted core
   * - ota1_cm_pm
     - ≥ 45°
     - 90.95° (ff_hot) to 93.86°
     - ota1_ac, every corner, extracted core
   * - int1_settling
     - ≤ 20 ns
     - 13.44 (tt) to 16.05 ns (ss_cold)
     - int1_step, every corner, extracted core
   * - ota2_pm
     - ≥ 60°
     - 74.93° (ff_hot) to 77.36°
     - ota2_ac, every corner, schematic
   * - ota2_cm_pm
     - ≥ 45°
     - 78.99° (ff_hot) to 81.15°
     - ota2_ac, every corner, schematic
   * - comp_offset
     - σ ≤ 10 mV
     - σ 6.09 (tt), 6.24 (ss_cold), 6.79 (ss_hot), 6.00 mV (ff_hot)
     - comp_offset, every corner, 30 fixed-seed samples of the upper comparator, schematic, ``signoff sim``
       at dbdb4ef and the same in the CI run
   * - comp_sigma_upper, comp_sigma_lower
     - σ ≤ 10 mV
     - σ 7.54 and 7.14 mV
     - comp_offset, ss_hot, seeds 1 to 120, schematic, ``signoff sim`` at dbdb4ef and the same in the CI run
   * - ota1_offset
     - σ ≤ 1 mV
     - σ 0.905 mV
     - ota1_offset, tt, 30 fixed-seed samples, extracted core
   * - ota2_offset
     - σ ≤ 2.4 mV
     - σ 2.186 mV
     - ota2_offset, tt, 30 fixed-seed samples, schematic
   * - clock_gap_12, clock_gap_21
     - 1 to 3 ns
     - 1.154 to 2.358 ns, 1.176 to 2.388 ns
     - clkgen_check, every corner, schematic
   * - reset_outside_phi1, logic_words
     - 0
     - 0 at every corner
     - clkgen_check, logic_cosim, every corner, schematic
   * - model_sndr
     - ≥ 48 dB
     - 52.03 (tt), 52.04 (ss_cold), 51.94 (ss_hot), 51.68 (ff_hot) dB
     - model, every corner, that corner's block parameters and three-sigma terms
   * - model_sndr_stretch
     - ≥ 51 dB (stretch)
     - met at every corner, as above
     - model
   * - model_sndr_high_resolution
     - ≥ 62 dB
     - 61.29 (tt), 61.88 (ss_cold), 59.54 (ss_hot), 57.98 dB (ff_hot), missed after three attempts (doc/modes.rst)
     - model, as above
   * - model_sndr_high_speed
     - ≥ 51 dB
     - 53.79 (tt), 53.86 (ss_cold), 53.31 (ss_hot), 52.88 dB (ff_hot)
     - model, as above
   * - ideal_levels
     - 408
     - 408
     - ideal, model with ideal blocks, 817-point DC sweep
   * - ideal_sqnr
     - ≤ 0.5 dB
     - 0.041 dB
     - ideal, model with ideal blocks, -1 dBFS at bin 13 of 4096
   * - ideal_equation
     - 0
     - 0 in every mode
     - ideal
   * - ideal_levels_high_resolution, ideal_levels_high_speed
     - 3672, 540
     - 3672, 540
     - ideal
   * - fast_dc_codes
     - ≤ 4 LSB
     - 0.372 (ss_cold), 0.339 LSB (ff_hot)
     - convert_fast, extracted core
   * - fast_words
     - 0
     - 0 at ss_cold and ff_hot
     - convert_fast, extracted core
   * - fine_agreement
     - ≤ 1.56 mV
     - 0.871 mV at tt; 0.654 mV at ss_hot and ff_hot with the low-vt comparator in signoff sim at 3c99de3 (doc/modes.rst)
     - convert_fine against the model, tt
   * - fine_words
     - 0
     - 0
     - convert_fine, tt
   * - decimator_bench
     - 0
     - 0 failures over 446 frames in every mode, with mode changes, wakes and saturation
     - decimator, RTL against the design equations in Icarus
   * - decimator_reset
     - 0
     - 0 unknown outputs over 387 checked edges
     - decimator, RTL in Icarus
   * - flow_violations
     - 0
     - 0 (routing, antenna, unrouted)
     - flow, OpenROAD on sky130hd
   * - flow_setup
     - ≥ 0 ns
     - 0.956 ns (slow), 4.191 ns (fast)
     - flow, with a 5% derate
   * - flow_hold
     - ≥ 0 ns
     - 0.871 ns (slow), 0.250 ns (fast)
     - flow, with a 5% derate
   * - bank_pm
     - ≥ 60°
     - 66.38° (ff_hot) to 71.61°
     - refbank_ac, every corner, schematic
   * - bank_startup
     - ≤ 1000 ns
     - 557.8 (ss_cold) to 749.7 ns (ss_hot), from an operating point in which the 10 µA bias source has
       already charged the bank's mirror; from zero charge on every node the row fails, over 1000 ns at
       every corner
     - refbank_ac, every corner, schematic
   * - band_shift
     - ≤ 0.25 LSB
     - 1.969 (tt), 1.531 (ss_cold), 2.627 (ss_hot), 2.516 LSB (ff_hot), missed after three attempts
     - bank, schematic, extracted core in the victim (doc/bank.rst)

The rows of the three-stage modes at the other corners are in doc/modes.rst.

The model's thermal noise is an estimate: a fixed-seed Gaussian added to each input sample, referred
through the charge that Cf1 keeps from one cycle to the next (235 to 313 µV a sample, doc/noise.rst).
The integrator-1 core passes drc and lvs, and its phase margin alone with bench bias is 71.51° to
72.14° at tt, ss_cold and ff_hot (signoff/int1_core.toml, same CI run).

Codes at typical
----------------

.. list-table::
   :header-rows: 1

   * - Input (V)
     - +0.720
     - -0.720
     - +0.514
     - -0.514
     - +0.309
     - -0.309
     - +0.103
     - -0.103
   * - Code
     - 366
     - -366
     - 261
     - -261
     - 158
     - -158
     - 53
     - -53

The codes come from convert at tt on the extracted core, on the bank, in the CI run. The first word after the supply ramp, for
0.41 V, is 209 (0.063 LSB from the ideal). A fixed-seed mismatch run of ten samples at tt stays within
1.542 LSB (``make mismatch``), and every block's shortest bench holds its rows at four crossing
corners of supply and temperature (``make crossings``).

Power
-----

Power is the average supply current of the converter deck over frames 1 to 8, times VDD, for the
column (including the 10 µA of the bias line and the kit inverters that drive the core's controls)
plus a 64th of the reference bank's supply current in the same run (convert, every corner). The
sequencer and decimator run in d_cosim there and draw nothing.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Column (mW)
     - Bank share (mW)
     - Power (mW)
   * - tt
     - 1.80
     - 0.823
     - 0.037
     - 0.860
   * - ss_cold
     - 1.62
     - 0.703
     - 0.032
     - 0.735
   * - ss_hot
     - 1.62
     - 0.726
     - 0.032
     - 0.758
   * - ff_hot
     - 1.98
     - 0.967
     - 0.042
     - 1.009

The table comes from convert in the CI run, in the specification mode with stage 3 in
place and unbiased. Against the two-stage converter before it (0.805 mW in the column at tt, at
5553925) the column draws 18 µW more, from stage 3's switch gates on the clock phases and from
quantizer 3, whose comparators are still clocked; stage 3's OTA draws nothing. The high-resolution
mode at tt draws 1.007 mW in the column and 1.044 mW with the bank's share (convert_fine, tt, same CI
run), and the high-speed mode 1.010 and 1.047 mW (convert_fast, tt, run by hand at 008fa96).

The logic adds 659 µW at the kit's typical Liberty corner (25 C, 1.8 V), 143 µW before the third stage. That figure is OpenSTA's
estimate with its default switching activity, not a simulation, and the flow reports it at that one
corner only.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area (µm²)
     - Source
   * - integrator-1 core (OTA1, CMFB1, Cs1/Cf1 array)
     - 23025
     - drawn layout, 116 by 201 µm
   * - sequencer and decimator
     - 7694 in cells, 16583 of core on a 150 by 150 µm die
     - OpenROAD flow on sky130hd
   * - rest of the analog core
     - 27000 (estimate)
     - device area times the drawn core's ratio
   * - total
     - about 66600 (estimate), with the logic counted at its core area
     -

The rest of the analog core is not drawn. Its device area (``make area`` at d9bce7f) is the sum of
W × L over its transistors, MIM capacitors and poly resistors: 4296 µm², of which stage 3 takes
1424 µm² and the bias cell 1245 µm² (the threshold ladder has moved into the shared bank). The drawn
core covers 23025 µm² for 3661 µm² of devices, a ratio of 6.29 for guard rings, dummies and wiring,
and the estimate applies the same ratio to the rest. The logic's figures come from the flow at
d9bce7f (``make flow``).

Plots
-----

The three model plots are drawn by ``make plots``, which runs the model bench and convert at tt
into build/plots and then scripts/plots.tcl with gnuplot. The model takes the block parameters of
that model run. The code error plot uses them as simulated, without the three-sigma terms and without
the noise estimate, as the agreement row does, and the spectrum and the SNDR plot add the noise
estimate and the three-sigma terms of the model_sndr row.

.. figure:: code_error.png

   Code error over the whole input range, from the model's DC sweep of 32001 points at tt, with
   the eight codes of the transistor-level converter at tt marked. The model's band is tilted by its gain error. At ±0.72 V the transistor codes
   are 366 and -366 and the model's 368 and -368, the largest difference of the agreement row at tt
   (1.255 LSB).

.. figure:: spectrum.png

   Output spectrum of the model at tt for a -1 dBFS sine at bin 1021 of 4096 words (293 kHz),
   without a window.

.. figure:: sndr_amplitude.png

   SNDR of the model at tt against the amplitude of the same sine.

.. figure:: int1_core_layout.png

   The integrator-1 core as drawn by layout/int1_core.tcl, rendered by layout/render.py.

Verification
------------

``bash .ci/run`` builds the netlists, the logic and the core layout from source, runs the Tcl and
Icarus tests of the project's own scripts (tests/run.tcl), and then ``signoff run`` on
signoff/antova.toml and signoff/int1_core.toml. Every item not yet met stands in signoff/pending,
which CI prints. The README records the last CI run and the rows that stand open on that list.
Six planted faults, each a patch applied to a copy, must be caught:

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - the clock generator's reset flip-flop with both latches transparent in φ1
     - reset_outside_phi1
   * - Cr2 of three units in place of two
     - model_sndr (46.25 to 46.32 dB)
   * - the integrator-1 core drawn without the via that lands CMGATE on the sink gates
     - lvs of int1_core
   * - the decimator's stage-2 weight of 1 in place of 2
     - decimator_bench (176 failures)
   * - the decimator's stage-3 weight of 3 in place of 4
     - decimator_bench (104 failures)
   * - the bank's REFP buffer without its compensation
     - bank_pm (13.49° to 29.05°)

Longer runs are make targets outside CI: ``make modes`` (doc/modes.rst), ``make mismatch`` (doc/mismatch.rst), ``make crossings``
(doc/crossings.rst), ``make flow``, ``make area`` and ``make plots``.
