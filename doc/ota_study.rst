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
     - 3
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
     - 4 µm
     - 18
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
     - 4 µm
     - 5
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
     - 4 µm
     - 2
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
run by ``signoff sim signoff/nundrift_sky130.toml ota_ac --schematic`` on
2026-12-25 at tt, slow and fast; ``nundrift size --kit sky130`` gives the
same figures in the ``[figures]`` table of design/sky130/sizes.toml. The
load is 10 pF unless stated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - slow
     - fast
   * - DC gain
     - 40 to 52 dB, 43 dB aimed at slow
     - 47.89 dB
     - 48.78 dB
     - 47.63 dB
   * - gain at vref - 0.3 V
     - at least 40 dB
     - 42.78 dB
     - 44.06 dB
     - 42.40 dB
   * - gain at vref + 0.3 V
     - at least 40 dB
     - 51.42 dB
     - 46.78 dB
     - 51.32 dB
   * - phase margin
     - at least 60°
     - 88.5°
     - 88.8°
     - 88.4°
   * - phase margin at 1 pF
     -
     - 73.6°
     - 75.8°
     - 72.6°
   * - unity-gain frequency
     - at least 0.5 MHz
     - 1.15 MHz
     - 0.96 MHz
     - 1.29 MHz
   * - input capacitance
     - at most 20 fF before wiring
     - 13.08 fF
     - 13.60 fF
     - 13.18 fF
   * - supply current
     - at most 25 µA with the 2 µA reference
     - 20.44 µA
     - 20.28 µA
     - 20.80 µA
   * - settling of a 0.3 V rising step to 0.05 %
     - at most 1.9 µs
     - 1.14 µs
     - 1.31 µs
     - 1.07 µs
   * - settling of a 0.3 V falling step to 0.05 %
     - at most 1.9 µs
     - 1.26 µs
     - 1.63 µs
     - 1.14 µs
   * - offset without mismatch
     -
     - -0.68 mV
     - -0.27 mV
     - -1.18 mV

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
source looks into a low resistance. The gm/ID tables hold every device at
0.4 V across it, while the 4 µm mirror sits at the smaller drain voltage
that the cascode bias leaves it, near the edge of saturation, so the
tables overstate its output resistance. The sizing therefore estimates the
gain 17 to 23 dB too high (69.1, 65.8 and 70.3 dB against 47.9, 48.8 and
47.6 dB) and the swing at up to 16 times the input. It corrects the gain
from the bench, and for SKY130 it rejects a candidate only above a swing
estimate of 20, since the bench's input capacitance holds the Miller part
that the swing limit stands for. The unit test of the testbench compares both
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

With the former sizes (input pair of two fingers, folding sources of
0.5 µm and a mirror of one 1/0.15 µm finger), an operating-point run of the
schematic at tt on 2026-12-25 (a one-off deck with the models of the
sign-off run, not kept in the project) showed why the width of the mirror-side PMOS cascode ``mpc1`` hardly moves these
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
on the netlist that Magic extracts from the layout (406.5 fF of wiring,
area 3447 µm²). The figures below are from
``signoff sim signoff/nundrift_sky130.toml ota_ac`` on 2026-12-25, which
simulates that netlist, and the drc, lvs and pex checks of
``signoff run signoff/nundrift_sky130.toml --only drc,lvs,pex,rebuilt`` on the
same date passed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - DC gain
     - 47.89 dB
     - 46.59 dB
     - 50.66 dB
   * - gain at vref - 0.3 V
     - 42.78 dB
     - 42.05 dB
     - 45.30 dB
   * - gain at vref + 0.3 V
     - 51.42 dB
     - 45.21 dB
     - 54.21 dB
   * - phase margin at 10 pF
     - 87.8°
     - 88.1°
     - 87.8°
   * - phase margin at 1 pF
     - 70.1°
     - 72.1°
     - 69.5°
   * - unity-gain frequency at 10 pF
     - 1.15 MHz
     - 0.94 MHz
     - 1.30 MHz
   * - input capacitance, wiring included
     - 15.94 fF
     - 16.14 fF
     - 16.34 fF
   * - supply current
     - 20.44 µA
     - 20.54 µA
     - 20.45 µA
   * - settling, rising step
     - 1.14 µs
     - 1.32 µs
     - 1.05 µs
   * - settling, falling step
     - 1.26 µs
     - 1.66 µs
     - 1.12 µs

The supply current does not include the 2 µA reference, which the bench's
source delivers into ``ibias``. With it the cell draws at most 22.8 µA.

Matching
--------

The plan sets the op-amp's input-referred random offset at 5 mV sigma or
less, held by the row ``ota_offset`` over 20 mismatch samples at tt. The
threshold mismatch of the kit's combined library is Pelgrom's, with
3.356 mV·µm for ``nfet_01v8`` and 5.856 mV·µm for ``pfet_01v8``, and the
nfet's random part is scaled by its geometry factors of the library's
model. The sizing estimates each pair's part at the input as
sqrt(2) times its threshold sigma times its gm over the gm of the input
pair, from the gm/ID tables at tt, and keeps the sum under an aim of
3.75 mV. The sigma of 20 samples spreads by about 16 %, so the aim sits two
such spreads under the target. SG13G2 gives the sizing no mismatch
coefficients, and its offset is not estimated.

The former sizes came to 30 mV in the estimate, almost all of it from the
1/0.15 µm mirror, and to about 37 mV over 20 samples, which moved the
integrator's op-amp gain from about 100 to 270. The input pair now has
three fingers of 2/0.5 µm, and the folding sources (18 fingers of
1/4 µm, gm/ID 8) and the mirror (5 fingers of 1/4 µm, gm/ID 10) are long.
In strong inversion a device's part at the input falls with its length
for a given current, whatever its gm/ID, so length is the lever, while the
input pair's part falls only with its area and raises the input
capacitance with it.

.. list-table:: Input-referred offset sigma at tt
   :header-rows: 1

   * - Pair of devices
     - Threshold sigma, one device
     - Estimate of the sizing
     - From the bench's sensitivity
   * - input pair ``minp``, ``minn``
     - 2.22 mV
     - 3.14 mV
     - 3.13 mV
   * - folding sources ``mps1``, ``mps2``
     - 0.69 mV
     - 0.84 mV
     - 0.85 mV
   * - mirror ``mnm1``, ``mnm2``
     - 0.77 mV
     - 0.69 mV
     - 0.63 mV
   * - NMOS cascodes ``mnc1``, ``mnc2``
     - 4.89 mV
     - not counted
     - 0.57 mV
   * - PMOS cascodes ``mpc1``, ``mpc2``
     - 2.07 mV
     - not counted
     - 0.11 mV
   * - all
     -
     - 3.32 mV
     - 3.35 mV

The sensitivities come from one-off runs of the ``ota_ac`` operating point
at tt on 2026-12-25, each with 1 mV in series with one gate (a deck built
by the project's runner on the committed sizes, not kept in the project).
A millivolt on the gate of an input device moves the offset by 0.996 mV,
on a folding source by 0.875 mV and on a mirror device by 0.58 mV. The
mirror passes less than its gm ratio to the input, as it sits near the edge
of saturation, and for the same reason a millivolt on an NMOS cascode still
moves the offset by 0.08 mV. The same runs with the former sizes gave 2.79 mV from
each input device, 4.12 mV from each folding source and 20.4 mV from each
mirror device, 29.7 mV in all.

.. list-table:: Offset over 20 mismatch samples at tt (``offset_mv``)
   :header-rows: 1

   * - Netlist
     - Sigma
     - Least and greatest
     - Run
   * - schematic
     - 4.13 mV
     - -8.14 and 7.66 mV
     - ``signoff sim signoff/nundrift_sky130.toml ota_ac --schematic``,
       2026-12-25
   * - extracted
     - 4.61 mV
     - -9.01 and 9.68 mV
     - ``signoff sim signoff/nundrift_sky130.toml ota_ac``, 2026-12-25

Both meet the 5 mV of the row. The samples give 1.23 times the estimate on
the schematic, as they did with the former sizes (about 37 mV against
30 mV). With fixed seeds the same draws fall on the input pair, which
carries most of the sum, so the ratio is a property of the 20 draws rather
than of the estimate. The extracted netlist gives its devices other draws
and reads 4.61 mV, so the margin to the row is 8 % there.

In the same samples the DC gain lies between 45.4 and 50.8 dB on the
schematic and 44.5 and 51.9 dB extracted, and the gain with the output
0.3 V under vref falls to 40.5 dB on the schematic and 39.7 dB extracted;
the rows that hold the gain are judged at the corners only.

Crossings outside the specification corners
-------------------------------------------

The specification's corners pair the slow models with 1.62 V and 125 °C and
the fast models with 1.98 V and -40 °C. The schematic bench was also run at
the other pairings of supply and temperature (the sizing's slow-corner deck
with the model section, supply and temperature changed, one run each, on
2026-12-24). These are not rows of the specification and are recorded as
a designer's check. The table is of the former sizes, before the OTA was
sized for matching (Matching).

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

The OTA now laid out, extracted from its layout, misses 40 dB at ss,
1.62 V and -40 °C with the output 0.3 V under vref: 38.2 dB, against
43.3 dB at vref and 46.9 dB 0.3 V over it (``signoff sim
signoff/nundrift_sky130.toml ota_ac --corner slow --at temp=-40 --samples
0`` of 2026-12-26). The specification's gain row holds the gain at vref,
which stays over 40 dB there. The crossing is listed as pending.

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
     - 19
   * - folding sources
     - 4 µm
     - 8
   * - PMOS cascodes
     - searched
     - 12
   * - NMOS cascodes
     - searched
     - 20
   * - NMOS mirror
     - 4 µm (the only length searched)
     - 10

The input current is the larger of two needs: a unity-gain frequency of
1 MHz at 10 pF with the pair's gm/ID (3.3 µA per device), and a slew rate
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
20 fF, its folding-node swing estimate exceeds 20 at any corner (4 for
SG13G2), or its offset estimate exceeds 3.75 mV (section Matching); of the
rest, the set whose estimate lies deepest inside 43 to 52 dB at all corners
is kept. The testbench then runs at every corner. If a target is missed, the
difference between simulated and estimated gain is added to the estimate
per corner and the search runs again, at most three times. The committed
design (PMOS cascodes 1 µm, NMOS cascodes 0.15 µm, mirror 4 µm) passed at
the first check; its estimates are 69.06, 65.77 and 70.34 dB against
47.89, 48.78 and 47.63 dB simulated at tt, slow and fast, for the reason
given under Performance.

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

OTA on SG13G2
=============

The SG13G2 op-amp keeps the cell of the SKY130 design: a single-stage
folded cascode with an NMOS input pair on ``sg13_lv_nmos``, PMOS folding
sources and cascodes on ``sg13_lv_pmos``, an NMOS low-voltage cascode
mirror and its bias from the 2 µA reference on ``ibias``. The ports are
those of the SKY130 cell. ``nundrift size --kit sg13g2`` sizes it from
gm/ID tables of the two devices (PSP models through the kit's OSDI file)
by the SKY130 method, with the kit's own settings, and writes
design/sg13g2/sizes.toml; ``nundrift build --kit sg13g2`` writes
design/sg13g2/ota.spice. The cell has no layout yet.

At 1.2 V the supply is the constraint. A plain five-transistor OTA gives
only 24.5 to 28.8 dB on this kit, so the output must be cascoded, and at
1.08 V a cascoded output keeps about 0.25 V for each pair of stacked
devices when it sits at vref. The kit's NMOS also has far less intrinsic
gain than its PMOS: at L = 1 µm and gm/ID 15 the tables give gm/gds of 28
for the NMOS and 135 for the PMOS at tt, which is why the NMOS mirror and
reference devices are 2 µm long.

Choice of topology
------------------

Three alternatives were drawn as probe cells and run through the same
``ota_ac`` bench at the three corners. The cells and the script that runs
them are in study/ota_sg13g2/, and the table below is from its run of
2026-12-25 (``PYTHONPATH=src python3 study/ota_sg13g2/run.py``, saved in
study/ota_sg13g2/results.txt with the tt and fast rows).

* The telescopic cascode: NMOS pair (4/0.13 µm) and tail, NMOS cascodes,
  PMOS cascodes and a PMOS mirror, about the same current, with its
  cascode gates biased from the reference by diode-connected devices. The
  kit has no low-threshold LV device (its LV model files define only
  ``sg13_lv_nmos`` and ``sg13_lv_pmos`` besides the ESD clamps), so the
  pair is of minimum length, whose threshold leaves the tail a little more
  room.
* The chosen folded cascode with its cascode gates on ideal sources
  (``vcp`` 0.65 V under vdd, ``vcn`` 0.73 V, the best of a sweep for the
  worse of the two 0.15 V gains at slow), which shows what the cell's own
  bias costs.
* The chosen folded cascode with every current halved.

.. list-table:: Slow corner (ss, 1.08 V, 125 °C)
   :header-rows: 1

   * - Cell
     - DC gain
     - 0.15 V under / over vref
     - 0.3 V under / over vref
     - Supply
     - Settling rise / fall
     - Cp
     - PM
   * - folded cascode (chosen)
     - 47.48 dB
     - 45.04 / 44.07 dB
     - 29.52 / 23.22 dB
     - 21.52 µA
     - 1.34 / 1.44 µs
     - 14.01 fF
     - 88.7°
   * - telescopic cascode
     - 42.76 dB
     - 39.46 / 41.90 dB
     - 20.01 / 33.90 dB
     - 18.33 µA
     - 0.57 / 1.87 µs
     - 17.33 fF
     - 89.7°
   * - folded, ideal cascode bias
     - 47.22 dB
     - 45.24 / 45.55 dB
     - 30.52 / 23.58 dB
     - 19.12 µA
     - 1.36 / 1.46 µs
     - 13.38 fF
     - 88.7°
   * - folded, half current
     - 44.65 dB
     - 41.23 / 46.50 dB
     - 34.32 / 29.60 dB
     - 10.96 µA
     - 2.35 / 2.51 µs
     - 11.09 fF
     - 89.1°

The telescopic cascode has its tail, pair and NMOS cascode in the 0.54 V
under the input common mode. At slow the tail keeps only 0.07 V and works
below saturation at every corner, so its current moves with the corner
(18.3 to 25.3 µA) and its gain falls under 40 dB at the low end of the
0.15 V range. It settles fast on a rising step but only just inside the
limit on a falling one, when the falling input squeezes the tail, and its
input capacitance reaches 21.8 fF at fast. The folded cascode keeps the
input pair apart from the output stack, so the input common mode and the
output range do not compete for the same headroom.

The cell's own cascode bias costs little at slow: 0.2 and 1.5 dB at the
two ends of the 0.15 V range and 2.4 µA for its two branches. At fast the
fixed sources give 5.3 dB more at vref, so the cell's diodes track the
corners less well than a bias tuned at one corner, but they need no bias
voltage from outside the cell and hold the 0.15 V range at every corner.

Halving every current halves the supply and lowers Cp, but settling takes
2.35 and 2.51 µs at slow, over the 1.9 µs limit, and with the bias diodes
at half current the gain collapses at tt and fast (39.5 and 32.9 dB).
Re-sizing the two diodes for their old current density restored the gain
in one run that is not kept in the table, but settling still missed
(2.38 and 2.54 µs at slow). The folded cascode at the full current is
therefore kept.

Sizes and settings
------------------

The sizing settings that differ from SKY130 are these.

.. list-table::
   :header-rows: 1

   * - Setting
     - SG13G2
     - SKY130
   * - reference and tail devices
     - 1/2 µm fingers, gm/ID 18
     - 1/1 µm fingers, gm/ID 18
   * - input pair
     - 2/0.5 µm fingers, gm/ID 22
     - 2/0.5 µm fingers, gm/ID 18
   * - folding sources
     - 1/1 µm fingers, gm/ID 14
     - 1/0.5 µm fingers, gm/ID 12
   * - PMOS cascodes, NMOS cascodes, mirror
     - gm/ID 16, 20 and 16
     - gm/ID 12, 20 and 12
   * - headroom left by the cascode bias (folding sources, mirror)
     - 0.2 V and 0.2 V
     - 0.35 V and 0.3 V
   * - slew aim into 10 pF (sets the tail)
     - 0.7 V/µs (7 µA)
     - 0.8 V/µs (8 µA)
   * - output-range figures the sizing holds
     - 0.15 V either side of vref
     - 0.3 V either side of vref

The slew aim is lower because the kit's NMOS mirrors give more current
than their ratio at a larger drain voltage. ``mb2`` works at 0.75 V
(``vbp``) against 0.29 V on the reference diode at tt, so the folding
sources carry about 17 % more than planned (9.3 µA against 8 µA), and a
tail of 8 µA put the supply at 24.7 µA at tt and 26.0 µA at fast. With
7 µA the cell draws 21.4 to 23.7 µA. The pair runs at gm/ID 22 because at 18 the slow corner settled
in 1.96 µs. The folding-node swing limit of SKY130 (4 times the input)
is kept. A first sizing that allowed 12 chose 0.35 µm PMOS cascodes
and gave 17.4 to 19.0 fF of input capacitance, against 13.0 to 14.0 fF
with the limit, whose 2 µm cascodes also gave 2 dB more gain.

The sizing's check runs the bench with gear integration on this kit. One
candidate of the first search (0.25 µm mirror) rang under the bench's
trapezoidal integration with the PSP models and took about 4 minutes at
the slow corner, against 2 s with gear and the same figures. The second
check met every target. The cell (from design/sg13g2/sizes.toml) is:

.. list-table::
   :header-rows: 1

   * - Device
     - W (total), µm
     - L, µm
     - Fingers
   * - ``mtail``
     - 14
     - 2
     - 14
   * - ``minp``, ``minn``
     - 6
     - 0.5
     - 3
   * - ``mps1``, ``mps2``
     - 16
     - 1
     - 16
   * - ``mpc1``, ``mpc2``
     - 22
     - 2
     - 11
   * - ``mnc1``, ``mnc2``
     - 3
     - 0.13
     - 3
   * - ``mnm1``, ``mnm2``
     - 6
     - 2
     - 6
   * - ``mb1``
     - 4
     - 2
     - 4
   * - ``mb2``, ``mb4``
     - 2
     - 2
     - 2
   * - ``mb3``, ``mb6``
     - 2
     - 1
     - 2
   * - ``mb5``
     - 0.15
     - 0.5
     - 1
   * - ``mb7``
     - 0.15
     - 4
     - 1

Performance
-----------

Schematic figures of the ``ota_ac`` bench from ``signoff run
signoff/nundrift_sg13g2.toml`` on 2026-12-25 (the same as the sizing's
check):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (1.2 V, 27 °C)
     - slow (ss, 1.08 V, 125 °C)
     - fast (ff, 1.32 V, -40 °C)
   * - DC gain
     - 49.78 dB
     - 47.48 dB
     - 47.73 dB
   * - gain, output 0.15 V under / over vref
     - 47.87 / 50.84 dB
     - 45.04 / 44.07 dB
     - 44.27 / 50.27 dB
   * - gain, output 0.3 V under / over vref
     - 44.51 / 43.65 dB
     - 29.52 / 23.22 dB
     - 40.32 / 51.12 dB
   * - phase margin, 10 pF (1 pF)
     - 88.4° (71.8°)
     - 88.7° (74.0°)
     - 88.0° (67.8°)
   * - unity-gain frequency
     - 1.29 MHz
     - 0.96 MHz
     - 1.72 MHz
   * - input capacitance (no wiring)
     - 13.77 fF
     - 14.01 fF
     - 13.03 fF
   * - supply current with bias branches
     - 22.38 µA
     - 21.52 µA
     - 23.64 µA
   * - settling of a 0.3 V step to 0.05 %, rising / falling
     - 1.06 / 1.14 µs
     - 1.34 / 1.44 µs
     - 0.87 / 0.90 µs

``ota_gain`` and the project rows ``ota_range_low`` and ``ota_range_high``
(0.15 V either side of vref, the output range of the plan for this kit),
``ota_gain_max``, ``ota_cp``, ``ota_pm``, ``ota_supply`` and the two
settling rows are met on the schematic at every corner. The upper end of
the gain window, 55.7 dB, is the A_max of 610 that the engine's offset
budget gives with this kit's Cp (24.0 fF with 10 fF of wiring) and the
charge of the x switch, a gate of two 0.225 µm devices (Integrator sizing,
SG13G2 integrator); the sizing itself still centres the gain
between 43 and 52 dB, as on SKY130. The phase margin with 1 pF, which no
row holds, falls to 67.8° at fast, since the 2 µm PMOS cascodes put a
pole at the folding node.

The rows ``ota_gain_low`` and ``ota_gain_high`` hold the SKY130 range,
0.3 V either side of vref, and are missed at slow (29.5 and 23.2 dB). At 1.08 V the output at vref - 0.3 V
leaves 0.24 V across the NMOS cascode and mirror, and at vref + 0.3 V the
same across the PMOS folding source and cascode. Each device needs about
4·kT/q to stay saturated in weak inversion, 0.14 V at 125 °C, so two of
them need 0.27 V.

Three attempts were made at that range. Each sizes the cell on the plan
of the committed design (its pair current and its cascode and mirror
lengths) with the cascode bias leaving 0.2, 0.15 and 0.1 V across the
folding sources and the mirror, and runs the ``ota_ac`` bench at tt, slow
and fast. ``PYTHONPATH=src python3 study/ota_sg13g2/run.py --attempts``,
run on 2026-12-25, makes them and writes one record per attempt with the
sizes that moved and the figures at every corner
(study/ota_sg13g2/attempt_headroom_0v20.txt, attempt_headroom_0v15.txt and
attempt_headroom_0v10.txt). The two rows name these records as their
attempts. Only the bias diodes move. At 0.15 V ``mb5`` shortens from 0.5
to 0.25 µm, while ``mb7`` stays at 4 µm, the longest 0.15 µm diode in the
tables, which leaves 0.16 V at tt already in the design. At 0.1 V ``mb5``
is 0.13 µm and ``mb7`` 2 µm long. The 0.2 V attempt gives the figures of
the committed design.

.. list-table:: Attempts at 0.3 V either side of vref (run.py --attempts, 2026-12-25)
   :header-rows: 1

   * - Headroom
     - slow, 0.3 V under / over vref
     - slow, DC gain
     - tt, DC gain
     - fast, DC gain
   * - 0.2 V (the design)
     - 29.5 / 23.2 dB
     - 47.5 dB
     - 49.8 dB
     - 47.7 dB
   * - 0.15 V
     - 29.4 / 24.3 dB
     - 46.7 dB
     - 49.1 dB
     - 48.0 dB
   * - 0.1 V
     - 29.0 / 26.1 dB
     - 38.5 dB
     - 33.6 dB
     - 29.5 dB

Less headroom gains at most 2.9 dB at the upper end at slow and nothing
at the lower end, and at 0.1 V the gain at vref falls under 40 dB at every
corner. The wider range is therefore out of reach for a single-stage
cascoded output at 1.08 V, and both rows stay listed with these figures.
An earlier table of these attempts came from sizings that also raised
gm/ID on the devices of the output stack and were not kept in the
project. It gave 28.6 and 34.8 dB at the upper end at slow, with 38.9 and
37.8 dB left at vref, and is replaced by the records above, which the
runner makes again. The integrator benches swing the output by about
12 mV, well inside the 0.15 V range.

Second calculation
------------------

test_ota_sg13g2 reads gm, gds and gmb of the pair, the folding source, the
two cascodes and the mirror from the bench's own operating point at tt and
computes the folded-cascode gain by hand (the formula of the SKY130 test).
In its run of 2026-12-25 the hand figure was 50.23 dB against 49.78 dB
from the AC sweep; the test holds them within 2 dB. The gm/ID tables'
estimate is 54.38 dB at tt, 4.6 dB high, and 52.55 and 56.26 dB at slow
and fast (5.1 and 8.5 dB high). The tables are taken at 0.4 V across the
device, while the folding sources and the mirror work at about 0.15 to
0.27 V, where their output conductance is much higher. The sizing adds
the bench's difference to its estimate before it searches again, so the
estimate only guides the first search; the test holds the tt estimate
within 6 dB of the bench, which catches a factor of 2.

Headroom at the crossings
-------------------------

Operating points with the output at vref, from the bench's deck with the
corner's models, supply and temperature changed (runs of 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Device
     - ss, 1.08 V, -40 °C: VDS / VDSsat
     - slow: VDS / VDSsat
     - tt: VDS / VDSsat
   * - tail ``mtail``
     - 0.162 / 0.104 V
     - 0.268 / 0.170 V
     - 0.301 / 0.130 V
   * - folding source ``mps2``
     - 0.155 / 0.119 V
     - 0.213 / 0.182 V
     - 0.169 / 0.147 V
   * - PMOS cascode ``mpc2``
     - 0.385 / 0.116 V
     - 0.328 / 0.180 V
     - 0.432 / 0.144 V
   * - NMOS cascode ``mnc2``
     - 0.422 / 0.103 V
     - 0.271 / 0.156 V
     - 0.426 / 0.133 V
   * - mirror ``mnm2``
     - 0.117 / 0.120 V
     - 0.268 / 0.190 V
     - 0.173 / 0.149 V

At ss, 1.08 V, -40 °C the mirror sits at the edge of saturation and the
folding source 36 mV above it, while each cascode keeps about 0.3 V
spare at vref. The spare is what the output uses as it swings: 0.15 V
either side still leaves both cascodes saturated.

The shortest bench ran once outside CI at the crossings of the supply and
temperature:

.. list-table::
   :header-rows: 1

   * - Crossing
     - DC gain
     - 0.15 V under / over
     - 0.3 V under / over
     - PM
     - Cp
     - Supply
     - Settling rise / fall
   * - ss, 1.08 V, -40 °C
     - 49.14 dB
     - 46.11 / 50.87 dB
     - 41.72 / 39.39 dB
     - 88.3°
     - 14.04 fF
     - 19.78 µA
     - 1.01 / 1.27 µs
   * - ff, 1.08 V, 125 °C
     - 47.06 dB
     - 44.64 / 45.68 dB
     - 29.79 / 23.65 dB
     - 88.7°
     - 13.67 fF
     - 23.13 µA
     - 1.29 / 1.35 µs
   * - ss, 1.32 V, 125 °C
     - 49.11 dB
     - 47.76 / 49.84 dB
     - 41.93 / 39.65 dB
     - 88.7°
     - 13.06 fF
     - 23.19 µA
     - 1.27 / 1.33 µs

Every row that the design meets at the corners is met at the crossings
too. The 0.3 V range misses at low supply and high temperature, as at
slow. The OTA holds no passive device, so the crossing of passives against
transistors does not apply to it; it comes with the integrator.
