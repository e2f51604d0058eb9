* written by: nundrift build --kit sg13g2
* integrator bench settings of this kit: the step bench's swing vs about vref, the offset
* bench's vin step vstep and its Vos vos, and the solver's tolerances
.param vs=0.43 vstep=0.45 vos=0.05 bench_reltol=1e-06 bench_chgtol=1e-15 bench_trtol=50 offset_chgtol=1e-14 offset_trtol=100
