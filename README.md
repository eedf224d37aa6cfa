# Antova

Antova is one column of a column-parallel incremental ADC for a high-frame-rate CMOS image sensor on SKY130. Two first-order switched-capacitor incremental stages are cascaded, each with a 3-level quantizer, at an oversampling ratio of 16. A 20 MHz clock gives 16 integrate cycles and one reset cycle per conversion, so a word is delivered at 1.18 MS/s. The input is not held. Stage 2 integrates the stage-1 quantization error through a gain of 1.5, and the decimator forms N = 3 Σ(17 - n) d1[n] + 2 Σ d2[n], a signed word in -408 .. +408 over ±0.8 V differential.

A third stage, the stage-2 integrator again, integrates the stage-2 error through 1.5 and opens two more modes, chosen by the pins MODE1 and MODE0 at each frame boundary (doc/modes.rst). In the specification mode (00) stage 3 has no bias and the word is N as above. The high-resolution mode (01) keeps the 17-cycle frame and gives N3 over 3672 levels, and the high-speed mode (10) runs 9-cycle frames at 2.22 MS/s over 540 levels. CODE is 14 bits wide in every mode and saturates at ±8191.

```
            +--------+  V1   +--------+  V2
 INP/INN -->|  int1  |--+--->|  int2  |--+
            +--------+  |    +--------+  |
               ^        v       ^   ^    v
               |    +-------+   |   | +-------+
               |    | quant1|   |   | | quant2|
               |    +-------+   |   | +-------+
               |   d1  |  |     |   |  d2 |
               +-------+  +-----+   +-----+-------> decimator --> CODE[13:0], VALID
             dac1          dac2 (d1)  dac2 (d2)        ^   ^
                                    V2 --> int3 --> quant3 d3
 CLK --> clkgen (phi1, phi2, early phases) <-- sequencer (RST1..3, MASK1..3, ON3) <-- MODE1, MODE0
```

## Results

Every figure names the bench and corner that made it and whether it comes from the schematic, an extracted layout, the real-number model or the logic. The integrator-1 core (OTA1, CMFB1 and the Cs1/Cf1 array) is drawn, and every bench that contains it simulates its extracted netlist; the other blocks are simulated from their schematics. Every column bench takes REFP, REFN, VCM and the thresholds from the shared reference bank (doc/bank.rst), whose pins are fed from a bench divider through 10 kΩ. doc/datasheet.rst holds the figures as a reference manual. signoff/pending, which CI prints, holds band_shift and model_sndr_high_resolution, which the bank's data-dependent reference error makes miss.

The figures below come from one fresh-clone `bash .ci/run` of commit 456e505 on this 8-core machine (empty HOME, CI=true), unless a row names another run. It gave "92 passed, 0 failed" in the Tcl and Icarus tests, SIGNOFF OPEN for signoff/antova.toml (40 of 42 rows met in 5801 s, band_shift and model_sndr_high_resolution open as on signoff/pending, 5 of 5 faults caught in 41 s) and SIGNOFF PASS for signoff/int1_core.toml, and ended with exit status 0 after 98 minutes (5870 s). Two low-priority ngspice runs of the bank's victim decks with the low-vt comparator ran beside it; they took under 2 CPU minutes each in its first 60 minutes and about 25 each in its last 40. Rows marked "run of 456e505" come from it; its figures equal those of the earlier fresh-clone run of 456e505 in every row that both gave. The last run that landed, of 1f1d32c, had the low-vt comparator; rows that name 757ea3a come from the CI run of that tree. The mode-change run and the modes at the other corners are in doc/modes.rst.

| Row | Limit | Figure | Bench, corner, source |
|---|---|---|---|
| function_typical | ≤ 4 LSB | 0.807 LSB (run of 456e505; 0.753 in the CI run of 757ea3a, low-vt comparator) | convert, tt, extracted core, on the bank |
| dc_codes | ≤ 4 LSB | 0.807 (tt, ss_cold, ff_hot), 0.86 LSB (ss_hot), run of 456e505 | convert, every corner, extracted core, on the bank |
| startup | ≤ 4 LSB | 0.063 (tt, ss_cold, ff_hot), 0.69 LSB (ss_hot), run of 456e505 | convert, every corner, extracted core |
| power | ≤ 4.6 mW | 0.8595 mW (column 0.8226, bank share 0.0369, run of 456e505), specification mode with stage 3 unbiased; 1.0467 mW in the high-resolution mode (convert_fine, tt); 1.047 mW in the high-speed mode (convert_fast, tt, run by hand at 008fa96) | convert, tt, extracted core |
| agreement | ≤ 2 LSB | 1.255 (tt, ss_cold, ss_hot), 0.627 LSB (ff_hot), run of 456e505 | convert against the model with the same run's block parameters and one column on the bank, as in the run |
| v1_hold | ≤ 10 mV | 1.675 (tt), 1.459 (ss_cold), 1.404 (ss_hot), 1.292 mV (ff_hot), run of 456e505 | convert, every corner, extracted core |
| convert_words | 0 | 0 at every corner, run of 456e505 | convert, every corner, extracted core |
| ota1_gain | ≥ 60 dB | 63.86 (ff_hot) to 69.42 dB | ota1_ac, every corner, extracted core |
| ota1_pm | ≥ 60° | 71.77° (ff_hot) to 72.21° | ota1_ac, every corner, extracted core |
| ota1_cm_pm | ≥ 45° | 90.95° (ff_hot) to 93.86° | ota1_ac, every corner, extracted core |
| int1_settling | ≤ 20 ns | 13.44 (tt), 16.05 (ss_cold), 15.20 (ss_hot), 15.59 ns (ff_hot), run of 456e505 | int1_step, every corner, extracted core |
| ota1_pm (int1_core) | ≥ 60° | 71.51° (ff_hot) to 72.14° | int1_core_ac, tt, ss_cold, ff_hot, extracted core alone with bench bias |
| ota2_pm | ≥ 60° | 74.93° (ff_hot) to 77.36° | ota2_ac, every corner, schematic |
| ota2_cm_pm | ≥ 45° | 78.99° (ff_hot) to 81.15° | ota2_ac, every corner, schematic |
| comp_offset | σ ≤ 10 mV | σ 6.09 (tt), 6.24 (ss_cold), 6.79 (ss_hot), 6.00 mV (ff_hot) | comp_offset, every corner, 30 fixed-seed samples of the upper comparator, schematic, `signoff sim` at dbdb4ef and the same in the fresh-clone runs of fe3af70 and 456e505 |
| comp_sigma_upper, comp_sigma_lower | σ ≤ 10 mV | σ 7.54 and 7.14 mV | comp_offset, ss_hot, seeds 1 to 120, schematic, `signoff sim` at dbdb4ef and the same in the fresh-clone runs of fe3af70 and 456e505 |
| ota1_offset | σ ≤ 1 mV | σ 0.905 mV | ota1_offset, tt, 30 fixed-seed samples, extracted core |
| ota2_offset | σ ≤ 2.4 mV | σ 2.186 mV | ota2_offset, tt, 30 fixed-seed samples, schematic |
| clock_gap_12, clock_gap_21 | 1 to 3 ns | 1.154 to 2.358 ns, 1.176 to 2.388 ns (ff_hot lowest) | clkgen_check, every corner, schematic |
| reset_outside_phi1, logic_words | 0 | 0 at every corner | clkgen_check, logic_cosim, schematic |
| model_sndr | ≥ 48 dB | 52.03 (tt), 52.04 (ss_cold), 51.94 (ss_hot), 51.68 (ff_hot) dB, run of 456e505 | model, every corner, that corner's block parameters and three-sigma terms |
| model_sndr_stretch | ≥ 51 dB (stretch) | met at every corner, as above | model |
| ideal_levels | 408 | 408 | ideal, model with ideal blocks, 817-point DC sweep |
| ideal_sqnr | ≤ 0.5 dB | 0.041 dB | ideal, -1 dBFS at bin 13 of 4096 |
| ideal_equation | 0 | 0 in every mode, DC sweep and 4096 sine words | ideal |
| ideal_levels_high_resolution, ideal_levels_high_speed | 3672, 540 | 3672, 540 | ideal, 14689- and 2161-point DC sweeps |
| model_sndr_high_resolution | ≥ 62 dB | 61.29 (tt), 61.88 (ss_cold), 59.54 (ss_hot), 57.98 dB (ff_hot), run of 456e505, missed after three attempts (pending, doc/modes.rst) | model, every corner, that corner's block parameters and three-sigma terms |
| model_sndr_high_speed | ≥ 51 dB | 53.79 (tt), 53.86 (ss_cold), 53.31 (ss_hot), 52.88 dB (ff_hot), run of 456e505 | model, as above |
| fast_dc_codes | ≤ 4 LSB | 0.372 (ss_cold), 0.339 LSB (ff_hot) in the run of 456e505; 0.474 (tt), 0.948 LSB (ss_hot) in `make modes` at 1b018bb, before the comparator change | convert_fast, ss_cold and ff_hot, extracted core, on the bank |
| fast_words | 0 | 0 at ss_cold and ff_hot, run of 456e505 | convert_fast, as above |
| fine_agreement | ≤ 1.56 mV | 0.871 mV (tt, run of 456e505, standard-vt comparator); 0.654 mV at tt in the CI run of 757ea3a and at ss_hot and ff_hot in `signoff sim` at 3c99de3, low-vt comparator | convert_fine against the model |
| fine_words | 0 | 0 (tt, run of 456e505) | convert_fine, tt |
| decimator_bench, decimator_reset | 0 | 0 failures over 446 frames in every mode, mode changes, wakes and saturation; 0 unknown outputs over 387 edges | decimator, RTL in Icarus |
| flow_violations, flow_setup, flow_hold | 0, ≥ 0 ns, ≥ 0 ns | 0; setup slack 0.956 ns (slow), 4.191 ns (fast); hold slack 0.871 ns (slow), 0.250 ns (fast) | flow, OpenROAD on sky130hd |
| bank_pm | ≥ 60° | 66.38° (ff_hot) to 71.61° | refbank_ac, every corner, schematic |
| bank_startup | ≤ 1000 ns | 557.8 (ss_cold) to 749.7 ns (ss_hot), from an operating point in which the 10 µA bias source has already charged the bank's mirror; from zero charge on every node the row fails, over 1000 ns at every corner | refbank_ac, every corner, schematic |
| band_shift | ≤ 0.25 LSB | 1.969 (tt), 1.531 (ss_cold), 2.627 (ss_hot), 2.516 LSB (ff_hot), run of 456e505, standard-vt comparator; 1.778 LSB at tt with the low-vt comparator on the same bench (victim decks of `signoff sim` at 456e505 with the low-vt schematic, run to their end by hand); 1.763 (tt), 1.747 (ss_cold), 2.743 (ss_hot), 2.128 LSB (ff_hot) in the CI run of 757ea3a, low-vt comparator; missed after three attempts (pending) | bank, every corner, schematic |

The bank's three regulators drive about 0.11 mm² of MOS decoupling and draw 1.28 to 1.37 mA, 20 to 21 µA a column (bank bench, CI run). With the thresholds on a ladder across the buffered reference, the comparators' trip errors fall to 0.45 to 1.75 mV at every corner, and the stretch row is met everywhere. band_shift is missed: 63 busy columns move up to 8.6 pC early in phi2, and at tt the far column's reference is 12.70 mV low at the end of phi2 (0.29 mV with quiet columns), so a victim at +0.72 V reads 1.763 LSB high (12.88, 17.30 and 17.08 mV, 1.747, 2.743 and 2.128 LSB at ss_cold, ss_hot and ff_hot). Three attempts and the analysis are in doc/bank.rst.

The model takes three sigma of the comparator offset from 20 fixed-seed samples at its own corner (11.04 to 11.48 mV of sigma in the CI run of 757ea3a, with the low-vt comparator; 4.83 mV at ss_hot in `signoff sim` of the model at dbdb4ef, where model_sndr is 51.93 dB, model_sndr_high_resolution 59.55 dB and model_sndr_high_speed 53.41 dB), refers the thermal noise through the charge that Cf1 keeps (235 to 313 µV a sample, checked against a seeded transient noise run in doc/noise.rst, an estimate), the input path's gain against the DAC path, each over two cycles that end on the DAC level they start from (int1_paths, extracted core, 0.9995 to 1.0019), and the bank's reference error per pC of bank charge, with 64 columns on the bank in the model bench and the one column of the run in convert. convert also counts the per-cycle decisions of the eight frames that differ between transistors and model: 10 to 44 of 256 in the CI run (42 to 54 before the model's comparison was repaired, doc/design_failures.rst), mostly one decision moved by a cycle next to a threshold. comp_offset reads both comparators of a quantizer on threshold sources of its own, each offset the mean of the trips of a rising and a falling ramp of 2 mV a cycle. The input devices are standard-vt nfet_01v8, whose mismatch is 40 % below low vt's, so the offset sigma has a quarter of margin against 10 mV at ss_hot over 120 seeds and more at the other corners. The price is a decision 1 ns slower at ss_cold (3.6 ns at 3 to 5 mV of overdrive) and a trip that moves 0.5 to 0.7 mV for each mV of common mode between V1 and the thresholds (doc/design_failures.rst).

Stage 3 is the integrator-2 cell on its own bias line. In the specification mode a switch in the bias cell cuts its mirror and a PMOS holds its OTA off, RST3 keeps it in reset, and its d2 DAC switches on a mask of its own, MD3, that the clock generator latches from MASK2 or RST3, so Cd3 draws no reference charge while stage 3 is off. The high-speed converter holds fast_dc_codes at ss_cold and ff_hot (0.372 and 0.339 LSB in the unfinished run of 5f785e7) and the high-resolution converter agrees with the model within 0.871 mV at tt (unfinished run of 5f785e7). The model misses its high-resolution row (61.29 dB at tt against 62 in the unfinished run of 5f785e7) because the bank's data-dependent reference error costs about 9 dB there; without that term the mode gives 69.67 dB. The specification mode draws about 20 µW more than before the third stage (0.8246 against 0.805 mW in the column at tt), from stage 3's switch gates and its still-clocked comparators.

The drawn core measures 23025 µm² (114.55 by 201 µm) and passes drc in both decks and lvs in its own configuration, signoff/int1_core.toml. The input pair's p+ ring and the bias resistors' guard rings are tied to VSS by metal, and the extracted netlist holds 1659 fF of wiring capacitance. CI's fault check plants six faults, each caught in the CI run of 757ea3a: the clock generator's reset flip-flop with both latches on one phase fails reset_outside_phi1, the core drawn without the via that lands CMGATE on the sink gates fails lvs, the decimator's stage-2 weight of 1 and its stage-3 weight of 3 fail decimator_bench (176 and 104 failures), the bank's REFP buffer without its compensation fails bank_pm (13.49° at ff_hot), and Cr2 of three units failed model_sndr (46.25 dB at ss_hot). Cr2 is now caught by the project's test of the stage-2 capacitor ratios, which reads Cr2/Cf2 as 0.75 against the design's 0.5 on a patched copy; in the fresh-clone run of fe3af70 the fault check caught all five faults of signoff/antova.toml in 78 s, after the spec check had failed on its time-outs, and the core's via fault in signoff/int1_core.toml.

![Integrator-1 core](doc/int1_core_layout.png)

The core is drawn with the OTA in the middle, the capacitor array above it and CMFB1 below it, on one vertical axis. The input pair is a cross-coupled quad of 8-finger units in its own n-well on TAIL with guard rings, the folding sinks, top sources and PMOS cascodes are interdigitated about the axis, and the 24 Cs1/Cf1 units sit in a common-centroid array inside a ring of dummies. Top-plate and bottom-plate wiring of the array never run side by side, because a coupling between V1 and the virtual ground or the Cs1 top plate adds to Cf1 and lowers the stage-1 gain.

## Commands

The project needs the sign-off command `signoff`, installed on the machine, together with ngspice, xschem, Icarus Verilog, Magic, netgen, KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is listed in signoff/pending. Each command below first runs scripts/setup.sh, which installs the distribution packages that the build uses and stops if a tool of the machine image is missing.

| Purpose | Command |
|---|---|
| run the converter at typical and print its codes and errors | `bash scripts/setup.sh && make convert` |
| run the tests (Tcl and Icarus tests, then `signoff run` on each configuration, then the pending list) | `bash scripts/setup.sh && make test` |

convert simulates the blocks that give the model its parameters while its converter deck runs. Each block deck is keyed by its text and the project and run-folder files that it includes, and its log is kept in build/blocks, so convert, convert_fine, convert_fast, model and int1_step simulate a corner's blocks once between them, and a bench that finds a deck running for another waits for its log. The bank bench runs its quiet and busy cases as two pipelines side by side, each one transistor column on the bank to record its charge and then the victim run at a RELTOL of 1e-5. `make test` runs both configurations side by side, each `signoff run` with four times as many workers as cores (`SIGNOFF_JOBS`), so that signoff starts every bench in the first minute, beside the locked rows' samples. Every ngspice deck of the command benches then waits for one of scripts/slot.sh's slots, one a core: first the block decks and the bank's aggressor runs, which other runs wait for, then the converter and victim runs. A converter or bank deck holds 0.7 to 0.9 GB, and 30 of them side by side filled this machine's 24 GB, so the slots also keep the decks within its memory (doc/design_failures.rst, "CI past its 120 minutes"). convert's deck uses the KLU solver, 29 % faster than Sparse 1.3 on a 1.6 µs run with V1 and V2 within 0.1 mV (the bank bench keeps Sparse 1.3, with which its victim run was faster). ngspice reduces trtol to 1 in every deck that holds XSPICE devices, which includes the converter and bank decks, and they keep it. The converter deck and the bank's aggressor and victim decks end with `rusage all`, so their logs give their CPU time. The table gives the CPU minutes of each bench a corner, summed over its processes from /proc every 3 s, in the fresh-clone run of 456e505 on 8 cores. A block deck counts under the bench that ran it, and the benches that read it from the store use almost none.

| Bench | tt | ss_cold | ss_hot | ff_hot | Note |
|---|---|---|---|---|---|
| convert | 41 | 38 | 41 | 40 | 33 to 36 in the converter deck, the rest in the block decks of its corner |
| convert_fine | 36 | | | | the deck alone; its blocks came from the store |
| convert_fast | | 24 | | 23 | the deck alone |
| bank | 91 | 90 | 83 | 93 | two aggressor runs of 8.2 to 9.6 each, then two victim runs of 31.5 to 38.0 each |
| model | 4 | 5 | 4 | 4 | comparator seeds and Icarus runs; its other blocks came from the store |
| comp_offset | 6 | 6 | 21 | 6 | 30 samples a corner, 120 at ss_hot |
| int1_step | 4 | 3 | | 3 | where the bench ran the deck itself; at ss_hot convert ran it |
| flow, ota1_offset, ota2_offset | 6, 6, 1 | | | | one corner |
| clkgen_check, logic_cosim, ota and bank AC, ideal, decimator | about 1 each or less | | | | |

The sum over the run was 688 CPU minutes in 98 minutes of wall time (968 in 122 minutes in the run of 456e505, without slots, where the bank's victim runs were stopped by their time-out). The aggressor runs started 10 to 18 minutes in, the converter decks and the first victim runs 22 to 28 minutes in, and the last four victim runs and the ss_hot converter deck waited for slots until 59 to 61 minutes in; those ended 94 to 97 minutes in. Fifteen runs of 23 to 38 CPU minutes on 8 slots set that length. CI therefore cannot finish within 120 minutes on 2 cores, and the plan's 200 CPU minutes are not reached.

Several targets are not part of CI:

| Target | Does |
|---|---|
| `make layout` | draws the integrator-1 core into build/layout |
| `make modes` | side by side, convert_fast at tt and ss_hot, convert_fine at ss_cold, ss_hot and ff_hot, and a change from the specification mode to high resolution and back, recorded in doc/modes.rst |
| `make mismatch` | the converter with fixed-seed mismatch at tt, recorded in doc/mismatch.rst |
| `make crossings` | each block's shortest bench at the crossing corners, recorded in doc/crossings.rst |
| `make flow` | the sequencer and decimator through the stock OpenROAD flow into build/flow |
| `make area` | device area of each block of the analog core, for the datasheet's estimate |
| `make plots` | the model bench and convert at tt, then doc/code_error.png, doc/spectrum.png and doc/sndr_amplitude.png through gnuplot (`apt-get install gnuplot-nox`), about 20 minutes |

doc/int1_core_layout.png was rendered from the drawn core by `$PYTHON_EXE layout/render.py build/layout/int1_core.gds doc/int1_core_layout.png`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics and symbols |
| spice | hand-written subcircuits above the leaves |
| rtl | sequencer and decimator |
| model | real-number model of the cascade, its harness, and the block simulations that give it its parameters |
| flow | OpenROAD configuration, constraints and script for the sequencer and decimator |
| layout | Magic script of the integrator-1 core and its three parts (OTA1, CMFB1, Cs1/Cf1 array) |
| benches | ngspice decks, Tcl command benches and the crossing-corner configuration |
| scripts | design equation, staircase, ideal levels and SQNR, SNDR, device area, plots, netlisting, and in scripts/draft the device lists that generate the leaf schematics and the integrator netlists (`make drafts`) |
| signoff | configurations (the converter, and the drawn integrator-1 core), the copy of the locked limits, pending list |
| tests | Tcl tests, their cases and the planted-fault patches |
| doc | datasheet, design review, failure notes, mismatch and crossing records, plots |
