int_offset: offset factor of the integrator by two slopes, with the gain of its own op-amp
.param vref={vdd/2}
.param vos=0.05
.param vstep=0.75

* bin the fet models on the width of one finger
.option wnflag=1

* The offset slope is about 20 uV per period and must hold to a fraction of a microvolt, so
* the charge is kept far tighter than ngspice's default chgtol of 10 fC.
.options method=gear reltol=1e-5 chgtol=1e-18 vntol=1e-9 abstol=1e-13

* supplies; the reference current comes from its own source
vdd vdd 0 {vdd}
vss vss 0 0
vref_src ref_supply 0 {vdd}
ibias ref_supply ibias 2u
vvref vref 0 {vref}
* vin steps in the gap before period 12, while no input switch is closed
vvin vin 0 pwl(0 {vref} 93.748u {vref} 93.752u {vref+vstep})
vvcm vcm 0 {vref+vos}

* ideal phases: 5 ns gaps, 1a and 2a 5 ns early, e and o two edges inside 1 and 2, so
* that e rises 17 ns after 1a or 2a starts to fall
.include $ROOT/design/sky130/phases.spice

* reset through the first period, trim at code 8
vrst rst 0 pwl(0 {vdd} 7.8125u {vdd} 7.8135u 0)
vtrim3 t3 0 {vdd}
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0

xint vdd vss vin vref vcm ibias p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b rst t3 t2 t1 t0 vout integrator

.control
set num_threads=1
* 1. two runs of 11 periods after the reset; the slopes run over the 8 periods before the end
* of 2o of period 11. The op-amp's gain comes from its output and inverting input at the ends
* of 2o in period 11 and 1o in period 12, 2 ns before 2a or 1a opens: the vin step moves the
* output by about k times the step while the non-inverting input stays at vcm. The ends of e
* are not used, since at ss, 1.62 V, -40 C the x switch leaves x 1.7 mV from the op-amp input
* at the end of 1e after the step. The inverting input is read as its distance from vcm,
* since meas keeps seven digits.
tran 2n 97.65u 0 10n
meas tran rise_first find v(vout) at=31.241u
meas tran rise_last find v(vout) at=93.741u
let in_gap = v(vcm) - v(xint.inn)
meas tran vin_held_plus find v(vin) at=93.738u
meas tran vin_stepped_plus find v(vin) at=97.64425u
meas tran out_held_plus find v(vout) at=93.738u
meas tran out_stepped_plus find v(vout) at=97.64425u
meas tran gap_held_plus find in_gap at=93.738u
meas tran gap_stepped_plus find in_gap at=97.64425u
meas tran gap_early_held_plus find in_gap at=93.688u
meas tran gap_early_stepped_plus find in_gap at=97.59425u
let vin_chord_plus = vin_stepped_plus - vin_held_plus
let out_chord_plus = out_stepped_plus - out_held_plus
let in_chord_plus = gap_held_plus - gap_stepped_plus
let drift_held_plus = gap_held_plus - gap_early_held_plus
let drift_stepped_plus = gap_stepped_plus - gap_early_stepped_plus
let rise = (rise_last - rise_first)/8
* results pass from one analysis to the next as variables
set rise = $&rise
set vin_chord_plus = $&vin_chord_plus
set out_chord_plus = $&out_chord_plus
set in_chord_plus = $&in_chord_plus
set drift_held_plus = $&drift_held_plus
set drift_stepped_plus = $&drift_stepped_plus

alterparam vos=-0.05
alterparam vstep=-0.75
reset
tran 2n 97.65u 0 10n
meas tran fall_first find v(vout) at=31.241u
meas tran fall_last find v(vout) at=93.741u
let in_gap = v(vcm) - v(xint.inn)
meas tran vin_held_minus find v(vin) at=93.738u
meas tran vin_stepped_minus find v(vin) at=97.64425u
meas tran out_held_minus find v(vout) at=93.738u
meas tran out_stepped_minus find v(vout) at=97.64425u
meas tran gap_held_minus find in_gap at=93.738u
meas tran gap_stepped_minus find in_gap at=97.64425u
meas tran gap_early_held_minus find in_gap at=93.688u
meas tran gap_early_stepped_minus find in_gap at=97.59425u
let vin_chord_minus = vin_stepped_minus - vin_held_minus
let out_chord_minus = out_stepped_minus - out_held_minus
let in_chord_minus = gap_held_minus - gap_stepped_minus
let drift_held_minus = gap_held_minus - gap_early_held_minus
let drift_stepped_minus = gap_stepped_minus - gap_early_stepped_minus
let fall = (fall_last - fall_first)/8
let vin_chord_plus = $vin_chord_plus
let out_chord_plus = $out_chord_plus
let in_chord_plus = $in_chord_plus
let drift_held_plus = $drift_held_plus
let drift_stepped_plus = $drift_stepped_plus

* 2. the gain of each run, taken only from points that have settled to 1 % of the chord of
* the inverting input in the 50 ns before them, with the output moved against the vin step by
* at least half of k times the step
let gain_faults = 0
foreach run plus minus
  let in_chord = in_chord_$run
  let vin_chord = vin_chord_$run
  let moved = -out_chord_$run*vin_chord
  let unsettled = (abs(drift_held_$run) ge 0.01*abs(in_chord)) + (abs(drift_stepped_$run) ge 0.01*abs(in_chord))
  let unmoved = moved le 0.02*vin_chord*vin_chord
  let reversed = out_chord_$run*in_chord ge 0
  if unsettled
    echo "Error: int_offset, $run run: the op-amp's inverting input moved by 1 % of its chord or more in the 50 ns before a gain point"
  end
  if unmoved
    echo "Error: int_offset, $run run: the output moved by less than half of k times the vin step"
  end
  if reversed
    echo "Error: int_offset, $run run: the output and the inverting input moved the same way"
  end
  if unsettled + unmoved + reversed
    let gain_faults = gain_faults + 1
  else
    let gain_$run = -out_chord_$run/in_chord
  end
end
* a failed check voids the run: the gain is left to a measure outside the run, which fails
if gain_faults
  meas tran gain_void find v(vout) at=1
  let ota_gain = gain_void
else
  let ota_gain = (gain_plus + gain_minus)/2
end

let gamma = ($rise - fall)/(2*0.05)
* k = 1/25
let offset_ratio = gamma/(0.04/ota_gain)
print gain_plus gain_minus ota_gain gamma offset_ratio
.endc
.end
