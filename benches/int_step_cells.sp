int_step_cells: the integrator and the clock generator of the step bench, held in reset
* sign-off supplies both cells here, and the step runs themselves (nundrift.step_bench)
* take them from this run's folder

* bin the fet models on the width of one finger
.option wnflag=1

vdd vdd 0 {vdd}
vss vss 0 0
vref_src ref_supply 0 {vdd}
ibias ref_supply ibias 2u
vvref vref 0 {vdd/2}
vvcm vcm 0 {vdd/2}
vvin vin 0 {vdd/2}

* both cells in reset with clk high; trim at code 8
vclk clk 0 {vdd}
vclkrst clkrst 0 {vdd}
vrst rst 0 {vdd}
vtrim3 t3 0 {vdd}
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0

xclk clk clkrst p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b vdd vss clkgen
xint vdd vss vin vref vcm ibias p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b rst t3 t2 t1 t0 vout integrator

.control
set num_threads=1
op
.endc
.end
