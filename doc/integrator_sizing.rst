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
   Switches that only see vref are NMOS; the switch from x to the op-amp
   input is an NMOS with a half-size dummy; the others are transmission
   gates.
6. The offset terms of the accepted charge model with the OTA's largest
   gain and input capacitance (schematic figure plus 10 fF of wiring) and
   the x switch's channel charge, and the A_max and Cp_max that keep them
   within 0.3.

The x switch's channel charge is taken to split anywhere from 30/70 to
70/30 between x and the op-amp side when the switch opens. The half-size
dummy takes back half of it on the op-amp side, so up to 0.2 of the channel
charge stays there (Cq_op) and up to 0.7 lands on x (Cq_x).

Figures
-------

From ``make sizes`` on 2026-12-24 (the [integrator] and [switch.*] tables of
design/sky130/sizes.toml).

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
   * - k, C2
     - 1/25, 25 units
   * - smallest A
     - 73.7 (37.3 dB); model error -0.144 %, Table 1 -0.150 %
   * - unit capacitor
     - 13.405 µm square, 367.5 fF
   * - sigma of the unit and of the increment
     - 0.0347 % and 0.0500 %
   * - step-error yield within 1 % with the other shares as a fixed 0.85 %
     - 99.87 %, or 69.3 % under the older SKY130 MIM figure (increment
       sigma 0.298 %)
   * - trim range, code 0 and code 15
     - +1.99 % and -1.69 %
   * - signal switch
     - transmission gate, NMOS 11.79 µm and PMOS 17.7 µm in 6 fingers,
       L 0.15 µm, 86.3 kΩ at worst (ss, 1.62 V, -40 °C)
   * - vref switch
     - NMOS 2.39/0.15 µm, 86.3 kΩ at worst
   * - x switch
     - NMOS 1.56/0.15 µm with a 0.78 µm dummy, 160 kΩ at worst, channel
       charge 1.18 fF per volt
   * - Cp with wiring, Cq_x, Cq_op
     - 19.1 fF, 0.82 fF, 0.24 fF
   * - offset terms
     - Cp 0.158, x side 0.005, op-amp side -0.445 at A = 237 (47.5 dB at
       slow)
   * - A_max and Cp_max for a budget of 0.3
     - 74 and 36.3 fF

The offset budget is not met. With the split taken as wide as 30/70, the
charge that the x switch may leave on the op-amp side allows A = 74, just
over the 73.7 that the gain-error share needs, while the OTA gives 206 to
237 over the corners. The ways out are a smaller x switch (node x moves
little while the switch is closed, so the settling rule used here may be
pessimistic for it), a closer bound on the split, or a lower OTA gain
inside its window; they are design work of the integrator step. A larger
Ch does not help much, because the Cp term falls only to about 2·Cp per
unit and the finite-gain error grows with Ch. The signal switch is large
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
     - NMOS (x), with a dummy of half its width on inn, clocked by pe_b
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
     - NMOS (reset)

Each trim bit has its own inverter of the trim switch's size, so the cell
needs no complement of the static code. The sizing adds two switches to the
sizes file: the reset switch takes the vref switch's NMOS, since it clears
C2 at vref (86 kΩ against 25 units gives 0.79 µs, about a tenth of the
reset period at the slow-cold crossing), and the trim switches are the
smallest transmission gate (0.42 and 0.63 µm), since they are static and in
series with at most a quarter unit. The charge that the input gate leaves
on c1b when phase 1 ends does not reach C2, because x floats until e and
c1b is driven to vref before x joins the op-amp input.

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
over the 11 periods after the reset.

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

Schematic figures from ``signoff sim signoff/nundrift_sky130.toml int_step
--schematic`` on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step error
     - Supply current, ibias included
   * - tt
     - -0.040 %
     - 22.00 µA
   * - slow
     - -0.055 %
     - 22.68 µA
   * - fast
     - +0.036 %
     - 21.35 µA
   * - tt, 20 mismatch samples
     - -0.176 % to +0.067 %, sigma 0.059 %
     - 20.73 to 23.68 µA

The sample sigma of 0.059 % is larger than the 0.050 % that the capacitor
mismatch alone gives, since the OTA's gain and offset move with mismatch
too. The supply current is the OTA's 20 µA and the reference's 2 µA; the
switches draw only leakage, and the clock generator's current is not yet
counted. At the fast corner the step error is positive, which the finite
gain alone does not give (-0.04 % at A = 214). It stays at +0.037 % at
reltol = 10⁻⁶, so it belongs to the circuit and not to the solver, and it
comes with the low-capacitance files of that corner (-0.008 % with nominal
R and C). Its mechanism is not yet found, and it lies 0.96 % inside the
limit.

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

.. list-table:: Run of 2026-12-25 (test_int_step, tt)
   :header-rows: 1

   * - Case
     - Transistor level
     - Engine
     - Ideal-element bench
   * - A = 223.5 (the OTA as built)
     - -0.0387 %
     - -0.0408 %
     - -0.0409 %
   * - A = 52.45 (outputs loaded by 1 MΩ)
     - -0.2099 %
     - -0.2378 %
     - -0.2379 %

The loaded case agrees within 12 %, so a factor of 2 or a swapped sign in
the engine's finite-gain term would show; the test holds it to 25 %. At
the OTA's own gain the test holds the sign and a difference under 0.02 %.
The transistor level gives 0.002 % and 0.028 % less error than the engine
in the two cases, and the source of that difference is not separated.

Crossings
---------

The step bench ran once outside CI at the crossings on 2026-12-25, from the
sign-off decks of the slow and fast corners with the temperature, supply
or res/cap files changed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Step error
     - Supply current
   * - ss, 1.62 V, -40 °C (high R and C)
     - -0.002 %
     - 20.53 µA
   * - ff, 1.62 V, 125 °C (low R and C)
     - -0.052 %
     - 22.46 µA
   * - ss, 1.62 V, 125 °C, low R and C
     - -0.059 %
     - 22.61 µA
   * - ff, 1.98 V, -40 °C, high R and C
     - +0.034 %
     - 21.54 µA

Every crossing meets the step and supply limits, so none is listed.
