# Antova

Antova is one column of a column-parallel incremental ADC for a high-frame-rate CMOS image sensor on SKY130. Two first-order switched-capacitor incremental stages are cascaded, each with a 3-level quantizer, at an oversampling ratio of 16. A 20 MHz clock gives 16 integrate cycles and one reset cycle per conversion, so a word is delivered at 1.18 MS/s. The input is not held. Stage 2 integrates the stage-1 quantization error through a gain of 1.5, and the decimator forms N = 3 Σ(17 - n) d1[n] + 2 Σ d2[n], a signed word in -408 .. +408 over ±0.8 V differential.

```
            +--------+  V1   +--------+  V2
 INP/INN -->|  int1  |--+--->|  int2  |--+
            +--------+  |    +--------+  |
               ^        v       ^   ^    v
               |    +-------+   |   | +-------+
               |    | quant1|   |   | | quant2|
               |    +-------+   |   | +-------+
               |   d1  |  |     |   |  d2 |
               +-------+  +-----+   +-----+-------> decimator --> CODE[9:0], VALID
             dac1          dac2 (d1)  dac2 (d2)        ^
                                                       |
 CLK --> clkgen (phi1, phi2, early phases) <-- sequencer (RST1, RST2, MASK1, MASK2)
```

## Results

Every figure names the bench and corner that made it and whether it comes from the schematic, an extracted layout, the real-number model or the logic. The integrator-1 core (OTA1, CMFB1 and the Cs1/Cf1 array) is drawn, and every bench that contains it simulates its extracted netlist; the other blocks are simulated from their schematics. doc/datasheet.rst holds the same figures as a reference manual, with power at each corner, area and plots. signoff/pending, which CI prints, is empty: every row and part of the specification is built, and every binding row is met.

| Row | Limit | Figure | Bench, corner, source |
|---|---|---|---|
| function_typical | ≤ 4 LSB | 0.807 LSB | convert, tt, extracted core |
| dc_codes | ≤ 4 LSB | 0.807 (tt), 0.753 (ss_cold), 0.502 (ss_hot), 0.753 (ff_hot) LSB | convert, every corner, extracted core |
| startup | ≤ 4 LSB | 0.565 (tt, ss_hot), 0.690 (ss_cold), 1.945 (ff_hot) LSB | convert, every corner, extracted core |
| power | ≤ 4.6 mW | 0.823 mW | convert, tt, extracted core |
| agreement | ≤ 2 LSB | 1.255 (tt), 0.627 (ss_cold), 0 (ss_hot, ff_hot) LSB | convert against the model with the same run's block parameters |
| v1_hold | ≤ 10 mV | 1.051 (tt), 0.897 (ss_cold), 0.874 (ss_hot), 1.914 (ff_hot) mV | convert, every corner, extracted core |
| convert_words | 0 | 0 at every corner | convert, every corner, extracted core |
| ota1_gain | ≥ 60 dB | 63.86 (ff_hot) to 69.42 dB | ota1_ac, every corner, extracted core |
| ota1_pm | ≥ 60° | 71.77° (ff_hot) to 72.20° | ota1_ac, every corner, extracted core |
| ota1_cm_pm | ≥ 45° | 90.93° (ff_hot) to 93.84° | ota1_ac, every corner, extracted core |
| int1_settling | ≤ 20 ns | 13.44 (tt) to 15.65 ns (ss_cold) | int1_step, every corner, extracted core |
| ota1_pm (int1_core) | ≥ 60° | 71.51° (ff_hot) to 72.14° | int1_core_ac, tt, ss_cold, ff_hot, extracted core alone with bench bias |
| ota2_pm | ≥ 60° | 74.93° (ff_hot) to 77.36° | ota2_ac, every corner, schematic |
| ota2_cm_pm | ≥ 45° | 78.99° (ff_hot) to 81.15° | ota2_ac, every corner, schematic |
| comp_offset | σ ≤ 10 mV | σ 7.78 mV | comp_offset, tt, 30 fixed-seed samples, schematic |
| ota1_offset | σ ≤ 1 mV | σ 0.816 mV | ota1_offset, tt, 30 fixed-seed samples, extracted core |
| ota2_offset | σ ≤ 2.4 mV | σ 2.056 mV | ota2_offset, tt, 30 fixed-seed samples, schematic |
| clock_gap_12 | 1 to 3 ns | 1.10 (ff_hot) to 2.27 ns | clkgen_check, every corner, schematic |
| clock_gap_21 | 1 to 3 ns | 1.12 (ff_hot) to 2.29 ns | clkgen_check, every corner, schematic |
| reset_outside_phi1 | 0 | 0 at every corner | clkgen_check, every corner, schematic |
| logic_words | 0 | 0 at every corner | logic_cosim, every corner, schematic with the logic in d_cosim |
| model_sndr | ≥ 48 dB | 52.02 (tt), 50.77 (ss_cold), 50.86 (ss_hot), 51.16 (ff_hot) dB | model, every corner, model with that corner's block parameters and the three-sigma terms |
| model_sndr_stretch | ≥ 51 dB (stretch) | missed at ss_cold (50.77 dB) and ss_hot (50.86 dB), met at tt and ff_hot | model, as above |
| ideal_levels | 408 | 408.000 | ideal, model with ideal blocks, 4001-point DC sweep |
| ideal_sqnr | ≤ 0.5 dB | 0.107 dB (53.081 dB against 52.974 dB) | ideal, model with ideal blocks, -1 dBFS at bin 13 of 4096 |
| decimator_bench | 0 | 0 failures in 535 words | decimator, RTL against the model in Icarus |
| decimator_reset | 0 | 0 unknown outputs over 387 checked edges | decimator, RTL in Icarus |
| flow_violations | 0 | 0 | flow, OpenROAD on sky130hd |
| flow_setup | ≥ 0 ns | 2.158 ns (slow), 4.072 ns (fast) | flow, 5% derate |
| flow_hold | ≥ 0 ns | 0.850 ns (slow), 0.277 ns (fast) | flow, 5% derate |

The stretch row model_sndr_stretch gates nothing. signoff prints it as missed at ss_cold and ss_hot in every run and refuses a pending row for it (a pending row under which nothing fails is itself a failure), so it is recorded here and in the datasheet rather than in signoff/pending. At those corners the comparators trip 44 and 34 mV inside their nominal ±0.2 V (20 mV of it is the ladder following the 1.62 V supply), and the three-sigma terms cost another 0.9 and 1.1 dB.

The drawn core measures 23025 µm² (signoff's int1_core.area_um2, its bounding box of 116 by 201 µm) and passes drc in both decks and lvs in its own configuration, signoff/int1_core.toml. Its extracted netlist holds 1646 fF of wiring capacitance. The sequencer and decimator take 3199 µm² of standard cells in a 6277 µm² core after the flow. Four planted faults are caught: the clock generator's reset flip-flop with both latches on one phase fails reset_outside_phi1, Cr2 of three units in place of two fails model_sndr (46.05 to 46.40 dB over the four corners), the core drawn without the via that lands CMGATE on the sink gates fails lvs, and the decimator's stage-2 weight of 1 in place of 2 fails decimator_bench (378 failures).

The figures come from one `bash .ci/run` in a fresh clone of commit 3e653f2 with an empty HOME, which ended with exit status 0 after 32 minutes on 8 cores: "39 passed, 0 failed" for the Tcl and Icarus tests, SIGNOFF PASS for signoff/antova.toml (28 of 28 rows, 3 of 3 faults) and for signoff/int1_core.toml, and an empty pending list. CI aims at 30 minutes, and the four corners of convert (about 17 minutes each, model parameters included) set most of it. signoff's report labels every row of signoff/antova.toml "met on the schematic", while its netlist folder holds int1_core as extracted by Magic and lists only the other blocks as simulated from their netlists; the rows that contain the core were judged on its extraction. The eight codes at tt are 366, -366, 261, -262, 158, -158, 53, -52 for ±0.72, ±0.514, ±0.309 and ±0.103 V, and the start-up word at 0.41 V is 210; each word equals the design equation applied to the quantizer decisions that the decimator registered. The model converts the same inputs at tt to 368, -368, 263, -263, 158, -158, 52, -52. The fixed-seed mismatch run of convert (doc/mismatch.rst) stays within 1.542 LSB over ten seeds, and every block's shortest bench holds its rows at the crossing corners (doc/crossings.rst).

The model's thermal noise is an estimate, not a transient noise simulation: a fixed-seed Gaussian added to each input sample, sized from the kT/C of Cs1 and a .noise run of the integrator network at the model bench's corner (857 µV per sample at tt, about 240 µV after the decimator's weighting). The logic's power (143 µW at the typical Liberty corner) is OpenSTA's vectorless estimate.

![Integrator-1 core](doc/int1_core_layout.png)

The core is drawn with the OTA in the middle, the capacitor array above it and CMFB1 below it, on one vertical axis. The input pair is a cross-coupled quad of 8-finger units in its own n-well on TAIL with guard rings, the folding sinks, top sources and PMOS cascodes are interdigitated about the axis, and the 24 Cs1/Cf1 units sit in a common-centroid array inside a ring of dummies. Top-plate and bottom-plate wiring of the array never run side by side, because a coupling between V1 and the virtual ground or the Cs1 top plate adds to Cf1 and lowers the stage-1 gain.

## Commands

The project needs the sign-off command `signoff`, installed on the machine, together with ngspice, xschem, Icarus Verilog, Magic, netgen, KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is listed in signoff/pending. Each command below first runs scripts/setup.sh, which installs the distribution packages that the build uses and stops if a tool of the machine image is missing.

| Purpose | Command |
|---|---|
| run the converter at typical and print its codes and errors | `bash scripts/setup.sh && make convert` |
| run the tests (Tcl and Icarus tests, then `signoff run` on each configuration, then the pending list) | `bash scripts/setup.sh && make test` |

The converter deck runs for about 10 minutes at each corner on one thread, and convert then simulates the blocks that give the model its parameters (about 3 minutes more). Several targets are not part of CI:

| Target | Does |
|---|---|
| `make layout` | draws the integrator-1 core into build/layout |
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
