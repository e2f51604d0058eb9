int_reset: charge left on C2 by one reset period, from either end of the output range and the rails
.param vref={vdd/2}
.param vstart={vdd/2+0.3}

* bin the fet models on the width of one finger
.option wnflag=1
.options method=gear reltol={bench_reltol} chgtol={bench_chgtol} trtol={bench_trtol} vntol=1e-9 abstol=1e-13

* supplies; the reference current comes from its own source
vdd vdd 0 {vdd}
vss vss 0 0
vref_src ref_supply 0 {vdd}
ibias ref_supply ibias 2u
vvref vref 0 {vref}
vvin vin 0 {vref}
vvcm vcm 0 {vref}

* ideal phases: 5 ns gaps, 1a and 2a 5 ns early, e and o two edges inside 1 and 2
.include $ROOT/design/phases.spice

* reset through the first period, trim at code 8
vrst rst 0 pwl(0 {vdd} 7.8125u {vdd} 7.8135u 0)
vtrim3 t3 0 {vdd}
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0

xint vdd vss vin vref vcm ibias p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b rst t3 t2 t1 t0 vout integrator

* C2 charged as the integrator leaves it: x and the op-amp input at vref, the output at vstart
.ic v(vout)={vstart} v(xint.x)={vref} v(xint.inn)={vref}

.control
set num_threads=1
* The residue is read at the end of 2o of the reset period, 5.5 ns before o opens, while the loop
* is still closed. Once o opens, the op-amp runs open loop in the gap and x and vout move
* together by up to 0.7 V, so the charge that the reset leaves as it opens is read apart, in the
* gap after rst has fallen, as reset_exit_mv.
tran 2n 7.817u 0 10n
let across = v(xint.x)-v(vout)
meas tran end_high find across at=7.8u
meas tran exit_high find across at=7.817u
set end_high = $&end_high
set exit_high = $&exit_high

alterparam vstart={vdd/2-0.3}
reset
tran 2n 7.817u 0 10n
let across = v(xint.x)-v(vout)
meas tran end_low find across at=7.8u
meas tran exit_low find across at=7.817u
set end_low = $&end_low
set exit_low = $&exit_low

alterparam vstart={vdd}
reset
tran 2n 7.817u 0 10n
let across = v(xint.x)-v(vout)
meas tran end_top find across at=7.8u
meas tran exit_top find across at=7.817u
set end_top = $&end_top
set exit_top = $&exit_top

alterparam vstart=0
reset
tran 2n 7.817u 0 10n
let across = v(xint.x)-v(vout)
meas tran end_bottom find across at=7.8u
meas tran exit_bottom find across at=7.817u

let ends = vector(4)
let ends[0] = abs($end_high)
let ends[1] = abs($end_low)
let ends[2] = abs($end_top)
let ends[3] = abs(end_bottom)
let exits = vector(4)
let exits[0] = abs($exit_high)
let exits[1] = abs($exit_low)
let exits[2] = abs($exit_top)
let exits[3] = abs(exit_bottom)
let reset_residue_mv = 1000*vecmax(ends)
let reset_exit_mv = 1000*vecmax(exits)
print reset_residue_mv reset_exit_mv
.endc
.end
