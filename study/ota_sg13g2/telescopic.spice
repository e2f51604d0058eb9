.subckt ota inp inn out ibias vdd vss
* pair and tail
* the pair is of minimum length, whose higher threshold puts the tail node lower and leaves
* more of the 0.54 V at vref (slow corner) to the cascodes; even so the tail works below
* saturation at every corner, with 0.07 V across it at slow
xmtail tail ibias vss vss sg13_lv_nmos w=52u l=2u ng=52
xminp d1 inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xminn d2 inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2

* cascodes
xmnc1 n1 vcn d1 vss sg13_lv_nmos w=4u l=0.75u ng=4
xmnc2 out vcn d2 vss sg13_lv_nmos w=4u l=0.75u ng=4
xmpc1 n1 vcp p1 vdd sg13_lv_pmos w=8u l=0.5u ng=4
xmpc2 out vcp p2 vdd sg13_lv_pmos w=8u l=0.5u ng=4

* pmos mirror
xmpm1 p1 n1 vdd vdd sg13_lv_pmos w=24u l=1u ng=24
xmpm2 p2 n1 vdd vdd sg13_lv_pmos w=24u l=1u ng=24

* bias from the reference
xmb1 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
xmb4 vcp ibias vss vss sg13_lv_nmos w=2u l=2u ng=2
xmb5 vcp vcp vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
* vcn sits one diode above the tail so that it follows the input common mode at vdd/2;
* a diode from vdd, tried first, set it too high at the fast corner
xmb6 vcn vcp vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
xmb7 vcn vcn tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends ota
