Bench run times
===============

CI may run on a machine of two cores and must end within 60 minutes, so its
budget is counted in core-minutes: 120 in all, of which 25 go to the
install and the sizing and build of both kits, 15 to the unit tests and own
checks, and 80 to the sign-off of both kits with every fault on extracted
netlists. This page gives the cost of every bench that ``signoff`` runs,
the unit tests, the factor that extraction adds and the sum for the
finished design of both kits.

Benches
-------

Core seconds are user and system time of ngspice on one core. The figures
before are those of commit 30434ef, the figures after those of the benches
as they now stand, measured on 2026-12-25 as given under each bench's
notes (integrator sizing, clock generator). Every run of a mismatch sample
costs what a corner run costs, less the generator's supply run where it is
left out.

.. list-table::
   :header-rows: 1

   * - Bench (SKY130, schematic)
     - Runs in one sign-off run, before and after
     - Core seconds a run, before and after
     - Core seconds in all, before and after
   * - ``ota_ac`` (extracted OTA, capacitance only)
     - 3 corners and 3 for the fault ``ota_pair_shrunk``: 6, 6
     - 2.6 to 3.3, unchanged
     - about 18, 18
   * - ``int_step``
     - 20 samples, 3 corners, 3 for ``c2_extra_unit``: 26; now 1 for
       the fault at tt: 24
     - 19.3 to 19.6 with ``clk_supply`` in every run; now about 15 in a
       sample (operating point 0.8, step runs 14.2) and 20 at a corner
       (``clk_supply`` 4.6)
     - about 505, 380
   * - ``int_offset``
     - 20 samples, 3 corners, 3 each for ``ch_shorted`` and
       ``e_early_offset``: 29; now 1 each at tt: 25
     - 13.7 to 15.0, unchanged
     - about 420, 360
   * - ``int_trim``
     - 20 samples, 20
     - 28.9 to 30.1; now about 15 at code 8 (two transients), about 30 at
       any other code (sample 8 at tt)
     - about 590, 315
   * - ``clk_gap``
     - 3 corners, 3 each for ``eo_overlap`` and ``e_early``: 9; now 1 each
       at tt: 5
     - 114 to 186 into the idle integrator; now 79 to 92 into the lumped
       gate loads
     - about 1,400, 430
   * - ``clk_drives_integrator``
     - 3 corners, 3
     - 510 to 583 (co-simulation of the generator and two integrators);
       now about 181 (record 73, ideal step run 15, replayed step run 90),
       45 more for the replayed offset run; the record measured 179 to 193
       on 2026-12-26, and 21 to 31 at its own tolerances, and the replayed
       step run takes about half at 1 mV (Clock generator, Record
       tolerances)
     - about 1,650, 545; about 535 with both
   * - sum
     -
     -
     - about 4,580, 2,050

SG13G2 integrator
-----------------

The SG13G2 integrator runs ``int_step`` and ``int_offset`` on the
schematic with the kit's bench settings (Integrator sizing, SG13G2
integrator). At reltol 10⁻⁶ and the SKY130 charge and truncation
tolerances a run took 50 to 65 core seconds, and at ss, 1.08 V, -40 °C,
while the op-amp still oscillated in 2o, 560 to 640. The looser
tolerances of the kit halve the step run and cut the offset run to about
a third. Core seconds of one run are from the crossing study's record of
2026-12-26, and the sum from ``/usr/bin/time`` of ``signoff run
signoff/nundrift_sg13g2.toml`` on six cores the same day.

.. list-table::
   :header-rows: 1

   * - Bench (SG13G2, schematic)
     - Runs in one sign-off run
     - Core seconds a run
   * - ``ota_ac``
     - 3 corners, 3 for ``ota_pair_shrunk``
     - about 1
   * - ``int_step``
     - 20 samples, 3 corners, 1 at ss, 1.08 V, -40 °C, 1 for
       ``c2_extra_unit``: 25
     - 24 to 28
   * - ``int_offset``
     - 60 samples, 3 corners, 1 at ss, 1.08 V, -40 °C, 1 for
       ``ch_shorted``: 65
     - 16 to 18
   * - the whole sign-off run of the kit
     -
     - 1,741 (324 s on six cores)

The unit tests add about 225 core seconds of SG13G2 runs
(test_integrator_sg13g2: a step run, a step run with loaded outputs and
an offset run at tt), measured with the former tolerances.

The offset work of 2026-12-25 added these runs to a SKY130 sign-off run.
The core seconds are those that the runs' logs or ``/usr/bin/time`` gave
on the schematic (Integrator sizing, Offset and Reset; OTA on SKY130,
Matching).

.. list-table::
   :header-rows: 1

   * - Runs added
     - Core seconds a run
     - Core seconds in all
   * - ``int_offset``: 20 samples at slow and 20 at fast for
       ``offset_factor_samples``, 1 at slow and -40 °C for
       ``offset_factor_cold``, 1 for the fault ``x_switch_removed``
     - 12.7 to 16.2 (the gain's half period adds 3.5 to 3.7 % of time
       points)
     - about 630
   * - ``int_step`` at slow and -40 °C for ``step_error_cold``
     - 21.2
     - about 21
   * - ``int_reset`` at tt, slow, fast and slow at -40 °C
     - about 4.5
     - about 18
   * - ``ota_ac``, 20 samples of the extracted OTA for ``ota_offset``
     - 3.5
     - about 70
   * - sum
     -
     - about 740

The integrator benches (``int_step``, ``int_offset``, ``int_trim``) keep
11 periods a polarity. Shorter forms held the step error within 0.01 % and
the offset factor within 0.01 of the 11-period figures at the corners and
three samples, but not over the 20 samples of the sign-off rows (Integrator
sizing, Bench lengths). ``clk_gap`` keeps its steps of at most 0.2 ns.
Every longer step tried read a gap or e order more than 0.2 ns away from the
0.2 ns run at some corner (Clock generator, Load and time step of
``clk_gap``).

Unit tests
----------

The unit tests share their ngspice runs through a store under
``build/run_cache`` that the session empties at its start, so a deck that
several tests or workers run is simulated once, and the sizing of each kit
that ``make test`` runs after them takes the runs it repeats from the same
store. The trim calibration's 16-code sweeps run in one ngspice session a
case.

.. list-table::
   :header-rows: 1

   * - Run (2026-12-25)
     - Core seconds
     - Wall time
   * - commit 30434ef, ``pytest -n 2`` on cores 2 and 3
     - 2,317
     - 1,210 s
   * - with the run store and one-session sweeps, ``pytest -n 2`` on
       cores 2 and 3
     - 1,754
     - 933 s

The three 16-code sweeps of the planted trim cases take about 790 of these
core seconds and, each on one core, set the end of the run on two workers.
The machine carried other runs on its other cores during both runs. In the
two-core CI run below the unit tests took 16 min 34 s.

Extraction factor
-----------------

One ``int_step`` run at tt (11 periods a polarity, under sign-off's ngspice
settings, commit 30434ef) with the OTA as the committed schematic and as
extracted by ``signoff extract signoff/nundrift_sky130.toml ota``, with the
OTA's ``parasitics`` at the default "c" and at "rc":

.. list-table::
   :header-rows: 1

   * - OTA netlist
     - Devices
     - Core seconds
     - Factor
     - Step error
   * - schematic
     - 18
     - 17.6
     - 1
     - -0.02998 %
   * - extracted, "c"
     - 76 transistors, 80 capacitors
     - 44.3
     - 2.5
     - -0.02768 %
   * - extracted, "rc"
     - 76 transistors, 303 capacitors, 1,656 resistors
     - 227.2
     - 12.9
     - -0.02768 %

The wire resistance leaves the step error unchanged to seven digits and
multiplies the run time by 5.1 over the "c" netlist. ``ota_ac`` on the OTA
extracted with "rc" takes about 15 core seconds a run against 3, and meets
every OTA row at the three corners, but on the layout of the fault
``ota_pair_shrunk`` its slow run was still in its transient after seven
minutes, so the OTA is still extracted with capacitance only. The extracted OTA has
one device a finger, so fewer and wider fingers cut both factors, and the
resistor network is the larger part.

Finished design
---------------

The sum below takes the runs of both kits once every block, row and fault
of the specification is built, at the present cost of each SKY130 bench on
the schematic, and scales the integrator and clock benches by the measured
factor of the extracted OTA. SG13G2 is counted at the SKY130 cost, and the
factor of the clock generator and of the integrator with its array and
switches, which have no layout yet, is taken equal to the OTA's.

.. list-table::
   :header-rows: 1

   * - Bench, a kit
     - Runs
     - Core seconds, schematic
   * - ``ota_ac``
     - 3 corners, 3 fault runs
     - 18
   * - ``int_step``
     - 20 samples, 3 corners, 1 fault run, 1 crossing row
     - 400
   * - ``int_offset``
     - 20 samples at each of 3 corners, 3 corners, 3 fault runs, 1
       crossing row
     - 940
   * - ``int_trim``
     - 20 samples
     - 315
   * - ``clk_gap``
     - 3 corners, 2 fault runs
     - 425
   * - ``clk_drives_integrator``
     - 3 corners, the replayed step and offset runs
     - 535
   * - ``int_reset``
     - 3 corners, 1 crossing row
     - 18
   * - ``ota_ac`` samples
     - 20 samples for the offset row
     - 70
   * - ``mux_ron``, ``int_noise``
     - not built; counted at 30 and 300
     - 330
   * - a kit
     -
     - about 3,040 (51 core-minutes)

For both kits this is about 101 core-minutes on schematics, against the 80
of the budget, and about 250 core-minutes with extracted netlists at the
"c" factor of 2.5, or about 1,300 at the "rc" factor of 12.9. DRC, LVS and
extraction are not counted. The finished design therefore does not fit
the budget. The levers still open, with their estimated saving a kit at the
schematic cost:

.. list-table::
   :header-rows: 1

   * - Lever
     - Saving
   * - ``clk_gap`` at steps of up to 2 ns with gear and ``trtol`` = 1
       (12 core seconds a run), which stays within 0.12 ns of runs at
       0.05 ns but reads 0.31 ns from the 0.2 ns run at fast; it needs a
       converged reference in place of the 0.2 ns run
     - about 360 core seconds
   * - the three 16-code sweeps of the unit tests, each a second
       simulation of the calibration on a planted case; a cheaper form
       needs the sweep itself to change, since every code is asserted on
     - about 790 core seconds of the unit tests
   * - the offset bench's gain from differences of node voltages, which
       removes the ``meas`` rounding that limits its shortest form, then a
       shorter offset bench (7 periods cost 8.1 core seconds against 13.7)
     - up to about 370
   * - a sparser replay of the generator's phases, whose PWL corners are
       breakpoints of the replayed step run (90 core seconds against 15
       for the same run on ideal phases)
     - up to about 225
   * - fewer and wider fingers in every layout, and resistance extraction
       that merges short wire segments
     - most of the factor of 5.1 between "rc" and "c"

Whole runs
----------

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
   * - ``.ci/run`` on a fresh clone at commit 30434ef, 8 cores
     - 17.6 min
     - SKY130 ``spec`` 775 s, ``faults`` 339 s
     - 42.5 min
   * - ``.ci/run`` on a fresh clone at commit 30434ef, two cores
       (``taskset -c 0,1``), 112 core-minutes
     - 20 min 24 s
     - SKY130 ``spec`` 1751 s, ``faults`` 421 s
     - 58 min 23 s
   * - the same, with other runs on the six other cores
     - 24 min 56 s, two tests past their 900 s time-out (``clk_gap`` runs
       of test_clkgen), so ``make test`` stopped there
     - not reached
     - 25 min 3 s, failed
   * - ``.ci/run`` on a fresh clone at commit e51c3d9, two cores, with the
       replay, the cheaper ``clk_gap``, the faults on one-corner rows, the
       trim bench's reuse of code 8 and the shared unit-test runs
       (637 unit tests over 2 workers), 67.6 core-minutes
     - 16 min 34 s
     - SKY130 ``spec`` 994 s, ``faults`` 120 s; SG13G2 ``spec`` 6 s,
       ``faults`` 9 s
     - 35 min 28 s
   * - ``.ci/run`` on a fresh clone at commit 659430f, two cores, with the
       offset bench on the replayed phases (817 unit tests over 2 workers),
       124 core-minutes
     - 15 min 39 s
     - SKY130 ``spec`` 2682 s, ``faults`` 156 s; SG13G2 ``spec`` 1988 s,
       ``faults`` 57 s
     - 63 min 13 s, over the 60 minutes

All runs are fresh clones with an empty HOME on a machine where ``nproc``
reports 8 cores, on 2026-12-25, and the two-core runs are pinned with
``taskset -c 0,1`` under ``/usr/bin/time``. The figures of the first run
were reported with the request to spread the unit tests and were not taken
again. On two cores ``pytest -n auto`` starts two workers, and before this
page's changes each trim sweep started four more ngspice runs of its own,
which is how the ``clk_gap`` runs of the third two-core run ran past their
time-out.
