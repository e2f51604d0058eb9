* stand-ins for the cells of a run folder: the ports of integrator and clkgen, resistors inside
.subckt clkgen clk rst p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b vdd vss
r1 clk vss 1meg
.ends

.subckt integrator vdd vss vin vref vcm ibias p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b rst
+ trim[3] trim[2] trim[1] trim[0] vout
r1 vin vout 1meg
r2 vout vss 1meg
.ends
