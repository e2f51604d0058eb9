Design review
=============

The architecture plan was reviewed before any block was designed. The
findings, their fixes and the test or run that covers each are kept here in
the project's terms. A finding whose cover is not built yet names the step
of the plan (Order of work) that builds it, and its parts stand in the
pending list until then.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R1
     - Random mismatch of the MIM units was under-budgeted. C1 and C3 are
       single units, so the increment's sigma is 1.44 times the unit's, and
       100 fF units gave about 0.3 % (SKY130) and 0.5 % (SG13G2) at three
       sigma against a 0.15 % share.
     - high
     - The unit is sized from matching (about 370 fF on SKY130, 440 fF on
       SG13G2); on SG13G2 the random share rises to 0.25 % and the
       systematic share falls to 0.20 %. The engine also prints the yield
       under the older SKY130 mismatch figure.
     - Unit test of the capacitor sizing (test_capacitors): the engine's
       increment sigma against a 200-seed ngspice Monte Carlo of C1, C3
       and the 25 units of C2 made from the kit's own MIM models, within
       20 % on both kits (1.07 and 1.05 times in the run of 2026-12-24).
       The Monte Carlo measures each capacitor of the array. The ideal
       integrator deck with the kits' MIM devices, mismatch on and 20
       seeds, prints the step error of every sample
       (test_mim_mismatch_samples; Ideal-element models). ``nundrift size`` prints the step-error
       yield under the older SKY130 figure. The 20-sample ``step_error``
       row holds the transistor-level schematic in every sign-off run
       (``step_error/schematic``); in ``signoff sim ... int_step
       --schematic`` of 2026-12-25 the samples gave 0.004 % to 0.176 % in
       magnitude, sigma 0.059 % (Integrator sizing, Step bench). The
       layout half is pending.
   * - R2
     - The offset row fails at high OTA gain. The charge of the switch
       between x and the OTA input follows Vos and does not scale with 1/A,
       so γ/(k/A) ≈ 1 + Cp/Ch ± A·Cq/((1+k)·Ch) falls under 0.667 when A is
       large.
     - high
     - The OTA gain has a window, not only a floor. Until the engine gives
       A_max, the OTA is held at 52 dB or less at every corner. The offset
       budget and the switch measures (NMOS switch with a half-size
       dummy, larger Ch) come with the integrator.
     - Project row ``ota_gain_max`` (at most 52 dB, every corner, extracted
       OTA) in the SKY130 sign-off run. The accepted charge model carries Cp
       and the x switch's charge (Reconstruction of the integrator, Op-amp
       input capacitance and switch charge): γ/(k/A) = 1 + 3.04·Cp/Ch +
       2.08·Cq_x/Ch - 2.92·A·Cq_op/Ch at k = 1/25 with Ch of one unit. The
       term that scales with A comes from the charge left on the op-amp
       side after the dummy, not from the charge left on x.
       ``nundrift size`` prints the terms, A_max and Cp_max (Integrator
       sizing). The transistor-level offset bench ``int_offset`` showed
       that the x switch leaves almost all of its channel charge on x, so
       the half-size dummy over-compensated (γ/(k/A) 2.30 at tt). The x
       switch is now 0.63 µm with no dummy, a change of the plan reviewed
       below (Review of the x switch). ``offset_factor/schematic`` holds
       in every sign-off run (1.027, 0.915 and 1.332 at tt, slow and fast
       in ``signoff run`` of 2026-12-25), the engine's prediction agrees
       with the bench within 25 % at tt (test_int_offset), and the fault
       ``ch_shorted`` is caught. The 20-sample project row misses with one
       sample at 1.682 (pending). The ideal offset bench at A = 3000
       follows the model to 0.004·k/A (test_numerical_floor_at_gain_3000),
       and the transistor-level bench's floor is 0.022·k/A at slow
       (Integrator sizing, Offset). The ideal bench's switch-charge
       source agrees with the model at A = 100 and not at 316 and 1000
       (listed miss).
   * - R3
     - Cp/Ch had no limit. The offset ratio crosses 1.5 near Cp/Ch = 0.15,
       and long input devices alone can carry 40 fF.
     - medium
     - Cp at most 0.1·Ch, wiring and switch sides included. Until Ch is
       sized, the OTA input capacitance is held at 30 fF or less.
     - Project row ``ota_cp`` (``cp_ff`` of the OTA bench on the extracted
       netlist, every corner). The accepted charge model gives Cp a
       coefficient of 3.04 at k = 1/25 with Ch of one unit, not 1 (1.96
       per unit of C1 and 1.00 per Ch), so the limit that keeps the whole
       budget is Cp = 36 fF with no switch charge, about 0.1·Ch as
       planned. The ideal-element benches with Cp of 0, 10, 20 and 40 fF
       agree with the model within 0.1 % and confirm the coefficient
       (test_explicit_cp_against_the_engine, test_cp_term_is_not_the_plans).
       On the transistor-level schematic at tt the offset bench gives
       1.030 against 1.062 from the engine with the OTA's 8.8 fF and none
       of the x switch's charge on the op-amp side (test_int_offset, run
       of 2026-12-25).
   * - R4
     - CI would overrun 60 minutes with sampled rows, ±Vs pairs, noise at
       fs and faults re-running sampled rows.
     - high
     - Clock generator as its own cell, ideal phases in integrator
       benches, at most 20 periods per polarity, faults aimed at plain
       rows, and a measured bench-time table.
     - The bench-time table (Bench run times) with the OTA bench, the
       step bench ``int_step`` (26 runs a sign-off run, 52 to 66 core
       seconds each, measured 2026-12-25) and the wall times of the unit
       tests and of the whole ``.ci/run`` before and after the unit tests
       were spread over the cores. The clock generator has its own benches
       there; with its logic in a step-bench circuit each step run took
       four to five times as long, so the step bench counts its current
       from a separate one-period deck.
   * - R5
     - A row with samples runs at the typical corner only, so
       ``step_error`` alone leaves slow and fast unchecked.
     - high
     - The locked plain row ``step_error_corners`` holds the same figure
       and limit at every corner.
     - Every sign-off run holds ``step_error_corners/schematic`` at tt,
       slow and fast on the transistor-level schematic (-0.040 %, -0.055 %
       and +0.036 % in ``signoff sim`` of 2026-12-25). The layout half is
       pending until the integrator layout exists.
   * - R6
     - The clock order around the overlapping phases was not constrained.
       If e rises while a phase-2 switch on x is still closed, charge
       sharing moves x and the offset ratio grows several times.
     - high
     - The rise of e is derived from the fall of 1a and 2a, and a project
       row holds at least 5 ns from that fall to the rise of e. The
       integrator benches use the same timing.
     - The edge-order study of the reconstructed circuit (Reconstruction
       of the integrator, Phase edges whose order matters; unit test
       test_edges_whose_order_matters). In the accepted circuit the order
       that the non-overlap does not give is at 1o to 2e: the phase-1
       switch that samples the output on C3 must open before e closes.
       On the ideal model an e rising 2 ns before 1a and 2a fall moves
       γ/(k/A) from 0.98 to 94.6 (test_early_e_leaves_the_offset_window,
       with a clock that the test writes from its own cases; the
       product's clock has the design's timing only).
       In the clock generator the rise of e waits for the delayed fall of o
       and of the outgoing 1a or 2a (Clock generator on SKY130,
       Operation). The row ``clk_e_order`` holds that order, and
       ``clk_gap`` holds it with the non-overlap gaps, at tt, slow and fast
       on the schematic: 10.59 ns and 9.92 ns at least, at fast, in
       ``signoff run signoff/nundrift_sky130.toml`` of 2026-12-25 with the
       final design. The fault ``e_early`` makes e rise 0.27 to 0.47 ns
       before 1a or 2a has fallen and fails ``clk_e_order`` at every corner
       in that run. The same patch gives the ideal phases of the integrator
       benches an e 2 ns before 1a or 2a starts to fall, and the fault
       ``e_early_offset`` then fails ``offset_factor`` with γ/(k/A) of 12.8
       to 30.8. The layout half of the rows waits for the generator's
       layout (pending).
   * - R7
     - The mux has a dead zone at slow and cold. At ss, 1.62 V, -40 °C the
       body-affected thresholds exceed the gate drive, and the NMOS needed
       there passes mid-rail alone, which hides the fault that removes the
       PMOS.
     - high
     - The mux is sized at ss, 1.62 V, -40 °C and keeps that corner for its
       rows. The PMOS fault is caught by a row at VDD - 0.2 V, where only
       the PMOS conducts.
     - Not built yet. Input mux step: rows ``mux_ron_top`` and
       ``mux_slow_cold`` and the fault ``mux_pmos_removed`` (pending).
   * - R8
     - The trim had no centre code. With 15 steps of 1/16 unit centred on
       25 units, 25 units fell at code 7.5.
     - low
     - Code 8 gives exactly 25 units, with a step of 1/32 unit and a range
       of -8 to +7 steps.
     - The trim plan of the sizing (24.75 fixed units and bits of 1/32 to
       1/4 unit); the unit test asserts that code 8 gives exactly 25 units
       and an error under 0.01 % of the finite-gain error
       (test_trim_code_8_is_exactly_25_units). All 16 codes on the ideal
       model follow the engine, and code 8 equals the finite-gain error to
       10⁻⁶ (test_trim_codes). At transistor level code 8 gives the step
       error of a plain 25-unit C2 within 0.004 %, and the calibration
       picks the best code of a 16-code sweep on C2 errors planted at
       +0.6 %, -0.5 % and between codes 9 and 10 (test_int_trim); three
       more cases ran once outside CI (integrator sizing notes, Trim and
       calibration).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Finding
     - Fix
     - Covered by
   * - 1
     - No row checks the phase order of the clock generator, and the
       generator never drives the integrator in any bench. A generator
       with e and o swapped, or with 1a falling together with 1, passes
       every row and loses the offset compensation or the bottom-plate
       sampling.
     - The clock-generator bench checks the four-quarter sequence and the
       1a/2a advance at every corner, and a project row runs the extracted
       clock generator driving the integrator for a few periods against
       the ideal-phase run.
     - Rows ``clk_sequence`` (0 quarters out of order at tt, slow and
       fast) and ``clk_drives_integrator`` with ``clk_drives_step`` (the
       generator's schematic drives the integrator's schematic for five
       periods: slopes within 0.35 to 0.71 % and increments within 0.022
       to 0.071 % of the ideal-phase run) in ``signoff run
       signoff/nundrift_sky130.toml`` of 2026-12-25. The clock tool's own
       cases show e and o swapped (11 quarters out of order) and 1a falling
       after 1 (a negative advance, counted) (test_clock_timing). The
       extracted generator waits for its layout (pending).
   * - 2
     - No row tested the OTA with its output more than about 30 mV from
       vref, because the step and offset benches move the output little
       and ``ota_gain`` holds it at vref. An OTA that clips early would
       pass.
     - The OTA bench also holds the output at vref - 0.3 V and
       vref + 0.3 V with a DC source in series with the feedback
       inductor, and prints the gain at each end.
     - Project rows ``ota_gain_low`` and ``ota_gain_high`` (at least 40 dB,
       every corner, extracted OTA) in the SKY130 sign-off run.

Review of the OTA topology
--------------------------

The OTA departs from the plan: a folded cascode instead of the telescopic
cascode that the plan names for SKY130 (see the OTA study, Choice of
topology). The change was reviewed by a reviewer with no part in the OTA
design, against the first committed sizing. Its findings and what became of
them:

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - T1
     - The input capacitance was read at 10 kHz, where the 10 pF load still
       held the output and the folding node down; the Miller part across
       the input drain had not reached its low-frequency value, so Cp read
       low.
     - high
     - The bench reads Cp at 100 Hz. The PMOS cascodes are 1 µm long, so
       that the folding node swings little, and the sizing rejects a
       candidate whose estimated swing exceeds 4 times the input.
     - Project row ``ota_cp`` on the extracted netlist, every corner; the
       unit test of the bench compares Cp at 100 Hz with a hand calculation
       from the operating point.
   * - T2
     - Settling to 0.05 % at the slow corner used the whole quarter period,
       and no row held it.
     - high
     - The tail is sized for slew as well as unity-gain frequency (8 µA);
       the bias branches run at 1 µA to keep the supply inside 25 µA; the
       bench steps a unity follower by 0.3 V up and down.
     - Project rows ``ota_settle_rise`` and ``ota_settle_fall`` (at most
       1.9 µs, every corner, extracted OTA). The integrator's own feedback
       factor and load are checked by its step benches (pending).
   * - T3
     - The telescopic comparison rests on a probe deck that is not in the
       repository, and it compared gain only.
     - low
     - None in this issue: the study now says plainly that the table cannot
       be rerun and covers gain and output range only.
     - Not covered; a listed miss of the OTA issue.
   * - T4
     - At the lowest input common mode of the settling step the tail has
       little headroom at the slow corner.
     - medium
     - The tail and reference mirrors work at gm/ID 18 instead of 12. The
       slow falling step settles in 1.87 µs after extraction. At ss,
       1.62 V, -40 °C, outside the specification's corners, it takes
       2.97 µs.
     - Rows ``ota_settle_fall`` at the three corners; the cold crossing is
       recorded in the OTA study and is left to the integrator benches,
       whose input stays at vref.
   * - T5
     - Several figures in the OTA study did not match the committed design
       (folding-node swing, currents, Cp).
     - low
     - The study was rewritten from the sizing run and the sign-off run of
       the committed design, each named with its date.
     - The OTA study, Performance and After extraction.

Review of the reconstruction
----------------------------

The reconstructed circuits, the charge model and the integrator sizing
were reviewed by a reviewer with no part in them, who reran the cases with
an own time-domain model of the accepted circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - V1
     - The x switch's charge was added to x when the switch opened but
       never drawn when it closed, which made the charge on x scale with A
       (-1.96·A·Cq/Ch). With the closing charge drawn from the joined node
       the charge on x costs only about 2·Cq_x/Ch, and the term that
       scales with A comes from the charge left on the op-amp side.
     - high
     - The model draws the channel charge at the start of e and splits it
       at the start of o; the sizing budgets a split of 30/70 to 70/30
       with the half-size dummy.
     - test_offset_ratio_with_cp_and_switch_charge,
       test_offset_limits_by_hand; Reconstruction of the integrator, Op-amp
       input capacitance and switch charge.
   * - V2
     - The Cp and switch terms were written per Ch, but most of the Cp
       term scales with the unit of C1, so a larger Ch does not shrink it
       as the notes said, and it raises the finite-gain error.
     - medium
     - The model takes Ch in units; the notes give the split of the Cp
       coefficient and drop the larger Ch as a remedy.
     - test_cp_term_with_a_larger_ch; Integrator sizing.
   * - V3
     - The delays of equations (1) and (3) follow from the labelling
       convention, so they cannot confirm the clock reading by
       themselves.
     - low
     - The clock reading rests on equation (5) and the error terms with
       each order; the notes say so.
     - test_clock_reading_e_before_o; Reconstruction of the integrator,
       Clock reading.

Review of the x switch
----------------------

The x switch departs from the plan: 0.63 µm with no dummy instead of the
smallest NMOS that settles in time with a half-size antiphase dummy (see
Integrator sizing, Offset). The change was reviewed by a reviewer with no
part in it, first against a 0.42 µm switch, with own ngspice runs of the
schematic at corners, crossings and mismatch seeds on 2026-12-25. Its
findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - X1
     - A 0.42 µm switch does not settle at ss, 1.62 V and low
       temperature (5.62 MΩ at mid-rail). The step error reached +5.3 % at
       -40 °C, -1.12 % at 0 °C and -8.4 % in one mismatch seed at 27 °C.
       x is 0.56 to 0.82 V from the op-amp input when e closes, since the
       op-amp runs open loop in the gap before e, so x does not move
       little.
     - high
     - The switch is 0.63 µm (1.5 kit minimum widths), which gives
       -0.053 % at -40 °C and -0.105 % at 0 °C. It still breaks the
       engine's settling rule by 4.2 times (674 kΩ), and its width is a
       constant set from the bench runs, not a rule.
     - The crossings in Integrator sizing. The settling rule for x and
       a crossing row at ss, 1.62 V, -40 °C and 0 °C are not built
       (pending).
   * - X2
     - The offset ratio leaves the window in mismatch samples at tt
       (1.64 in one seed with an OTA offset of 34 mV, whichever gain is
       used).
     - high
     - None yet; it needs a lower OTA offset (longer mirror devices) or
       a cancellation of the term that grows with it.
     - ``offset_factor_samples/schematic`` listed as a miss with 1.682
       in one of 20 samples (pending).
   * - X3
     - Each way of taking A has a fault: the follower mixes in the
       common-mode offset change and has not settled at the slow-cold
       crossing; a second OTA has its own mismatch; the chord of the
       integrator's own op-amp spans only 0.4 to 4 mV, gives 308 and 154
       in the two runs at the slow-cold crossing, and divides by zero in
       one seed with Vos of 10 mV.
     - medium
     - The bench keeps the chord at Vos = 50 mV, and its comment gives
       the real span. A gain taken at a fixed input common mode with a
       controlled output step and a check that the points have settled
       is not built.
     - Pending (unbuilt:check:offset_gain).
   * - X4
     - The engine's band does not hold the transistor figures: the ratio
       at fast grows with the switch's width, which the op-amp-side term
       (it can only lower the ratio) does not model, and the sizes file
       printed only one end of the band. The fast figure, 1.332, is
       0.332 from 1, over the design budget of 0.3.
     - medium
     - The notes give the band (1.07 to 1.16) and say that at fast the
       engine is a guide and the bench decides.
     - Integrator sizing, Offset; pending (unbuilt:check:offset_engine_band).
   * - X5
     - At ss, 1.62 V, -40 °C the reset does not clear C2 when vout starts
       high (0.29 V left across it with the 0.63 µm switch). This was so
       before the change.
     - low
     - None yet.
     - Pending (unbuilt:crossing:reset_ss_1v62_m40c).
   * - X6
     - The notes and the sizes file did not match the tree, and the
       departure from the plan was not recorded.
     - low
     - The notes were brought to the 0.63 µm switch and record the
       decision here and in Integrator sizing.
     - This table; Integrator sizing, Offset.

The reviewer found sound: the channel charge scaled by width (within 2 % of
the kit's AC probe at the worst corner), clock feedthrough that depends on
the op-amp input level (0.02 of the ratio at fast), the offset ratio at the
crossings with a 0.42 µm switch, the sample times and the sign of γ, the
numerical floor (1.1 % of the ratio at fast, under 0.1 % at tt), mismatch
kept across the two runs, and the netlist writer's and sizes reader's
handling of the dummy.

Review of the clock generator
-----------------------------

The clock generator departs from the plan in two ways: it has a reset pin,
which the plan's pin table does not list, and the step bench takes the
generator's current from a deck of its own instead of a short run inside
the step deck (see Clock generator on SKY130). The generator and both
changes were reviewed by a reviewer with no part in them, with own runs of
``clk_gap``, ``clk_drives_integrator`` and ``int_offset`` on copies, the
two fault patches and a made-up waveform, on 2026-12-25. Its findings and
what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - G1
     - The reset held the masters at 1 and the outputs at 0. Released
       with ``clk`` high, both flops jumped from 00 to 11 at once, 1e was
       skipped and the first quarter was 1o (10 quarters out of order).
     - high
     - The reset holds master and output at 0, and a flop on the fall of
       ``clk`` ends the reset only at a fall of ``clk``.
     - test_reset_released_at_any_time: released with ``clk`` high, and
       0.2 ns before and after a rise, every case starts with 1e.
   * - G2
     - ``rst`` is not in the plan's pin table, and nothing says what
       drives it or when it may be released.
     - medium
     - The pin and its rule (released at any time, 1e starts at the first
       rise of ``clk`` after the next fall) are recorded in the clock
       generator notes and here.
     - Clock generator on SKY130, Ports and Operation.
   * - G3
     - ``clk_gap`` took steps of up to 2 ns, so the gated edges were
       placed to about 2 ns and the gaps read up to 2 ns low.
     - medium
     - The bench takes steps of at most 0.2 ns. While the step sizes were
       probed, a run at 0.5 ns showed the counter skipping 2e: at a rise
       of ``clk`` a slave opened while its own feedback still drove it,
       and the new state ran back into the master. The latches now keep
       their state through long-channel keepers, each counter flop takes
       its data through a hold delay, and the clock buffer is stronger.
     - The sequence is right at steps of 2, 0.5 and 0.2 ns at fast, and at
       0.2 ns at tt and slow (runs of 2026-12-25, Clock generator on
       SKY130, Results).
   * - G4
     - The e-order rule looked only from each fall of 1a or 2a to the
       nearest rise of e, so a stray pulse of e 25 ns before the fall
       passed.
     - medium
     - The rule also looks from every rise of e to the nearest fall of 1a
       or 2a.
     - test_stray_e_before_the_fall_of_1a_or_2a (-25.8 ns).
   * - G5
     - ``e_early`` also removes the o interlock, so ``clk_gap`` fails
       through the e/o overlap even if the e-order measurement were
       broken, and e leads by 0.41 ns at tt, not 2 ns.
     - medium
     - A row ``clk_e_order`` holds the e-order part alone, and the fault
       aims at it. On the generator e cannot be put 2 ns ahead while o and
       the outgoing advanced phase fall together from the counter; the
       2 ns lead is on the ideal phases, where the offset row fails.
     - The fault ``e_early`` on ``clk_e_order`` and ``e_early_offset`` on
       ``offset_factor`` in every sign-off run.
   * - G6
     - The 1 % slope tolerance of ``clk_drives_integrator`` was set from
       the data and tied to no budget; the bench's numerical floor and the
       cause of the shift (edge rates or the longer advance) were not
       taken.
     - medium
     - The increment tolerance is tied to the charge-injection share of
       the step-error budget; the slope tolerance is stated in
       input-referred terms with the note that it followed the first run.
     - Floor and cause not taken (pending, unbuilt:check:clk_drives_floor).
   * - G7
     - The separate deck of the generator's current is not recorded as a
       departure, and the layout half of ``supply_current`` would never
       see an extracted generator.
     - medium
     - Recorded here, under R4 and in the notes. The step bench is a deck
       bench that instantiates the integrator and the generator, and its
       post script runs the generator's deck on the run folder's netlist,
       extracted once the layout exists.
     - The post script refuses a cell from outside the run folder
       (test_step_bench); the extracted run waits for the generator's
       layout.

The reviewer found sound: the decode of the Johnson counter (one literal
per counter bit in every gate), the interlocks, which all sense the output
nets, the drivers (10-90 % edges of at most 0.47 ns at slow), the load
capacitors of ``clk_supply.sp``, which a unit test holds to the integrator
netlist, the cost argument for the separate deck (135 s against 30 s a
step run), and the ideal-phase half of ``e_early`` (γ/(k/A) of 13.7 at
tt). It noted that the gaps rest on the margin of the 5 µm delay lines
(about 10 ns at fast against 5 ns) with no mismatch run, and that no bench
holds the wiring between the generator and the switches (pending,
unbuilt:check:clk_mismatch_wiring).
