clk_gap: phase order and gaps of the clock generator into the integrator's switch gates, and its supply current

* bin the fet models on the width of one finger
.option wnflag=1

* the generator on a supply of its own
vclkdd clkdd 0 {vdd}
vss vss 0 0

* 512 kHz from time zero; rst falls at 1.45 us, the generator leaves its reset at the fall of
* clk at 2.93 us, and the rise at 3.90625 us starts 1e
vclk clk 0 pulse(0 {vdd} 0 1n 1n 975.5625n 1953.125n)
vrst rst 0 pwl(0 {vdd} 1.45u {vdd} 1.451u 0)

xclk clk rst p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b clkdd vss clkgen

* the gate capacitance of the integrator's switches on each phase net, from the generator's writer
.include $ROOT/design/sky130/clkload.spice

.control
set num_threads=1
* two and a half periods after the reset, with steps of 0.2 ns at most so that the edges are
* placed to about 0.1 ns; the current over the two whole periods from its end
tran 0.05n 23.5u 0 0.2n
meas tran iclk avg i(vclkdd) from=3.90625u to=19.53125u
let supply_ua = -iclk*1e6
print supply_ua
set wr_singlescale
set wr_vecnames
wrdata clk_gap.txt v(clk) v(p1) v(p1_b) v(p1a) v(p1a_b) v(p2) v(p2_b) v(p2a) v(p2a_b) v(pe) v(pe_b) v(po) v(po_b)
.endc
.end
