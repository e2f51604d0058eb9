* written by: nundrift build --kit sky130
* gate capacitance of the integrator's switches on each phase net
cload_p1 p1 0 15.42f
cload_p1_b p1_b 0 23.14f
cload_p1a p1a 0 3.125f
cload_p2 p2 0 3.125f
cload_p2a p2a 0 3.125f
cload_pe pe 0 3.949f
cload_po po 0 3.125f
