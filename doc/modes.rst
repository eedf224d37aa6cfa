Conversion modes
================

A third cascaded stage integrates the stage-2 quantization error through 1.5, as stage 2 does for
stage 1, and opens two modes beside the specification's. The mode pins MODE1 and MODE0 are read at
the frame boundary.

.. list-table::
   :header-rows: 1

   * - Mode
     - MODE1, MODE0
     - Stages, M
     - Frame
     - Rate
     - Word
     - Ideal levels
   * - specification
     - 00 (11 reads as 00)
     - 2, 16
     - 17 cycles
     - 1.176 MS/s
     - N, -408 .. +408
     - 408
   * - high resolution
     - 01
     - 3, 16
     - 17 cycles
     - 1.176 MS/s
     - N3, -7344 .. +7344
     - 3672
   * - high speed
     - 10
     - 3, 8
     - 9 cycles
     - 2.222 MS/s
     - N3, -1080 .. +1080
     - 540

In the three-stage modes the decimator forms

.. math::

   N_3 = 9 \sum_{k=1}^{M} \binom{M+2-k}{2} d_1[k] + 6 \sum_{n=2}^{M+1} (M+2-n)\, d_2[n]
         + 4 \sum_{m=3}^{M+2} d_3[m]

with three cascaded accumulators on d1, two on d2 and one on d3. The full scale is 9 C(M+2, 3)
counts and one level is 4 counts. CODE[13:0] is sign-extended in every mode and saturates at
±8191, because an overranged three-stage word can reach 8224.

Stage 3
-------

Integrator 3 is the integrator-2 cell as it is (spice/int2.spice, OTA2, CMFB2 and the same
6 : 3 : 2 : 4 array of 25 fF units). It samples V2 on Cs3 in φ1, takes d2 back through Cd3 and d3
through Cr3 in φ2, and quantizer 3 is the same StrongARM pair on the bank's thresholds. Its errors
are divided by the gain of the two stages before it, so a smaller copy would do, but the same cell
keeps the ota2 rows valid for OTA3: its φ2 load is the same and its output drives no further stage.

Stage 3's resets follow stage 2's by one cycle. RST3 comes in cycle 2 and MASK3 in cycle 3, and the
clock generator retimes them with the same flip-flop and latch as the other two. The last decision
d3[M+2] is taken after φ2 of cycle 1 of the next frame and registered in cycle 2, so a three-stage
word appears with VALID one cycle later than a two-stage word.

In the specification mode stage 3 has no bias. The bias cell's stage-3 mirror reaches OTA3 through
a switch on ON3, and a PMOS pulls OTA3's bias diode to VDD while ON3 is low, so every OTA3 mirror is
off, and RST3 holds the outputs shorted and the virtual grounds at VCMI. ON3 rises with the first
three-stage frame and falls after cycle 2 of the frame after the last one, once d3[M+2] is latched.

Stage 3's common-mode loop corrects about a quarter of an error a cycle, so the first three-stage
word after a wake from power-down, and the first after a reset, are not flagged VALID.

OTA2 now drives Cs3 in every φ1, while it holds V2. convert_fast and convert_fine print v2_hold_mv,
the largest change of V2 over a φ1 across the frames.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 26 14 32 28

   * - Row
     - Limit
     - Figure
     - Bench, corner, source
   * - fast_dc_codes
     - ≤ 4 LSB
     - 0.305 (ss_cold), 0.474 (ff_hot) LSB; 0.474 LSB at tt
     - convert_fast, extracted core, on the bank
   * - fast_words
     - 0
     - 0 at ss_cold, ff_hot and tt
     - convert_fast
   * - fine_agreement
     - ≤ 1.56 mV
     - 0.654 mV (tt, CI run of 757ea3a); 0.654 mV at ss_hot and ff_hot (signoff sim at 3c99de3)
     - convert_fine against the model with the same run's blocks, extracted core, on the bank
   * - fine_words
     - 0
     - 0 (tt)
     - convert_fine
   * - model_sndr_high_resolution
     - ≥ 62 dB
     - 61.29 (tt), 61.88 (ss_cold), 59.54 (ss_hot), 57.98 dB (ff_hot) in the fresh-clone CI run of 456e505, standard-vt comparator; 60.77, 61.40, 59.08 and 57.40 dB in the CI run of 757ea3a, low-vt comparator; missed after three attempts (pending)
     - model, that corner's blocks with three-sigma terms
   * - model_sndr_high_speed
     - ≥ 51 dB
     - 53.79 (tt), 53.86 (ss_cold), 53.31 (ss_hot), 52.88 dB (ff_hot) in the fresh-clone CI run of 456e505; 53.55, 53.76, 53.06 and 52.45 dB in the CI run of 757ea3a, low-vt comparator
     - model, as above
   * - ideal_levels_high_resolution
     - 3672
     - 3672.000
     - ideal, model with ideal blocks, 14689-point DC sweep
   * - ideal_levels_high_speed
     - 540
     - 540.000
     - ideal, model with ideal blocks, 2161-point DC sweep

In the high-resolution mode at tt the eight DC words are ±6609, ±4722, ±2832, 942 and -946 against
the model's ±6607, ±4726, ±2840 and ±946, within 0.871 mV of input, and within 0.078 LSB of the
inputs. 117 of 384 per-cycle decisions differ from the model's, V2 moves by at most 0.739 mV over a
φ1, and the column draws 1.009 mW, 1.046 mW with its share of the bank (convert_fine, tt, extracted
core, at d9bce7f). With the model's comparison repaired, the CI run of 757ea3a gives the same words
against the model's ±6615, ±4724, ±2834 and ±946, within 0.654 mV, with 41 of 384 decisions apart.

CI runs convert_fast at ss_cold and ff_hot and convert_fine at tt. The other corners are
``make modes``, which also runs the change of mode below. The tt run of convert_fast was made by hand
at d9bce7f with the same bench; ss_hot of convert_fast and ss_cold, ss_hot and ff_hot of convert_fine
had not been run before ``make modes`` at 1b018bb, whose figures follow. The fresh-clone CI run of 1b018bb, with stage 3's Cd3 DAC on its own mask MD3,
gave the same words, errors, model differences and decision counts as the text and tables here for
convert_fast at ss_cold and ff_hot and for convert_fine at tt. v2_hold and power moved in the third
digit: convert_fast at ff_hot 1.131 mV, 1.179 and 1.221 mW; convert_fine at tt 0.737 mV, 1.010 and
1.047 mW; convert_fast at ss_cold unchanged.

``make modes`` at 1b018bb (extracted core, on the bank, the six runs side by side) gave for convert_fast
at tt the same words, errors and decision count as above (v2_hold 0.735 mV, 1.010 and 1.047 mW), and
at ss_hot words of ±972/-968, 691/-695, ±416 and ±139 against the model's ±972, ±697, ±420 and ±139:
0.948 LSB of largest error against the row's 4, 0 word mismatches, 4.444 mV from the model (the
largest of the mode's corners, no row of its own), 30 of 192 decisions apart, v2_hold 1.088 mV.

In the high-speed mode at tt the eight DC words are ±970, ±695, ±416 and ±139 against the model's
±972, ±695, ±416 and ±139 (1.481 mV apart at most), 48 of 192 per-cycle decisions differ from the
model's, V2 moves by at most 0.738 mV over a φ1, and the column draws 1.010 mW, 1.047 mW with its
share of the bank (convert_fast, tt, extracted core).

The high-resolution model row is missed. With every block term at its worst sign the mode gives
60.73 dB at tt, and the bank's data-dependent reference error alone costs about 9 dB: without it the
same run gives 69.67 dB (model bench, tt, one term at a time set back to ideal). The stage-2 ratios
cost about 0.3 dB, the stage-1 and stage-2 comparator offsets 0.2 to 0.26 dB each and the noise
estimate 0.17 dB, and every stage-3 term less than 0.1 dB. The row waits on the same bank as
band_shift (doc/bank.rst).

.. list-table:: Attempts on model_sndr_high_resolution (model bench, one bench at the corners named)
   :header-rows: 1
   :widths: 8 46 46

   * - Attempt
     - Change
     - Figure
   * - 1
     - the first cut: the bank as built, every stage's DAC charge depending on its decision
     - 60.73 (tt), 61.38 (ss_cold), 59.08 (ss_hot), 57.48 dB (ff_hot) in the CI run of 1b018bb;
       60.77 (tt), 61.40 (ss_cold), 59.08 (ss_hot), 57.40 dB (ff_hot) in the CI run of 757ea3a, with
       the model's comparison repaired (bank_columns, int1_paths)
   * - 2
     - twice the bank's decoupling between REFP and REFN (16 units, about 460 pF), so that the same
       charge droops the reference less (scratch copy of 3c99de3)
     - bank error 0.549 mV/pC at tt against 0.703; 62.81 (tt), 61.92 (ss_hot), 60.23 dB (ff_hot).
       refbank_ac on that copy misses bank_startup at three corners (878.6 to 1221.8 ns against
       1000 ns, ss_hot worst), because the tails slew the larger capacitance. Not kept.
   * - 3
     - stages 2 and 3 draw the same reference charge whatever their decisions, as a DAC with a
       dummy load for d = 0 would; model only, the int2 cell not changed (scratch copy of 3c99de3)
     - 63.11 (tt), 61.60 (ss_hot), 59.96 dB (ff_hot). Stage 1's charge Cs1 (0.4 - d x) a side,
       which depends on both the decision and the input, still sets the error at the hot corners,
       where the bank's error per picocoulomb is largest (0.88 and 1.09 mV/pC).

With a constant reference charge in all three stages, stage 1 included, the same model gives 67.65 dB
at tt and 66.21 dB at ff_hot (scratch copy of 3c99de3, model only; the extra kT/C noise and the
lower feedback factor of a separate stage-1 DAC capacitor are not in that figure). The row therefore
needs a stage-1 DAC capacitor of its own, whose charge does not depend on the input or the decision,
in the drawn integrator-1 core, or bank loops near 30 MHz (doc/bank.rst). It stays on the pending list
with its best figure, 60.23 dB at ff_hot from attempt 2, which was not kept.

.. list-table:: convert_fast, extracted core, on the bank, at d9bce7f
   :header-rows: 1

   * - Corner
     - Largest error (LSB)
     - Against the model (mV)
     - Decisions apart
     - v2_hold (mV)
     - Column, with bank share (mW)
   * - tt
     - 0.474
     - 1.481
     - 48 of 192
     - 0.738
     - 1.010, 1.047
   * - ss_cold
     - 0.305
     - 1.481
     - 40 of 192
     - 0.434
     - 0.865, 0.897
   * - ff_hot
     - 0.474
     - 2.963
     - 29 of 192
     - 1.129
     - 1.178, 1.220
   * - ss_hot (``make modes`` at 1b018bb)
     - 0.948
     - 4.444
     - 30 of 192
     - 1.088
     - 0.892, 0.925

The high-resolution converter at the corners that CI leaves out (``make modes`` at 1b018bb, extracted
core, on the bank, the six runs side by side) holds fine_words at every corner and missed
fine_agreement at ss_hot and ff_hot, where the model's words lay 14 to 16 levels of 3672 outside the
transistors' at ±0.514 V (4728 against 4714 at ss_hot, 4742 against 4726 at ff_hot). The transistor
words were right; the model's comparison had two errors of opposite sign: it drew the charge of 64
columns from the bank while convert puts one column on it, and int1_paths counted the bottom-plate
wiring's coupling as input-path gain (doc/design_failures.rst). With both repaired at 3c99de3,
``signoff sim`` of convert_fine (one bench at one corner each, extracted core, on the bank, with the
KLU solver) gives the same transistor words as before at ss_hot and the same but one, -2836 for -2834,
at ff_hot, and 0.654 mV against the model at both (model words ±6605, ±4718, ±2830, ±942 at ss_hot and
±6621, ±4728, ±2836, ±946 at ff_hot), with fine_words 0. At ss_cold the row held before the repair (1.089 mV) and the repaired model on the ss_cold words of 1b018bb gives 0.654 mV; ss_cold has no transistor run since the repair.

.. list-table:: convert_fine, extracted core, on the bank, make modes at 1b018bb
   :header-rows: 1

   * - Corner
     - Largest error (LSB)
     - Against the model (mV), limit 1.56
     - Decisions apart
     - v2_hold (mV)
     - Column, with bank share (mW)
   * - ss_cold
     - 0.179
     - 1.089
     - 92 of 384
     - 0.441
     - 0.865, 0.897
   * - ss_hot
     - 0.369
     - 1.743, missed
     - 81 of 384
     - 1.175
     - 0.891, 0.924
   * - ff_hot
     - 0.188
     - 1.743, missed
     - 74 of 384
     - 1.126
     - 1.178, 1.220

Change of mode
--------------

One transistor run (``make modes``, the mode_change bench at tt, extracted core, on the bank, at
d9bce7f, and again at 1b018bb with the same nine words and flags) converts nine frames: three in the specification mode, three in the high-resolution mode
and three in the specification mode again. The pins change in the middle of frames 2 and 5 and take
effect at the next boundary.

.. list-table::
   :header-rows: 1

   * - Frame
     - Mode
     - Input (V)
     - VALID
     - Word
     - Error (LSB)
   * - 0
     - specification
     - +0.410
     - high
     - 210
     - 0.565
   * - 1
     - specification
     - +0.720
     - high
     - 366
     - -0.753
   * - 2
     - specification
     - -0.720
     - high
     - -366
     - 0.753
   * - 3
     - high resolution, stage 3 woken
     - +0.514
     - low
     - not flagged
     -
   * - 4
     - high resolution
     - -0.514
     - high
     - -4722
     - -0.030
   * - 5
     - high resolution
     - +0.309
     - high
     - 2832
     - -0.024
   * - 6
     - specification
     - -0.309
     - high
     - -158
     - -0.394
   * - 7
     - specification
     - +0.103
     - high
     - 52
     - -0.287
   * - 8
     - specification
     - -0.103
     - high
     - -52
     - 0.287

Every flagged word equals the design equation applied to the decisions that the decimator
registered. The second high-resolution frame after the wake is within 0.03 LSB, so stage 3 had
settled after one unflagged frame. The specification-mode frames after the change read as they do in
convert.

Power in the specification mode
-------------------------------

With stage 3 unbiased the specification mode at tt draws 0.826 mW in the column against 0.805 mW
before the third stage (convert, tt). The 21 µW come from stage 3's switch gates on the clock
phases and from quantizer 3, whose comparators are still clocked. Gating quantizer 3's clock with
ON3 would save about 8 µW, and separate phase drivers for stage 3 the rest. The power row holds.

Stage 3's Cd3 DAC first took d2 from REFP and REFN while stage 3 was unbiased, because it shared
MASK2 with stage 2. Each column then loaded the bank with the charge of Cd3 as well, and the bank
bench's band_shift at tt rose from 1.757 LSB before the third stage to 1.856 LSB (far reference
error -20.52 mV busy against -12.45 mV before), in the fresh-clone CI run of 1209db5. The clock
generator now gives Cd3's DAC a mask of its own, MD3, latched from MASK2 or RST3: while ON3 is high
RST3 rises only in MASK2's cycle, so MD3 is M2, and while stage 3 is held in reset MD3 masks the DAC
in every cycle. band_shift at tt is then 1.782 LSB (far reference error -12.70 mV; bank bench, tt).
