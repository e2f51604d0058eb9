int_offset: offset factor of the integrator by two slopes, with the gain of its own op-amp
.param vref={vdd/2}
.param vos=0.05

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
vvin vin 0 {vref}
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
* The slopes run over the 8 periods before the end of 2o of period 11 after the reset.
* The op-amp's gain comes from its output and inverting input at the end of 2e in the reset
* period and in period 11: the output moves by 0.4 to 4 mV between them while its
* non-inverting input stays at vcm, so common-mode effects stay out of the figure.
tran 2n 93.75u 0 10n
meas tran rise_first find v(vout) at=31.241u
meas tran rise_last find v(vout) at=93.741u
meas tran out_reset_plus find v(vout) at=5.850375u
meas tran in_reset_plus find v(xint.inn) at=5.850375u
meas tran out_late_plus find v(vout) at=91.787875u
meas tran in_late_plus find v(xint.inn) at=91.787875u
let rise = (rise_last - rise_first)/8
let gain_plus = (out_late_plus - out_reset_plus)/(in_reset_plus - in_late_plus)
* results pass from one analysis to the next as variables
set rise = $&rise
set gain_plus = $&gain_plus

alterparam vos=-0.05
reset
tran 2n 93.75u 0 10n
meas tran fall_first find v(vout) at=31.241u
meas tran fall_last find v(vout) at=93.741u
meas tran out_reset_minus find v(vout) at=5.850375u
meas tran in_reset_minus find v(xint.inn) at=5.850375u
meas tran out_late_minus find v(vout) at=91.787875u
meas tran in_late_minus find v(xint.inn) at=91.787875u
let fall = (fall_last - fall_first)/8
let gain_minus = (out_late_minus - out_reset_minus)/(in_reset_minus - in_late_minus)

let gain_plus = $gain_plus
let ota_gain = (gain_plus + gain_minus)/2
let gamma = ($rise - fall)/(2*0.05)
* k = 1/25
let offset_ratio = gamma/(0.04/ota_gain)
print gain_plus gain_minus ota_gain gamma offset_ratio
.endc
.end
