* written by: nundrift build --kit sky130
.subckt integrator vdd vss vin vref vcm ibias p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b rst trim[3] trim[2] trim[1] trim[0] vout
xota vcm inn vout ibias vdd vss ota
xcc1_0 x c1b sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xsinn c1b p1 vin vss sky130_fd_pr__nfet_01v8 w=11.79 l=0.15 nf=6
xsinp c1b p1_b vin vdd sky130_fd_pr__pfet_01v8 w=17.7 l=0.15 nf=6
xsc1n c1b p2 vref vss sky130_fd_pr__nfet_01v8 w=2.39 l=0.15 nf=1
xcc3_0 c3t vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xsc3rn c3t p1a vref vss sky130_fd_pr__nfet_01v8 w=2.39 l=0.15 nf=1
xsc3xn c3t p2a x vss sky130_fd_pr__nfet_01v8 w=2.39 l=0.15 nf=1
xcch_0 inn hb sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xshrn hb pe vref vss sky130_fd_pr__nfet_01v8 w=2.39 l=0.15 nf=1
xshxn hb po x vss sky130_fd_pr__nfet_01v8 w=2.39 l=0.15 nf=1
xsxn x pe inn vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1
xcc2_0 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_1 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_2 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_3 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_4 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_5 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_6 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_7 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_8 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_9 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_10 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_11 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_12 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_13 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_14 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_15 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_16 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_17 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_18 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_19 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_20 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_21 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_22 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2_23 x vout sky130_fd_pr__cap_mim_m3_1 w=13.405 l=13.405
xcc2f x vout sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xcct0 x tb0 sky130_fd_pr__cap_mim_m3_1 w=2.245 l=2.245
xst0n tb0 trim[0] vout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xst0p tb0 trim_b0 vout vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1
xsto0n tb0 trim_b0 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xit0n trim_b0 trim[0] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xit0p trim_b0 trim[0] vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1
xcct1 x tb1 sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xst1n tb1 trim[1] vout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xst1p tb1 trim_b1 vout vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1
xsto1n tb1 trim_b1 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xit1n trim_b1 trim[1] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xit1p trim_b1 trim[1] vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1
xcct2 x tb2 sky130_fd_pr__cap_mim_m3_1 w=4.64 l=4.64
xst2n tb2 trim[2] vout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xst2p tb2 trim_b2 vout vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1
xsto2n tb2 trim_b2 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xit2n trim_b2 trim[2] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xit2p trim_b2 trim[2] vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1
xcct3 x tb3 sky130_fd_pr__cap_mim_m3_1 w=6.63 l=6.63
xst3n tb3 trim[3] vout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xst3p tb3 trim_b3 vout vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1
xsto3n tb3 trim_b3 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xit3n trim_b3 trim[3] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xit3p trim_b3 trim[3] vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1
xsrstn x rst vout vss sky130_fd_pr__nfet_01v8 w=4.965 l=0.15 nf=3
xsrstp x rst_b vout vdd sky130_fd_pr__pfet_01v8 w=7.455 l=0.15 nf=3
xirstn rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xirstp rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1
.ends integrator
