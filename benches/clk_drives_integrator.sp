clk_drives_integrator: step slopes of the integrator driven by the clock generator against ideal phases
.param vref={vdd/2}
.param vs=0.7

* bin the fet models on the width of one finger
.option wnflag=1

* as tight as the step bench, whose slopes this bench repeats
.options method=gear reltol=1e-5 chgtol=1e-18 vntol=1e-9 abstol=1e-13

* supplies; each integrator has its own reference current
vdd vdd 0 {vdd}
vss vss 0 0
vref_src ref_supply 0 {vdd}
ibias ref_supply ibias 2u
ibias_g ref_supply ibias_g 2u
vvref vref 0 {vref}
vvcm vcm 0 {vref}
vvin vin 0 {vref+vs}

* ideal phases of the step bench
.include $ROOT/design/sky130/phases.spice

* the generator: clk starts high and falls at 1 ns, where the generator leaves its reset, and
* its rises from 3 ns start the quarters
vclk clk clk_run pwl(0 {vdd} 1n {vdd} 1.1n 0)
vclk_run clk_run 0 pulse(0 {vdd} 3n 1n 1n 975.5625n 1953.125n)
vclkrst clkrst 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
xclk clk clkrst g1 g1_b g1a g1a_b g2 g2_b g2a g2a_b ge ge_b go go_b vdd vss clkgen

* both integrators in reset through the first period, trim at code 8
vrst rst 0 pwl(0 {vdd} 7.8125u {vdd} 7.8135u 0)
vtrim3 t3 0 {vdd}
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0

xideal vdd vss vin vref vcm ibias p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b rst t3 t2 t1 t0 vout integrator
xgen vdd vss vin vref vcm ibias_g g1 g1_b g1a g1a_b g2 g2_b g2a g2a_b ge ge_b go go_b rst t3 t2 t1 t0 vout_g integrator

.control
set num_threads=1
* five periods after the reset, slopes over the last three at the end of 2o (9 ns before each
* period ends, inside the generator's 2o too); the ideal phases start with every switch open, and
* the integrator on them needs two periods to settle from that
tran 2n 46.875u 0 10n
meas tran rise_first find v(vout) at=23.4285u
meas tran rise_last find v(vout) at=46.866u
meas tran rise_first_g find v(vout_g) at=23.4285u
meas tran rise_last_g find v(vout_g) at=46.866u
let rise = (rise_last - rise_first)/3
let rise_g = (rise_last_g - rise_first_g)/3
* results pass from one analysis to the next as variables
set rise = $&rise
set rise_g = $&rise_g

alterparam vs=-0.7
reset
tran 2n 46.875u 0 10n
meas tran fall_first find v(vout) at=23.4285u
meas tran fall_last find v(vout) at=46.866u
meas tran fall_first_g find v(vout_g) at=23.4285u
meas tran fall_last_g find v(vout_g) at=46.866u
let fall = (fall_last - fall_first)/3
let fall_g = (fall_last_g - fall_first_g)/3

let rise_slope = $rise
let rise_slope_g = $rise_g
let fall_slope = fall
let fall_slope_g = fall_g
let rise_change_pct = abs(rise_slope_g/rise_slope - 1)*100
let fall_change_pct = abs(fall_slope_g/fall_slope - 1)*100
* the larger of the two
let slope_change_pct = (rise_change_pct + fall_change_pct + abs(rise_change_pct - fall_change_pct))/2
let increment_change_pct = abs((rise_slope_g - fall_slope_g)/(rise_slope - fall_slope) - 1)*100
print rise_slope rise_slope_g fall_slope fall_slope_g
print rise_change_pct fall_change_pct slope_change_pct increment_change_pct
.endc
.end
