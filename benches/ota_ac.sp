ota_ac: open-loop gain, phase margin, output range, input capacitance, offset and settling of the OTA
.param vref={vdd/2}

* bin the fet models on the width of one finger
.option wnflag=1

* supplies; the reference current comes from its own source
vdd vdd 0 {vdd}
vss vss 0 0
vref_src ref_supply 0 {vdd}
ibias ref_supply ibias 2u

* unity feedback through an inductor that is open from 1 Hz up
xota inp inn out ibias vdd vss ota
vinp inp 0 {vref}
lfb out fb 1e15
vhold fb inn 0
cin src inn 1u
vsrc src 0 0 ac 1
cl out 0 10p

* second copy in plain unity feedback for the steps, on a supply of its own
* so that supply_ua counts one cell
xstep step sout sout sbias svdd vss ota
vsvdd svdd 0 {vdd}
isbias ref_supply sbias 2u
vstep step 0 pwl(0 {vref-0.15} 1u {vref-0.15} 1.001u {vref+0.15} 7u {vref+0.15} 7.001u {vref-0.15})
csl sout 0 10p

.control
set num_threads=1
op
let supply_ua = -i(vdd)*1e6
print supply_ua

* input-referred offset: out follows inn at DC, so out - inp is the offset at inp
let offset_mv = (v(out) - v(inp))*1e3
print offset_mv

* heavy load
ac dec 20 1 1e9
let gain = vdb(out) - vdb(inn)
let phase = 180/pi*cph(v(out)/v(inn))
let cin_ff = abs(imag(i(vsrc)/v(inn)))/(2*pi*frequency)*1e15
meas ac dc_gain_db find gain at=10
meas ac phase_dc find phase at=10
meas ac ugf_hz when gain=0 fall=1
meas ac phase_ugf find phase when gain=0 fall=1
meas ac cp_ff find cin_ff at=100
let pm_deg = phase_ugf - phase_dc + 180
print pm_deg

* light load
alter cl 1p
ac dec 20 1 1e9
let gain = vdb(out) - vdb(inn)
let phase = 180/pi*cph(v(out)/v(inn))
meas ac light_phase_dc find phase at=10
meas ac ugf_light_hz when gain=0 fall=1
meas ac light_phase_ugf find phase when gain=0 fall=1
let pm_light_deg = light_phase_ugf - light_phase_dc + 180
print pm_light_deg
alter cl 10p

* output held 0.3 V under and over vref
alter vhold dc=-0.3
ac dec 10 1 100
let gain = vdb(out) - vdb(inn)
meas ac gain_low_db find gain at=10
alter vhold dc=0.3
ac dec 10 1 100
let gain = vdb(out) - vdb(inn)
meas ac gain_high_db find gain at=10

* and 0.15 V under and over vref, the output range planned for the 1.2 V kit
alter vhold dc=-0.15
ac dec 10 1 100
let gain = vdb(out) - vdb(inn)
meas ac gain_low_150mv_db find gain at=10
alter vhold dc=0.15
ac dec 10 1 100
let gain = vdb(out) - vdb(inn)
meas ac gain_high_150mv_db find gain at=10

* 0.3 V steps up and down through vref, settled to 0.05 % of the step
tran 2n 13u 0 4n
meas tran rise_final find v(sout) at=6.99u
meas tran fall_final find v(sout) at=12.99u
let rise_error = abs(v(sout) - rise_final)/0.3*100
let fall_error = abs(v(sout) - fall_final)/0.3*100
meas tran rise_settled when rise_error=0.05 fall=last from=1u to=6.99u
meas tran fall_settled when fall_error=0.05 fall=last from=7u to=12.99u
let settle_rise_us = (rise_settled - 1.001e-6)*1e6
let settle_fall_us = (fall_settled - 7.001e-6)*1e6
print settle_rise_us settle_fall_us
.endc
.end
