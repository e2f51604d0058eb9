Design review
=============

The architecture plan was reviewed before any block was designed, and
again after the first blocks were built on the schematic. Each later
departure from the plan was reviewed by a reviewer with no part in it.
Every table gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it. The figures and the reasoning are
in the design notes that the cells cite by section. A cover that is not
built yet stands in the pending list.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - With 100 fF units, three sigma of the increment was about 0.3 %
       (SKY130) and 0.5 % (SG13G2) against a 0.15 % share, since C1 and
       C3 are single units.
     - high
     - The unit is sized from matching, about 370 fF on SKY130 and
       440 fF on SG13G2, and the SG13G2 shares are rebalanced.
     - test_capacitors against a 200-seed Monte Carlo of the array;
       test_mim_mismatch_samples (Ideal-element models, Design-review
       cases); the 20-sample row ``step_error`` (Integrator sizing, Step
       bench). The layout half is pending.
   * - R2
     - The x switch's charge follows Vos and does not scale with 1/A, so
       γ/(k/A) falls under 0.667 at high gain.
     - high
     - A gain window (``ota_gain_max``); the switch charge in the charge
       model; the x switch a 0.63 µm NMOS without dummy (Review of the x
       switch).
     - ``offset_factor`` at every corner and the fault ``ch_shorted``;
       test_int_offset against the engine; test_numerical_floor_at_gain_3000
       (Integrator sizing, Offset; Reconstruction of the integrator, Op-amp
       input capacitance and switch charge).
   * - R3
     - Cp/Ch had no limit, and the offset ratio crosses 1.5 near
       Cp/Ch = 0.15.
     - medium
     - Cp at most 0.1·Ch with wiring and switch sides, held by the row
       ``ota_cp`` at 30 fF.
     - ``ota_cp`` on the extracted OTA at every corner;
       test_explicit_cp_against_the_engine and
       test_cp_term_is_not_the_plans (Ideal-element models,
       Design-review cases).
   * - R4
     - Sampled rows, ±Vs pairs, noise at fs and faults on sampled rows
       would overrun 60 minutes of CI.
     - high
     - Clock generator in its own cell, ideal phases in the integrator
       benches, at most 20 periods a polarity, faults on plain rows.
     - Bench run times, and R9 below.
   * - R5
     - ``step_error`` with samples runs at tt only, so slow and fast go
       unchecked.
     - high
     - The locked plain row ``step_error_corners`` at every corner.
     - Every sign-off run (Integrator sizing, Step bench). The layout
       half is pending.
   * - R6
     - e rising while a phase-2 switch on x is still closed moves x, and
       the offset ratio grows several times.
     - high
     - e rises after the fall of 1a and 2a, held at 5 ns by a row.
     - ``clk_e_order`` and ``clk_gap`` at every corner; the faults
       ``e_early`` and ``e_early_offset``; test_early_e_leaves_the_offset_window
       (Clock generator on SKY130, Operation and Faults).
   * - R7
     - The mux has a dead zone at ss, 1.62 V, -40 °C, and the NMOS that
       mends it hides the PMOS fault.
     - high
     - The mux is sized at that crossing, and a row at VDD - 0.2 V
       catches the missing PMOS.
     - Not built yet: the rows ``mux_ron_top`` and ``mux_slow_cold`` and
       the fault ``mux_pmos_removed`` come with the mux (pending).
   * - R8
     - The trim had no centre code: 25 units fell at code 7.5.
     - low
     - Code 8 gives exactly 25 units, with steps of 1/32 unit from -8 to
       +7.
     - test_trim_code_8_is_exactly_25_units, test_trim_codes and
       test_int_trim (Integrator sizing, Trim and calibration).

Findings of the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R9
     - The finished design needs about 156 core-minutes of sign-off on
       schematics, and about four times that with an extracted OTA, so it
       does not fit 60 minutes of CI on two cores.
     - high
     - A budget of 120 core-minutes for two cores, a lever table, and
       the extraction factor measured at each layout.
     - The wall time of ``.ci/run`` on a fresh clone on two cores at each
       landing that adds a bench, fault or layout; the finished-design sum
       (Bench run times). It does not fit yet (pending,
       ``unbuilt:check:ci_budget``).
   * - R10
     - The SG13G2 mux sized as one finger misses 1 kΩ at ss, 1.08 V,
       -40 °C once its layout draws narrow fingers.
     - medium
     - The mux is sized with the finger width that its layout draws.
     - Not built yet: the SG13G2 mux and its crossing row (pending).
   * - R11
     - A crossing row with passive corners in ``at`` keeps the corner's
       own passive models, and one without ``corners`` repeats at every
       corner.
     - medium
     - Crossing rows name their corner and a reason and hold only
       temperature and supply in ``at``; the passive crossings run in own
       decks.
     - The rows ``step_error_cold`` and ``offset_factor_cold`` (slow at
       -40 °C) in every sign-off run; the one-off crossings (Integrator
       sizing, Crossings).
   * - R12
     - A replay built as a command bench would receive only one extracted
       cell, and the other would silently be the schematic.
     - medium
     - The replay is a deck bench that instantiates both cells, and its
       post script refuses a cell from outside the run folder.
     - ``clk_drives_integrator`` and test_replay (Clock generator on
       SKY130, Replay against the co-simulation). The extracted run waits
       for the layouts (pending).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - A generator with e and o swapped, or with 1a falling together with
       1, passed every row, since no bench checked the order or let the
       generator drive the integrator.
     - high
     - A row on the quarter sequence, and a replay of the generator's
       phases into the step bench.
     - ``clk_sequence``, ``clk_drives_integrator`` and ``clk_drives_step``;
       test_clock_timing (Clock generator on SKY130, Results).
   * - 2
     - No row held the OTA with its output far from vref, so an OTA that
       clips early would pass.
     - medium
     - The OTA bench also holds the output 0.3 V under and over vref.
     - ``ota_gain_low`` and ``ota_gain_high`` at every corner (OTA on
       SKY130, Performance).

Review of the OTA topology
--------------------------

The OTA is a folded cascode instead of the plan's telescopic cascode (OTA
on SKY130, Choice of topology).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - T1
     - Cp read at 10 kHz missed the Miller part at the input drain.
     - high
     - Cp is read at 100 Hz, and the sizing bounds the folding node's
       swing.
     - ``ota_cp``; the bench test against a hand calculation.
   * - T2
     - Settling at slow used the whole quarter, and no row held it.
     - high
     - The tail is sized for slew, and the bench steps a follower by
       0.3 V both ways.
     - ``ota_settle_rise`` and ``ota_settle_fall`` at every corner.
   * - T3
     - The telescopic comparison rests on a probe deck that is not in the
       repository.
     - low
     - None: the study says that its table cannot be rerun and covers
       gain and range only.
     - Not covered (OTA on SKY130, Choice of topology).
   * - T4
     - The tail had little headroom at the lowest common mode at slow.
     - medium
     - The tail and reference mirrors work at gm/ID 18.
     - ``ota_settle_fall``; the cold crossing is listed (OTA on SKY130,
       Crossings outside the specification corners).
   * - T5
     - Figures in the study did not match the committed design.
     - low
     - The study was rewritten from named runs.
     - OTA on SKY130, Performance and After extraction.

Review of the reconstruction
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - V1
     - The model added the x switch's charge when it opened but never
       drew it when it closed, so the charge on x scaled with A.
     - high
     - The charge is drawn at the start of e and split at the start of o.
     - test_offset_ratio_with_cp_and_switch_charge,
       test_offset_limits_by_hand (Reconstruction of the integrator,
       Op-amp input capacitance and switch charge).
   * - V2
     - Most of the Cp term scales with the unit of C1, so a larger Ch
       does not shrink it.
     - medium
     - The model takes Ch in units, and the larger Ch is no longer named
       as a remedy.
     - test_cp_term_with_a_larger_ch (Integrator sizing).
   * - V3
     - The delays of equations (1) and (3) follow from the labelling, so
       they cannot confirm the clock reading.
     - low
     - The reading rests on equation (5) and the error terms.
     - test_clock_reading_e_before_o (Reconstruction of the integrator,
       Clock reading).

Review of the x switch
----------------------

The x switch is a 0.63 µm NMOS with no dummy instead of the smallest
switch with a half-size dummy (Integrator sizing, Design of the x switch).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - X1
     - A 0.42 µm switch hardly conducts at ss, 1.62 V, -40 °C, and the
       step error reached +5.3 % there.
     - high
     - The switch is 0.63 µm, set from bench runs and not by the
       settling rule.
     - The row ``step_error_cold`` (slow at -40 °C); test_x_switch_need_not_settle
       on the ideal model, which holds to 1 MΩ and misses at 200 MΩ
       (listed) (Integrator sizing, Settling of the x switch).
   * - X2
     - The offset ratio left the window in mismatch samples, with an OTA
       offset of 34 mV.
     - high
     - The OTA's pair is larger and its mirror and folding sources 4 µm
       long, for an input-referred offset sigma of 3.3 mV by the engine's
       estimate against the OTA target of 5 mV. The fast samples still
       miss (case O4).
     - The row ``ota_offset`` (sigma over 20 samples) and
       ``offset_factor_samples`` at tt, slow and fast (OTA on SKY130,
       Matching; Integrator sizing, Offset).
   * - X3
     - Each way of taking A failed somewhere: the follower mixes in the
       common-mode offset, a second OTA has its own mismatch, and the
       chord of a few millivolts divides by zero in one seed.
     - medium
     - A is taken across a 0.75 V step of vin at a fixed vcm, from two
       settled points at the ends of o, or else of e; a run whose points
       neither settled nor moved is void.
     - test_int_offset against a second OTA at the bench's levels, and
       the gain block run on given chords (Integrator sizing, Gain against
       a second OTA).
   * - X4
     - The engine's band (1.07 to 1.16) does not hold the bench at fast,
       where the ratio grows with the switch's width.
     - medium
     - None yet: the settled-charge model lacks the term, and the bench
       decides at fast.
     - Pending (``unbuilt:check:offset_engine_band``) with the fast
       figure (Integrator sizing, Design of the x switch).
   * - X5
     - At ss, 1.62 V, -40 °C the reset left 0.29 V across C2 when vout
       started high.
     - low
     - The reset is a transmission gate with its own inverter, sized at
       that crossing to clear C2 from either rail.
     - The rows ``reset_residue`` and ``reset_residue_cold``; the charge
       left as the reset opens is not held by a row (pending) (Integrator
       sizing, Reset).
   * - X6
     - The notes and the sizes file did not match the tree.
     - low
     - The notes follow the 0.63 µm switch.
     - Integrator sizing, Offset.

The reviewer found sound the channel charge scaled by width, the
feedthrough that depends on the op-amp input level, the offset ratio at
the crossings with a 0.42 µm switch, the sample times, the sign of γ, the
numerical floor, and mismatch kept across the two runs.

Review of the clock generator
-----------------------------

The generator has a reset pin that the plan's pin table lacks, and the
step bench takes its current from a deck of its own (Clock generator on
SKY130).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - G1
     - Released with ``clk`` high, both flops jumped from 00 to 11, and
       the first quarter was 1o.
     - high
     - The reset holds master and output at 0 and ends only at a fall of
       ``clk``.
     - test_reset_released_at_any_time.
   * - G2
     - ``rst`` and its release rule were written nowhere.
     - medium
     - Both are recorded.
     - Clock generator on SKY130, Ports and Operation.
   * - G3
     - ``clk_gap`` took steps of up to 2 ns and read the gaps up to 2 ns
       low; at 0.5 ns the counter skipped 2e.
     - medium
     - Steps of at most 0.2 ns; latches with keepers and a hold delay.
     - Clock generator on SKY130, Results and Load and time step of
       ``clk_gap``.
   * - G4
     - A stray pulse of e 25 ns before the fall of 1a passed the e-order
       rule.
     - medium
     - The rule looks from both edges.
     - test_stray_e_before_the_fall_of_1a_or_2a.
   * - G5
     - ``e_early`` also broke the o interlock, so ``clk_gap`` failed
       through the overlap instead.
     - medium
     - A row ``clk_e_order`` holds the e order alone.
     - The faults ``e_early`` and ``e_early_offset``.
   * - G6
     - The slope tolerance of ``clk_drives_integrator`` followed the data,
       and its floor and cause were not taken.
     - medium
     - The increment tolerance is tied to the budget; the floor and the
       cause are not taken.
     - Pending (``unbuilt:check:clk_drives_floor``).
   * - G7
     - The generator's separate current deck was not recorded, and the
       layout half of ``supply_current`` would never see it extracted.
     - medium
     - The step bench is a deck bench on both cells, and its post script
       runs the generator's deck on the run folder's netlist.
     - test_step_bench; the extracted run waits for the layout.

The reviewer found sound the decode of the Johnson counter, the
interlocks, the drivers' edges, the load capacitors of the current deck
and the ideal-phase half of ``e_early``. The gaps rest on the margin of
the delay lines with no mismatch run, and no bench holds the wiring
between the generator and the switches (pending,
``unbuilt:check:clk_mismatch_wiring``).

Cases of the offset work
------------------------

A random fault draw on the integrator schematic (seed 20261226) and the
sampled offset runs gave these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - O1
     - With the x switch removed, ``int_step`` stopped on a singular
       matrix, but ``offset_factor`` still read 1.069, 1.240 and 0.971 at
       tt, slow and fast.
     - high
     - The gain across a controlled output step (X3): the chord of the
       open-loop op-amp no longer cancels the fault's large γ.
     - The fault ``x_switch_removed`` on ``offset_factor_tt`` (Integrator
       sizing, Gain against a second OTA).
   * - O2
     - With the trim bit 2's pull-down to vref removed (``xsto2n``), that
       trim capacitor floats at code 8, and no row sees it.
     - low
     - None: the floating capacitor only takes 1/8 unit off the load of
       x, -0.032 % against -0.030 % at tt.
     - Listed as a survivor (pending, ``unbuilt:survivor:xsto2n_removed``).
   * - O3
     - At fast a mismatch sample stopped with "argument out of range for
       divide" in the gain chord.
     - medium
     - The gain no longer divides by a chord of a few millivolts (X3).
     - ``offset_factor_samples`` at fast; the gain block's test with a
       flat inverting input.
   * - O4
     - With the OTA sized for matching, 5 of 20 samples at fast still lie
       over 1.5 (up to 1.82). They move with the switches of Ch's bottom
       plate.
     - high
     - None that holds: narrower switches of Ch pass the samples but
       break the slow-cold step limit under mismatch (review S1).
     - ``offset_factor_samples`` at tt, slow and fast, listed as a miss at
       fast (Integrator sizing, Switches of Ch).

Review of the switches of Ch
----------------------------

To mend case O4, the switches of Ch's bottom plate were given a role of
their own at two kit minimum widths, 0.84 µm, against 1.49 µm from the
settling rule. A reviewer with no part in the change ran the slow-cold
crossing over samples and the mixed widths on 2026-12-25. The change was
withdrawn, and the switches keep the vref switch's 2.39 µm.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - S1
     - At 0.84 µm, 7 of 20 samples at ss, 1.62 V, -40 °C break the 1 %
       step limit (up to 42.5 %); 2.39 µm gave 0.964 % at most over those
       samples.
     - high
     - The change is withdrawn.
     - The run in Integrator sizing, Switches of Ch.
   * - S2
     - The design itself fails the 1 % limit in some slow-cold samples
       (1.340 % in one of 30), and no row runs samples there.
     - medium
     - None yet: a sampled crossing row costs about 460 core seconds.
     - Pending (``unbuilt:crossing:step_error_cold_samples``).
   * - S3
     - The notes blamed the switch from hb to x; narrowing it alone
       changes nothing, so the switch from hb to vref carries the effect.
     - medium
     - The notes say so, and that the mechanism is not found.
     - Integrator sizing, Switches of Ch.
   * - S4
     - The thin margins at 0.84 µm would not survive the 10 fF of wiring
       on the op-amp input (about +0.085 at fast).
     - medium
     - Withdrawn with S1.
     - None.
   * - S5
     - The notes mixed figures of both widths.
     - medium
     - The notes give the design's figures and the attempts apart.
     - Integrator sizing, Offset and Switches of Ch.
   * - S6
     - On SG13G2 the rule of two minimum widths gave 0.3 µm against the
       rule's 1.42 µm, untested.
     - low
     - Withdrawn with S1.
     - None.
   * - S7
     - The test pinned the width and made breaking the settling rule a
       requirement.
     - low
     - Withdrawn with S1.
     - None.
   * - S8
     - The change also resized the generator's e and o drivers with no
       clock run.
     - low
     - Withdrawn with S1; the drivers are as before.
     - ``clk_gap`` in every sign-off run.

The reviewer found sound the netlist writer, the role list and the sizes
reader of the change, and one unit as the settling load of these switches.

Review of the SG13G2 integrator
-------------------------------

The SG13G2 integrator departs from the plan in its x switch, a
transmission gate of two 0.225 µm devices where the plan has a minimal
NMOS, and its benches take the kit's input levels and solver tolerances
from a settings file of the kit. A reviewer with no part in the work read
the change, the probes and the crossing record and ran own probes on
2026-12-26. The table gives the findings and what became of them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - T20-1
     - At ss, 1.08 V, -40 °C the op-amp oscillated in 2o at about 75 MHz
       with 0.24 V peak to peak on x, since C1's bottom plate hangs on a
       near-threshold NMOS and vout carries tens of fF. The listed
       attempts had sampled the oscillation, not ranked the switches.
     - high
     - One unit from vout to vss; the crossing then gives -0.541 % and
       1.160.
     - The rows ``step_error_cold`` and ``offset_factor_cold`` (Integrator
       sizing, SG13G2 integrator, Output load).
   * - T20-2
     - The failing crossings were neither rows nor listed, and the
       pending list still called the integrator unbuilt.
     - medium
     - The slow-cold crossing became two rows, the fast-hot miss is
       listed, and the pending reasons follow the design.
     - The pending list.
   * - T20-3
     - The gate fails the offset at ff, 1.08 V, 125 °C (2.106) where the
       NMOS alone gives 1.309, so the choice rested on the corners alone.
     - medium
     - None that holds: the NMOS fails the slow and fast corners (1.59,
       1.65). The gate is recorded as a departure and the crossing is
       listed.
     - Pending (``unbuilt:crossing:sg13g2:offset_ff_1v08_125c``).
   * - T20-4
     - The step bench's void of a reversed run still printed its figures,
       since the increment kept its value.
     - medium
     - The increment is left undefined in a reversed run.
     - test_int_step, the deck's arithmetic on reversed slopes.
   * - T20-5
     - The trim bench took the magnitude of the increments, so a reversed
       integrator read at full size.
     - low
     - The same rule as the step bench, at code 8 and at the calibrated
       code.
     - No test of the trim deck's rule yet.
   * - T20-6
     - The slope reads lie at the end of 2a's falling edge, where vout is
       11 to 20 mV off its settled value on SG13G2.
     - low
     - None yet: reads 3 ns earlier left the SG13G2 offset samples
       unchanged, and the decks are shared with SKY130, whose figures
       would move.
     - Pending (``unbuilt:check:slope_read_instant``).

The reviewer found sound the gate's netlist and charge count, the bench
settings and their checks, the tolerances at the fast-hot crossing, the
op-amp's operating point at the slow-cold crossing, the shared ideal
phases, the offset bench's gain points and the division by the measured
levels.
