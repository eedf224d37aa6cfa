Mismatch run of the converter
=============================

The converter's error budget counts the offsets of both OTAs and the capacitor ratio errors, but the
sign-off runs of convert use matched devices. This run converts the same nine frames with fixed-seed
mismatch on every kit device, transistors, MIM capacitors and poly resistors alike, at tt, with the
integrator-1 core simulated from its extracted layout and every other block from its schematic. Each
sample draws its own mismatch from the seed that equals its number, so the run repeats exactly. The decks, inputs and figures are those of convert, and the eight inputs are
+0.72, -0.72, +0.514, -0.514, +0.309, -0.309, +0.103 and -0.103 V, in that order.

The run is made by ``make mismatch``, which runs
``signoff sim signoff/antova.toml convert --corner tt --samples 10`` and then lists each sample's
codes and errors from its log. The figures below come from ``make mismatch JOBS=4`` (four samples at
a time, about 45 minutes). The sign-off command judges the rows on the run without mismatch, where
every row that convert feeds was met except agreement, which has no figure while the real-number model is
missing. The command therefore ends with a failure until the model is built. The samples are judged
below against the same limits.

Results
-------

Errors are in LSB of the 9-bit scale (3.125 mV). The first line is the run without mismatch. A word
mismatch is a word that differs from the design equation applied to the quantizer decisions that the
decimator registered.

.. list-table::
   :header-rows: 1

   * - Seed
     - Codes of the eight inputs
     - Worst error (LSB)
     - Start-up error (LSB) and word
     - Word mismatches
   * - none
     - 366 -366 261 -262 158 -158 53 -52
     - 0.807
     - 0.565 (210)
     - 0
   * - 1
     - 368 -366 263 -261 158 -156 53 -50
     - 1.542
     - 0.565 (210)
     - 0
   * - 2
     - 368 -366 263 -260 158 -156 53 -52
     - 1.434
     - 0.565 (210)
     - 0
   * - 3
     - 366 -366 261 -261 158 -158 53 -53
     - 0.807
     - 0.565 (210)
     - 0
   * - 4
     - 365 -368 261 -263 156 -159 52 -54
     - 1.380
     - 0.690 (208)
     - 0
   * - 5
     - 366 -366 263 -262 158 -157 53 -52
     - 0.753
     - 0.565 (210)
     - 0
   * - 6
     - 366 -366 261 -263 156 -158 53 -53
     - 0.860
     - 0.565 (210)
     - 0
   * - 7
     - 366 -368 262 -263 156 -157 52 -52
     - 0.860
     - 0.690 (208)
     - 0
   * - 8
     - 366 -366 261 -261 158 -158 53 -52
     - 0.807
     - 0.565 (210)
     - 0
   * - 9
     - 368 -366 264 -261 159 -155 54 -52
     - 1.488
     - 0.565 (210)
     - 0
   * - 10
     - 367 -366 263 -261 158 -156 53 -51
     - 0.914
     - 0.565 (210)
     - 0

Every seed meets the 4 LSB limit of dc_codes and startup. The worst error is 1.542 LSB (seed 1,
at -0.103 V), against 0.807 LSB without mismatch, and the start-up error stays at 0.565 or 0.690 LSB.
The codes move by at most 3 steps from the matched run. Over the ten seeds v1_hold lies between 1.061
and 1.753 mV and the supply power between 0.807 and 0.824 mW.

This run closes the design review's cases B2 and L4, and covers case S2 at tt, because the offsets
of OTA1 and OTA2 enter every sample. The comparator, whose offset sigma is 7.78 mV at tt, is in the
run as well.
