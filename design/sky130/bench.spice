* written by: nundrift build --kit sky130
* integrator bench settings of this kit: the step bench's swing vs about vref, the offset
* bench's vin step vstep and its Vos vos, and the solver's tolerances
.param vs=0.7 vstep=0.75 vos=0.05 bench_reltol=1e-05 bench_chgtol=1e-18 bench_trtol=7 offset_chgtol=1e-18 offset_trtol=7
