int_offset: offset factor of the integrator by two slopes, with the gain of its own op-amp
.param vref={vdd/2}
* vos and the vin step vstep are the kit's (its bench settings, which sign-off and the project's
* runs load ahead of the deck); polarity sets their sign, plus in the first run
.param polarity=1

* bin the fet models on the width of one finger
.option wnflag=1

* The offset slope is about 20 uV per period and must hold to a fraction of a microvolt, so
* the charge is kept far tighter than ngspice's default chgtol of 10 fC.
.options method=gear reltol={bench_reltol} chgtol={offset_chgtol} trtol={offset_trtol} vntol=1e-9 abstol=1e-13

* supplies; the reference current comes from its own source
vdd vdd 0 {vdd}
vss vss 0 0
vref_src ref_supply 0 {vdd}
ibias ref_supply ibias 2u
vvref vref 0 {vref}
* vin steps in the gap before period 12, while no input switch is closed
vvin vin 0 pwl(0 {vref} 93.748u {vref} 93.752u {vref+polarity*vstep})
vvcm vcm 0 {vref+polarity*vos}

* ideal phases: 5 ns gaps, 1a and 2a 5 ns early, e and o two edges inside 1 and 2, so
* that e rises 17 ns after 1a or 2a starts to fall
.include $ROOT/design/phases.spice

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
* of 2o of period 11. The op-amp's gain comes from its output and inverting input at two
* settled points on either side of a vin step, which moves the output by about k times the
* step while the non-inverting input stays at vcm: the ends of 2o in period 11 and of 1o in
* period 12, each 2 ns before 2a or 1a opens, or else the ends of 2e in period 11 and of 1e
* in period 12. The inverting input is read as its distance from vcm, since meas keeps seven
* digits.
tran 2n 97.65u 0 10n
meas tran rise_first find v(vout) at=31.241u
meas tran rise_last find v(vout) at=93.741u
meas tran vcm_plus find v(vcm) at=93.741u
meas tran vref_plus find v(vref) at=93.741u
let in_gap = v(vcm) - v(xint.inn)
meas tran vin_held_plus find v(vin) at=93.738u
meas tran vin_stepped_plus find v(vin) at=97.64425u
meas tran out_held_o_plus find v(vout) at=93.738u
meas tran out_stepped_o_plus find v(vout) at=97.64425u
meas tran out_early_held_o_plus find v(vout) at=93.688u
meas tran out_early_stepped_o_plus find v(vout) at=97.59425u
meas tran gap_held_o_plus find in_gap at=93.738u
meas tran gap_stepped_o_plus find in_gap at=97.64425u
meas tran gap_early_held_o_plus find in_gap at=93.688u
meas tran gap_early_stepped_o_plus find in_gap at=97.59425u
meas tran out_held_e_plus find v(vout) at=91.787875u
meas tran out_stepped_e_plus find v(vout) at=95.694125u
meas tran out_early_held_e_plus find v(vout) at=91.737875u
meas tran out_early_stepped_e_plus find v(vout) at=95.644125u
meas tran gap_held_e_plus find in_gap at=91.787875u
meas tran gap_stepped_e_plus find in_gap at=95.694125u
meas tran gap_early_held_e_plus find in_gap at=91.737875u
meas tran gap_early_stepped_e_plus find in_gap at=95.644125u
let vin_chord_plus = vin_stepped_plus - vin_held_plus
let out_chord_o_plus = out_stepped_o_plus - out_held_o_plus
let in_chord_o_plus = gap_held_o_plus - gap_stepped_o_plus
let out_drift_o_plus = abs(out_held_o_plus - out_early_held_o_plus)
let out_drift_o_plus = (out_drift_o_plus + abs(out_stepped_o_plus - out_early_stepped_o_plus) + abs(out_drift_o_plus - abs(out_stepped_o_plus - out_early_stepped_o_plus)))/2
let in_drift_o_plus = abs(gap_held_o_plus - gap_early_held_o_plus)
let in_drift_o_plus = (in_drift_o_plus + abs(gap_stepped_o_plus - gap_early_stepped_o_plus) + abs(in_drift_o_plus - abs(gap_stepped_o_plus - gap_early_stepped_o_plus)))/2
let out_chord_e_plus = out_stepped_e_plus - out_held_e_plus
let in_chord_e_plus = gap_held_e_plus - gap_stepped_e_plus
let out_drift_e_plus = abs(out_held_e_plus - out_early_held_e_plus)
let out_drift_e_plus = (out_drift_e_plus + abs(out_stepped_e_plus - out_early_stepped_e_plus) + abs(out_drift_e_plus - abs(out_stepped_e_plus - out_early_stepped_e_plus)))/2
let in_drift_e_plus = abs(gap_held_e_plus - gap_early_held_e_plus)
let in_drift_e_plus = (in_drift_e_plus + abs(gap_stepped_e_plus - gap_early_stepped_e_plus) + abs(in_drift_e_plus - abs(gap_stepped_e_plus - gap_early_stepped_e_plus)))/2
let rise = (rise_last - rise_first)/8
* results pass from one analysis to the next as variables
set rise = $&rise
let vos_plus = vcm_plus - vref_plus
set vos_plus = $&vos_plus
set vin_chord_plus = $&vin_chord_plus
set out_chord_o_plus = $&out_chord_o_plus
set in_chord_o_plus = $&in_chord_o_plus
set out_drift_o_plus = $&out_drift_o_plus
set in_drift_o_plus = $&in_drift_o_plus
set out_chord_e_plus = $&out_chord_e_plus
set in_chord_e_plus = $&in_chord_e_plus
set out_drift_e_plus = $&out_drift_e_plus
set in_drift_e_plus = $&in_drift_e_plus

alterparam polarity=-1
reset
tran 2n 97.65u 0 10n
meas tran fall_first find v(vout) at=31.241u
meas tran fall_last find v(vout) at=93.741u
meas tran vcm_minus find v(vcm) at=93.741u
meas tran vref_minus find v(vref) at=93.741u
let in_gap = v(vcm) - v(xint.inn)
meas tran vin_held_minus find v(vin) at=93.738u
meas tran vin_stepped_minus find v(vin) at=97.64425u
meas tran out_held_o_minus find v(vout) at=93.738u
meas tran out_stepped_o_minus find v(vout) at=97.64425u
meas tran out_early_held_o_minus find v(vout) at=93.688u
meas tran out_early_stepped_o_minus find v(vout) at=97.59425u
meas tran gap_held_o_minus find in_gap at=93.738u
meas tran gap_stepped_o_minus find in_gap at=97.64425u
meas tran gap_early_held_o_minus find in_gap at=93.688u
meas tran gap_early_stepped_o_minus find in_gap at=97.59425u
meas tran out_held_e_minus find v(vout) at=91.787875u
meas tran out_stepped_e_minus find v(vout) at=95.694125u
meas tran out_early_held_e_minus find v(vout) at=91.737875u
meas tran out_early_stepped_e_minus find v(vout) at=95.644125u
meas tran gap_held_e_minus find in_gap at=91.787875u
meas tran gap_stepped_e_minus find in_gap at=95.694125u
meas tran gap_early_held_e_minus find in_gap at=91.737875u
meas tran gap_early_stepped_e_minus find in_gap at=95.644125u
let vin_chord_minus = vin_stepped_minus - vin_held_minus
let out_chord_o_minus = out_stepped_o_minus - out_held_o_minus
let in_chord_o_minus = gap_held_o_minus - gap_stepped_o_minus
let out_drift_o_minus = abs(out_held_o_minus - out_early_held_o_minus)
let out_drift_o_minus = (out_drift_o_minus + abs(out_stepped_o_minus - out_early_stepped_o_minus) + abs(out_drift_o_minus - abs(out_stepped_o_minus - out_early_stepped_o_minus)))/2
let in_drift_o_minus = abs(gap_held_o_minus - gap_early_held_o_minus)
let in_drift_o_minus = (in_drift_o_minus + abs(gap_stepped_o_minus - gap_early_stepped_o_minus) + abs(in_drift_o_minus - abs(gap_stepped_o_minus - gap_early_stepped_o_minus)))/2
let out_chord_e_minus = out_stepped_e_minus - out_held_e_minus
let in_chord_e_minus = gap_held_e_minus - gap_stepped_e_minus
let out_drift_e_minus = abs(out_held_e_minus - out_early_held_e_minus)
let out_drift_e_minus = (out_drift_e_minus + abs(out_stepped_e_minus - out_early_stepped_e_minus) + abs(out_drift_e_minus - abs(out_stepped_e_minus - out_early_stepped_e_minus)))/2
let in_drift_e_minus = abs(gap_held_e_minus - gap_early_held_e_minus)
let in_drift_e_minus = (in_drift_e_minus + abs(gap_stepped_e_minus - gap_early_stepped_e_minus) + abs(in_drift_e_minus - abs(gap_stepped_e_minus - gap_early_stepped_e_minus)))/2
let fall = (fall_last - fall_first)/8
let vin_chord_plus = $vin_chord_plus
let out_chord_o_plus = $out_chord_o_plus
let in_chord_o_plus = $in_chord_o_plus
let out_drift_o_plus = $out_drift_o_plus
let in_drift_o_plus = $in_drift_o_plus
let out_chord_e_plus = $out_chord_e_plus
let in_chord_e_plus = $in_chord_e_plus
let out_drift_e_plus = $out_drift_e_plus
let in_drift_e_plus = $in_drift_e_plus

* 2. the gain of each run from the ends of o, or from the ends of e where those fail a check:
* both points settled to 1 % of the output's and the inverting input's chords in the 50 ns
* before them, the output moved against the vin step by at least half of k times the step,
* and the output and the inverting input moved opposite ways
let gain_faults = 0
foreach run plus minus
  let vin_chord = vin_chord_$run
  let unsettled_o = (in_drift_o_$run ge 0.01*abs(in_chord_o_$run)) + (out_drift_o_$run ge 0.01*abs(out_chord_o_$run))
  let unmoved_o = -out_chord_o_$run*vin_chord le 0.02*vin_chord*vin_chord
  let reversed_o = out_chord_o_$run*in_chord_o_$run ge 0
  let unsettled_e = (in_drift_e_$run ge 0.01*abs(in_chord_e_$run)) + (out_drift_e_$run ge 0.01*abs(out_chord_e_$run))
  let unmoved_e = -out_chord_e_$run*vin_chord le 0.02*vin_chord*vin_chord
  let reversed_e = out_chord_e_$run*in_chord_e_$run ge 0
  if (unsettled_o + unmoved_o + reversed_o) eq 0
    let gain_$run = -out_chord_o_$run/in_chord_o_$run
  else
    if (unsettled_e + unmoved_e + reversed_e) eq 0
      echo "int_offset, $run run: the ends of o fail a check, and the gain comes from the ends of e"
      let gain_$run = -out_chord_e_$run/in_chord_e_$run
    else
      if unsettled_o
        echo "Error: int_offset, $run run, ends of o: the output or the inverting input moved by 1 % of its chord or more in the 50 ns before a gain point"
      end
      if unmoved_o
        echo "Error: int_offset, $run run, ends of o: the output moved by less than half of k times the vin step"
      end
      if reversed_o
        echo "Error: int_offset, $run run, ends of o: the output and the inverting input moved the same way"
      end
      if unsettled_e
        echo "Error: int_offset, $run run, ends of e: the output or the inverting input moved by 1 % of its chord or more in the 50 ns before a gain point"
      end
      if unmoved_e
        echo "Error: int_offset, $run run, ends of e: the output moved by less than half of k times the vin step"
      end
      if reversed_e
        echo "Error: int_offset, $run run, ends of e: the output and the inverting input moved the same way"
      end
      let gain_faults = gain_faults + 1
    end
  end
end
* a failed check voids the run: the gain is left to a measure outside the run, which fails
if gain_faults
  meas tran gain_void find v(vout) at=1
  let ota_gain = gain_void
else
  let ota_gain = (gain_plus + gain_minus)/2
end

* gamma: the slopes' difference over the difference of the two runs' vcm - vref
let gamma = ($rise - fall)/($vos_plus - (vcm_minus - vref_minus))
* k = 1/25
let offset_ratio = gamma/(0.04/ota_gain)
print gain_plus gain_minus ota_gain gamma offset_ratio
.endc
.end
