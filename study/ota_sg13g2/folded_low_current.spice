.subckt ota inp inn out ibias vdd vss
* the reference diode mb1 is kept; the tail and the bias branches mirror it at half the ratio,
* so every other current in the cell halves while the other devices keep their sizes
xmtail tail ibias vss vss sg13_lv_nmos w=7u l=2u ng=7
xminp f1 inp tail vss sg13_lv_nmos w=6u l=0.5u ng=3
xminn f2 inn tail vss sg13_lv_nmos w=6u l=0.5u ng=3
xmps1 f1 vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=16
xmps2 f2 vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=16
xmpc1 n1 vcp f1 vdd sg13_lv_pmos w=22u l=2u ng=11
xmpc2 out vcp f2 vdd sg13_lv_pmos w=22u l=2u ng=11
xmnc1 n1 vcn m1 vss sg13_lv_nmos w=3u l=0.13u ng=3
xmnc2 out vcn m2 vss sg13_lv_nmos w=3u l=0.13u ng=3
xmnm1 m1 n1 vss vss sg13_lv_nmos w=6u l=2u ng=6
xmnm2 m2 n1 vss vss sg13_lv_nmos w=6u l=2u ng=6
xmb1 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
xmb2 vbp ibias vss vss sg13_lv_nmos w=1u l=2u ng=1
xmb3 vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=2
xmb4 vcp ibias vss vss sg13_lv_nmos w=1u l=2u ng=1
xmb5 vcp vcp vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
xmb6 vcn vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=2
xmb7 vcn vcn vss vss sg13_lv_nmos w=0.15u l=4u ng=1
.ends ota
