OTA on SKY130
=============

The op-amp ``ota`` is a single-stage folded cascode with an NMOS input pair,
PMOS folding sources and cascodes, and a low-voltage NMOS cascode mirror that
turns the two folded currents into one output. Its bias is derived inside the
cell from the 2 µA reference current sunk on ``ibias``. The sizes are chosen
by ``nundrift size --kit sky130`` from gm/ID tables of the kit's
``nfet_01v8`` and ``pfet_01v8`` and then checked by the ``ota_ac`` testbench
at the three corners of the specification.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``inp``, ``inn``
     - non-inverting and inverting inputs, common mode at ``vref`` = VDD/2
   * - ``out``
     - single-ended output
   * - ``ibias``
     - 2 µA reference current, sunk by the cell
   * - ``vdd``, ``vss``
     - supply and ground

Choice of topology
------------------

The architecture plan names a telescopic cascode for SKY130. Both the
telescopic and the folded cascode were run in the ``ota_ac`` testbench. The
telescopic cell had the same input pair and tail as the folded design, NMOS
cascodes of 1/0.18 µm, a PMOS low-voltage cascode mirror, and its two
cascode gate voltages from ideal sources. It was a one-off probe deck and is
not kept in the project, so the table below cannot be rerun from the
repository; it compares gain and output range only, not input capacitance,
settling or supply current. Its gain with the output held 0.3 V under and over
``vref`` depends on the NMOS cascode gate voltage as follows.

.. list-table:: Telescopic probe, PMOS cascode gate 1.0 V under VDD
   :header-rows: 1

   * - Corner
     - NMOS cascode gate
     - DC gain
     - Gain at vref - 0.3 V
     - Gain at vref + 0.3 V
   * - slow
     - 1.0 V
     - 43.5 dB
     - 38.3 dB
     - 46.1 dB
   * - slow
     - 1.2 V
     - 56.7 dB
     - 47.5 dB
     - 55.7 dB
   * - slow
     - 1.3 V
     - 57.4 dB
     - 40.7 dB
     - 56.3 dB
   * - tt
     - 1.0 V
     - 29.5 dB
     - 23.0 dB
     - 34.2 dB
   * - tt
     - 1.2 V
     - 52.8 dB
     - 52.3 dB
     - 51.1 dB
   * - fast
     - 1.1 V
     - 36.4 dB
     - 29.4 dB
     - 38.8 dB
   * - fast
     - 1.2 V
     - 48.7 dB
     - 48.4 dB
     - 44.7 dB

The lowest output of the telescopic stage is about Vcm - Vth + Vdsat. With
the SKY130 input threshold of about 0.6 V at the slow corner (0.73 V at the
fast corner) this is 0.3 to 0.4 V, under ``vref`` - 0.3 V at every corner,
so the output range alone does not rule the telescopic cascode out. It works
only inside a narrow window of the NMOS cascode gate voltage, about 1.1 to
1.3 V at the slow corner, and that window moves with the corner and with
``vref``. The gate voltage would have to be derived from ``vref`` by a
replica of the input branch, and the gain at 1.2 V already exceeds the
52 dB ceiling at the slow and typical corners.

The folded cascode was chosen because its input drains sit at the folding
nodes near VDD, independent of the input common mode, so its cascode bias is
taken from the reference current alone. Its gain is held inside the window
by short cascodes.

Sizes
-----

.. list-table:: Sizes from ``nundrift size --kit sky130`` (design/sky130/sizes.toml)
   :header-rows: 1

   * - Device
     - Role
     - Finger width
     - Length
     - Fingers
     - Current
   * - ``minp``, ``minn``
     - input pair
     - 2 µm
     - 0.5 µm
     - 2
     - 4 µA each
   * - ``mtail``
     - tail
     - 1 µm
     - 1 µm
     - 16
     - 8 µA
   * - ``mps1``, ``mps2``
     - folding sources
     - 1 µm
     - 0.5 µm
     - 9
     - 9 µA each
   * - ``mpc1``, ``mpc2``
     - PMOS cascodes
     - 2 µm
     - 1 µm
     - 4
     - 5 µA each
   * - ``mnc1``, ``mnc2``
     - NMOS cascodes
     - 1 µm
     - 0.15 µm
     - 7
     - 5 µA each
   * - ``mnm1``, ``mnm2``
     - NMOS mirror
     - 1 µm
     - 0.15 µm
     - 1
     - 5 µA each
   * - ``mb1``
     - reference diode
     - 1 µm
     - 1 µm
     - 4
     - 2 µA
   * - ``mb2``, ``mb4``
     - mirrors of the reference
     - 1 µm
     - 1 µm
     - 2
     - 1 µA each
   * - ``mb3``, ``mb6``
     - PMOS reference diode and its mirror
     - 1 µm
     - 0.5 µm
     - 1
     - 1 µA each
   * - ``mb5``
     - PMOS cascode bias diode
     - 0.42 µm
     - 4 µm
     - 1
     - 1 µA
   * - ``mb7``
     - NMOS cascode bias diode
     - 0.42 µm
     - 4 µm
     - 1
     - 1 µA

Every finger width is 0.42, 1 or 2 µm, which are the widths the gm/ID
tables hold, so a table entry and the device it sizes use the same model
bin.

Performance
-----------

The figures are from the ``ota_ac`` testbench on the schematic netlist, as
run by ``nundrift size --kit sky130`` on 2026-12-24 and stored in the
``[figures]`` table of design/sky130/sizes.toml. The load is 10 pF unless
stated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - slow
     - fast
   * - DC gain
     - 40 to 52 dB, 43 dB aimed at slow
     - 47.03 dB
     - 47.52 dB
     - 46.29 dB
   * - gain at vref - 0.3 V
     - at least 40 dB
     - 44.10 dB
     - 44.89 dB
     - 43.36 dB
   * - gain at vref + 0.3 V
     - at least 40 dB
     - 48.97 dB
     - 44.55 dB
     - 48.31 dB
   * - phase margin
     - at least 60°
     - 90.1°
     - 90.1°
     - 90.1°
   * - phase margin at 1 pF
     -
     - 87.5°
     - 87.8°
     - 87.4°
   * - unity-gain frequency
     - at least 0.5 MHz
     - 1.09 MHz
     - 0.89 MHz
     - 1.24 MHz
   * - input capacitance
     - at most 20 fF before wiring
     - 8.79 fF
     - 9.05 fF
     - 8.88 fF
   * - supply current
     - at most 25 µA with the 2 µA reference
     - 20.00 µA
     - 20.61 µA
     - 19.54 µA
   * - settling of a 0.3 V rising step to 0.05 %
     - at most 1.9 µs
     - 1.21 µs
     - 1.41 µs
     - 1.11 µs
   * - settling of a 0.3 V falling step to 0.05 %
     - at most 1.9 µs
     - 1.34 µs
     - 1.86 µs
     - 1.18 µs

The sizing run takes about 20 s of one core, most of it in loading the
model library.

The input capacitance is measured at 100 Hz, where the feedback inductor is
open and the output node is set by its own resistance rather than by the
10 pF load, so the Miller part across the input drain has reached its
low-frequency value. (An earlier bench measured at 10 kHz, where the load
capacitor still held the output and the folding node down, and read
low.) About half of cgs is shielded because the common source
follows ``inn``. The gate-drain capacitance is multiplied by one plus the
swing of the folding node. The PMOS cascodes are 1 µm long, so that their
source looks into a low resistance, and the sizing estimates that swing at
2.3, 2.9 and 1.9 times the input at tt, slow and fast; a candidate whose
estimate exceeds 4 is rejected. The unit test of the testbench compares both
the gain and the input capacitance with these hand calculations from the
operating point.

Settling is measured on a second copy of the cell in the same deck, in
unity feedback with 10 pF, stepped from vref - 0.15 V to vref + 0.15 V and
back. Each settling time runs from the step to the last time the output
is more than 0.05 % of the step from its final value. The quarter period at
128 kHz is 1.95 µs; the project holds 1.9 µs. This bench is harsher than
the integrator in one way and milder in another: the follower's input
common mode moves with the step, down to vref - 0.15 V, which squeezes the
tail at the slow corner, while the integrator holds its input at vref; but
its feedback factor is 1, and the integrator's feedback factor and
worst-phase load are known only once the circuit is reconstructed.

An operating-point run of the schematic at tt on 2026-12-25 (a one-off
deck with the models of the sign-off run, not kept in the project) shows
why the width of the mirror-side PMOS cascode ``mpc1`` hardly moves these
figures. The DC gain is set at the output, where the 0.15 µm cascode
``mnc2`` (gm·ro about 23) over ``mnm2`` gives about 3 MΩ against about
160 MΩ looking into ``mpc2``, while ``mpc1`` works into the low impedance
of the diode-connected mirror and only passes on the signal current of its
folding node, 0.976 of it at 8 µm and 0.966 at 4 µm. Halving its width
raises its source-gate voltage by 19 mV, which comes out of the
drain-source voltage of ``mps1`` and leaves 0.245 V against a saturation
voltage of 0.13 V, and in
``signoff sim signoff/nundrift_sky130.toml ota_ac --schematic`` on the same
date it moved the DC gain from 47.03, 47.53 and 46.63 dB to 47.01, 47.52
and 46.62 dB at tt, slow and fast and left the falling settling time at
slow at 1.85 µs. Only with ``mpc1`` cut to a single 1 µm finger does a
row fail, the falling settling at slow with 2.19 µs, as ``mps1`` is then
out of saturation already at rest.

After extraction
----------------

``signoff run signoff/nundrift_sky130.toml`` simulates the same testbench
on the netlist that Magic extracts from the layout (149.7 fF of wiring,
area 1190 µm²). The figures below are from the sign-off run inside
``make test`` on 2026-12-24 (the per-corner run logs of that run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - DC gain
     - 47.03 dB
     - 47.40 dB
     - 46.73 dB
   * - gain at vref - 0.3 V
     - 44.10 dB
     - 44.72 dB
     - 43.78 dB
   * - gain at vref + 0.3 V
     - 48.97 dB
     - 44.35 dB
     - 48.77 dB
   * - phase margin at 10 pF
     - 90.0°
     - 90.0°
     - 89.9°
   * - phase margin at 1 pF
     - 86.3°
     - 86.7°
     - 86.1°
   * - unity-gain frequency at 10 pF
     - 1.09 MHz
     - 0.88 MHz
     - 1.26 MHz
   * - input capacitance, wiring included
     - 11.03 fF
     - 11.34 fF
     - 11.13 fF
   * - supply current
     - 20.00 µA
     - 20.48 µA
     - 19.62 µA
   * - settling, rising step
     - 1.21 µs
     - 1.42 µs
     - 1.09 µs
   * - settling, falling step
     - 1.34 µs
     - 1.87 µs
     - 1.16 µs

The supply current does not include the 2 µA reference, which the bench's
source delivers into ``ibias``. With it the cell draws at most 22.5 µA.

Crossings outside the specification corners
-------------------------------------------

The specification's corners pair the slow models with 1.62 V and 125 °C and
the fast models with 1.98 V and -40 °C. The schematic bench was also run at
the other pairings of supply and temperature (the sizing's slow-corner deck
with the model section, supply and temperature changed, one run each, on
2026-12-24). These are not rows of the specification and are recorded as
a designer's check.

.. list-table::
   :header-rows: 1

   * - Models, supply, temperature
     - DC gain
     - gain at vref - 0.3 V
     - gain at vref + 0.3 V
     - falling step settling
     - supply current
   * - ss, 1.62 V, -40 °C
     - 46.75 dB
     - 43.37 dB
     - 48.93 dB
     - 2.97 µs
     - 18.54 µA
   * - ff, 1.62 V, 125 °C
     - 42.54 dB
     - 39.43 dB
     - 43.06 dB
     - 1.64 µs
     - 20.41 µA
   * - ss, 1.98 V, 125 °C
     - 49.19 dB
     - 47.08 dB
     - 50.46 dB
     - 1.44 µs
     - 21.59 µA
   * - ff, 1.98 V, -40 °C
     - 46.29 dB
     - 43.36 dB
     - 48.31 dB
     - 1.18 µs
     - 19.54 µA

Two crossings miss. At ss, 1.62 V and -40 °C the falling step takes
2.97 µs: the follower's input falls to vref - 0.15 V = 0.66 V, where the
cold slow input devices leave the tail too little headroom. The integrator
holds its input at vref, so its benches at that corner will tell whether
this matters there; it is not yet shown. At ff, 1.62 V and 125 °C the gain
with the output 0.3 V under vref is 39.4 dB, under 40 dB, because the NMOS
cascode and mirror have least headroom at low supply and the hot fast
devices have the lowest intrinsic gain. Both are open design points for
the integrator step, not rows of this run.

Sizing method
-------------

Each device role has a fixed length and a gm/ID target, except the cascodes
and the NMOS mirror whose lengths set the gain.

.. list-table::
   :header-rows: 1

   * - Role
     - Length
     - gm/ID
   * - reference mirrors and tail
     - 1 µm
     - 18
   * - input pair
     - 0.5 µm
     - 18
   * - folding sources
     - 0.5 µm
     - 12
   * - PMOS cascodes
     - searched
     - 12
   * - NMOS cascodes
     - searched
     - 20
   * - NMOS mirror
     - searched
     - 12

The input current is the larger of two needs: a unity-gain frequency of
1 MHz at 10 pF with the pair's gm/ID (3.5 µA per device), and a slew rate
of 0.8 V/µs into 10 pF (4 µA per device). It is rounded up to whole units
of the 1 µA bias branch for the tail (8 µA). Each folding source carries
the tail current and 1 µA more (9 µA), so that one folded branch keeps its
cascode on while the whole tail flows in the other side; each cascode then
carries 5 µA. The supply estimate, two folding sources and three 1 µA bias
branches (21 µA), must stay under an aim of 22 µA. The tail and the
reference mirrors work at gm/ID 18, so that the tail keeps its saturation
at the lowest input common mode with little voltage. The NMOS cascodes work
at gm/ID 20, which lowers their gate-source voltage and leaves the mirror
under them in saturation. The widths follow from the current density at
the gm/ID target in the typical table. The input pair is rounded up to
whole fingers, every other device to the nearest.

The gain of every candidate set of cascode and mirror lengths is estimated
at each corner from the tables (gm and gds at each device's current
density). A candidate is dropped if its input capacitance estimate exceeds
20 fF or its folding-node swing estimate exceeds 4 at any corner; of the
rest, the set whose estimate lies deepest inside 43 to 52 dB at all corners
is kept. The testbench then runs at every corner. If a target is missed, the
difference between simulated and estimated gain is added to the estimate
per corner and the search runs again, at most three times. The committed
design (PMOS cascodes 1 µm, NMOS cascodes and mirror 0.15 µm) passed at the
first check; its estimates are 46.56, 48.23 and 44.97 dB against 47.03,
47.52 and 46.29 dB simulated at tt, slow and fast.

The gm/ID tables are DC sweeps of the gate voltage at a drain voltage of
0.4 V with source and bulk grounded, for finger widths of 0.42, 1 and 2 µm
and lengths from 0.15 to 4 µm, at each corner. Points below 1 nA per µm
are dropped, since no device of the OTA works there.

Bias
----

``mb1`` is the diode of the 2 µA reference current. Its mirrors set the
tail (``mtail``, eight 1 µA units) and two 1 µA branches. ``mb2`` feeds the
PMOS diode ``mb3``, whose gate ``vbp`` drives the folding sources (``mps1``,
``mps2``, nine times ``mb3``) and ``mb6``. ``mb4`` feeds the PMOS diode
``mb5``, whose gate is the PMOS cascode bias ``vcp``. ``mb6`` feeds the NMOS
diode ``mb7``, whose gate is the NMOS cascode bias ``vcn``.

.. list-table::
   :header-rows: 1

   * - Net
     - Set by
     - Design rule
   * - ``vbp``
     - ``mb3`` at 1 µA
     - folding sources at nine times the diode current
   * - ``vcp``
     - ``mb5`` at 1 µA
     - its source-gate voltage is that of a PMOS cascode plus 0.35 V, left across the folding sources
   * - ``vcn``
     - ``mb7`` at 1 µA
     - its gate voltage is that of an NMOS cascode plus 0.3 V, left across the NMOS mirror

The diodes ``mb5`` and ``mb7`` are the one-finger devices whose gate voltage
at 1 µA in the typical table lies nearest the target. Because the diodes are
of the same type as the cascodes they bias, the headroom tracks the corners.
The NMOS mirror is of the low-voltage type, with the gates of ``mnm1`` and
``mnm2`` on the drain of ``mnc1``.

The cell draws three 1 µA bias branches and two 9 µA folding currents from
``vdd``, about 21 µA by estimate and 19.5 to 20.6 µA in the bench. The
reference current itself comes from the source that drives ``ibias`` and is
not counted.

Simulation settings
-------------------

The SKY130 fet models are binned by width. Plain ngspice picks the bin from
the total width of a multi-finger device but evaluates it with the width
of one finger, which gives wrong currents or a fatal model check. The
testbench and every deck of the sizing tool therefore set
``.option wnflag=1``, which bins on the width of one finger. signoff runs
ngspice in HSPICE compatibility mode, which bins the same way.
