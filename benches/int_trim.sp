int_trim: step response at code 8, the calibration's code from it, and the step error at that code
.param vref={vdd/2}
* vs, the swing of vin about vref, is the kit's (its bench settings, which sign-off and the
* project's runs load ahead of the deck); polarity puts vin above vref, then below it
.param polarity=1
* the trim starts at code 8 (25 units of C2); the control script sets the calibrated code
.param trim3=1 trim2=0 trim1=0 trim0=0

* bin the fet models on the width of one finger
.option wnflag=1

* the step bench's solver settings: the slopes must hold to a microvolt
.options method=gear reltol={bench_reltol} chgtol={bench_chgtol} trtol={bench_trtol} vntol=1e-9 abstol=1e-13

* supplies; the reference current comes from its own source
vdd vdd 0 {vdd}
vss vss 0 0
vref_src ref_supply 0 {vdd}
ibias ref_supply ibias 2u
vvref vref 0 {vref}
vvcm vcm 0 {vref}
vvin vin 0 {vref+polarity*vs}

* the step bench's ideal phases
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
* 1. the step response at code 8: 11 periods after the reset at each polarity, slopes over
* the last 8, read at the end of 2o (9 ns before each period ends)
tran 2n 93.75u 0 10n
meas tran rise_first find v(vout) at=31.241u
meas tran rise_last find v(vout) at=93.741u
meas tran vin_rise find v(vin) at=93.741u
meas tran vref_rise find v(vref) at=93.741u
let rise = (rise_last - rise_first)/8
let swing_rise = vin_rise - vref_rise
set rise = $&rise
set swing_rise = $&swing_rise
alterparam polarity=-1
reset
tran 2n 93.75u 0 10n
meas tran fall_first find v(vout) at=31.241u
meas tran fall_last find v(vout) at=93.741u
meas tran vin_fall find v(vin) at=93.741u
meas tran vref_fall find v(vref) at=93.741u
let fall = (fall_last - fall_first)/8
* the difference of the two runs' vin - vref, the same at every code
let swing = $swing_rise - (vin_fall - vref_fall)
set swing = $&swing
let code8_rise_slope = $rise
let code8_fall_slope = fall

* k = 1/25: ideal increment k^2/(1+k) a period and volt
* the integrator inverts, so a response whose output does not fall faster with vin over vref
* voids the run through a measure outside it
let signed_increment = (fall - $rise)/swing
if signed_increment gt 0
  let increment = signed_increment
else
  echo "Error: int_trim: at code 8 the output did not move against vin"
  meas tran increment_void find v(vin) at=1
  let increment = increment_void
end
let error = increment/(0.04*0.04/1.04) - 1
let code8_error_pct = 100*error
print code8_rise_slope code8_fall_slope code8_error_pct

* 2. the calibration: the increment goes as 1/(C2 (C2 + C3)) with C3 one unit, and C2 is
* 24.75 units and code/32 of a unit; the code with the least predicted error wins, the
* lower code on a tie
let trim_code = 8
let least = 1e9
let code = 0
while code < 16
  let c2_units = 24.75 + code/32
  let predicted = abs((1 + error)*25*26/(c2_units*(c2_units + 1)) - 1)
  if predicted < least
    let least = predicted
    let trim_code = code
  end
  let code = code + 1
end
let c2_units = 24.75 + trim_code/32
let predicted_error_pct = 100*((1 + error)*25*26/(c2_units*(c2_units + 1)) - 1)

* an end code with more than half a step left, on the side the trim cannot reach, means that the
* error is beyond the trim range
let neighbour = trim_code + (trim_code eq 0) - (trim_code eq 15)
let c2_units = 24.75 + neighbour/32
let half_step_pct = abs(100*((1 + error)*25*26/(c2_units*(c2_units + 1)) - 1) - predicted_error_pct)/2
let past_low = (trim_code eq 0) and (predicted_error_pct lt -half_step_pct)
let past_high = (trim_code eq 15) and (predicted_error_pct gt half_step_pct)
let trim_beyond = past_low or past_high
print trim_code predicted_error_pct trim_beyond
if trim_beyond
  echo trim: the gain error lies beyond the trim range and the end code is kept
end

* the code's bits
let bit3 = trim_code ge 8
let rest = trim_code - 8*bit3
let bit2 = rest ge 4
let rest = rest - 4*bit2
let bit1 = rest ge 2
let bit0 = rest - 2*bit1
set bit3 = $&bit3
set bit2 = $&bit2
set bit1 = $&bit1
set bit0 = $&bit0
alterparam trim3 = $bit3
alterparam trim2 = $bit2
alterparam trim1 = $bit1
alterparam trim0 = $bit0

* 3. the step error method at that code, in the same session (the same sample); code 8
* keeps the response of step 1
if trim_code eq 8
  let trimmed_increment = increment
else
  alterparam polarity=1
  reset
  tran 2n 93.75u 0 10n
  meas tran trim_rise_first find v(vout) at=31.241u
  meas tran trim_rise_last find v(vout) at=93.741u
  let trim_rise = (trim_rise_last - trim_rise_first)/8
  set trim_rise = $&trim_rise
  alterparam polarity=-1
  reset
  tran 2n 93.75u 0 10n
  meas tran trim_fall_first find v(vout) at=31.241u
  meas tran trim_fall_last find v(vout) at=93.741u
  let trim_fall = (trim_fall_last - trim_fall_first)/8
  let signed_trimmed = (trim_fall - $trim_rise)/$swing
  if signed_trimmed gt 0
    let trimmed_increment = signed_trimmed
  else
    echo "Error: int_trim: at the calibrated code the output did not move against vin"
    meas tran trimmed_void find v(vin) at=1
    let trimmed_increment = trimmed_void
  end
end
let trimmed_error_signed_pct = (trimmed_increment/(0.04*0.04/1.04) - 1)*100
let trimmed_error_pct = abs(trimmed_error_signed_pct)
print trimmed_error_signed_pct trimmed_error_pct
.endc
.end
