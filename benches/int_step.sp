int_step: step increment of the integrator by two slopes, its supply current, and the op-amp gain
.param vref={vdd/2}
.param vs=0.5

* bin the fet models on the width of one finger
.option wnflag=1

* The increment is 0.77 mV per period, so the slopes need the charge kept to far better
* than the default chgtol of 10 fC; gear at reltol 1e-5 lands within 0.04 % of reltol 1e-6.
.options method=gear reltol=1e-5 chgtol=1e-18 vntol=1e-9 abstol=1e-13

* supplies; the reference current comes from its own source
vdd vdd 0 {vdd}
vss vss 0 0
vref_src ref_supply 0 {vdd}
ibias ref_supply ibias 2u
vvref vref 0 {vref}
vvcm vcm 0 {vref}
vvin vin 0 {vref+vs}

* phases with the ideal benches' timing: 5 ns gaps, 1a and 2a 5 ns early, e and o two
* edges inside 1 and 2, so that e rises 17 ns after 1a or 2a starts to fall
vp1 p1 0 pulse(0 {vdd} 5n 1n 1n 3895.25n 7812.5n)
vp1_b p1_b 0 pulse({vdd} 0 5n 1n 1n 3895.25n 7812.5n)
vp1a p1a 0 pulse(0 {vdd} 5n 1n 1n 3890.25n 7812.5n)
vp1a_b p1a_b 0 pulse({vdd} 0 5n 1n 1n 3890.25n 7812.5n)
vp2 p2 0 pulse(0 {vdd} 3911.25n 1n 1n 3895.25n 7812.5n)
vp2_b p2_b 0 pulse({vdd} 0 3911.25n 1n 1n 3895.25n 7812.5n)
vp2a p2a 0 pulse(0 {vdd} 3911.25n 1n 1n 3890.25n 7812.5n)
vp2a_b p2a_b 0 pulse({vdd} 0 3911.25n 1n 1n 3890.25n 7812.5n)
vpe pe 0 pulse(0 {vdd} 7n 1n 1n 1938.125n 3906.25n)
vpe_b pe_b 0 pulse({vdd} 0 7n 1n 1n 1938.125n 3906.25n)
vpo po 0 pulse(0 {vdd} 1960.125n 1n 1n 1938.125n 3906.25n)
vpo_b po_b 0 pulse({vdd} 0 1960.125n 1n 1n 1938.125n 3906.25n)

* reset through the first period, trim at code 8
vrst rst 0 pwl(0 {vdd} 7.8125u {vdd} 7.8135u 0)
vtrim3 t3 0 {vdd}
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0

xint vdd vss vin vref vcm ibias p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b rst t3 t2 t1 t0 vout integrator

* op-amp gain at this corner: a second OTA as a follower, its feedback shifted by vgd
vgvdd gvdd 0 {vdd}
vgref_src gref_supply 0 {vdd}
igbias gref_supply gbias 2u
xgain vcm ginn gout gbias gvdd vss ota
egfb gfb 0 gout 0 1
vgd ginn gfb 0
cgl gout 0 1p

.control
set num_threads=1
op
* results pass from one analysis to the next as variables
let gain_out = v(gout)
let gain_error = v(vcm) - v(ginn)
set gain_out = $&gain_out
set gain_error = $&gain_error
alter vgd dc=10m
op
let ota_gain = (v(gout) - $gain_out)/(v(vcm) - v(ginn) - $gain_error)
let ota_gain_db = db(ota_gain)
print ota_gain ota_gain_db
alter vgd dc=0

* 20 periods after the reset; the output is valid at the end of 2o (9 ns before each period ends)
tran 2n 164.0625u 0 10n
meas tran rise_first find v(vout) at=85.9285u
meas tran rise_last find v(vout) at=164.0535u
meas tran ivdd avg i(vdd) from=7.8125u to=164.0625u
meas tran iref avg i(vref_src) from=7.8125u to=164.0625u
let supply_ua = -(ivdd + iref)*1e6
let rise = (rise_last - rise_first)/10
set rise = $&rise
print supply_ua

alterparam vs=-0.5
reset
tran 2n 164.0625u 0 10n
meas tran fall_first find v(vout) at=85.9285u
meas tran fall_last find v(vout) at=164.0535u
let fall = (fall_last - fall_first)/10

* k = 1/25: ideal increment k^2/(1+k) per period and volt
let increment = abs($rise - fall)/(2*0.5)
let step_error_signed_pct = (increment/(0.04*0.04/1.04) - 1)*100
let step_error_pct = abs(step_error_signed_pct)
print increment step_error_signed_pct step_error_pct
.endc
.end
