* written by: nundrift build, with any --kit (the ideal phases are the same on every kit)
* ideal phases of the integrator benches, with the clock generator's gaps
vp1 p1 0 pulse(0 {vdd} 5n 1n 1n 3895.25n 7812.5n)
vp1_b p1_b 0 pulse({vdd} 0 5n 1n 1n 3895.25n 7812.5n)
vp1a p1a 0 pulse(0 {vdd} 5n 1n 1n 3890.25n 7812.5n)
vp1a_b p1a_b 0 pulse({vdd} 0 5n 1n 1n 3890.25n 7812.5n)
vp2 p2 0 pulse(0 {vdd} 3911.25n 1n 1n 3895.25n 7812.5n)
vp2_b p2_b 0 pulse({vdd} 0 3911.25n 1n 1n 3895.25n 7812.5n)
vp2a p2a 0 pulse(0 {vdd} 3911.25n 1n 1n 3890.25n 7812.5n)
vp2a_b p2a_b 0 pulse({vdd} 0 3911.25n 1n 1n 3890.25n 7812.5n)
vpe pe 0 pulse(0 {vdd} 7n 1n 1n 1938.125n 3906.25n)
vpe_b pe_b 0 pulse({vdd} 0 7n 1n 1n 1938.125n 3906.25n)
vpo po 0 pulse(0 {vdd} 1960.125n 1n 1n 1938.125n 3906.25n)
vpo_b po_b 0 pulse({vdd} 0 1960.125n 1n 1n 1938.125n 3906.25n)
