Integrator sizing
=================

``nundrift size --kit sky130`` sizes the OTA first and then the
integrator, and writes both to build/sky130/sizes.toml (copied to
design/sky130/sizes.toml by ``make sizes``). The integrator is sized in
this order.

1. k from the time constant and fs: (1+k)/(k²·fs) = τ, rounded to whole
   units of C2. The paper's case, τ = 5.078125 ms at fs = 128 kHz, gives
   k = 1/25 and C2 = 25 units.
2. The smallest op-amp gain A whose step gain error fits its 0.15 % share,
   taking the worse of the accepted charge model and Table 1 of the paper.
3. The unit capacitor from random matching (three sigma of the increment
   within 0.15 % on SKY130 and 0.25 % on SG13G2, with the combined SKY130
   library's MIM figure) and at least the kT/C size.
4. The trim: code 8 gives exactly 25 units, so the fixed part of C2 is
   24.75 units and the four bits are 1/32, 1/16, 1/8 and 1/4 unit.
5. The switches from settling: two switches in series with their load must
   settle to 0.05 % in half of a quarter period less the gaps (966.6 ns),
   at every corner and at ss, low supply, -40 °C, over the signal range.
   Switches that only see vref are NMOS, and the others are transmission
   gates. The switch from x to the op-amp input is then set to the
   smallest NMOS, with no dummy (see Offset).
6. The offset terms of the accepted charge model with the OTA's largest
   gain and input capacitance (schematic figure plus 10 fF of wiring) and
   the x switch's channel charge, and the A_max and Cp_max that keep them
   within 0.3.

The share of the x switch's channel charge that lands on the op-amp side
when it opens was first taken anywhere from 30 % to 70 %, so that a
half-size dummy left up to 0.2 of the charge there. The transistor-level
offset bench found 0 to 5 % instead, since x carries far more capacitance
than the op-amp input. The engine now takes 0 to 10 % with no dummy, so up
to 0.1 of the channel charge stays on the op-amp side (Cq_op) and all of it
may land on x (Cq_x). The channel charge of the smallest switch is scaled
from the settled size by its width.

Figures
-------

From ``make sizes`` on 2026-12-24, and on 2026-12-25 for the x switch and
the offset terms, and on 2026-12-25 after the OTA was sized for matching
(the [integrator] and [switch.*] tables of design/sky130/sizes.toml), and from ``make sizes KIT=sg13g2`` on
2026-12-25 (design/sg13g2/sizes.toml). Only the SKY130 integrator is built
so far; the SG13G2 figures are the sizing's.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - k, C2
     - 1/25, 25 units
     - 1/25, 25 units
   * - smallest A
     - 73.7 (37.3 dB); model error -0.144 %, Table 1 -0.150 %
     - the same
   * - unit capacitor
     - 13.405 µm square, 367.5 fF
     - 17.305 µm square, 452.0 fF
   * - sigma of the unit and of the increment
     - 0.0347 % and 0.0500 %
     - 0.0578 % and 0.0833 %
   * - step-error yield within 1 % with the other shares as a fixed 0.85 %
     - 99.87 %, or 69.3 % under the older SKY130 MIM figure (increment
       sigma 0.298 %)
     - not computed (the kit has one MIM figure)
   * - trim range, code 0 and code 15
     - +1.99 % and -1.69 %
     - the same
   * - signal switch
     - transmission gate, NMOS 11.79 µm and PMOS 17.7 µm in 6 fingers,
       L 0.15 µm, 86.3 kΩ at worst (ss, 1.62 V, -40 °C)
     - transmission gate, NMOS and PMOS 2.025 µm, L 0.13 µm, 70.3 kΩ at
       worst (ss, 1.08 V, -40 °C)
   * - vref switch
     - NMOS 2.39/0.15 µm, 86.3 kΩ at worst
     - NMOS 2.185/0.13 µm, 70.3 kΩ at worst
   * - x switch
     - NMOS 0.63/0.15 µm, no dummy, channel charge 0.475 fF per volt (the
       settling rule alone gives 1.56 µm and 160 kΩ at worst)
     - transmission gate of 0.225/0.13 µm devices, 0.347 fF per volt with
       both channels counted (the settling rule for an NMOS
       alone gives 1.48 µm and 131 kΩ at worst)
   * - Cp with wiring, Cq_x, Cq_op
     - 23.6 fF, 0.475 fF, 0.048 fF
     - 24.0 fF, 0.347 fF, 0.035 fF
   * - offset terms
     - Cp 0.195, x side 0.003, op-amp side -0.104 at A = 274 (48.8 dB at
       slow); γ/(k/A) from 1.094 (10 % of the charge on the op-amp side)
       to 1.198 (none)
     - Cp 0.161, x side 0.002, op-amp side -0.069 at A = 308 (49.8 dB at
       tt); γ/(k/A) from 1.094 to 1.163
   * - A_max and Cp_max for a budget of 0.3
     - 270 and 36.3 fF
     - 610 and 44.6 fF

The offset budget was met on paper with the 0.63 µm x switch and no dummy
until the OTA was sized for matching (OTA on SKY130, Matching). Its larger
input pair raised Cp with wiring from 19.1 to 23.6 fF and its gain at slow
from 47.5 to 48.8 dB, so the terms now sum to 0.302 against 0.3, and the
OTA's largest gain, 274, lies over the A_max of 270 (pending). The
transistor-level offset rows decide. On the schematic they hold at every
corner, on the ideal phases and on the clock generator's, but with the
generator's phases and the OTA extracted from its layout the factor falls
under the window at fast (Offset, On the generator's phases). With the first split and the settled switch with its dummy, it allowed only
A = 74 against an OTA gain of 206 to 237. A larger Ch does not help much,
because the Cp term falls only to about 2·Cp per unit and the finite-gain
error grows with Ch. The signal switch is large
because the slow-cold crossing sets its worst resistance; its charge
injection is held off the integrating node by bottom-plate sampling, which
the integrator benches must show.

Transistor-level netlist
------------------------

``nundrift build --kit sky130`` writes the cell ``integrator`` to
design/sky130/integrator.spice from the sizes file. It holds the OTA as a
subcell and nothing but the kit's devices. Every capacitor is a
``cap_mim_m3_1`` instance with its top plate on the node named first.

.. list-table::
   :header-rows: 1

   * - Part
     - Nodes (top, bottom)
     - Devices
   * - C1
     - x, c1b
     - one unit
   * - C3
     - c3t, vout
     - one unit
   * - Ch
     - inn, hb
     - one unit; its bottom plate is off the op-amp input
   * - C2, fixed part
     - x, vout
     - 24 units and one capacitor of 0.75 unit (11.59 µm square)
   * - C2, trim bits 0 to 3
     - x, tb0 to tb3
     - 1/32, 1/16, 1/8 and 1/4 unit (2.245, 3.24, 4.64 and 6.63 µm square)

.. list-table::
   :header-rows: 1

   * - Switch
     - Between
     - Phase
     - Device (sizes file)
   * - input
     - c1b, vin
     - 1
     - transmission gate (signal)
   * - C1 to vref
     - c1b, vref
     - 2
     - NMOS (vref)
   * - C3 to vref
     - c3t, vref
     - 1a
     - NMOS (vref)
   * - C3 to x
     - c3t, x
     - 2a
     - NMOS (vref), since x stays at vref
   * - Ch to vref
     - hb, vref
     - e
     - NMOS (vref)
   * - Ch to x
     - hb, x
     - o
     - NMOS (vref)
   * - x
     - x, inn
     - e
     - NMOS (x), 0.63 µm with no dummy (see Offset); the writer adds an
       antiphase dummy on inn when the sizes file gives one
   * - trim bit on
     - tbN, vout
     - trim[N]
     - transmission gate (trim)
   * - trim bit off
     - tbN, vref
     - complement of trim[N]
     - NMOS (trim)
   * - reset
     - x, vout
     - rst
     - transmission gate (reset), with its own inverter

Each trim bit has its own inverter of the trim switch's size, so the cell
needs no complement of the static code, and the reset gate has one of the
same size from ``rst`` (see Reset). The trim switches are the smallest
transmission gate (0.42 and 0.63 µm), since they are static and in series
with at most a quarter unit. The charge that the input gate leaves
on c1b when phase 1 ends does not reach C2, because x floats until e and
c1b is driven to vref before x joins the op-amp input.

Reset
-----

The reset is a transmission gate across C2 (x to vout), NMOS 4.965 µm and
PMOS 7.455 µm in three fingers at L 0.15 µm, driven by ``rst`` and by its
own inverter of the trim switch's size. The cell's ports are unchanged.
The reset was first the vref switch's NMOS (2.39 µm), sized for C2 at vref
(86 kΩ against 25 units). At ss, 1.62 V, -40 °C the NMOS's body-affected
threshold exceeds its 0.81 V of gate drive once x sits at vref, so with
vout above vref it passes only a subthreshold current of about 0.4 µA that
hardly grows with the voltage across it, and from the upper rail it left
73 mV across C2 after one reset period.

``nundrift size`` now sizes the gate by its discharge of C2 (25.22 units,
the largest code). The on-resistance of the gate is measured with both
ends at each voltage from rail to rail in 10 mV steps, at every corner and
at the crossing. With x held at vref the current at a far-end voltage u is
the integral of that conductance from vref to u, and the time to bring C2
from vref ± 0.3 V and from either rail to 0.15 mV follows from C dV / I.
That time must fit in half of the reset period (3.91 µs); the other half is
left for the kicks of the phase edges, which the gate clears near vref.
The width is scaled by the worst time and bracketed to one grid step, and
the worst case is the upper rail at the crossing (3.89 µs, 40.6 kΩ at
vref; one step less, 4.95 µm, fails). The gate's dead zone at the
crossing lies just above vref, where the NMOS is off and the PMOS not yet
on. The search adds about 60 core seconds to the sizing (five rounds of
four runs).

``benches/int_reset.sp`` holds the integrator alone on the ideal phases
with vin and vcm at vref, charges C2 by ``.ic`` (vout at the start, x and
the op-amp input at vref) and runs one reset period from vout at
vref + 0.3 V, vref - 0.3 V, VDD and 0. ``reset_residue_mv`` is the largest
\|v(x) - v(vout)\| at the end of 2o of the reset period, 5.5 ns before o
opens, while the loop is still closed. Its limit, 0.15 mV, is 0.05 % of the
0.3 V swing, the share to which every switch of the integrator settles; it
is also under 1 % of the 11.8 mV that a step-bench run builds in 11
periods from the reset. The two-slope benches cancel any charge that the
reset leaves, so only this bench holds it. The rows are
``reset_residue`` (every corner) and ``reset_residue_cold`` (ss, 1.62 V,
-40 °C). A run takes about 4.5 core seconds (four transients of one
period each).

``reset_exit_mv`` is the charge left once ``rst`` has fallen, read in the
gap before the next period. The reset ends in the gap after 2o, where the
op-amp runs open loop and x and vout move together by up to 0.7 V, so the
gate's channel charge and the x node's other capacitors leave a few
millivolts on C2. It is the same from every start, no row holds it, and it
is listed as pending.

.. list-table:: ``signoff sim signoff/nundrift_sky130.toml int_reset --schematic``, 2026-12-25
   :header-rows: 1

   * - Corner
     - Residue, NMOS 2.39 µm
     - Residue, gate
     - Exit, NMOS 2.39 µm
     - Exit, gate
   * - tt
     - 0.00004 mV
     - 0.00001 mV
     - 5.13 mV
     - 4.39 mV
   * - slow
     - 0.00009 mV
     - 0.00002 mV
     - 2.33 mV
     - 1.99 mV
   * - fast
     - 0.00001 mV
     - 0.00001 mV
     - 6.81 mV
     - 5.61 mV
   * - ss, 1.62 V, -40 °C
     - 72.8 mV (from VDD; 0.118 mV from vref + 0.3 V)
     - 0.029 mV
     - 74.0 mV
     - 1.35 mV

With the gate the residue is the same from all four starts to the printed
digits. The step and offset benches still meet their rows with the gate: ``signoff sim`` of ``int_step`` and ``int_offset`` with ``--schematic`` on 2026-12-25 gave step errors of 0.029 %, 0.093 % and 0.064 % (magnitudes) and γ/(k/A) of 1.033, 0.889 and 1.254 at tt, slow and fast, against -0.030 %, -0.124 % and +0.065 % and 1.027, 0.915 and 1.332 with the NMOS reset. The reviewer's 0.29 V came from a different start of the bench and
was not repeated by this bench.

Step bench
----------

``benches/int_step.sp`` drives the phases from pulse sources with the
timing of the ideal benches and trim code 8, and starts from a reset
through the first period. It runs 11 periods after the reset with
vin = vref + 0.7 V and again with vref - 0.7 V, and takes the output at the
end of 2o of periods 3 and 11. The increment per period is the difference
of the two slopes over 1.4 V, and ``step_error_pct`` is its distance from
k²/(1+k). The output moves by about 12 mV in a run, well inside the OTA's
±0.3 V range, and the input stays 0.11 V inside the rails at 1.62 V.
``supply_ua`` is the mean of the integrator's supply and ``ibias`` current
over the 11 periods after the reset. The bench also prints the two slopes
(``rise_slope`` and ``fall_slope``) that the calibration reads. The trim
bits are the parameters ``trim3`` to ``trim0`` (code 8 in the deck), which
the calibration's runs set.

The charge model gives the same increment in every period after the
reset, so the eight-period slope of the bench and the ten-period slope of
the ideal benches differ by 0.001 % at A = 224. The increment is about
1 mV per period, and the slopes must hold to a microvolt. ngspice's
default charge tolerance (10 fC) left the step error anywhere from -0.46 %
to +0.22 % at tt depending on the integration method, in a first form of
the bench with 20 periods at 0.5 V. With chgtol = 10⁻¹⁸ C the bench runs
gear at reltol = 10⁻⁵. The same deck at reltol = 10⁻⁶ with gear and with
trap gave -0.0305 % and -0.0310 % at tt against the bench's -0.0387 %,
and -0.0075 % and -0.0076 % at ff with nominal R and C against -0.0079 %,
so the bench's solver error is under 0.01 % (runs of 2026-12-25 on the
schematic with the kit's corner libraries).

Schematic figures of the design with the 0.63 µm x switch, from ``signoff
run signoff/nundrift_sky130.toml`` on 2026-12-25 (the first figures of the
bench came with a 1.56 µm x switch and its dummy, and differed by under
0.07 %):

.. list-table::
   :header-rows: 1

   * - Corner
     - Step error
     - Supply current, ibias included
   * - tt
     - -0.030 %
     - 22.00 µA
   * - slow
     - -0.124 %
     - 22.68 µA
   * - fast
     - +0.065 %
     - 21.35 µA
   * - tt, 20 mismatch samples
     - -0.174 % to +0.069 %, sigma 0.060 %
     - 20.73 to 23.68 µA

The sample sigma of 0.060 % is larger than the 0.050 % that the capacitor
mismatch alone gives, since the OTA's gain and offset move with mismatch
too. The supply current is the OTA's 20 µA and the reference's 2 µA, and
the switches draw only leakage. The figures in the table do not count the
clock generator; ``supply_current`` now adds its mean current, 0.23 to
0.32 µA (Clock generator on SKY130, Results). At the fast corner the step error is positive, which the finite
gain alone does not give (-0.04 % at A = 214). With the first x switch it
was +0.036 % at the bench's tolerances and +0.037 % at reltol = 10⁻⁶, so
it belongs to the circuit and not to the solver, and it came with the
low-capacitance files of that corner (-0.008 % with nominal R and C). Its
mechanism is not yet found, and it lies 0.93 % inside the limit.

Second simulation
-----------------

test_int_step runs the same bench on the committed schematic at tt outside
sign-off, with a second OTA in the deck as a follower whose feedback is
shifted by 10 mV, which gives the op-amp gain at that corner. It compares
the step error with the engine's prediction and with the ideal-element
bench over the same periods, both at the measured gain and with the OTA's
8.8 fF of input capacitance. At the OTA's own gain the finite-gain term is
only about four times the solver error, so the test also runs the bench
with 1 MΩ from each OTA output to vref, which lowers the gain to about 52
and makes the finite-gain term dominant.

.. list-table:: Runs of 2026-12-25 (test_int_step, tt, with the first x switch unless noted)
   :header-rows: 1

   * - Case
     - Transistor level
     - Engine
     - Ideal-element bench
   * - A = 223.5 (the OTA as built)
     - -0.0387 % (-0.0300 % with the 0.63 µm x switch)
     - -0.0408 %
     - -0.0409 %
   * - A = 52.45 (outputs loaded by 1 MΩ)
     - -0.2099 % (-0.2302 % with the 0.63 µm x switch)
     - -0.2378 %
     - -0.2379 %

The loaded case agrees within 12 % (3 % with the 0.63 µm x switch), so a
factor of 2 or a swapped sign in
the engine's finite-gain term would show; the test holds it to 25 %. At
the OTA's own gain the test holds the sign and a difference under 0.02 %.
The transistor level gives 0.002 % to 0.011 % and 0.008 % to 0.028 % less
error than the engine in the two cases, and the source of that difference
is not separated.

Crossings
---------

The step and offset benches ran once outside CI at the crossings on
2026-12-25, from the sign-off decks of the slow and fast corners with the
temperature, supply or res/cap files changed, with the 0.63 µm x switch.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Step error
     - Supply current
     - γ/(k/A)
   * - ss, 1.62 V, -40 °C (high R and C)
     - -0.053 %
     - 20.52 µA
     - 1.366
   * - ff, 1.62 V, 125 °C (low R and C)
     - -0.031 %
     - 22.46 µA
     - 1.142
   * - ss, 1.62 V, 125 °C, low R and C
     - -0.110 %
     - 22.61 µA
     - 0.937
   * - ff, 1.98 V, -40 °C, high R and C
     - +0.063 %
     - 21.54 µA
     - 1.273

Every crossing meets the step, supply and offset limits. At ss, 1.62 V and
0 °C the step error is -0.105 % and γ/(k/A) 1.037. The first crossing is
what set the x switch's width: with 0.42 µm its step error was +5.3 %,
because the switch hardly conducts at mid-rail there and x no longer joins
the op-amp input in e. At that crossing the NMOS reset also left charge
across C2 when vout started high, which the two-slope method hides but a
chip would not; the reset is now a gate sized there (see Reset).

The first crossing is now a pair of project rows, ``step_error_cold`` and
``offset_factor_cold`` (``corners = ["slow"]`` with ``at = {temp =
[-40]}``), with the limits of the corner rows. With the reset gate,
``signoff sim signoff/nundrift_sky130.toml int_step --schematic --corner
slow --at temp=-40`` and the same for ``int_offset`` gave 0.076 % and
1.255 on 2026-12-25 (the one-off runs above, with the NMOS reset, gave
-0.053 % and 1.366). The two runs take about 21 and 17 core seconds.

The crossings ran again once the OTA was sized for matching, with the reset
gate and the gain across a vin step, on 2026-12-25: the slow-cold crossing
as the two rows, ff, 1.62 V, 125 °C by ``signoff sim
signoff/nundrift_sky130.toml int_step int_offset --schematic --corner fast
--samples 0 --at vdd=1.62 --at temp=125``, and the crossings of passives
against transistors from the run folders of the slow and fast corners of
the same command without ``--corner``, with the res and cap parameter files
of the deck's header swapped (``parameters_res_high`` and
``parameters_cap_high`` for low at slow, and the reverse at fast), the
offset deck run by ngspice and the step bench's post script run on the
folder. The step errors are magnitudes, and the supply current is that of
``supply_current``, the generator's included.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Step error
     - Supply current
     - γ/(k/A)
   * - ss, 1.62 V, -40 °C (high R and C)
     - 0.165 %
     - 20.63 µA
     - 1.054
   * - ff, 1.62 V, 125 °C (low R and C)
     - 0.054 %
     - 25.74 µA
     - 1.138
   * - ss, 1.62 V, 125 °C, low R and C
     - 0.003 %
     - 22.61 µA
     - 0.834
   * - ff, 1.98 V, -40 °C, high R and C
     - 0.024 %
     - 23.05 µA
     - 1.234

Every crossing meets the step and offset limits at the corner. Over
mismatch samples at ss, 1.62 V, -40 °C the step error fails the 1 % limit
in some samples, where the x switch barely conducts. Thirty samples
(``signoff sim signoff/nundrift_sky130.toml int_step --schematic --corner
slow --at temp=-40 --samples 30`` of 2026-12-26) gave 0.063 % to 1.340 %,
with sample 22 over the limit. In that sample x and the op-amp input are
still 0.52 mV apart at the end of 1e of period 11, where the passing
samples leave under 10 µV. No row holds these samples (pending).

Settling of the x switch
~~~~~~~~~~~~~~~~~~~~~~~~

The 0.63 µm x switch measures 674 kΩ at mid-rail at the crossing, 4.2 times
the settling rule of the other switches. The ideal-element benches show
that the method does not need it to settle: with the OTA's 19.05 fF of
input capacitance at A = 309, an x switch of 100 Ω, 10 kΩ and 1 MΩ gives the
same step error (-0.0298 %) and offset ratio (1.1498) to the printed
digits (test_x_switch_need_not_settle, about 4 core seconds for all its
runs, 2026-12-25). At 200 MΩ the offset ratio holds (1.1504) but the step
error moves to -0.049 %, 0.019 % from the others, so that case is a listed
miss of the test. The real switch at the crossing lies inside the range
that holds, and the crossing row ``step_error_cold`` holds the transistor
switch there, so the settling rule is not applied to the x switch.


Offset
------

``benches/int_offset.sp`` holds vin at vref and runs 11 periods after the
reset with vcm = vref + 50 mV and again with vref - 50 mV. γ is the
difference of the two output slopes over the last 8 periods, divided by
100 mV, and ``offset_ratio`` is γ/(k/A).

The gain A is that of the integrator's own op-amp, taken at a fixed
non-inverting input over a controlled output step. After the last slope
point, vin steps by 0.75 V in the gap before phase 1 of period 12, while
no input switch is closed, up in the +50 mV run and down in the −50 mV
run. The run goes on to the end of 1o of period 12, and C1 moves the
output by about k times the step, 30 mV. The output and the inverting
input are read at the end of 2o of period 11 and at the end of 1o of
period 12, each 2 ns before 2a or 1a opens. At both points the op-amp's
loop has settled, so vout = A·(vcm − v(inn) − Vos) holds, and A of each
run is the change of the output over that of the inverting input. The
two chords lie on either side of the operating point, and A is their
mean. The inverting input is read as its distance from vcm, since a
``meas`` result keeps seven digits.

Each pair of points must pass these checks:

.. list-table::
   :header-rows: 1

   * - Check
     - Fails when
   * - settled points
     - the output or the inverting input moved by 1 % of its chord or
       more in the 50 ns before either point
   * - output step
     - the output moved by less than half of k times the vin step, or in
       the direction of the step
   * - sign of the gain
     - the output and the inverting input moved the same way

Where the ends of o fail a check, the run takes its gain from the ends of
2e in period 11 and of 1e in period 12, where the loop closes through the
x switch alone, and says so in its log. The op-amp's gain is the same in
both loops, but a circuit may break one of them: with Ch shorted to
ground or with e rising early, the op-amp is open-loop or still moving at
the ends of o, and with the x switch missing it is open-loop in e. Where
both pairs fail, the run is void, with an ngspice error for each failed
check that names the run and the pair. The gain is then left to a
measure outside the run, which fails, so that no ``offset_ratio`` is
printed. The gain can therefore neither divide by zero nor rest on a
chord of a few millivolts.

The ends of o come first because they settle at every corner and at the
crossing ss, 1.62 V, −40 °C, where the ends of e do not: there the x
switch still leaves 1.7 mV between x and the op-amp input at the end of
1e after the step. At tt the two pairs give 227.06 and 221.65 (o) and
237.86 and 210.72 (e) in the two runs, and means of 224.36 and 224.29.
The step comes after the last slope point, and the slopes and γ are
those of the former bench to all seven digits at tt, slow and fast.

The former bench read the output and the inverting input at the end of 2e
in the reset period and in period 11, where the output had moved by only
0.4 to 4 mV. At ss, 1.62 V, −40 °C its two runs gave 308 and 154, and
with a Vos of 10 mV one seed divided by zero. Without the x switch the
op-amp is open-loop in e, and the former chord gave A = 1.03 at tt,
which cancelled the fault's large γ, so that the ratio read 1.069. The
planted fault ``x_switch_removed`` (the netlist writer leaves out the x
switch) now reads 236 at tt with A = 227.9 from the ends of o, and the
faults ``ch_shorted`` and ``e_early_offset`` read 234 and 13.9 with
their gains from the ends of e (runs of 2026-12-25 of sign-off's decks
of those faults).

test_int_offset cuts the gain block out of the bench and runs it on given
chords: just inside and just past each check for each run, a missing
step, a flat inverting input, a missing chord, and each pair failing in
turn. The run goes on 3.9 µs past period 11, which adds 3.5 to 3.7 % to
the time points of a run at tt, slow and fast. Timed with ``/usr/bin/time``
on the run folders' decks on a shared machine, a run took 12.7 to 16.2
core seconds against 13.3 to 15.9 for the former bench.

Two other ways of taking A were tried first and dropped. A follower step
of the integrator's own op-amp moves its common mode with its output, so
under mismatch its common-mode offset change, which is of the size of
1/A, entered the figure (γ/(k/A) from -32.7 to 6.1 over 20 samples). The
open-loop gain of a second OTA in the deck was right at the corners but
has its own mismatch, and the OTA's gain varies from about 100 to 340
between samples, so the ratio spread from 0.37 to 3.58 with 7 of 20
samples outside.

Gain against a second OTA
~~~~~~~~~~~~~~~~~~~~~~~~~

The bench's gain is held against the open-loop gain of a second OTA at the
same operating point. ``transistor.chord_gain`` places it in the OTA
bench's deck with its non-inverting input at the run's vcm and holds its
output at each of the run's two levels by a servo on its inverting input
in DC operating points. The servo acts through an inductor that is open
above DC, so the OTA bench's own analyses that follow see the second OTA
at rest. test_int_offset takes the chords of both runs at tt and holds
each gain and their mean within 5 % of the bench's. The crossing
ss, 1.62 V, −40 °C with high R and C was run once outside CI by ``signoff
sim signoff/nundrift_sky130.toml int_offset --schematic --samples 0
--corner slow --at temp=-40``, and the second OTA at the levels that it
printed by ``chord_gain`` at the kit's slow corner with ``temperature=-40``
(the kit's ss section with nominal R and C, which the OTA, having neither,
does not see). The corners come from ``signoff sim
signoff/nundrift_sky130.toml int_offset --schematic --samples 0`` and the
second OTA at their levels. All runs are of 2026-12-25 on the schematic.

.. list-table:: Gain of the integrator's op-amp against a second OTA
   :header-rows: 1

   * - Corner
     - +50 mV run, bench / second OTA
     - −50 mV run, bench / second OTA
     - Mean, bench / second OTA
     - γ/(k/A)
   * - tt
     - 227.06 / 227.08
     - 221.65 / 221.64
     - 224.36 / 224.36
     - 1.031
   * - slow
     - 243.89 / 243.92
     - 226.04 / 226.03
     - 234.96 / 234.97
     - 0.915
   * - fast
     - 216.68 / 216.69
     - 213.48 / 213.47
     - 215.08 / 215.08
     - 1.308
   * - ss, 1.62 V, −40 °C
     - 279.73 / 279.79
     - 162.63 / 162.91
     - 221.18 / 221.35
     - 1.319

The table's runs came before the OTA was sized for matching and before the
reset gate. With both, at the crossing, the bench gave 222.54 and 147.61
(mean 185.07) against 222.57 and 147.80 (mean 185.18) from the second OTA,
0.13 % at most (the bench from ``signoff run signoff/nundrift_sky130.toml``
and the second OTA by ``chord_gain`` at its levels, 2026-12-25); test_int_offset
holds tt in every CI run. The largest difference of the table, 0.17 % in
the −50 mV run at the crossing, is far inside the 5 % of the test. The two runs differ by a factor of 1.7 at
the crossing, where the output of the +50 mV run sits near 1.0 V and that
of the −50 mV run near 0.81 V (vref is 0.81 V), and the second OTA shows
the same split at those levels.

Design of the x switch
~~~~~~~~~~~~~~~~~~~~~~

The charge model allowed A_max = 74 with the settled x switch and its
dummy. The offset bench showed why the ratio was high instead of low: the
switch leaves almost all of its channel charge on x, whose capacitance is
about 27 units against one on the op-amp input, so the half-size dummy
draws more charge from the op-amp input than the switch leaves there.

.. list-table:: γ/(k/A) of the attempts, runs of 2026-12-25 on the schematic
   :header-rows: 1

   * - x switch
     - tt
     - slow
     - fast
     - Gain taken from
   * - 1.56 µm, dummy 0.78 µm (the first design)
     - 2.30
     - not run
     - not run
     - second OTA as a follower, 10 mV shift
   * - 1.56 µm, dummy 0.42 µm
     - 1.86
     - not run
     - not run
     - the same
   * - 1.56 µm, no dummy
     - 1.33
     - 0.81
     - 1.97
     - the same, kit corner libraries without the res/cap files
   * - 0.42 µm, no dummy
     - 1.08
     - 1.01
     - 1.26
     - the same, kit corner libraries
   * - 0.42 µm, no dummy
     - 1.007
     - 0.959
     - 1.219
     - open-loop gain of a second OTA
   * - 0.84 µm, no dummy
     - not run
     - not run
     - 1.439
     - the same
   * - 0.63 µm, no dummy (chosen)
     - 1.027
     - 0.915
     - 1.332
     - the integrator's own op-amp, over the former chord of a few
       millivolts

The 0.42 µm switch meets the offset row at the corners but fails the step
row at the slow-cold crossing (+5.3 %), and 0.84 µm leaves only 0.06 of
margin at fast. The x switch is therefore 1.5 times the kit minimum width,
0.63 µm, with no dummy, and ``nundrift size`` writes it so. A larger Ch,
a transmission gate and a lower OTA gain were not tried, since the
smaller switch alone met the row at every corner and crossing.

With the chosen switch the engine takes 0 to 10 % of the channel charge on
the op-amp side and predicted γ/(k/A) from 1.07 to 1.16 (Cp 0.158, x side
0.003, op-amp side 0 to -0.090 at A = 237, with 10 fF of wiring in Cp);
with the OTA sized for matching the band is 1.094 to 1.198 (Figures).
That band does not hold the transistor figure at the fast corner (1.300,
1.332 with the former OTA sizes), which grows with the switch's width (1.22 at 0.42 µm, 1.97 at 1.56 µm
without a dummy), a dependence the settled-charge model lacks; there the
engine is a guide and the bench decides. The first figure of that range,
with none of the charge on the op-amp side, is the engine's prediction of
the bench; test_int_offset compares it at tt at the gain that the bench
measures, with the OTA's 8.8 fF of input capacitance, and holds the
bench within 25 % of it and of the ideal-element bench. In its run of
2026-12-25, with the former OTA sizes, the bench gave 1.030 against 1.062 from the engine and 1.063
from the ideal-element bench, and the bench's gain of 223.53 agreed with
223.49 from the second OTA of the step test.

The bench's numerical floor was taken once, at tt and slow, by the same
deck at reltol = 10⁻⁶: 1.0296 against 1.0289 at tt and 0.869 against
0.891 at slow. The larger difference, 0.022·k/A at slow, is a fifth of the
tenth of k/A that the bench must resolve (runs of 2026-12-25 with the
kit's corner libraries).

Figures of the design with the OTA sized for matching (OTA study, section
Matching), the gain across a vin step and the reset gate, from ``signoff
sim signoff/nundrift_sky130.toml int_offset --schematic --samples 0`` for
the corners and ``signoff run signoff/nundrift_sky130.toml`` for the
samples, both of 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Corner
     - γ/(k/A)
     - A of the integrator's op-amp
   * - tt
     - 0.985
     - 248.0
   * - slow
     - 0.871
     - 271.2
   * - fast
     - 1.300
     - 241.7
   * - ss, 1.62 V, -40 °C (``offset_factor_cold``)
     - 1.054
     - 185.1
   * - tt, 20 mismatch samples
     - 0.837 to 1.235
     - 186 to 345, the corner included
   * - slow, 20 mismatch samples
     - 0.772 to 0.993
     - 208 to 366, the corner included
   * - fast, 20 mismatch samples
     - 0.959 to 1.822, 5 outside (see Switches of Ch)
     - 182 to 339, the corner included

With the former OTA sizes (``signoff run signoff/nundrift_sky130.toml`` of
2026-12-25) the figures were 1.027, 0.915 and 1.332 at tt, slow and fast,
and 0.764 to 1.682 over the samples (mean 1.04, sigma 0.22). The one
sample outside the window, 1.682, had the lowest op-amp gain (101) and
the largest offset (about 80 mV), since the OTA's offset sigma was then
about 37 mV, mostly from its 1/0.15 µm mirror. The OTA's offset sigma is
now 4.1 mV over the same samples, its input capacitance 13.1 to 13.6 fF
against 8.8 to 9.1 fF, and every sample at tt and slow lies in the window.
The fast samples do not follow the op-amp's gain or offset (Switches of
Ch).

On the generator's phases
~~~~~~~~~~~~~~~~~~~~~~~~~

The row ``offset_factor_clocked`` runs the offset bench on one period of
the clock generator's phases, replayed from ``clk_drives_integrator``
(Clock generator, Replay into the offset bench). The generator lowers
the factor at every corner. The x switch and Ch's switch from hb to vref
open on the same edge of e, with x at vcm + Vos and hb at vref, so the sign
of Vos decides which of them turns off first, and with it how much of the
x switch's channel charge stays on the op-amp input. That share follows
the edge rate, and e falls faster on the generator (0.16 ns from 90 to
10 % at fast) than on the ideal phases (0.8 ns). The term does not scale
with 1/A, so the ratio moves further where the op-amp's gain is higher.

Sign-off supplies the OTA's schematic inside the integrator until the
integrator's layout exists. ``study/integrator_sky130/clocked_offset.py``
runs the same decks with the OTA extracted by ``signoff extract``, with
its record in ``clocked_offset.txt`` (about 24 core-minutes on two cores,
2026-12-26).

.. list-table:: γ/(k/A) on the ideal and the generator's phases, and A
   :header-rows: 1

   * - Corner
     - Schematic OTA, ideal
     - Schematic OTA, generator
     - Extracted OTA, ideal
     - Extracted OTA, generator
   * - tt
     - 0.985 (248.0)
     - 0.730 (248.0)
     - 0.960 (248.1)
     - 0.723 (248.1)
   * - slow
     - 0.872 (271.2)
     - 0.765 (271.2)
     - 0.927 (210.9)
     - 0.850 (210.9)
   * - fast
     - 1.300 (241.7)
     - 0.805 (241.7)
     - 1.287 (342.3)
     - 0.583 (342.4), miss

The schematic columns are from the two-core CI run of commit b45e44f
(``signoff run signoff/nundrift_sky130.toml`` inside ``.ci/run``,
2026-12-26), the extracted ones from the study of the same day. With the
extracted OTA the factor on the generator's phases misses the window at
fast, which is listed as pending with the attempts to mend it.

Switches of Ch
~~~~~~~~~~~~~~

With the OTA sized for matching, the offset ratio holds over 20 samples at
tt and slow but not at fast, where 5 of 20 samples lie over 1.5 (0.959 to
1.822). The fast samples follow neither the op-amp's gain nor its offset.
They move with the two switches of Ch's bottom plate (hb to vref in e and
hb to x in o, both at the vref switch's 2.39 µm): narrower switches lower
the ratio at every corner and narrow its spread at fast. Narrowing only
the switch from hb to x changes nothing (0.937 to 1.816, 5 outside), so
the switch from hb to vref carries the effect, although both of its ends
sit near vref. Its mechanism is not found.

The attempts are in the table. Each row is one ``signoff sim
signoff/nundrift_sky130.toml int_offset int_step --schematic`` on a copy
of the committed schematic with the widths changed, on 2026-12-25, with
the OTA sized for matching (only the fast corner where a row says so).
The last column is the step error at ss, 1.62 V, -40 °C at the corner,
and over 20 samples there where it was run
(``--corner slow --at temp=-40 --samples 20``).

.. list-table:: γ/(k/A) over 20 samples, least to greatest, and the slow-cold step error
   :header-rows: 1

   * - Change
     - tt
     - slow
     - fast
     - Step error at ss, 1.62 V, -40 °C
   * - none, switches of Ch at 2.39 µm (the design)
     - 0.837 to 1.235
     - 0.772 to 0.993
     - 0.959 to 1.822, 5 outside
     - 0.165 %; 0.094 % to 0.964 % over 20 samples; fails the 1 % limit
       in some samples, where the x switch barely conducts (1.340 % in one
       of 30 samples of 2026-12-26, see Crossings)
   * - 1.49 µm (the settling rule for one unit)
     - not run
     - not run
     - 0.910 to 1.660, 4 outside
     - not run
   * - 1.195 µm
     - 0.724 to 1.045
     - 0.698 to 0.901
     - 0.889 to 1.579, 3 outside
     - 0.171 %
   * - 0.84 µm
     - 0.678 to 0.980
     - 0.681 to 0.879
     - 0.848 to 1.444
     - 0.153 %; 0.090 % to 42.5 % over 20 samples, 7 outside
   * - 0.6 µm
     - 0.645 to 0.937 in 22 runs (the samples, tt, and tt at -40 °C),
       2 outside
     - 0.673 to 0.876
     - 0.812 to 1.345
     - 1.525 %
   * - 0.42 µm
     - not run
     - 0.648 to 1.725, 2 outside
     - 0.769 to 1.248
     - not run
   * - hb to x alone at 0.84 µm
     - not run
     - not run
     - 0.937 to 1.816, 5 outside
     - not run
   * - x switch 0.42 µm
     - not run
     - not run
     - 0.968 to 1.810, 4 outside
     - not run
   * - x switch 1.26 µm
     - not run
     - not run
     - 1.254 to 2.375, 19 outside
     - not run
   * - Ch of two units
     - not run
     - not run
     - 0.883 to 2.165, 1 outside
     - not run

0.84 µm first looked right: every sample of the three corners lay inside,
with 0.011 to spare at tt and 0.056 at fast, and the slow-cold corner run
gave 0.153 %. Its review found that 7 of 20 samples at the slow-cold
crossing then break the 1 % step limit (up to 42.5 %, in the run with vin
under vref), where the design's 2.39 µm gave 0.964 % at most over the
same 20 samples. It also
found that the margins would not survive the 10 fF of wiring that the
sizing keeps on the op-amp input (about +0.085 at fast). The switches of
Ch therefore keep the vref switch's size, and the fast samples stay a
listed miss. The design's slow-cold step error over samples fails the 1 %
limit in some samples (Crossings) and has no row (pending). A transmission
gate for the switch from hb to vref and a larger Ch with the switches of Ch sized for it are not
tried.

Trim and calibration
--------------------

C2 is 24.75 fixed units and four binary bits of 1/32 to 1/4 unit, so code 8
gives exactly 25 units. The trim reaches C2 from 1.0 % under 25 units
(code 0) to 0.875 % over it (code 15). Since the increment goes as
C1·C3/(C2·(C2 + C3)), one code step moves the step gain by about 0.245 %,
and the range is +1.96 % to -1.72 % of gain. A capacitor error larger than
that is beyond the trim.

``nundrift calibrate --kit sky130`` runs the step bench at code 8 on the
committed schematic (``--response LOG`` reads the slopes from a step-bench
log instead) and takes the two output slopes that the bench prints,
``rise_slope`` and ``fall_slope``, in volts a period. The gain error at
code 8 is

   e = |rise − fall| / (2 · 0.7 V) / (k²/(1 + k)) − 1

and the error left at code n is predicted from the nominal capacitors as
(1 + e) · 25 · 26 / (C2(n) · (C2(n) + 1)) − 1, with C2(n) = 24.75 + n/32
units. The routine picks the code with the least predicted error (the
lower code on a tie) and confirms it with one more run of the step bench
at that code. When an end code still leaves more than half a step on the
side that the trim cannot reach, the error is beyond the trim range, the
end code is kept and the routine says so. Slopes that are missing, not
numbers, given twice with different values, or of the same sign are
rejected. ``--sweep`` also runs the step bench at all 16 codes, which is
the second simulation of the routine. The codes share one ngspice session.
The control section of ``benches/int_step.sp`` is repeated once a code,
each time after ``alterparam`` has set the code's bits and the step back to
+0.7 V and the circuit has been reset, as in the trim bench, so the sweep
follows the step bench's windows. On the planted copy c2_between at tt
(``calibrate.sweep_outputs`` against ``transistor.step_slopes`` at each
code, 2026-12-25) the session gave the step error of sixteen separate runs
at every code to all ten printed digits, in 262 core seconds against 311.
test_int_trim repeats that comparison at the chosen code of c2_between.

``benches/int_trim.sp`` does the same in one ngspice session: the step
response at code 8, the routine's arithmetic in the control script, the
bits of the code set by ``alterparam`` and the step-error method at that
code after ``reset``. When the routine keeps code 8, the code-8 response
stands for the trimmed one and the two runs at the code are left out. It
prints ``code8_error_pct``, ``trim_code``, ``trim_beyond`` and
``trimmed_error_pct``. Sign-off keeps a sample's
mismatch across ``alterparam`` and ``reset``, so the code is chosen and
measured on the same sample. test_calibrate cuts the arithmetic out of the
deck and runs it on given errors against the routine, and test_int_trim
runs the whole bench on a planted netlist and holds its code and trimmed
error to the routine and a confirming run.

Code sweep at tt
~~~~~~~~~~~~~~~~

From ``nundrift calibrate --kit sky130 --sweep`` on 2026-12-25 (schematic,
the netlists of commit dfc275e, which the calibration leaves unchanged).
The predicted column is the routine's, from the code-8 response.

.. list-table::
   :header-rows: 1

   * - Code
     - C2 (units)
     - Predicted
     - Simulated
   * - 0
     - 24.750
     - +1.9596 %
     - +1.9606 %
   * - 1
     - 24.781
     - +1.7076 %
     - +1.7035 %
   * - 2
     - 24.813
     - +1.4565 %
     - +1.4586 %
   * - 3
     - 24.844
     - +1.2064 %
     - +1.2038 %
   * - 4
     - 24.875
     - +0.9572 %
     - +0.9566 %
   * - 5
     - 24.906
     - +0.7089 %
     - +0.7152 %
   * - 6
     - 24.938
     - +0.4615 %
     - +0.4662 %
   * - 7
     - 24.969
     - +0.2150 %
     - +0.2404 %
   * - 8
     - 25.000
     - -0.0306 %
     - -0.0306 %
   * - 9
     - 25.031
     - -0.2752 %
     - -0.2726 %
   * - 10
     - 25.063
     - -0.5190 %
     - -0.5169 %
   * - 11
     - 25.094
     - -0.7619 %
     - -0.7427 %
   * - 12
     - 25.125
     - -1.0039 %
     - -0.9986 %
   * - 13
     - 25.156
     - -1.2450 %
     - -1.2180 %
   * - 14
     - 25.188
     - -1.4852 %
     - -1.4774 %
   * - 15
     - 25.219
     - -1.7245 %
     - -1.6881 %

Code 8 is the best code, and the routine keeps it. The simulated codes
follow the prediction within 0.036 %. The largest differences, at codes
7, 11, 13 and 15, recur at the same codes in every planted sweep below and
belong to the bench's solver: the same codes at reltol = 10⁻⁶ (gear,
chgtol = 10⁻¹⁸ C) differ from the prediction by at most 0.005 % (codes 6,
7, 8, 9, 12, 13, 14 and 15, run of 2026-12-25). The trim capacitors
themselves are within 0.006 of a step of their nominal sizes on the kit's
area and perimeter figures.

At code 8 the trim network is nearly invisible. Against a copy whose C2 is
25 plain units without the trim capacitors, switches and inverters, both at
reltol = 10⁻⁶, code 8 gives -0.0207 % and the plain copy -0.0173 %
(test_code_8_gives_the_untrimmed_step_error, which holds them within
0.01 %). The bits are static, so the trim switches inject no charge, and
the 7/32 unit of the bits that are off adds to the capacitance on x.

Planted capacitor errors
~~~~~~~~~~~~~~~~~~~~~~~~

tests/cases/trim_cases.py makes copies of the design whose C2 is off by a
planted amount, by resizing its fixed 0.75-unit capacitor. The routine must
pick the code that the 16-code sweep of the same copy shows best. A C2
larger by 1.2 % or smaller by 1.0 % lies beyond the trim, so two cases
inside the range make a gain error of about -1.2 % and +1.0 % instead, and
the 1.2 % and 1.0 % cases stand just past each end. Two cases fall between
codes 9 and 10, nearer each code in turn.

.. list-table::
   :header-rows: 1

   * - Case
     - C2 change
     - Error at code 8
     - Routine
     - Sweep's best
     - Error at that code
   * - ``c2_large``
     - +0.6 %
     - -1.196 %
     - 3, predicts +0.026 %
     - 3
     - +0.016 %
   * - ``c2_small``
     - -0.5 %
     - +0.958 %
     - 12, predicts -0.025 %
     - 12
     - -0.022 %
   * - ``c2_between``
     - -0.184 %
     - +0.329 %
     - 9, predicts +0.084 %
     - 9
     - +0.087 % (code 10: -0.159 %)
   * - ``c2_between_upper``
     - -0.221 %
     - +0.403 %
     - 10, predicts -0.088 %
     - 10
     - -0.086 % (code 9: +0.159 %)
   * - ``c2_past_low_end``
     - +1.2 %
     - -2.342 %
     - 0, beyond the range, predicts -0.397 %
     - 0
     - -0.420 %
   * - ``c2_past_high_end``
     - -1.0 %
     - +1.959 %
     - 15, beyond the range, predicts +0.231 %
     - 15
     - +0.256 %

The first three are test_int_trim's cases and run in every CI run (figures
from the test run of 2026-12-25). The last three were run once outside CI
with ``nundrift calibrate --kit sky130 --sweep --root`` on a copy made by
``trim_cases.planted_root`` on 2026-12-25. test_calibrate holds the
routine to synthetic responses of both signs, errors just either side of
the midpoint between two codes in both orders, and errors just inside and
just past each end.

The routine trusts the nominal step. Where the true error lies within the
bench's solver error (0.036 %, about 0.15 step) of the midpoint between two
codes, the routine and the sweep can disagree. The trimmed error is then
at most half a step and that error, about 0.16 %.

Trimmed step error
~~~~~~~~~~~~~~~~~~

The stretch row ``step_error_trimmed`` (at most 0.25 % over 20 samples)
is met on the schematic. In ``signoff run signoff/nundrift_sky130.toml`` on
2026-12-25 the 20 samples at tt gave these errors at code 8 and after
trim:

.. list-table::
   :header-rows: 1

   * - Sample
     - Code 8
     - Code
     - Trimmed
   * - 1
     - -0.0671 %
     - 8
     - -0.0671 %
   * - 2
     - +0.0373 %
     - 8
     - +0.0373 %
   * - 3
     - +0.0002 %
     - 8
     - +0.0002 %
   * - 4
     - -0.0486 %
     - 8
     - -0.0486 %
   * - 5
     - +0.0269 %
     - 8
     - +0.0269 %
   * - 6
     - -0.1159 %
     - 8
     - -0.1159 %
   * - 7
     - +0.0530 %
     - 8
     - +0.0530 %
   * - 8
     - -0.1739 %
     - 7
     - +0.0826 %
   * - 9
     - -0.0555 %
     - 8
     - -0.0555 %
   * - 10
     - -0.0538 %
     - 8
     - -0.0538 %
   * - 11
     - +0.0158 %
     - 8
     - +0.0158 %
   * - 12
     - -0.0178 %
     - 8
     - -0.0178 %
   * - 13
     - -0.0573 %
     - 8
     - -0.0573 %
   * - 14
     - -0.0195 %
     - 8
     - -0.0195 %
   * - 15
     - -0.0219 %
     - 8
     - -0.0219 %
   * - 16
     - -0.0457 %
     - 8
     - -0.0457 %
   * - 17
     - +0.0539 %
     - 8
     - +0.0539 %
   * - 18
     - -0.0143 %
     - 8
     - -0.0143 %
   * - 19
     - -0.0967 %
     - 8
     - -0.0967 %
   * - 20
     - +0.0692 %
     - 8
     - +0.0692 %

Only sample 8 lies more than half a step from code 8, and code 7 brings it
from -0.174 % to +0.083 %. The largest trimmed error is 0.116 % (sample 6),
just under half a step, so on the schematic the trim mostly guards against
capacitor errors larger than the mismatch of the 20 samples. The row is
measured on the schematic only until the integrator layout exists.

Bench lengths
-------------

The step, offset and trim benches run 11 periods a polarity after the
reset and take their slopes from the end of 2o of period 3 to that of
period 11. The offset bench then steps vin and runs on to the end of 1o
of period 12 for the op-amp gain (see Offset above). Their tight solver tolerances make each
simulated period cost about half a core second, so shorter forms were
sought. The trim bench alone was shortened in cost: when the routine keeps
code 8, the code-8 response stands for the trimmed one, so it runs two
transients and not four. In the 20 samples at tt of the sign-off run this is
every sample but one (sample 8, code 7), and the figures at code 8 are those
of the four-transient form, since the same circuit is run twice with the
same steps.

The shorter forms were found from one run of the 11-period step and offset
decks at tt, slow, fast and the first three mismatch samples at tt, and one
of the step deck at code 7 at slow (the code that the trim picks there), with
the output read at the end of 2o of every period (and of 2e, for the gain).
A form of N periods with slopes from the end of period a follows from those
reads by arithmetic, since ngspice takes the same time steps up to the end
of the shorter run. Real runs of the short decks gave the arithmetic's
figures to the last printed digit at all 18 points. Against the 11-period
form at those six points:

.. list-table::
   :header-rows: 1

   * - Bench
     - Shortest form within 0.01 % (0.01 for the offset factor) at the corners and three samples
     - Largest difference there
     - Largest difference over the 20 samples of the sign-off row
   * - ``int_step``
     - 8 periods, slopes from period 3
     - 0.0081 % (slow)
     - 0.0158 % (sample 8)
   * - ``int_offset``
     - 7 periods, slopes from period 2
     - 0.0082 (slow)
     - 0.042 (sample 14)
   * - ``int_trim``
     - 8 periods, slopes from period 3
     - 0.0051 %, the same codes
     - 0.031 % (sample 8, trimmed at code 7)

Over all 20 samples the short forms leave the tolerance of the 11-period
figures, so the benches keep 11 periods. Of the shorter step forms only 10
periods with slopes from period 5 hold 0.01 % at the corners and all 20
samples (0.00998 % at slow), a saving of one period in eleven. No shorter
offset form holds 0.01 over the samples; the best 10-period form differs by
up to 0.0225 (fast). The figures come from ``PYTHONPATH=$PWD/src signoff
sim signoff/nundrift_sky130.toml BENCH --schematic`` with ``--samples 3``
and ``--samples 20`` and from the per-period decks run on the folders that
it left, on 2026-12-25.

The criterion lies close to the solver's own scatter. At the bench's
tolerances the increment of a single period scatters by 0.014 % (one sigma)
at tt, 0.002 % at fast, 0.016 % to 0.045 % in the three samples and 0.144 %
at slow, and at slow the 11-period step error itself moves from -0.085 % to
-0.158 % with the start of its window. In samples 12 and 14 one polarity's
output moves by only 0.1 to 0.5 mV between the gain reads of the offset
bench, against 0.5 to 2.3 µV at the inverting input, and a ``meas`` result
keeps seven significant digits (0.1 µV at 0.85 V), so the gain of that
polarity, and the offset factor with it, is uncertain by several percent in
either length. That was the former gain. The present one reads an output
chord of about 30 mV and the inverting input as its distance from vcm,
which removes that floor; a shorter offset bench has not been tried
again with it.

One run of each deck that ``signoff sim`` left, under ``/usr/bin/time``
with ngspice on one core, on 2026-12-25 (user and system seconds):

.. list-table::
   :header-rows: 1

   * - Deck
     - 11 periods
     - Short form (not taken)
   * - ``int_step`` at tt, without ``clk_supply`` (4.6 s)
     - 14.2
     - 11.5
   * - ``int_offset`` at tt
     - 13.7
     - 8.1
   * - ``int_trim`` at tt, code 8, four transients
     - 28.9
     - 10.0 with two
   * - ``int_trim`` at slow, code 7
     - 29.8
     - 22.0

SG13G2 integrator
-----------------

``nundrift build --kit sg13g2`` writes the cell ``integrator`` to
design/sg13g2/integrator.spice from design/sg13g2/sizes.toml with the same
writer as on SKY130. Every capacitor is a ``cap_cmim`` instance with its
top plate on the node named first. The unit is 17.305 µm square
(451.96 fF with the perimeter term), C2 is 24 units, a capacitor of
0.75 unit (14.98 µm) and the four trim bits of 1/32 to 1/4 unit (3.015,
4.285, 6.085 and 8.625 µm), so code 8 gives exactly 25 units. The switches
are sized at ss, 1.08 V, -40 °C.

.. list-table::
   :header-rows: 1

   * - Switch
     - Device (sizes file), W/L in µm
   * - input
     - transmission gate, 2.025/0.13 each device
   * - C1, C3 and Ch to vref or x
     - NMOS, 2.185/0.13
   * - x
     - transmission gate, 0.225/0.13 each device (see below)
   * - trim bit on, off
     - transmission gate and NMOS, 0.15/0.13
   * - reset
     - transmission gate, 2.3/0.13 each device, with its own inverter

Bench settings
~~~~~~~~~~~~~~

The integrator benches are the SKY130 decks. Each kit's build writes
design/<kit>/bench.spice, which sign-off loads ahead of every deck through
the configuration's ``[spice] include`` and the project's own runs load in
the same place. It sets the input levels and the solver tolerances.

.. list-table::
   :header-rows: 1

   * - Setting
     - SKY130
     - SG13G2
   * - step bench swing ``vs`` about vref
     - 0.7 V
     - 0.43 V
   * - offset bench vin step ``vstep``
     - 0.75 V
     - 0.45 V
   * - offset bench Vos ``vos``
     - 0.05 V
     - 0.05 V
   * - reltol, chgtol, trtol
     - 10⁻⁵, 10⁻¹⁸ C, 7
     - 10⁻⁶, 10⁻¹⁵ C, 50
   * - chgtol, trtol of the offset bench
     - 10⁻¹⁸ C, 7
     - 10⁻¹⁴ C, 100

The SG13G2 levels keep the SKY130 margins at the low supply: vin stays
0.11 V inside the rails in the step bench and 0.09 V in the offset bench.
The decks divide the slopes by the vin - vref and vcm - vref that they
measure, so no level is written in them twice, and the step bench voids a
run whose output does not move against vin. The SKY130 figures did not
move (``signoff sim`` at tt on 2026-12-26: step error 0.0283 %, offset
ratio 0.985).

At reltol = 10⁻⁵ the SG13G2 benches are not converged. With the x switch
an NMOS, the offset ratio at tt read 0.15, 2.54, 0.21, 1.47 and 0.31 for
widths of 0.3 to 0.6 µm in steps of 0.075 µm, and the step error +1.17 %
against +0.034 %. At 10⁻⁶, 5·10⁻⁷ and 3·10⁻⁷ the offset ratio agreed
within 0.004 and the step error within 0.001 %, and 10⁻⁷ stopped with a
time step too small. The error sits where e ends: the op-amp input and the
bottom plate of Ch form an island that floats until o, and the charge it
takes from the opening switches is held only to the Newton tolerance,
about 6 µV at 0.6 V. The SKY130 benches agree at 10⁻⁵ and 10⁻⁶ (Design
of the x switch). The looser charge and truncation tolerances of SG13G2
take about half the run time of 10⁻¹⁸ C and trtol = 7. They were compared
in two steps, since the output load below came between them. Each pair of
rows holds the same design at the three corners (transistor.bench_deck,
2026-12-26).

.. list-table:: SG13G2 tolerances against their long form
   :header-rows: 1

   * - Tolerances (reltol 10⁻⁶)
     - Step error, tt, slow, fast
     - Offset ratio, tt, slow, fast
   * - 10⁻¹⁸ C, trtol 7, without the load
     - +0.0376, +0.0386, +0.1113 %
     - 1.1585, 0.8937, 1.3173
   * - 10⁻¹⁶ C, trtol 20, without the load
     - +0.0329, +0.0263, +0.1123 %
     - 1.1614, 0.8974, 1.3142
   * - 10⁻¹⁶ C, trtol 20, with the load
     - -0.0257, -0.0351, -0.0247 %
     - 1.1606, 0.8930, 1.3195
   * - 10⁻¹⁵ C, trtol 50, with the load (the bench)
     - -0.0266, -0.0370, -0.0256 %
     - 1.1644, 0.8908, 1.3226

10⁻¹⁴ C and trtol 100 take a further third off. They moved the step error
at tt to -0.0625 %, past the second simulation's tolerance, so the step
bench keeps 10⁻¹⁵ C and trtol 50. The offset bench takes them: at tt, slow
and fast they gave 1.1528, 0.8782 and 1.3410 against 1.1606, 0.8930 and
1.3195 at 10⁻¹⁶ C and trtol 20, and over the 60 samples of the sign-off
run the ends of each corner's range moved by up to 0.055 with the same
samples outside the window as at 10⁻¹⁵ C and trtol 50 (Figures).

The x switch
~~~~~~~~~~~~

On SKY130 the x switch is an NMOS of 1.5 times the minimum width. On
SG13G2 the same switch at 0.225 µm met the step row at the corners but not
the offset row, and failed the slow-cold crossing. At mid-rail of 1.08 V
an NMOS works near threshold (71.6 kΩ for the 2.185 µm vref switch at
ss, 1.08 V, -40 °C), and the offset ratio grew with the width. The x
switch is therefore a transmission gate of two 0.225 µm devices
(``X_SWITCH_KIND`` of the kit). The engine counts both channels in its
switch charge, as if they did not cancel, and gives A_max = 610.

.. list-table:: Offset ratio at reltol = 10⁻⁶ (transistor.bench_deck, 2026-12-26)
   :header-rows: 1

   * - x switch
     - tt
     - slow
     - fast
   * - NMOS 0.225 µm
     - 1.380
     - 1.602
     - 1.635
   * - NMOS 0.3 µm
     - 1.392
     - not run
     - not run
   * - NMOS 0.45 µm
     - 1.450
     - not run
     - not run
   * - gate, 0.225 µm each (chosen)
     - 1.159
     - 0.894
     - 1.317
   * - gate, NMOS 0.225 µm and PMOS 0.45 µm
     - 0.924
     - 2.418
     - 1.055

Output load
~~~~~~~~~~~

At ss, 1.08 V, -40 °C the integrator first failed both benches (step error
-78.5 %, offset ratio 29.8). In 2o the op-amp oscillated at about 75 MHz
with 0.24 V peak to peak on x. C1's bottom plate then hangs on its NMOS
switch to vref, which works near threshold there (about 100 kΩ at 0.55 V
and 6.4 MΩ at 0.65 V), so vout carries only tens of fF, and the op-amp's
phase margin at that crossing is 71° at 1 pF, 55° at 0.5 pF and 38° at
0.3 pF. The cell therefore carries one unit from vout to vss
(``OUTPUT_LOAD_UNITS`` of the kit, top plate on vout). Switches of other
kinds and sizes did not mend the crossing; each of these runs sampled the
oscillation at an arbitrary phase.

.. list-table:: Step error at ss, 1.08 V, -40 °C before the load (transistor.bench_deck, 2026-12-26)
   :header-rows: 1

   * - Change
     - Step error
   * - x switch an NMOS of 0.225 µm
     - +209 %
   * - x switch a gate of 0.225 µm (the design)
     - -78.5 %
   * - x switch a gate of 0.9 µm, 2.185 µm
     - +135 %, -40.3 %
   * - switches of Ch NMOS of 0.45 µm
     - -63.8 %
   * - switches of Ch gates of 2.185 µm, 0.45 µm
     - reversed response, +448 %
   * - every switch to vref or x a gate of 2.185 µm, 1.1 µm
     - -29.6 %, -30.7 %

With the load both benches hold there, and the crossing became the rows
``step_error_cold`` and ``offset_factor_cold``. The load also ended the
large step error of the first SG13G2 figures, whose sign disagreed with
the engine (second simulation below).

Figures
~~~~~~~

From ``signoff run signoff/nundrift_sg13g2.toml`` of 2026-12-26 (schematic,
design as committed, 1,741 core seconds on six cores). The supply current is the integrator's own, since
SG13G2 has no clock generator yet, and its share stays pending.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step error
     - γ/(k/A)
     - Supply current, ibias included
   * - tt
     - 0.027 %
     - 1.153
     - 24.38 µA
   * - slow
     - 0.037 %
     - 0.878
     - 23.52 µA
   * - fast
     - 0.026 %
     - 1.341
     - 25.64 µA
   * - ss, 1.08 V, -40 °C (crossing rows)
     - 0.541 %
     - 1.160
     - not a row
   * - tt, 20 mismatch samples
     - 0.017 % to 0.220 %
     - 0.957 to 1.327
     -
   * - slow, 20 mismatch samples
     -
     - 0.857 to 2.433, 15 over 1.5
     -
   * - fast, 20 mismatch samples
     -
     - 0.981 to 1.681, 4 over 1.5
     -

The faults ``c2_extra_unit`` and ``ch_shorted`` fail their rows on SG13G2
as on SKY130. With the offset bench at 10⁻¹⁵ C and trtol 50 the same run
gave 0.989 to 1.295, 0.832 to 2.439 and 1.016 to 1.626 over the samples of
tt, slow and fast, with the same counts outside the window.

Mismatch samples
~~~~~~~~~~~~~~~~

``offset_factor_samples`` is missed at slow and fast. At slow the samples
fall in three clusters, about 0.83 to 0.91, 1.59 to 1.72 and 2.35 to 2.44,
and the corner gives 0.89 (runs at 10⁻¹⁶ or 10⁻¹⁵ C and trtol 20 or 50 in
the offset bench, as are the tables of this section). The gap between clusters is about 12 µV a
period in the difference of the slopes, about 7·10⁻¹⁷ C on C2, which is
of the order of the x switch's channel charge over the 0.1 V between the
two runs. Rerun at reltol 10⁻⁷, the sample of 2.44 and the corner kept their
figures, so the clusters belong to the circuit. The size of the x switch
moves samples between clusters, and the switches of Ch do not. The cause
is not found. When pe falls, the switch of Ch to vref pulls hb and the
op-amp input down by about 0.1 V while the x switch is still turning off,
and the loop stays open for 13 ns until o. Opening the x switch a few
nanoseconds before Ch's switch, as 1a and 2a lead 1 and 2, would end that
race, but it changes the phases and was not tried.

.. list-table:: Offset ratio over the 20 slow samples (signoff sim with ``--corner slow``, 2026-12-26)
   :header-rows: 1

   * - Design or bench
     - Range
     - Over 1.5
   * - one unit of load on vout (the design)
     - 0.832 to 2.439
     - 15
   * - the slope reads 3 ns earlier, before 2a opens
     - 0.831 to 2.439
     - 15
   * - three units of load on vout
     - 0.876 to 2.400
     - 14

Changes of the switches were run on two slow samples, the slow corner, one
fast sample, ff at 1.08 V and 125 °C, and tt, from the sign-off decks of
those runs (2026-12-26).

.. list-table:: Offset ratio of switch changes
   :header-rows: 1

   * - Case
     - Design
     - x switch 0.15 µm
     - Ch's switches 0.5 µm
     - Ch's switches gates of 2.185 µm
   * - slow, sample 1
     - 2.439
     - 0.865
     - 2.406
     - 2.824
   * - slow, sample 2
     - 1.605
     - 0.873
     - 1.582
     - 2.783
   * - slow corner
     - 0.894
     - 2.356
     - 0.861
     - 1.275
   * - fast, sample 20
     - 1.565
     - 1.663
     - 1.281
     - not run
   * - ff, 1.08 V, 125 °C
     - 2.115
     - 1.247
     - 1.998
     - 3.382
   * - tt
     - 1.164
     - 1.268
     - 1.057
     - not run

Crossings
~~~~~~~~~

``study/integrator_sg13g2/crossings.py`` runs both benches once at the
crossings on the committed schematics. It loads the capacitor sections
itself and records them with every run, and the cells hold no resistor.
Figures of its run on 2026-12-26 with the output load (record
study/integrator_sg13g2/crossings.txt):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Step error
     - Supply current
     - γ/(k/A)
   * - ss, 1.08 V, -40 °C, cap_wcs
     - -0.541 %
     - 21.78 µA
     - 1.160
   * - ff, 1.08 V, 125 °C, cap_bcs
     - -0.035 %
     - 25.14 µA
     - 2.105
   * - ss, 1.08 V, 125 °C, cap_bcs (low caps)
     - -0.039 %
     - 23.52 µA
     - 0.846
   * - ff, 1.32 V, -40 °C, cap_wcs (high caps)
     - -0.027 %
     - 25.64 µA
     - 1.251

The offset ratio at ff, 1.08 V, 125 °C misses the window and is listed as
pending. With the x switch an NMOS alone it is 1.321 there, but that
switch fails the slow and fast corners (1.59 and 1.65 with the load).

Second simulation
~~~~~~~~~~~~~~~~~

test_integrator_sg13g2 runs the step and offset benches at tt on the
committed schematic, as test_int_step and test_int_offset do on SKY130,
and compares them with the engine and the ideal-element bench at the gain
that the same run measures, with the OTA's input capacitance from the
sizes file. The step bench has no clock generator to run on this kit. The
loaded case puts 1 MΩ from each OTA output to vref; it stops with a time
step too small at the bench's abstol, so it runs at 1 pA, which moves the
step error at the OTA's own gain by 0.003 %.

.. list-table:: Runs of 2026-12-26 (test_integrator_sg13g2, tt)
   :header-rows: 1

   * - Case
     - Transistor level
     - Engine
     - Ideal-element bench
   * - step error, A = 306.4 (the OTA as built)
     - -0.0228 %
     - -0.0290 %
     - -0.0290 %
   * - step error, A = 64.16 (outputs loaded by 1 MΩ)
     - -0.1797 %
     - -0.1836 %
     - -0.1837 %
   * - γ/(k/A), A = 308.5
     - 1.153
     - 1.085
     - 1.085

The tests hold the SKY130 tolerances: 25 % in the loaded case and for the
offset ratio, and the sign and 0.02 % at the OTA's own gain. The offset
bench's gain, 314.46 and 302.44 in its two runs, agrees with a second OTA
held at the same levels within 0.06 %. Before the output load, the step
error at the OTA's own gain was +0.035 %, of the wrong sign, and the
loaded case 37 % under the engine; both now agree.
