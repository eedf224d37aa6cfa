Crossing corners
================

The four sign-off corners pair fast devices with a high supply and low passives, and slow devices with
a low supply and high passives. The supply and temperature ranges of the specification allow other
pairings, and each block's shortest bench was run once at four of them. The corners are added to the
project's configuration by benches/crossings.toml, which includes signoff/antova.toml and so reuses
its benches and rows. It is kept out of signoff/ because CI runs every configuration there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 85
     - low
   * - ff_cold
     - ff
     - 1.98
     - -20
     - low
   * - ss_cold_passives_low
     - ss
     - 1.62
     - -20
     - low
   * - ff_hot_passives_high
     - ff
     - 1.98
     - 85
     - high

The figures below come from one run of ``make crossings JOBS=2``, which runs
``signoff sim benches/crossings.toml ota1_ac ota2_ac int1_step comp_offset ota1_offset ota2_offset
clkgen_check logic_cosim --corner ff_hot_low_supply,ff_cold,ss_cold_passives_low,ff_hot_passives_high
--samples 0``. The OTA1 and integrator-1 figures come from the extracted integrator-1 core, the
others from the schematic, and the offset benches run without mismatch.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - ff_hot_low_supply
     - ff_cold
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - OTA1 DC gain (dB)
     - ota1_gain, at least 60
     - 62.39
     - 67.23
     - 65.01
     - 68.59
   * - OTA1 phase margin (deg)
     - ota1_pm, at least 60
     - 71.68
     - 72.14
     - 69.79
     - 73.36
   * - OTA1 common-mode phase margin (deg)
     - ota1_cm_pm, at least 45
     - 90.94
     - 91.87
     - 92.22
     - 92.19
   * - OTA1 tail drain-source voltage (V)
     - none
     - 0.907
     - 1.099
     - 0.612
     - 1.135
   * - OTA2 DC gain (dB)
     - none
     - 60.32
     - 65.66
     - 63.37
     - 67.41
   * - OTA2 phase margin (deg)
     - ota2_pm, at least 60
     - 74.77
     - 75.75
     - 73.08
     - 78.62
   * - OTA2 common-mode phase margin (deg)
     - ota2_cm_pm, at least 45
     - 78.98
     - 80.31
     - 80.31
     - 79.76
   * - OTA2 tail drain-source voltage (V)
     - none
     - 0.823
     - 1.031
     - 0.550
     - 1.050
   * - Integrator-1 settling (ns)
     - int1_settling, at most 20
     - 16.10
     - 11.94
     - 16.75
     - 14.53
   * - Comparator trip error, nominal (mV)
     - none (comp_offset judges sigma at tt)
     - -9.35
     - 19.05
     - -24.75
     - 13.55
   * - OTA1 offset, nominal (mV)
     - none (ota1_offset judges sigma at tt)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - OTA1 output common mode (V)
     - none
     - 0.812
     - 0.801
     - 0.798
     - 0.804
   * - OTA2 offset, nominal (mV)
     - none (ota2_offset judges sigma at tt)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - OTA2 output common mode (V)
     - none
     - 0.822
     - 0.803
     - 0.790
     - 0.817
   * - Clock gap, phi1 to phi2 (ns)
     - clock_gap_12, 1 to 3
     - 1.551
     - 1.023
     - 2.268
     - 1.104
   * - Clock gap, phi2 to phi1 (ns)
     - clock_gap_21, 1 to 3
     - 1.568
     - 1.036
     - 2.293
     - 1.117
   * - Reset inside phi1
     - reset_outside_phi1, 0
     - 0
     - 0
     - 0
     - 0
   * - Logic word errors
     - logic_words, 0
     - 0
     - 0
     - 0
     - 0

Every row holds at every crossing corner, and no block stopped working. The thinnest margins are
the clock gaps at ff_cold, 23 ps and 36 ps above the 1 ns limit and about 0.08 ns less than at ff_hot.
The OTA1 gain at ff_hot_low_supply, 2.4 dB above its limit, is the lowest of any corner run so far,
and the slowest integrator-1 settling, 16.75 ns at ss_cold_passives_low, leaves 3.25 ns to its limit.

The comparator's nominal trip error follows the common-mode difference between V1, which sits at VCM,
and the ladder taps, which scale with the supply. At 1.62 V the ladder threshold is already 20 mV
below its 0.2 V at 1.8 V, and the trip lies a further 24.75 mV below it at ss_cold_passives_low
(24.65 mV at ss_cold). With three sigma of mismatch (23.3 mV from the 7.78 mV sigma at tt) the
stage-1 threshold error reaches 68 mV, 1 mV beyond the 67 mV that stage 2 tolerates before its range is
exceeded. No row judges this sum.
