Design review
=============

The plan was read against the specification before any circuit was drawn, and every fault found was
worked as a concrete failing case. The plan was then changed. The table gives each case, its severity,
the change and the test or run that shows it closed. Since the integrator-1 core was drawn, the benches
that contain it (ota1_ac, ota1_offset, int1_step and convert) simulate its extracted netlist. The model,
the ideal bench, the decimator benches and the flow are built, and every row that the cases below name
is judged in CI unless the case says otherwise. Later readings covered the landed converter (fourth
review) and the work beyond the specification, the shared reference bank and the third stage.

Serious
-------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R1
     - A word summed only the sixteen stage-2 decisions that drive the DAC. At +0.3086 V it gives 156
       against 157.4, and with ideal blocks the SNDR falls below 48 dB.
     - The word adds d2[17], latched on the final stage-2 state after phi2 of cycle 0 and registered
       in cycle 1.
     - Tcl test "word needs the final stage-2 decision" (design equation); Icarus test "decimator words
       against the design equation", whose first frame is d2[17] alone; logic_words row
       (logic_cosim, frame 1 needs d2[17]); ideal_levels and ideal_sqnr (ideal bench).
   * - B1
     - A threshold ladder across REFP and REFN drew 19 µA through the reference's source impedance,
       and +0.72 V read 11.5 LSB high at every corner.
     - The ladder hangs between VDD and VSS. REFP and REFN carry only DAC charge and the bench drives
       them through 100 Ω.
     - convert at every corner (function_typical, dc_codes) with those impedances.
   * - L1
     - A pfet_01v8 input pair at 0.5 V common mode needs its source near 1.78 V at ss and -20 C on a
       1.62 V supply, so the tail drops out and settling takes about 40 ns.
     - pfet_01v8_lvt input pair and PMOS cascodes at VCMI of about 0.4 V, with at least 0.15 V on the
       tail at ss_cold and ss_hot.
     - ota1_ac (prints tail_vds) and int1_step at ss_cold and ss_hot.
   * - L2
     - Standard-threshold transmission gates are 75 to 118 kΩ near mid-rail at ss_cold, so Cs1 keeps
       tens of millivolts of the previous DAC level.
     - LVT transmission gates sized at ss_cold for the input, the DAC short, the VCM switches and the
       Cs2 sampling switch.
     - int1_step (mid-rail and shorted transitions) at every corner; convert at ss_cold.
   * - L3
     - A reset in one phase through small standard switches left 160 mV on integrator 1 at ss_cold,
       12 LSB with a sign set by the previous frame.
     - Each reset spans two phases and shorts outputs and virtual grounds differentially through
       switches sized at ss_cold.
     - convert with the eight inputs in alternating sign order, at every corner (dc_codes).

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R2
     - An ideal sweep has 589 distinct codes, missing codes and backward steps, so 408 is no count of
       codes.
     - Levels are the full-scale span over the peak-to-peak ideal error band, and the staircase script
       judges error against the band.
     - Tcl test "ideal sweep stays within one step"; ideal_levels (ideal bench).
   * - R3
     - A StrongARM precharges when phi2 rises, just as the DAC reads its decision.
     - A NAND set-reset latch after each StrongARM holds the decision.
     - convert (function_typical).
   * - R4
     - RST and MASK change at the rising clock edge while phi2 falls a gate delay later.
     - Retiming in clkgen, amended by S1 and S3.
     - convert at ss_cold and ff_hot (v1_hold).
   * - R5
     - A nine-frame deck ends before the eighth input's word appears.
     - convert runs into cycle 2 of frame 9 and fails with fewer than eight words.
     - convert.
   * - B2, L4
     - OTA1 offset adds one for one, and a 20/1 pair gives about 7 mV at three sigma.
     - A budget line, and an input pair sized for 1 mV sigma.
     - ota1_offset row; ``make mismatch``, ten fixed seeds of convert at tt on the extracted core,
       recorded in doc/mismatch.rst.
   * - B3
     - The ratio line of the budget was taken as too small for a 25 fF unit of 0.83 % sigma. The kit's
       MIM model gives sw_mm_cmim / sqrt(area in µm²) with sw_mm_cmim = 0.0047, which is 0.13 % for a
       25 fF unit, so the 2 mV line is about six times too large and errs on the safe side.
     - 2 mV in the budget. The model takes three-sigma ratio errors with the worst signs, each sigma
       from the kit's mismatch coefficient and the units of the netlist.
     - model_sndr at every corner (model bench prints each ratio's sigma); agreement.
   * - L5
     - A CMFB driving the PMOS sources starts the output common mode near 0.42 V at ss_cold, and
       frame 0 errs by 7.4 LSB.
     - The CMFB drives the NMOS folding sinks.
     - startup row at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - S1
     - A reset retimed by a latch open in phi1 shorts V1 while stage 2 samples it in phi1 of cycle 0.
       d2[17] then equals -d1[16], the word errs by up to 2.8 LSB, and dc_codes can still pass.
     - RST is retimed on the falling edge of phi1 (see S3). MASK keeps its phi1-transparent latches.
     - v1_hold row (convert, every corner); logic_words.
   * - S2
     - No row held an OTA offset, although the 4 LSB limit counts offset before trim. OTA2's offset
       reaches the input as 0.22 of its value and was missing from the budget.
     - Budget lines for both offsets, and rows for each OTA from 30 fixed-seed samples. Stage 2 adds
       2.75 times the OTA2 offset to V2 in each of 16 cycles, and a d2 step of the word is 2 x 0.8 V /
       408 for 0.4 V of V2, so the offset reaches the input as 2 x 16 x 2.75 x (0.8 / 0.4) / 408 =
       0.43 of its value (the design equation with a 9 mV offset moves the mean code by 3.86 mV).
       The budget then holds 6.3 + 3 + 0.43 x 3 sigma against 12.5 mV, which sets OTA2's sigma at
       2.4 mV at most.
     - ota1_offset (sigma at most 1 mV) and ota2_offset (sigma at most 2.4 mV).
   * - S3
     - A single latch open while phi1 is low still passes a fast RST1 before phi1 rises and holds it
       through phi1 of cycle 0. The result depends on logic delay against the clock generator.
     - A phi1-transparent latch followed by a latch open while phi1 is low, a flip-flop on the falling
       edge of phi1. The bench changes the input at the falling clock edge of cycle 0.
     - v1_hold row at every corner; agreement at every corner.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - T1
     - Drawn as one flat leaf, the integrator-1 core has no place where ota1_ac can break the
       differential loop (pair gates against the Cf1 and switch net) or the common-mode loop (sink gates
       against the CMFB output).
     - int1_core brings out GATEP and GATEN apart from VGP and VGN, and CMGATE apart from CMC, each pair
       drawn as adjacent metal4 pins. spice/int1.spice joins each pair through 2 Ω and 1 fF, and ota1_ac
       probes between them with the core's own Cs1 and Cf1.
     - ota1_gain, ota1_pm and ota1_cm_pm on the extracted core at every corner (ota1_ac).
   * - T2
     - A gain row in the core's own configuration cannot run, because ota1_ac needs the bias cell, and
       capacitance-only extraction leaves DC gain unchanged.
     - The configuration int1_core has its own deck, int1_core_ac, with the core as its only cell and IB,
       VCMI and VCM from bench sources through their bench resistances. Its one row is ota1_pm.
     - ota1_pm, drc and lvs in the int1_core configuration at tt, ss_cold and ff_hot.
   * - T3
     - A planted fault in the drawn core's schematic never reaches a simulation, because the benches run
       the extraction and lvs fails first.
     - Both planted circuit faults sit outside the core, and the one that moves a model figure aims at
       model_sndr, whose bench runs in minutes, rather than at agreement, which reruns convert. The
       layout fault is a patch to the core's drawing script.
     - The circuit faults on the clock generator (reset_outside_phi1) and on Cr2 of integrator 2
       (model_sndr, 46.05 to 46.40 dB), and the layout fault on the core (lvs of int1_core).
   * - T4
     - ideal_levels must equal 408 exactly, and a swept error band reaches its full two steps only at
       the threshold ties u = k/8, where a stage state lands exactly on 1/2. A 1001-point sweep never
       reaches a tie and gives 411.3 levels.
     - The ideal script and the ideal bench sweep 4001 points, u = (i - 2000) / 2000, which contain
       every tie, and the quantizer decides +1 only for v > 1/2. The model reads each input exactly as
       written, so its ideal arithmetic reaches the ties too.
     - ideal_levels and ideal_sqnr (ideal bench), and the tests of the ideal script on 4001 and 1001
       points.
   * - T5
     - CI runs every configuration in signoff/, so one that adds the crossing corners would put their
       failing rows into CI.
     - The crossing corners live in benches/crossings.toml, which `make crossings` runs outside CI.
     - `make crossings`, recorded in doc/crossings.rst.

Fourth review
-------------

Three readings of the landed converter, each with small runs of its own, after every row of the
specification was met.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - U1
     - The model added a fixed 30 mV to every comparator trip, three sigma of the limit, where the
       comparator's own offset at the model's corner belongs. The fixed term sets most of the mismatch
       loss at ss_cold.
     - The model bench runs the comparator deck with fixed-seed mismatch at its own corner and takes
       three sigma of the simulated offset, which it prints.
     - model_sndr and model_sndr_stretch at every corner.
   * - U2
     - The thresholds came from a ladder across the supply, so they scaled with VDD and sat 80 mV from
       V1's common mode at 1.62 V, about 45 mV of trip shift at ss_cold. At ss_cold with passives low the
       stage-1 threshold error reached 68 mV against the 67 mV that stage 2 tolerates.
     - The per-column ladder is gone. The reference bank holds a ladder across the buffered REFP and
       REFN, centred on VCM, so the thresholds follow the reference in size and common mode.
     - The model's trip errors at every corner, model_sndr_stretch, and ``make crossings``.
   * - U3
     - REFP gives 140 to 217 fC a phi2, depending on the decisions and the input, from an ideal source.
       A row of columns shares that line, so a bright band pulls the reference of every column.
     - A reference bank shared by 64 columns, with its lines as kit metal and a bench of one transistor
       victim column against the charge of the 63 others.
     - bank_pm (refbank_ac), band_shift and bank_startup (bank) at every corner, and convert on the bank.
   * - U4
     - The input pair's p+ guard ring and the bias resistors' guard rings reached VSS only through the
       substrate, which lvs cannot see.
     - Metal all round each ring, strapped to VSS.
     - drc and lvs of int1_core, and every row on its extraction.
   * - U5
     - The drawn core cannot tile: its pins lie inside it, 32 % of its box is empty, and the loop-break
       pairs are joined only in spice/int1.spice.
     - The whole column drawn at one pitch, with rails through every leaf and the joins drawn.
     - Open. It follows the third stage, when the circuits of the column stand.

Minor:

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - U6
     - The noise estimate divided the whole phase-2 output noise by a1, while only the part that Cf1
       keeps carries into the next sample.
     - The model refers the noise through the charge that Cf1 keeps from one cycle to the next.
     - A seeded transient noise run against the estimate, recorded in doc/noise.rst; model_sndr.
   * - U7
     - Agreement compared eight DC codes that hardly depend on the parameters, and the transistor codes
       at tt were 0.5 % low against the model with no mechanism in the model.
     - convert also counts the per-cycle decisions that differ between transistors and model, and a block
       deck measures the stage-1 charge of the input path against the DAC path on the extracted core for
       the model, each over two cycles that end on the DAC level they start from, because a single step
       counts the bottom-plate wiring's coupling as gain; convert's model draws the charge of as many
       columns from the bank as its run puts on it (doc/design_failures.rst).
     - agreement at every corner, with decision_mismatches printed beside it.
   * - U8
     - The ideal bench printed equation_mismatches without a row, and the script's sine and the model's
       differed by half a cycle.
     - The row ideal_equation holds the mismatches at 0, and both sines start at the same phase.
     - ideal_equation, ideal_sqnr (ideal bench).
   * - U9
     - About a third of the column's 457 µA is overhead that a bank of columns could share.
     - The bank takes the thresholds and the reference buffers. The bias cell stays in the column.
     - power row, with the column's supply and its share of the bank printed apart.

Work beyond the specification
-----------------------------

One reading of the reference bank and third-stage plan against the landed converter, with the cascade,
level counts, worst-sign budgets, overrange and line drop computed from the plan's own equations.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - V1
     - A band shift of a quarter level cannot be read from integer codes, and rows at -FS and +FS draw
       the same charge because the DAC swaps REFP and REFN with the sign of d.
     - The victim sits at +0.72 V and is read below one level from its final stage-2 residue,
       408 u = N + 2 (v2[17] - d2[17]), against quiet (u = 0) and busy (u = 0.9) aggressors.
     - band_shift at every corner (bank).
   * - V2
     - A 0.1 mV bound on the data-dependent reference error at the far column needs 0.37 Ω of line and
       lies below the simulator's default resolution.
     - No row of its own. The bank bench prints the far column's reference error beside band_shift,
       models the lines as kit metal at a 20 µm pitch and runs at a RELTOL of 1e-5.
     - band_shift (bank), which prints far_ref_error_quiet_mv and far_ref_error_busy_mv.
   * - V3
     - Whether 62 dB is reachable in the high-resolution mode turned on the capacitor unit's sigma.
     - B3 amended to the kit's figure, which the model already uses.
     - model_sndr_high_resolution at every corner (model).
   * - V4
     - An 11-bit agreement row fails on today's 0.5 % gain of the transistor codes.
     - A block deck for the stage-1 charge of the input path against the DAC path feeds the model.
     - The model's input-path parameter; fine_agreement (convert_fine, tt).
   * - V5
     - Stage 3's power-down and wake-up at a mode change corrupt words that are flagged VALID.
     - Stage 3 stays biased until its last decision is latched, and the first word after a wake is not
       VALID.
     - decimator_bench (mode changes and wakes); the mode_change run of the modes target.
   * - V6
     - An overranged three-stage word reaches 8224 and would wrap past 8191.
     - The decimator saturates.
     - decimator_bench (frames near full scale on both sides).
   * - V7
     - The new benches add about 130 core-minutes to CI.
     - The bank bench runs a few frames. The third stage's converter runs at chosen corners in CI, the
       others in a recorded make target.
     - CI time, recorded in the README.
   * - V8
     - convert gave the bank 250 ns to start.
     - The bank's start-up is shown on its bench, and convert releases RSTN only once the bank has
       settled, printing how long it took.
     - bank_startup (refbank_ac); convert's bank_settle_ns.
   * - V9
     - OTA2 will drive Cs3 in phi1, which the ota2 rows do not judge, and scripts/sndr.tcl rejects words
       beyond ±512.
     - Integrator 2's hold and settling with that load, and wider words in the scripts.
     - convert_fast and convert_fine print v2_hold_mv; the script tests of the wider words.
   * - W5
     - comp_offset passed on one draw of the upper comparator at tt, read in one ramp direction. Both
       comparators over 120 seeds at ss_hot reach 10.6 mV.
     - Standard-vt input devices.
     - comp_offset at every corner, comp_sigma_upper and comp_sigma_lower.
   * - W6
     - CI ran past its 120 minutes on 8 cores: the locked comparator row's 120 samples delayed the
       long benches, and nested block decks raised the load.
     - Cr2 fault caught by a test; block decks simulated once a corner through a shared store;
       ngspice decks on one slot a core. CI of 456e505 took 98 minutes on 8 cores.
     - The README's CPU table; CI time.
