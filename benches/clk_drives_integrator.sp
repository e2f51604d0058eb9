clk_drives_integrator: the clock generator from its reset into the integrator, phases of one steady period
.param vref={vdd/2}
* vs, the swing of vin about vref, is the kit's (its bench settings, which sign-off loads ahead
* of the deck)

* bin the fet models on the width of one finger
.option wnflag=1

* Only the phases are kept, and at these tolerances their edges land within 34 ps of a run at
* the step bench's own, which takes six to nine times as long (Clock generator, Record tolerances).
.options method=gear reltol=1e-4 chgtol=1e-15 trtol=7 vntol=1e-6 abstol=1e-12

* supplies and the rising step's input
vdd vdd 0 {vdd}
vss vss 0 0
vref_src ref_supply 0 {vdd}
ibias ref_supply ibias 2u
vvref vref 0 {vref}
vvcm vcm 0 {vref}
vvin vin 0 {vref+vs}

* clk starts high and falls at 1 ns, where the generator leaves its reset, and its rises from
* 3 ns start the quarters
vclk clk clk_run pwl(0 {vdd} 1n {vdd} 1.1n 0)
vclk_run clk_run 0 pulse(0 {vdd} 3n 1n 1n 975.5625n 1953.125n)
vclkrst clkrst 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
xclk clk clkrst p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b vdd vss clkgen

* the integrator as the generator's load, in reset through the first period, trim at code 8
vrst rst 0 pwl(0 {vdd} 7.8125u {vdd} 7.8135u 0)
vtrim3 t3 0 {vdd}
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0
xint vdd vss vin vref vcm ibias p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b rst t3 t2 t1 t0 vout integrator

.control
set num_threads=1
* kept from 8.3 us and replayed from the last whole period, which starts and ends about 0.5 us
* after a rise of clk, where no phase moves
tran 2n 16.2u 8.3u 10n
set wr_singlescale
set wr_vecnames
wrdata clk_phases.txt v(p1) v(p1_b) v(p1a) v(p1a_b) v(p2) v(p2_b) v(p2a) v(p2a_b) v(pe) v(pe_b) v(po) v(po_b)
.endc
.end
