int_step: step increment of the integrator by two slopes, and its supply current
.param vref={vdd/2}
* vs, the swing of vin about vref, is the kit's (its bench settings, which sign-off and the
* project's runs load ahead of the deck); polarity puts vin above vref, then below it
.param polarity=1
* trim code 8 (25 units of C2); the calibration's sweep sets the bits by name
.param trim3=1 trim2=0 trim1=0 trim0=0

* bin the fet models on the width of one finger
.option wnflag=1

* The increment is about 1 mV per period and the slopes must hold to a microvolt, so the
* charge is kept far tighter than ngspice's default chgtol of 10 fC.
.options method=gear reltol={bench_reltol} chgtol={bench_chgtol} trtol={bench_trtol} vntol=1e-9 abstol=1e-13

* supplies; the reference current comes from its own source
vdd vdd 0 {vdd}
vss vss 0 0
vref_src ref_supply 0 {vdd}
ibias ref_supply ibias 2u
vvref vref 0 {vref}
vvcm vcm 0 {vref}
vvin vin 0 {vref+polarity*vs}

* ideal phases: 5 ns gaps, 1a and 2a 5 ns early, e and o two edges inside 1 and 2, so
* that e rises 17 ns after 1a or 2a starts to fall
.include $ROOT/design/phases.spice

* reset through the first period; static trim bits
vrst rst 0 pwl(0 {vdd} 7.8125u {vdd} 7.8135u 0)
vtrim3 t3 0 {trim3*vdd}
vtrim2 t2 0 {trim2*vdd}
vtrim1 t1 0 {trim1*vdd}
vtrim0 t0 0 {trim0*vdd}

xint vdd vss vin vref vcm ibias p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b rst t3 t2 t1 t0 vout integrator

.control
set num_threads=1
* 11 periods after the reset, slopes over the last 8; the output is valid at the end of 2o
* (9 ns before each period ends)
tran 2n 93.75u 0 10n
meas tran rise_first find v(vout) at=31.241u
meas tran rise_last find v(vout) at=93.741u
meas tran vin_rise find v(vin) at=93.741u
meas tran vref_rise find v(vref) at=93.741u
meas tran ivdd avg i(vdd) from=7.8125u to=93.75u
meas tran iref avg i(vref_src) from=7.8125u to=93.75u
let integrator_ua = -(ivdd + iref)*1e6
* the supply of the cells in this deck; where the kit has a clock generator, the step bench's
* post script adds the generator's mean current and prints the sum in place of this figure
let supply_ua = integrator_ua
let rise = (rise_last - rise_first)/8
let swing_rise = vin_rise - vref_rise
* results pass from one analysis to the next as variables
set rise = $&rise
set swing_rise = $&swing_rise
print integrator_ua supply_ua

alterparam polarity=-1
reset
tran 2n 93.75u 0 10n
meas tran fall_first find v(vout) at=31.241u
meas tran fall_last find v(vout) at=93.741u
meas tran vin_fall find v(vin) at=93.741u
meas tran vref_fall find v(vref) at=93.741u
let fall = (fall_last - fall_first)/8
* the step response that the calibration reads: output slopes in volts a period
let rise_slope = $rise
let fall_slope = fall
print rise_slope fall_slope

* k = 1/25: ideal increment k^2/(1+k) per period and volt
* the slopes' difference over the difference of the two runs' vin - vref; the integrator inverts,
* so the output must fall faster in the run with vin over vref, and a reversed response voids
* the run through a measure outside it
let signed_increment = (fall - $rise)/($swing_rise - (vin_fall - vref_fall))
if signed_increment gt 0
  let increment = signed_increment
else
  echo "Error: int_step: the output did not move against vin (slopes $rise and $&fall V a period)"
  meas tran increment_void find v(vin) at=1
  let increment = increment_void
end
let step_error_signed_pct = (increment/(0.04*0.04/1.04) - 1)*100
let step_error_pct = abs(step_error_signed_pct)
print increment step_error_signed_pct step_error_pct
.endc
.end
