.subckt ota inp inn out ibias vdd vss
xmtail tail ibias vss vss sg13_lv_nmos w=14u l=2u ng=14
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
xmb2 vbp ibias vss vss sg13_lv_nmos w=2u l=2u ng=2
xmb3 vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=2
* ideal cascode gates in place of mb4 to mb7, set for the best gain 0.15 V either side
* of vref at the slow corner; vcp is held from vdd so that it follows the supply
vcp_ideal vdd vcp 0.65
vcn_ideal vcn vss 0.73
.ends ota
