Ideal-element models
====================

The reconstructed circuits are simulated in ngspice with ideal elements
before any transistor is drawn. ``nundrift.netlist`` writes the decks from
the accepted netlists by phases (Reconstruction of the integrator), and
``nundrift.ideal`` runs the step and offset benches on them and computes
what the charge model predicts for the same measurement.

Decks
-----

.. list-table::
   :header-rows: 1

   * - Element
     - Model
   * - switch
     - a conductance of 1/(100 Ω) times its clock plus 10⁻¹³ S, so it
       follows the clock linearly through its 1 ns edges
   * - capacitor
     - ideal, 1 pF per unit, or the kit's MIM device for the mismatch runs
   * - op-amp
     - a VCVS of gain A with the offset source Vos at its non-inverting
       input, driving the output through 1 kΩ into 5 pF so that the loop
       has one pole
   * - op-amp input
     - 0.001 unit to ground, which holds the input while the loop is open
       in the gaps between e and o; the model carries the same Cp
   * - reset
     - a switch across C2, closed during the first period

.. list-table:: Clock (``netlist.Clock``, fs = 128 kHz)
   :header-rows: 1

   * - Phase
     - High
   * - 1, 2
     - their half period less 5 ns at each end
   * - 1a, 2a
     - as 1 and 2, falling 5 ns earlier; they drive the switches of C3's
       plate on the virtual-ground side
   * - e, o
     - their quarter less 7 ns at each end, so that no two edges coincide;
       e rises 17 ns after the fall of 1a or 2a

Ngspice's own ``sw`` element stopped on "timestep too small" at the clock
edges in these decks, and a VCVS without a pole made the loop too stiff to
simulate, hence the conductance switches and the output pole.

Benches
-------

The step bench runs two copies of the circuit from reset with vin = +0.5 V
and -0.5 V and takes the output at the end of 2o in periods 9 and 19. The
increment per period is the difference of the two slopes over 2·0.5 V, and
the step error is its distance from k²/(1+k). The offset bench runs the two
copies with Vos = +50 mV and -50 mV and gives γ/(k/A) from the two slopes.
The engine's figure for each bench is the same slope difference taken from
the model's response over the same periods, so that the leak of the
uncompensated core within the window is in both.

Paper's cases and unequal cases
-------------------------------

Run of 2026-12-25 with ``ideal.step_bench``, ``ideal.offset_bench`` and
``ideal.engine`` on the cases of test_ideal.

.. list-table::
   :header-rows: 1

   * - Circuit
     - k
     - A
     - Step error, bench
     - Step error, engine
     - γ/(k/A), bench
     - γ/(k/A), engine
   * - compensated
     - 1/25
     - 500
     - -0.01682 %
     - -0.01677 %
     - 0.9994
     - 0.9987
   * - compensated
     - 1/25
     - 100
     - -0.10466 %
     - -0.10455 %
     - 0.9821
     - 0.9816
   * - Nagaraj-88 core
     - 1/25
     - 500
     - -0.52531 %
     - -0.52519 %
     - 478.28
     - 478.24
   * - Nagaraj-88 core
     - 1/25
     - 100
     - -2.58575 %
     - -2.58572 %
     - 93.70
     - 93.67
   * - compensated
     - 1/10
     - 100
     - -0.22659 %
     - -0.22642 %
     - 0.9804
     - 0.9793
   * - compensated
     - 1/10
     - 500
     - -0.03981 %
     - -0.03966 %
     - 0.9991
     - 0.9983

Every figure is within 0.4 % of the engine's (ratios 0.997 to 1.004), far
inside the 20 % that the tests ask. The tests also check that the figures
of one case do not fit the prediction of the case with k and A swapped.
For the compensated circuit the bench's step error is within 3 % of Table 1
at DC (-0.01663 % and -0.10207 %). For the core it is about 1.26 times the
first-order Table 1 value, because the core leaks kμ/(1+k) per period and
the slopes are taken over periods 9 to 19; the engine's figure includes
that leak.

Design-review cases
-------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Bench
     - Engine
   * - A = 3000, γ/(k/A)
     - 1.0063
     - 1.0023; the bench's error is 0.004·k/A, under a tenth of k/A
   * - Cp = 0, 10, 20, 40 fF with Ch = 367.5 fF, γ/(k/A) at A = 100
     - 0.9821, 1.0597, 1.1403, 1.3013
     - 0.9816, 1.0592, 1.1397, 1.3006; the plan's 1 + Cp/Ch would give
       1.09 at 40 fF
   * - x-switch charge of 0.0005 unit per volt left on the op-amp side,
       Cp of 0.03 unit, γ/(k/A) at A = 100, 316, 1000
     - 0.924, 0.242, -1.018
     - 0.924, 0.625, -0.370; misses at A = 316 and 1000 (listed in the
       tests)
   * - e rising 2 ns before 1a and 2a fall, A = 100
     - step error -1.66 %, γ/(k/A) 94.6
     - correct order: -0.105 % and 0.98
   * - all 16 trim codes, A = 100
     - +1.883 % at code 0 to -1.797 % at code 15, -0.10466 % at code 8
     - within 0.02 % of the bench at every code; code 8 equals the
       finite-gain error to 10⁻⁶

The charge source of the x switch is modelled in the bench as a current
proportional to V(inn) times the slope of a copy of e delayed by three
edges: into the op-amp input as e falls, once the switch is open, and out
of node x as e rises, once it is closed. It agrees with the model at
A = 100 and departs from it more as A grows. The departure depends on the
op-amp's bandwidth in the bench: with the output pole set for a gain-
bandwidth of 5 MHz, 20 MHz and 100 MHz, the bench gives -0.92, -0.73 and
-0.05 at A = 1000 against the model's -0.37 (runs of 2026-12-25, Cp of 0.03
unit). The charge lands while the loop is open in the gap after e, and the
op-amp's swing in that gap is not in the settled-charge model, so the
switch term of the model is good to within about a factor of two only,
until the transistor-level offset bench measures it.
Two earlier forms agreed less well: the charge added as o rises (0.851
against 0.839, 0.430 against 0.538 and -1.886 against -0.457 with Cp of
0.001 unit), and added on the undelayed fall of e, while the switch is
still half on.

With the kits' MIM devices (units of 13.405 µm on SKY130 and 17.305 µm on
SG13G2, mismatch on, 20 seeds, both polarities on one copy so that they
share each sample), the step error of every sample is printed by
test_mim_mismatch_samples. In the run of 2026-12-25 the mean was -0.104 %
(SKY130) and -0.090 % (SG13G2) and the sigma 0.037 % and 0.066 %, against
an increment sigma of 0.050 % and 0.083 % from the engine; twenty samples
give the sigma only to about 16 %. The engine's increment sigma itself is held
within 20 % of a 200-seed ngspice Monte Carlo of C1, C3 and the 25 units
of C2 by test_capacitors (1.07 and 1.05 times on SKY130 and SG13G2 in the
run of 2026-12-24).

Faults on the ideal model
-------------------------

.. list-table:: A = 100, k = 1/25
   :header-rows: 1

   * - Fault
     - Step error
     - γ/(k/A)
   * - none
     - -0.105 %
     - 0.98
   * - e and o overlapping by 3 ns
     - -30.5 %
     - 2496
   * - Ch's plates shorted together
     - -100 % (no step)
     - 0
   * - Ch's plate on the x side shorted to ground
     - -46.2 %
     - 3797

The product's clock has only the design's timing. The two wrong timings,
e and o overlapping and e rising early, are clocks that the tests write
from their own cases, each the design's clock with one edge moved.

An overlap of e and o joins x to the op-amp input while Ch is in series
with it, and a short of Ch removes the super-virtual ground; both leave the
offset row's window of 0.667 to 1.5 by far, so the transistor-level benches
must catch them as the plan's fault list says. The Ch short is taken here
in both readings of the plan's "Ch shorted to ground".
