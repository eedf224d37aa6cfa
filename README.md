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

Every figure names the bench and corner that made it and whether it comes from the schematic, an extracted layout or the model. The integrator-1 core (OTA1, CMFB1 and the Cs1/Cf1 array) is drawn, and every bench that contains it simulates its extracted netlist; the other blocks are simulated from their schematics. Rows not yet met are listed in signoff/pending, which CI prints.

| Row | Limit | Figure | Bench, corner, source |
|---|---|---|---|
| function_typical | ≤ 4 LSB | 0.807 LSB | convert, tt, extracted core |
| dc_codes | ≤ 4 LSB | 0.807 (tt), 0.753 (ss_cold), 0.502 (ss_hot), 0.753 (ff_hot) LSB | convert, every corner, extracted core |
| startup | ≤ 4 LSB | 0.565 (tt, ss_hot), 0.690 (ss_cold), 1.945 (ff_hot) LSB | convert, every corner, extracted core |
| power | ≤ 4.6 mW | 0.823 mW | convert, tt, extracted core |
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
| agreement | ≤ 2 LSB | not measured: the model is not built | convert against the model |
| model_sndr | ≥ 48 dB | not measured: the model is not built | model |
| model_sndr_stretch | ≥ 51 dB (stretch) | not measured: the model is not built | model |
| ideal_levels, ideal_sqnr | 408 levels, ≤ 0.5 dB | not measured: the ideal model bench is not built | model with ideal blocks |
| decimator_bench, decimator_reset | 0 | not measured: not built | Icarus |
| flow_violations, flow_setup, flow_hold | 0, ≥ 0 ns | not measured: the flow script is not built | OpenROAD |

The drawn core measures 23025 µm² (signoff's int1_core.area_um2, its bounding box of 116 by 201 µm) and passes drc in both decks and lvs in its own configuration, signoff/int1_core.toml. Its extracted netlist holds 1646 fF of wiring capacitance. Two planted faults are caught: the clock generator's reset flip-flop with both latches on one phase fails reset_outside_phi1, and the core drawn without the via that lands CMGATE on the sink gates fails lvs.

The figures come from one `bash .ci/run` in a fresh clone, which ends SIGNOFF PASS for signoff/int1_core.toml and SIGNOFF OPEN for signoff/antova.toml with every failing item on the pending list. The run took 16 minutes on 8 cores. Its report labels every row of signoff/antova.toml "met on the schematic", while its netlist folder holds int1_core as extracted by Magic and lists only the other blocks as simulated from their netlists; the rows that contain the core were judged on its extraction. ota1_ac prints the tail current source's drain-source voltage: 0.51 V at ss_cold and 0.66 V at ss_hot. The eight codes at tt are 366, -366, 261, -262, 158, -158, 53, -52 for ±0.72, ±0.514, ±0.309 and ±0.103 V, and the start-up word at 0.41 V is 210; each word equals the design equation applied to the quantizer decisions that the decimator registered. The fixed-seed mismatch run of convert (doc/mismatch.rst) stays within 1.542 LSB over ten seeds, and every block's shortest bench holds its rows at the crossing corners (doc/crossings.rst).

![Integrator-1 core](doc/int1_core_layout.png)

The core is drawn with the OTA in the middle, the capacitor array above it and CMFB1 below it, on one vertical axis. The input pair is a cross-coupled quad of 8-finger units in its own n-well on TAIL with guard rings, the folding sinks, top sources and PMOS cascodes are interdigitated about the axis, and the 24 Cs1/Cf1 units sit in a common-centroid array inside a ring of dummies. Top-plate and bottom-plate wiring of the array never run side by side, because a coupling between V1 and the virtual ground or the Cs1 top plate adds to Cf1 and lowers the stage-1 gain.

## Commands

The project needs the sign-off command `signoff`, installed on the machine, together with ngspice, xschem, Icarus Verilog, Magic, netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is listed in signoff/pending. Each command below first runs scripts/setup.sh, which installs the distribution packages that the build uses and stops if a tool of the machine image is missing.

| Purpose | Command |
|---|---|
| run the converter at typical and print its codes and errors | `bash scripts/setup.sh && make convert` |
| run the tests (Tcl and Icarus tests, then `signoff run` on each configuration, then the pending list) | `bash scripts/setup.sh && make test` |

The converter deck runs for about 10 minutes at each corner on one thread. Three more targets are not part of CI: `make layout` draws the integrator-1 core into build/layout, `make mismatch` runs the converter with fixed-seed mismatch at tt (doc/mismatch.rst) and `make crossings` runs each block's shortest bench at the crossing corners (doc/crossings.rst). doc/int1_core_layout.png was rendered from the drawn core by `$PYTHON_EXE layout/render.py build/layout/int1_core.gds doc/int1_core_layout.png`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics and symbols |
| spice | hand-written subcircuits above the leaves |
| rtl | sequencer and decimator |
| layout | Magic script of the integrator-1 core and its three parts (OTA1, CMFB1, Cs1/Cf1 array) |
| benches | ngspice decks, Tcl command benches and the crossing-corner configuration |
| scripts | design equation, staircase, netlisting, and in scripts/draft the device lists that generate the leaf schematics and the integrator netlists (`make drafts`) |
| signoff | configurations (the converter, and the drawn integrator-1 core), the copy of the locked limits, pending list |
| tests | Tcl tests, their cases and the planted-fault patches |
| doc | design review, failure notes and plots |
