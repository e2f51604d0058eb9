* a netlist outside the run folder
.subckt integrator vdd vss vin vref vcm ibias p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b rst
+ trim[3] trim[2] trim[1] trim[0] vout
r1 vin vout 1k
.ends
