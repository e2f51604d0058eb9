* written by: nundrift build --kit sg13g2
.subckt integrator vdd vss vin vref vcm ibias p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b rst trim[3] trim[2] trim[1] trim[0] vout
xota vcm inn vout ibias vdd vss ota
xcc1_0 x c1b cap_cmim w=17.305u l=17.305u
xsinn c1b p1 vin vss sg13_lv_nmos w=2.025u l=0.13u ng=1
xsinp c1b p1_b vin vdd sg13_lv_pmos w=2.025u l=0.13u ng=1
xsc1n c1b p2 vref vss sg13_lv_nmos w=2.185u l=0.13u ng=1
xcc3_0 c3t vout cap_cmim w=17.305u l=17.305u
xsc3rn c3t p1a vref vss sg13_lv_nmos w=2.185u l=0.13u ng=1
xsc3xn c3t p2a x vss sg13_lv_nmos w=2.185u l=0.13u ng=1
xcch_0 inn hb cap_cmim w=17.305u l=17.305u
xshrn hb pe vref vss sg13_lv_nmos w=2.185u l=0.13u ng=1
xshxn hb po x vss sg13_lv_nmos w=2.185u l=0.13u ng=1
xsxn x pe inn vss sg13_lv_nmos w=0.225u l=0.13u ng=1
xsxp x pe_b inn vdd sg13_lv_pmos w=0.225u l=0.13u ng=1
xcc2_0 x vout cap_cmim w=17.305u l=17.305u
xcc2_1 x vout cap_cmim w=17.305u l=17.305u
xcc2_2 x vout cap_cmim w=17.305u l=17.305u
xcc2_3 x vout cap_cmim w=17.305u l=17.305u
xcc2_4 x vout cap_cmim w=17.305u l=17.305u
xcc2_5 x vout cap_cmim w=17.305u l=17.305u
xcc2_6 x vout cap_cmim w=17.305u l=17.305u
xcc2_7 x vout cap_cmim w=17.305u l=17.305u
xcc2_8 x vout cap_cmim w=17.305u l=17.305u
xcc2_9 x vout cap_cmim w=17.305u l=17.305u
xcc2_10 x vout cap_cmim w=17.305u l=17.305u
xcc2_11 x vout cap_cmim w=17.305u l=17.305u
xcc2_12 x vout cap_cmim w=17.305u l=17.305u
xcc2_13 x vout cap_cmim w=17.305u l=17.305u
xcc2_14 x vout cap_cmim w=17.305u l=17.305u
xcc2_15 x vout cap_cmim w=17.305u l=17.305u
xcc2_16 x vout cap_cmim w=17.305u l=17.305u
xcc2_17 x vout cap_cmim w=17.305u l=17.305u
xcc2_18 x vout cap_cmim w=17.305u l=17.305u
xcc2_19 x vout cap_cmim w=17.305u l=17.305u
xcc2_20 x vout cap_cmim w=17.305u l=17.305u
xcc2_21 x vout cap_cmim w=17.305u l=17.305u
xcc2_22 x vout cap_cmim w=17.305u l=17.305u
xcc2_23 x vout cap_cmim w=17.305u l=17.305u
xcc2f x vout cap_cmim w=14.98u l=14.98u
xcct0 x tb0 cap_cmim w=3.015u l=3.015u
xst0n tb0 trim[0] vout vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xst0p tb0 trim_b0 vout vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xsto0n tb0 trim_b0 vref vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xit0n trim_b0 trim[0] vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xit0p trim_b0 trim[0] vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xcct1 x tb1 cap_cmim w=4.285u l=4.285u
xst1n tb1 trim[1] vout vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xst1p tb1 trim_b1 vout vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xsto1n tb1 trim_b1 vref vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xit1n trim_b1 trim[1] vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xit1p trim_b1 trim[1] vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xcct2 x tb2 cap_cmim w=6.085u l=6.085u
xst2n tb2 trim[2] vout vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xst2p tb2 trim_b2 vout vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xsto2n tb2 trim_b2 vref vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xit2n trim_b2 trim[2] vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xit2p trim_b2 trim[2] vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xcct3 x tb3 cap_cmim w=8.625u l=8.625u
xst3n tb3 trim[3] vout vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xst3p tb3 trim_b3 vout vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xsto3n tb3 trim_b3 vref vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xit3n trim_b3 trim[3] vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xit3p trim_b3 trim[3] vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xsrstn x rst vout vss sg13_lv_nmos w=2.3u l=0.13u ng=1
xsrstp x rst_b vout vdd sg13_lv_pmos w=2.3u l=0.13u ng=1
xirstn rst_b rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xirstp rst_b rst vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xccl_0 vout vss cap_cmim w=17.305u l=17.305u
.ends integrator
