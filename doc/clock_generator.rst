Clock generator on SKY130
=========================

The cell ``clkgen`` turns the master clock ``clk`` at 4·fs (512 kHz) into
the four-phase clock of the integrator. It is drawn at transistor level from
own static gates (inverters, NAND, NOR and transmission gates of
``nfet_01v8`` and ``pfet_01v8``, 208 devices) and is written by
``nundrift build --kit sky130`` to ``design/sky130/clkgen.spice``. The same
build writes ``design/phases.spice``, the ideal phase sources that the
integrator benches of both kits use, so that both views of the clock come
from one writer.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``clk``
     - master clock, 512 kHz; every rising edge starts a quarter
   * - ``rst``
     - reset, active high; holds the counter in 2o, and may be released at
       any time (the plan's pin table has no reset; see Operation)
   * - ``p1``, ``p1a``, ``p2``, ``p2a``, ``pe``, ``po``
     - phases 1, 1a, 2, 2a, e and o, active high (NMOS gates)
   * - ``p1_b`` … ``po_b``
     - their complements, active low (PMOS gates)
   * - ``vdd``, ``vss``
     - supply and ground

Operation
---------

Two master-slave flops form a Johnson counter clocked on the rise of
``clk``. Its state runs 00, 10, 11, 01 for the quarters 2o, 1e, 1o, 2e, so
that one bit changes at each edge and the decoded quarters have no glitches.
The reset clears both flops, master and slave, which puts the counter in 2o.
It takes hold at once, but a third flop clocked on the fall of ``clk`` ends
it only at a fall of ``clk``, half a clock period before the next rise.
Whenever ``rst`` is released, the first rise of ``clk`` after that fall
starts 1e, and the quarters then follow as 1e, 1o, 2e, 2o.

Each latch of the flops holds its state through a keeper inverter of
0.42/1 µm, which the gate that drives the latch overrides, and each counter
flop takes its data through two inverters of 1 µm length. While ``ck_b``
has fallen and ``ck`` has not yet risen, a master and the slave of the
other flop are both open, and the delay keeps the new output of one flop
out of the other's master. The clock buffer is twice the logic width.

.. list-table::
   :header-rows: 1

   * - Quarter
     - Counter
     - Active phases
   * - 1e
     - 10
     - 1, 1a, e
   * - 1o
     - 11
     - 1, 1a, o
   * - 2e
     - 01
     - 2, 2a, e
   * - 2o
     - 00
     - 2, 2a, o

Every output has a delay line, two inverters of 0.42/5 µm, fed from the
output net itself. A phase may rise only once the delayed copies of the
phases it must not overlap are low, so each gap is one delay line's time
plus a few gate delays at every corner:

* 1a and 1 rise a delay after 2 has fallen, and 2a and 2 a delay after 1.
* 1 and 2 fall a delay after 1a and 2a, which gives the advance of the
  bottom-plate phases.
* e rises a delay after o has fallen and, in 1e, after 2a has fallen, and
  in 2e after 1a has fallen. This is the edge order of the architecture
  plan (Clocking), taken from the fall of 1a and 2a themselves.
* o rises a delay after e has fallen.

At the quarter edges where phase 1 hands over to phase 2, o and the
outgoing advanced phase fall together from the counter, e rises a delay
later, the outgoing main phase falls at the same time, and the incoming
main and advanced phases rise one more delay later.

Output drivers
--------------

Each phase has two output inverters: the first drives the complement and
the second drives the phase from the complement, so the complement switches
first at both edges and the delay line, fed from the phase, sees the last
edge. The drivers are sized for the gate load of the integrator's switches,
which the writer sums from the integrator netlist for each phase net as
W·(L·6.85 fF/µm² + 0.28 fF/µm), and for the delay line that the phase
feeds. Each device gets the width that gives a 10-90 % edge of 0.5 ns into
that load at the slow corner (2.2·R·C, with 2.67 kΩ·µm for the NMOS and
6.83 kΩ·µm for the PMOS, from inverter edges into 50 fF at ss, 1.62 V,
125 °C), and at least the logic widths of 0.42 and 0.84 µm.

.. list-table::
   :header-rows: 1

   * - Net
     - Switch gates (integrator)
     - Load taken
   * - ``p1``
     - input switch NMOS, 11.79 µm
     - 15.4 fF
   * - ``p1_b``
     - input switch PMOS, 17.7 µm
     - 23.1 fF
   * - ``p1a``, ``p2a``, ``p2``, ``po``
     - one NMOS of 2.39 µm each
     - 3.1 fF
   * - ``pe``
     - 2.39 µm and the 0.63 µm x switch
     - 3.9 fF

An AC run of the committed integrator in phase 1e (test_clkgen,
test_gate_loads_against_a_simulation, 2026-12-25) gives 15.71 fF on ``p1``
and 18.30 fF on ``p1_b``, so the rule is within 2 % for the NMOS and 26 %
high for the PMOS, on the safe side. Because the delay line that each phase
feeds is the larger load (29 fF), the phase drivers come out at 0.42 µm
NMOS and 0.97 to 1.0 µm PMOS, and 0.525/1.335 µm for ``p1``. The complement
drivers stay at the logic widths.

The build also writes these loads as capacitors to ground on the phase
nets, ``design/sky130/clkload.spice``, which ``clk_gap`` drives. They
follow the integrator netlist at every build, and a fault that changes the
integrator's switches changes them too.

Ideal phases of the integrator benches
--------------------------------------

``phases.spice`` holds PULSE sources for the twelve phase nets with 1 ns
edges: phases 1 and 2 leave 5 ns at each end of their half, 1a and 2a fall
5 ns before them, and e and o switch two edges inside phases 1 and 2, so
that e rises 17 ns after 1a or 2a starts to fall. ``int_step``,
``int_offset`` and ``int_trim`` include it through ``$ROOT``, and the
replay of ``clk_drives_integrator`` takes it from ``int_step``. It equals the sources that those benches carried before
the generator existed, and the figures of the integrator benches did not
move (step error -0.0306 % at tt in ``signoff sim`` of 2026-12-25, as
before).

Benches and rows
----------------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``clk_gap``
     - least gap between phases that must not overlap, and least time from
       the fall of 1a or 2a to the rise of e
     - at least 5 ns
   * - ``clk_e_order``
     - the e-order part of ``clk_gap`` alone
     - at least 5 ns
   * - ``clk_sequence``
     - quarters out of order, and falls of 1 or 2 that do not come after
       those of 1a or 2a
     - 0
   * - ``clk_supply``
     - mean supply current of the generator into the integrator's gates
     - at most 5 µA
   * - ``clk_drives_integrator``
     - larger change of the two step slopes with the generator in place of
       the ideal phases
     - at most 1 %
   * - ``clk_drives_step``
     - change of the step increment, likewise
     - at most 0.1 %

``benches/clk_gap.sp`` runs the generator on a supply of its own, driving
the integrator's gate loads from ``clkload.spice``, for 2.5 periods after
the reset. It writes the twelve phase nets and ``clk`` with
``wrdata``, and ``nundrift.clock_timing`` measures them after the run. A
phase counts as active while its net is above 10 % of VDD or its complement
is below 90 % of VDD, which is when an NMOS or a PMOS of its switches may
start to conduct. Edges are interpolated linearly between samples, and the
run takes steps of at most 0.2 ns. The pairs that must not overlap are 1
with 2, 1 with 2a, 1a with 2, 1a with 2a, and e with o. An overlap counts
as a negative gap. The e order is the signed time from each fall of 1a or
2a to the nearest rise of e, and from each rise of e back to the nearest
fall of 1a or 2a, so an early e, or a stray pulse of e shortly before the
fall, gives a negative value. ``clk_e_order`` holds this part alone. The sequence is read in the middle of every quarter, and the first
quarter after the reset must be 1e. The tool fails, rather than passing,
when a column, a fall of 1a or 2a, or eight whole quarters are missing.

``benches/clk_drives_integrator.sp`` runs the generator from its reset into
one integrator, its real load, at tolerances of its own (Record
tolerances). The
integrator leaves its reset at the end of the first period with ``vin`` at
``vref`` + 0.7 V. The deck keeps the twelve phase nets from 8.3 µs to
16.2 µs and writes them with ``wrdata``. Because the deck instantiates both
cells, sign-off supplies both netlists in the run folder's ``cells.spice``,
extracted once their layouts exist. After the run, ``python3 -m
nundrift.replay --kit sky130`` builds two step decks in that folder from
``benches/int_step.sp``, the model lines and settings of the folder's
``run.sp`` (the lines before ``.include cells.spice``) and the folder's
``cells.spice``. The first deck is the step bench as it stands, on the ideal
phases. In the second the include of the ideal phases is replaced by PWL
sources that repeat one recorded period of the generator (ngspice ``r=0``).
Both run under sign-off's ngspice settings, and the post script prints the
slopes of both (``rise_slope``, ``fall_slope``, ``rise_slope_g``,
``fall_slope_g``), the change of each slope, the larger of the two as
``slope_change_pct``, and ``increment_change_pct``.

The replayed period is the last whole period of the record, whose ends lie
about 0.5 µs after a rise of ``clk``, where no phase moves. Every phase must
agree within 10 mV at its two ends, or the script stops. The period is
shifted so that the generator's fall of o at the end of 2o lands where that
of the ideal phases does, 2.5 ns after the step bench reads its output
(9 ns before the end of each period), so that both runs read at the end of
2o. At the read every replayed phase must lie within 10 % of a rail, with o
on. The period, the read time and the ideal fall of o are taken from
``int_step.sp`` and the phase file it includes, so the replay follows any
change of the bench's length. Points that a straight line through the kept
ones reproduces within 1 mV are dropped, which leaves about 1,100 to
1,400 points of the 12 phases from about 20,000 time points of the record
(Record tolerances). The kept
times are then put on a 1 ps grid. Without it, the points of different
phases fell within a fraction of a picosecond of each other at the edges,
and with the OTA sized for matching ngspice stopped at fast with a time
step of 10⁻²⁰ s at the fall of o in the reset period. On that deck the grid
moved the rising and falling slopes by 0.004 % and 0.007 % against a run
of the ungridded deck with the trapezoidal method, which did not stop
(runs of 2026-12-25). The generator's phases lag the ideal ones by 10.6 to 11.3 ns
(``clock_lag_ns``), since ``clk`` rises 3 ns into each period and the gates
add their delay.

The post script stops with an error, and exit status 2, when a cell that it
would simulate does not come from the run folder: when a composed deck
instantiates a subcircuit that the folder's ``cells.spice`` does not define,
defines one itself, includes any other file that defines or instantiates a
subcircuit, or leaves out ``cells.spice``, and when the header loads a file
outside the kit's model folder. A missing or garbled ``run.sp`` or record,
and a record without all twelve phases, stop it too (``test_replay``).

The ideal phases start with every switch open, and the integrator on them
needs about two periods to settle from that, which the step bench's window
(slopes from the end of period 3 after the reset) leaves behind. Both
slopes of the ideal-phase run hold a common drift of about 0.1 mV a period
at every corner (+0.103 mV at tt, about 67 mV referred to the input), most
of it charge injection. The slope tolerance of 1 %, about 11 µV a period or
7 mV at the input, is a tenth of that drift. It was set after the first run
of the co-simulation described below, and the numerical floor of the bench
has not been taken. The increment, which sets the step error, is held to
0.1 %, half of the 0.2 % share that the switch sizing gives charge
injection in the step-error budget, since the generator changes only the
switches' edges.

The supply figure of the step bench (``supply_current``) adds the
generator's mean current over one period, as the architecture plan asks.
With the generator in the step runs' circuit, even unclocked and
unpowered, every step run took 135 s instead of 30 s for the same 120,000
iterations (tt, 2026-12-25), because its devices (176 in the form then measured) are evaluated at
every time point. The short run is therefore a deck of its own,
``benches/clk_supply.sp``: the generator clocked for one period out of
reset into capacitors equal to the gate loads above, at the default
tolerances, in about 10 s. The sign-off bench ``int_step`` is the deck
``benches/int_step_cells.sp``, an operating point of the integrator and the
generator held in reset, which makes sign-off supply both cells, with the
post script ``python3 -m nundrift.step_bench --kit sky130``. The script runs
``int_step.sp`` on the run folder's header and integrator, as the replay
does, and prints every figure of the step deck. At the corners (no
``SIGNOFF_SEED``) it also runs ``clk_supply.sp`` on the run folder's
generator and prints ``clkgen_ua`` and the sum ``supply_ua``. The mismatch
samples print no supply figure, because ``supply_current`` holds the
corners only, and skip the generator's run. The script refuses a cell from
outside the run folder as the replay does, so the generator in the supply
figure is the extracted one once its layout exists. The step figures did not
move with this route (``signoff sim signoff/nundrift_sky130.toml int_step
--schematic --corner tt --samples 2`` on 2026-12-25, before and after: step
error 0.029977 % at tt, 0.067143 % and 0.037321 % in the two samples,
supply 22.2295 µA). A second circuit in the step deck itself was tried: a
``.if`` on a parameter fails on the kit's model files, and a circuit loaded
with ``source`` would need the model paths, which sign-off writes into the
deck.

Results
-------

Schematic, ``signoff run signoff/nundrift_sky130.toml`` of 2026-12-25 with
the final design (the current into capacitors is the ``clkgen_ua`` of the
``int_step`` command in the same run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - least non-overlap gap
     - 17.55 ns (1 and 2)
     - 27.11 ns (e and o)
     - 9.92 ns (1a and 2)
   * - fall of 1a or 2a to rise of e
     - 18.32 ns
     - 28.32 ns
     - 10.59 ns
   * - advance of 1a and 2a
     - 18.76 ns
     - 28.85 ns
     - 11.06 ns
   * - quarters out of order
     - 0 of 10
     - 0 of 10
     - 0 of 10
   * - generator current, integrator as load
     - 0.214 µA
     - 0.317 µA
     - 0.236 µA
   * - generator current, capacitors as load
     - 0.230 µA
     - 0.321 µA
     - 0.248 µA
   * - change of the rising slope (co-simulation)
     - 0.71 %
     - 0.47 %
     - 0.35 %
   * - change of the falling slope (co-simulation)
     - 0.55 %
     - 0.45 %
     - 0.15 %
   * - change of the increment (co-simulation)
     - 0.023 %
     - 0.022 %
     - 0.071 %
   * - ``supply_current`` with the generator
     - 22.23 µA
     - 23.00 µA
     - 21.60 µA

The same run gave the step error at -0.030 %, -0.124 % and +0.065 % at tt,
slow and fast, as before the generator existed. The first form of the
generator (176 devices, steps of up to 2 ns in ``clk_gap``) gave 9.04 ns
at fast; the gaps above come from steps of at most 0.2 ns. The ``clk_gap``
figures of this run come from the bench's first load, the idle integrator.
The bench now drives the lumped gate loads, which the next section
compares with it.

The generator moves both slopes the same way, by -6.9 and -6.4 µV a period
at tt. It therefore changes the integrator's drift and barely its
increment. The source of the shift, whether edge rates (0.2 to 0.5 ns
against the ideal 1 ns) or the longer advance (18 ns against 5 ns), is not
separated.

Replay against the co-simulation
--------------------------------

Until 2026-12-25 ``clk_drives_integrator`` was a co-simulation: two
integrators in one transient, one on the ideal phases and one on the
generator, both from the same reset, for five periods at ``vref`` ± 0.7 V,
with the slopes over the last three (23.4285 to 46.866 µs). It took 510 to
580 core seconds a corner. The replay was compared with it once at tt and
fast on 2026-12-25, on the run folders of ``signoff sim
signoff/nundrift_sky130.toml clk_drives_integrator --schematic --corner tt``
and ``--corner fast``. The co-simulation is the deck of that name at commit
30434ef, behind the header of the folder's ``run.sp`` and its
``cells.spice``, run by ngspice under sign-off's settings. Its figures agree
with those of the sign-off run in the Results table to the table's digits. The replay ran there on
the same window: both decks of ``nundrift.replay`` with transients of
46.875 µs and slopes from 23.4285 to 46.866 µs over three periods. The
tolerance was a tenth of each row's limit (0.1 percentage point for the
slope figure, 0.01 for the increment), and 0.1 µV a period for each slope.

.. list-table:: Slopes in µV a period, changes in per cent
   :header-rows: 1

   * - Figure
     - tt, co-simulation
     - tt, replay
     - fast, co-simulation
     - fast, replay
   * - rising slope, ideal phases
     - -973.200
     - -973.133
     - -954.800
     - -954.800
   * - rising slope, generator
     - -980.133
     - -980.133
     - -958.133
     - -958.133
   * - falling slope, ideal phases
     - 1180.333
     - 1180.333
     - 1200.433
     - 1200.467
   * - falling slope, generator
     - 1173.900
     - 1173.900
     - 1198.633
     - 1198.633
   * - change of the rising slope
     - 0.712
     - 0.719
     - 0.349
     - 0.349
   * - change of the falling slope
     - 0.545
     - 0.545
     - 0.150
     - 0.153
   * - change of the increment
     - 0.0232
     - 0.0263
     - 0.0711
     - 0.0696

The replayed generator gives the co-simulation's slopes to the printed
digits. The ideal-phase slopes differ by up to 0.067 µV a period, because
in the co-simulation the ideal integrator shared its time steps with the
generator. The change figures stay within 0.007 and 0.0031 percentage
points, inside the tolerance. That comparison kept the phases to 0.1 mV.
A replay with 1 mV of compression (about 1,400 points) made the
generator's rising slope 0.43 µV a period less steep at both corners and
gave an increment change of 0.0619 % at fast against 0.0711 %, also
inside the tolerance. The replay now keeps 1 mV, which halves the
replayed runs (Record tolerances).

On the step bench's own window (slopes over 8 periods from the end of
period 3) the rows read as follows, from ``signoff sim
signoff/nundrift_sky130.toml clk_drives_integrator --schematic`` of
2026-12-25.

.. list-table:: Replay on the step bench's window, schematic
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - change of the rising slope
     - 0.690 %
     - 0.682 %
     - 0.351 %
   * - change of the falling slope
     - 0.498 %
     - 0.467 %
     - 0.148 %
   * - ``slope_change_pct`` (at most 1 %)
     - 0.690 %
     - 0.682 %
     - 0.351 %
   * - ``increment_change_pct`` (at most 0.1 %)
     - 0.0389 %
     - 0.0628 %
     - 0.0731 %
   * - PWL points of the 12 phases
     - 4922
     - 4679
     - 5170
   * - generator's lag behind the ideal phases
     - 10.89 ns
     - 11.32 ns
     - 10.62 ns

The window moves the slow figures most: the co-simulation gave 0.47 % and
0.022 % there on its own window. The replay was run once at slow on the
co-simulation's window as well, from the two step decks that the post
script left in the slow run folder of ``signoff run
signoff/nundrift_sky130.toml`` (2026-12-25), cut to 46.875 µs with the
slopes over the last three periods and run under sign-off's settings. It
gave rising slopes of -992.90 and -997.73 µV a period and falling slopes of
1159.57 and 1154.77 µV a period (ideal, replayed), a slope change of
0.487 % against the co-simulation's 0.47 %, inside the tolerance, and an
increment change of 0.0015 % against 0.022 %, which misses the 0.01 of the
tolerance. The co-simulation at slow was not run again, so its own slopes
there are not compared, and at slow the step increment of a single period
scatters by about 0.14 % (Integrator sizing, Bench lengths), which covers
both increment figures.

A run costs about 180 core seconds: about 73 for the deck at the step
bench's tolerances (about 25 at its own, Record tolerances), 15 for the
ideal-phase step run and about 90 for the replayed one, whose PWL corners
are breakpoints of the transient. ``signoff run
signoff/nundrift_sky130.toml --only spec`` of 2026-12-25 gave the same
figures for both rows, and the step error (-0.030 %, -0.124 % and
+0.065 %) and supply current (22.23, 23.00 and 21.60 µA) of the Results
table at tt, slow and fast through the step bench's new route. Its spec
check came out open, with every failed row on the pending list.

Replay into the offset bench
---------------------------

With ``--offset`` the post script of ``clk_drives_integrator`` also
composes ``benches/int_offset.sp`` from the same run folder, puts the same
recorded period in place of its ideal phases and runs it. It prints the
replayed run's ``ota_gain_g``, ``gamma_g`` and ``offset_ratio_g``; the
project row ``offset_factor_clocked`` holds the last in the window of
``offset_factor`` (0.6667 to 1.5) at tt, slow and fast.

The offset bench reads at nine points of the period: the ends of 1e, 1o,
2e and 2o and 50 ns before each, and its slope reads 3 ns after the gain
read of 2o. At every one the replayed phases must lie within 10 % of a
rail, and 1, 2, e and o must be in the state of the ideal phases there.
1a and 2a are not compared, because the generator drops them with o and
the ideal phases 3 ns earlier. Where the PWL of ``vin`` has a corner (its
step at the end of period 11), the replayed ``p1`` must be low and
``p1_b`` high, so that no input switch conducts while vin moves. A read
past the end of the transients (the void measure of a failed gain check)
is not a read of the run. Reads out of their quarter, a closed input switch
and a deck without a transient or a read stop the script (``test_replay``).

The offset replay keeps the phases to 1 mV, as the step replay does. It
was compared once with the 0.1 mV form on the run folders of
``signoff sim signoff/nundrift_sky130.toml int_offset clk_drives_integrator
--samples 0`` of 2026-12-26 (schematic), under sign-off's ngspice settings.
The difference is at most about a twentieth of the tenth of k/A that the
bench must resolve.

.. list-table:: γ/(k/A) on the replayed phases, and the run's seconds on one core
   :header-rows: 1

   * - Corner
     - 0.1 mV, 4,124 to 4,261 points
     - 1 mV, 1,316 to 1,427 points
   * - tt
     - 0.73007, 94 s
     - 0.72855, 48 s
   * - slow
     - 0.76447, 85 s
     - 0.76447, 44 s
   * - fast
     - 0.80289, 98 s
     - 0.79764, 45 s

The generator lowers the factor at every corner against the ideal
phases. In the recorded periods its e falls in 0.16 ns at fast and 0.38 ns
at slow (90 to 10 %), against 0.8 ns on the ideal phases. With the
OTA extracted from its layout, whose gain at fast is higher, the factor
on the generator falls under the window at fast (Integrator sizing,
Offset). Sign-off supplies the OTA's schematic inside the integrator until
the integrator's layout exists, so the row holds the schematic figure, and
``study/integrator_sky130/clocked_offset.py`` runs the same decks with the
extracted OTA.

Record tolerances
-----------------

The deck keeps only the phases, so it runs at reltol 10⁻⁴, chgtol 10⁻¹⁵ C,
vntol 1 µV and abstol 1 pA, where the step bench runs at 10⁻⁵, 10⁻¹⁸ C,
1 nV and 0.1 pA. Both forms ran once on the run folders of the two-core CI
run of commit 659430f (2026-12-26), under sign-off's ngspice settings, and
the post script ran on the looser records. Every phase edge of the last
period lies within 34 ps of the long form at tt and fast. The deck took
21 to 31 core seconds against 179 to 193 for the long form, four runs at
once on a shared machine.

.. list-table:: Figures of the post script, long form / looser record
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ``slope_change_pct``
     - 0.353 / 0.362
     - 0.369 / 0.376
     - 0.195 / 0.166
   * - ``increment_change_pct``
     - 0.0447 / 0.0447
     - 0.0204 / 0.0209
     - 0.0830 / 0.0835
   * - ``offset_ratio_g``
     - 0.7285 / 0.7301
     - 0.7645 / 0.7653
     - 0.7976 / 0.8052

The changes lie within the tolerance of the replay's comparison with the
co-simulation (0.1 and 0.01 percentage points), and the offset ratio
within a tenth of the tenth of k/A that the offset bench resolves.

The step replay was then run on the looser records with the phases kept
to 1 mV (1,091 to 1,313 points) in place of 0.1 mV. Against the long form
above, ``slope_change_pct`` read 0.321, 0.355 and 0.200 % and
``increment_change_pct`` 0.0424, 0.0203 and 0.0749 % at tt, slow and fast,
within 0.033 and 0.0081 percentage points, inside the same tolerance. The
replay keeps 1 mV for both benches.

Load and time step of ``clk_gap``
----------------------------------

The bench drove the idle integrator until 2026-12-25, and now drives the
lumped gate loads of ``clkload.spice``, with the same steps of at most
0.2 ns. Both forms were run with ``signoff sim signoff/nundrift_sky130.toml
clk_gap --schematic --corner X`` on 2026-12-25, the first at commit
30434ef, whose ``benches/clk_gap.sp`` is the form with the integrator. The
core seconds are the user time of the ``signoff sim`` command under
``/usr/bin/time``, on a core that another run shared part of the time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt: integrator, lumped
     - slow: integrator, lumped
     - fast: integrator, lumped
   * - least non-overlap gap
     - 17.552, 17.619 ns (1 and 2 in both)
     - 27.115, 27.103 ns (e and o)
     - 9.923, 9.924 ns (1a and 2)
   * - fall of 1a or 2a to rise of e
     - 18.318, 18.317 ns
     - 28.315, 28.310 ns
     - 10.586, 10.585 ns
   * - advance of 1a and 2a
     - 18.755, 18.766 ns
     - 28.848, 28.858 ns
     - 11.055, 11.063 ns
   * - quarters out of order
     - 0, 0 of 10
     - 0, 0 of 10
     - 0, 0 of 10
   * - generator current
     - 0.2137, 0.2191 µA
     - 0.3168, 0.3220 µA
     - 0.2364, 0.2419 µA
   * - core seconds
     - 126, 92
     - 183, 87
     - 172, 81

Every timing figure moves by 0.07 ns at most (the gap at tt), the least
pair and the quarter sequence stay the same, and the current rises by 1.6
to 2.5 %, as fits a gate-load rule that takes the PMOS gates 26 % high.
Run back to back at tt from the sign-off deck under sign-off's ngspice
settings, the integrator form took 114 core seconds and the lumped form
79, so the lumped load saves about a third of a run. The larger
differences at slow and fast in the table come partly from the shared
core.

Longer steps miss. Each form below ran once on 2026-12-25 with the lumped
loads, from the sign-off deck of each corner with its ``tran`` line
changed, under sign-off's ngspice settings, and is compared with the
0.2 ns run of the integrator form above.

.. list-table::
   :header-rows: 1

   * - Steps and options
     - Core seconds
     - Corners run
     - Largest difference
   * - at most 2 ns
     - 11
     - tt, slow, fast
     - -2.20 ns (gap at slow)
   * - at most 2 ns, trtol = 1
     - 15
     - tt
     - -0.46 ns (gap)
   * - at most 2 ns, gear, trtol = 1
     - 12 to 13
     - tt, slow, fast
     - +0.31 ns (gap at fast)
   * - at most 2 ns, breakpoints every 0.2 ns for 100 ns after each rise of ``clk``
     - 28
     - tt
     - +0.23 ns (e order)
   * - at most 1 ns, gear
     - 18
     - tt
     - -0.39 ns (gap)
   * - at most 0.5 ns, gear
     - 30 to 37
     - tt, slow, fast
     - -0.30 ns (e order at slow, advance at fast)
   * - at most 0.4 ns, gear
     - 40 to 44
     - tt, slow, fast
     - -0.25 ns (advance at fast)
   * - at most 0.3 ns
     - 56 to 63
     - tt, slow, fast
     - -0.45 ns (gap at fast)
   * - at most 0.2 ns
     - 81 to 92
     - tt, slow, fast
     - +0.07 ns (gap at tt)

``clock_timing`` interpolates each 10 % and 90 % crossing linearly between
the two samples around it. The phase drivers are sized for 0.5 ns edges at
slow, so steps longer than an edge leave one sample or none on it, and the
crossing found between such samples can be off by most of a step. The
lumped 0.2 ns run at tt, read at every fifth sample (1 ns apart), gives a
gap 0.95 ns lower. Tighter
step control (gear with trtol = 1) keeps the gap and the e order within
0.2 ns at tt and slow but not at fast. Breakpoints force short steps where
the edges are, but ngspice takes the step after each breakpoint with
first-order integration, and that run reads the e order 0.23 ns high; the
cause of the difference was not separated.

The 0.2 ns run is itself not the limit of shorter steps. Runs of the
lumped form with steps of at most 0.05 ns, made in the same way, give the
figures below. Six repeated time points, which the wrdata file prints when
two steps fall within 10⁻¹⁵ s, were dropped before ``clock_timing`` read
each of them. The 0.2 ns run reads the gap up to 0.33 ns and the e order
up to 0.26 ns below them. The form with gear, trtol = 1 and steps of up
to 2 ns stays within 0.12 ns of them, and finds their least pair at slow
and fast, where the 0.2 ns run finds another. The rule of this bench,
within 0.2 ns of the 0.2 ns run, keeps the 0.2 ns steps all the same. The
0.05 ns runs have not been shown to be the limit either.

.. list-table::
   :header-rows: 1

   * - Run (lumped loads)
     - tt
     - slow
     - fast
   * - at most 0.05 ns: gap, e order, advance
     - 17.75, 18.58, 18.83 ns
     - 27.28, 28.51, 28.91 ns
     - 10.25, 10.81, 10.99 ns
   * - at most 0.2 ns (sign-off form)
     - 17.62, 18.32, 18.77 ns
     - 27.10, 28.31, 28.86 ns
     - 9.92, 10.59, 11.06 ns
   * - at most 2 ns, gear, trtol = 1
     - 17.64, 18.51, 18.76 ns
     - 27.16, 28.41, 28.81 ns
     - 10.23, 10.76, 10.93 ns
   * - core seconds of the three forms
     - not taken, 79 to 92, 12
     - 330, 87, 12
     - 289, 81, 13

Crossings
---------

``clk_gap`` ran once outside CI at the crossings on 2026-12-25, from the
sign-off decks of the slow and fast corners of the final design with the
temperature, supply or res/cap files changed, under sign-off's ngspice
settings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least gap
     - e order
     - Sequence errors
     - Generator current
   * - ss, 1.62 V, -40 °C (high R and C)
     - 25.38 ns (e and o)
     - 26.62 ns
     - 0
     - 0.155 µA
   * - ff, 1.62 V, 125 °C (low R and C)
     - 21.06 ns (1 and 2)
     - 21.93 ns
     - 0
     - 2.73 µA
   * - ss, 1.62 V, 125 °C, low R and C
     - 27.11 ns (e and o)
     - 28.32 ns
     - 0
     - 0.317 µA
   * - ff, 1.98 V, -40 °C, high R and C
     - 9.92 ns (1a and 2)
     - 10.59 ns
     - 0
     - 0.236 µA

Every crossing meets the rows. At ff and 125 °C the current is mostly
leakage of the generator's devices.

``clk_drives_integrator`` ran at the two supply and temperature crossings
on 2026-12-26 (``signoff sim signoff/nundrift_sky130.toml
clk_drives_integrator --schematic --samples 0`` with ``--corner slow --at
vdd=1.62 --at temp=-40`` and ``--corner fast --at vdd=1.62 --at
temp=125``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``slope_change_pct``
     - ``increment_change_pct``
     - ``offset_ratio_g``
   * - ss, 1.62 V, -40 °C
     - 1.600 %, miss
     - 0.091 %
     - 0.941
   * - ff, 1.62 V, 125 °C
     - 0.199 %
     - 0.033 %
     - 0.935

At ss, 1.62 V and -40 °C the generator moves the slopes by 16 and 18 µV a
period, so the slope change fails its 1 % limit there, and the increment
change leaves under a tenth of its limit. No row holds the crossing, and
the miss is listed as pending. With the OTA extracted from its layout in
place of its schematic, the replay's decks give a slope change of 1.08 %
at fast, 0.48 % at tt and 0.34 % at slow (one-off runs of 2026-12-26 on
copies of the run folders of the CI run of commit b45e44f), so the row
will fail at fast once sign-off supplies that OTA (pending).

Faults
------

Both faults are patches on a copy of the generator's writer
(``tests/faults``), rebuilt with ``make design``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Effect (test_clkgen at tt, and the sign-off run of 2026-12-25)
     - Must fail
   * - ``eo_overlap``
     - e and o no longer wait for each other's delayed fall
     - e and o overlap: ``clk_gap`` -0.66 ns at tt, -0.29 ns at least;
       the e order stays over 5 ns (test_clkgen)
     - ``clk_gap_tt``
   * - ``e_early``
     - e rises from the counter without waiting for o, 1a or 2a, and the
       ideal phases of the integrator benches get e 2 ns before 1a or 2a
       starts to fall, with o ending 8 ns before e
     - e rises before 1a or 2a has fallen: ``clk_e_order`` -0.27 to
       -0.47 ns; γ/(k/A) 12.8 to 30.8 on the ideal phases
     - ``clk_e_order_tt``, and ``offset_factor_tt`` on the ideal-phase
       offset bench (the fault ``e_early_offset``)

On the generator, ``e_early`` cannot put e exactly 2 ns ahead, because o
and the outgoing advanced phase fall together from the counter. With its
gating gone, e rises about as fast as they fall, and the gate delays put it
0.27 to 0.47 ns ahead. It also overlaps o, which is why the fault aims at
``clk_e_order`` and not at ``clk_gap``.

Each simulated fault runs only the row it must fail. The rows
``clk_gap_tt``, ``clk_e_order_tt``, ``offset_factor_tt`` and
``step_error_corners_tt`` are ``clk_gap``, ``clk_e_order``,
``offset_factor`` and ``step_error_corners`` at tt alone, with the same
figure and limit, and take the tt run that the full row takes in sign-off.
Every simulated fault fails its full row at all three corners, so a fault
costs one run in place of three.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - At tt, 2026-12-25
     - At the three corners, earlier sign-off runs
   * - ``eo_overlap``
     - ``clk_gap_tt``
     - -0.674 ns
     - -0.29 to -0.66 ns
   * - ``e_early``
     - ``clk_e_order_tt``
     - -0.274 ns
     - -0.27 to -0.47 ns
   * - ``e_early_offset``
     - ``offset_factor_tt``
     - 13.70
     - 12.8 to 30.8
   * - ``ch_shorted``
     - ``offset_factor_tt``
     - 229.8
     - 228.7 to 233.2
   * - ``c2_extra_unit``
     - ``step_error_corners_tt``
     - 7.43 %
     - 7.34 to 7.47 %

The first two figures at tt are from ``signoff run
signoff/nundrift_sky130.toml --only faults``, which was stopped after
these two faults: it runs the whole specification on the clean design
first, about an hour on one core. The other three are the ``signoff sim
... --schematic --corner tt`` runs of ``int_offset`` and ``int_step`` on a
copy of the project with the fault's patch applied and ``make design``
run.
