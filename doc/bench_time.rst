Bench run times
===============

Each bench that ``signoff`` runs is listed here at its first landing, with
the number of ngspice runs in one sign-off run and the time of one run on
one core. The sum, with the fault runs, must fit the sign-off slot of the
CI budget (35 minutes for both kits in parallel).

.. list-table::
   :header-rows: 1

   * - Bench
     - Analyses
     - Runs per sign-off run
     - Core seconds per run
     - Core seconds in all
   * - ``ota_ac`` (SKY130)
     - one operating point, four AC sweeps, one transient of 13 µs
       (two 0.3 V steps)
     - 3 corners, and 3 more for the fault ``ota_pair_shrunk``
     - 2.6 to 3.3
     - about 18

   * - ``ota_ac`` (SG13G2, schematic until the layout exists)
     - as on SKY130
     - 3 corners, and 3 more for the fault ``ota_pair_shrunk``
     - about 1
     - about 6

   * - ``int_step`` (SKY130, schematic until the layout exists)
     - two transients of 12 periods (93.75 µs) each, 24 periods in all
     - 20 mismatch samples at tt (``step_error``), 3 corners
       (``step_error_corners`` and ``supply_current`` share them), and 3
       more for the fault ``c2_extra_unit``: 26
     - 21 to 27, or about 1 per simulated period
     - about 620

   * - ``int_offset`` (SKY130, schematic until the layout exists)
     - two transients of 12 periods each, 24 periods in all
     - 20 mismatch samples at tt (``offset_factor_samples``), 3 corners
       (``offset_factor``), and 3 more for the fault ``ch_shorted``: 26
     - about 25, as ``int_step``
     - about 650

   * - ``int_trim`` (SKY130, schematic until the layout exists)
     - four transients of 12 periods each, 48 periods in all
     - 20 mismatch samples at tt (``step_error_trimmed``)
     - 43 to 53
     - about 1000

   * - ``clk_supply`` (SKY130, second deck of the ``int_step`` command)
     - one transient of one period of the clock generator alone, at the
       default tolerances
     - with every ``int_step`` run: 26
     - 9 to 10
     - about 250

   * - ``clk_gap`` (SKY130, schematic until the layout exists)
     - one transient of 3 periods (23.5 µs), the clock generator driving
       the idle integrator, default tolerances, steps of at most 0.2 ns
     - 3 corners, and 6 more for the faults ``eo_overlap`` and ``e_early``
     - 184 to 186 (20 to 35 with steps of up to 2 ns)
     - about 1700

   * - ``clk_drives_integrator`` (SKY130, schematic until the layouts exist)
     - two transients of 6 periods each, two integrators and the clock
       generator, at the tolerances of ``int_step``
     - 3 corners
     - about 630, or about 52 per simulated period
     - about 1900

   * - ideal step and offset benches (unit tests, not ``signoff``)
     - one transient of 21 periods, two copies of the circuit
     - about 40 in the unit tests, and 2 sessions of 20 seeds
     - 0.3 to 1.0, and about 15 per 20-seed session
     - about 60

The clock generator's logic is what costs: with its devices (176 in the form then measured) in a
circuit of the step bench every time point takes four to five times as
long, even with the generator unclocked and unpowered (135 s against 30 s
for a whole ``int_step`` run with the same 120,000 iterations, tt,
2026-12-25), and clocked at the step bench's tolerances it takes about 50 s
a period. The generator therefore runs in the step bench only in the short
deck ``clk_supply``, and ``clk_drives_integrator`` keeps to five periods
after the reset. The ``clk_gap``, ``clk_supply`` and
``clk_drives_integrator`` figures are wall times of single runs by
``nundrift.transistor`` on 2026-12-25 with up to seven runs at once on
8 cores; the steps of 0.2 ns in ``clk_gap`` place its edges to about
0.1 ns and cost a factor of about 6. In ``signoff run
signoff/nundrift_sky130.toml`` of 2026-12-25 with the final generator, and
other runs on the machine, the ``spec`` check took 1294 s and the seven
faults 647 s. The three ``clk_drives_integrator`` runs set the length of
``spec``, and the faults ``eo_overlap`` and ``e_early``, three ``clk_gap``
runs each on one core, that of ``faults``. The fault
``e_early_offset`` adds 3 ``int_offset`` runs to the 26 above.

The core seconds of ``ota_ac`` were measured by running the deck that
``signoff run`` left for each corner (extracted OTA, one thread) under
``/usr/bin/time`` on 2026-12-24, after the settling transient was added.
They are the user time of ngspice, model loading included; the transient
adds about 2 to 2.6 s to each run. Those of ``int_step`` are the user
time of single runs of the corner and crossing decks that ``signoff sim``
left on 2026-12-25 (21 to 27 s), and the 20 samples and the tt run of
``signoff sim signoff/nundrift_sky130.toml int_step --schematic`` took 9 min
2 s of user time in all. The tolerances that the step bench needs (gear,
reltol = 10⁻⁵, chgtol = 10⁻¹⁸ C) set that cost. A first form of the bench
with 20 periods a polarity and a second OTA in the transient for the gain
took 52 to 66 s a run on the schematic and about four times as long with
the extracted OTA, which would have taken 43 minutes of a two-core machine;
the second OTA now runs only in the unit test that needs the gain. On two
cores the 26 runs of each bench take about 5 minutes, 10 minutes for both
benches of the 35-minute sign-off slot. In ``signoff run`` of 2026-12-25
the ``spec`` check with both benches took 149 s and the four faults 45 s on
8 cores. The whole ``signoff run signoff/nundrift_sg13g2.toml`` of
2026-12-25 took 6 s of wall time with its fault. The ``int_trim`` figures are the ``signoff sim`` run at tt (43 s)
and a run of the same deck by ``nundrift.transistor`` (53 s) on
2026-12-25. The calibration tests (test_int_trim) add 52 step-bench runs
and one ``int_trim`` run to the unit tests, about 1400 core seconds.

Whole sign-off run
------------------

.. list-table::
   :header-rows: 1

   * - Run
     - Unit tests
     - Sign-off
     - Whole run
   * - ``.ci/run`` at commit 7e46912, before the unit tests were spread
       over the cores (410 unit tests on one core)
     - 6 min 2 s
     - about 10 s
     - 8 min 40 s
   * - ``make test`` in a fresh clone at commit 20aa0c4, unit tests over
       8 workers (409 tests)
     - 2 min 19 s
     - about 10 s
     - 4 min 20 s
   * - ``.ci/run`` on a fresh clone at commit 0a5e9ab, with the integrator
       and ``int_step`` (436 unit tests over 8 workers)
     - 2 min 30 s
     - about 2 min 20 s (``spec`` 75 s, ``faults`` 56 s)
     - 7 min 17 s
   * - ``.ci/run`` on a fresh clone at commit 2d8c61f, with ``int_offset``
       (446 unit tests over 8 workers)
     - 2 min 58 s
     - about 3 min 40 s (``spec`` 157 s, ``faults`` 54 s)
     - 9 min 11 s

   * - ``.ci/run`` on a fresh clone at commit 2572a3c, with ``int_trim``
       and the calibration tests (499 unit tests over 8 workers)
     - 5 min 19 s
     - about 4 min 40 s (``spec`` 254 s, ``faults`` 45 s)
     - 12 min 28 s

   * - ``.ci/run`` on a fresh clone at commit ca641e3, with the SG13G2 OTA
       and both kits' sign-off runs at once (514 unit tests over 8 workers)
     - 4 min 49 s
     - about 4 min 10 s for both runs (SKY130 ``spec`` 226 s and
       ``faults`` 46 s; SG13G2 ``spec`` 2 s and ``faults`` 3 s)
     - 11 min 32 s

   * - ``.ci/run`` on a fresh clone at commit 3e7cd5a, with the clock
       generator's benches and faults (570 unit tests over 8 workers)
     - 10 min 19 s
     - about 29 min for both runs (SKY130 ``spec`` 1139 s and ``faults``
       578 s; SG13G2 ``spec`` 2 s and ``faults`` 4 s)
     - 41 min 31 s

All runs are fresh clones with an empty HOME on a machine where ``nproc``
reports 8 cores, on 2026-12-25. The figures of the first run were reported
with the request to spread the unit tests and were not taken again. In the
working tree the unit tests took 6 min 40 s on one core at commit
7e46912, and 4 min 21 s over two workers and 2 min 27 s over eight at
commit 20aa0c4. With eight workers the unit tests last as long as their longest
test, the rebuild of the sizes file (about 130 s), and ``nundrift size``
adds about 2 min 30 s more to ``make test``.
