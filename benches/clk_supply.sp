clk_supply: mean supply current of the clock generator over one period, into the switches' gate load
* the second deck of the step bench, whose supply figure adds this current to the integrator's

* bin the fet models on the width of one finger
.option wnflag=1

vclkdd clkdd 0 {vdd}
vss vss 0 0

* clk starts high and falls at 1 ns, where the generator leaves its reset; its rises from
* 3 ns start the quarters
vclkrst clkrst 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
vclk clk clk_run pwl(0 {vdd} 1n {vdd} 1.1n 0)
vclk_run clk_run 0 pulse(0 {vdd} 3n 1n 1n 975.5625n 1953.125n)
xclk clk clkrst gp1 gp1_b gp1a gp1a_b gp2 gp2_b gp2a gp2a_b gpe gpe_b gpo gpo_b clkdd vss clkgen

* gate capacitance of the integrator's switches on each phase net
cgp1 gp1 0 15.42f
cgp1_b gp1_b 0 23.14f
cgp1a gp1a 0 3.12f
cgp2 gp2 0 3.12f
cgp2a gp2a 0 3.12f
cgpe gpe 0 3.95f
cgpo gpo 0 3.12f

.control
set num_threads=1
tran 0.1n 7.9u 0 2n
meas tran iclk avg i(vclkdd) from=2.5n to=7815n
let clkgen_ua = -iclk*1e6
print clkgen_ua
.endc
.end
