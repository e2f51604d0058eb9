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

   * - ``int_step`` (SKY130, schematic until the layout exists)
     - two operating points, two transients of 21 periods (164 µs) each,
       42 periods in all
     - 20 mismatch samples at tt (``step_error``), 3 corners
       (``step_error_corners`` and ``supply_current`` share them), and 3
       more for the fault ``c2_extra_unit``: 26
     - 52 to 66, or 1.2 to 1.6 per simulated period
     - about 1,600

   * - ideal step and offset benches (unit tests, not ``signoff``)
     - one transient of 21 periods, two copies of the circuit
     - about 40 in the unit tests, and 2 sessions of 20 seeds
     - 0.3 to 1.0, and about 15 per 20-seed session
     - about 60

The core seconds of ``ota_ac`` were measured by running the deck that
``signoff run`` left for each corner (extracted OTA, one thread) under
``/usr/bin/time`` on 2026-12-24, after the settling transient was added.
They are the user time of ngspice, model loading included; the transient
adds about 2 to 2.6 s to each run. Those of ``int_step`` come from
``signoff sim signoff/nundrift_sky130.toml int_step --schematic`` on
2026-12-25 (20 samples and the tt run took 18 min 22 s of user time, 52 s a
run) and from single runs of the corner and crossing decks under
``/usr/bin/time`` (59 to 66 s). The tolerances that the step bench needs
(gear, reltol = 10⁻⁵, chgtol = 10⁻¹⁸ C) set that cost; reltol = 10⁻⁶ takes
about 110 s a run. On two cores the 26 runs take about 13 minutes of the
35-minute sign-off slot, which leaves about 20 minutes for the offset, trim
and clock benches of the next steps.

Whole sign-off run
------------------

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - ``signoff run signoff/nundrift_sky130.toml`` inside ``make test``
     - about 10 s
   * - ``.ci/run`` on a fresh clone with an empty HOME (installs, 410 unit
       tests, sizing, build, sign-off)
     - 5 min 25 s

Both figures come from the CI run of 2026-12-25 after the ideal-element
benches were added, on a machine where ``nproc`` reports 8 cores. The unit
tests take 3 min 42 s of it (the reconstruction search, the switch
sizing and the rebuild of the sizes file are the longest) and
``nundrift size`` about 90 s, of which the OTA takes 20 s and the switch
sizing about 50 s.
