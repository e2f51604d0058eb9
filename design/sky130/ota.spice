* written by: nundrift build --kit sky130
.subckt ota inp inn out ibias vdd vss
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=16
xminp f1 inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3
xminn f2 inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3
xmps1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=4 nf=18
xmps2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=4 nf=18
xmpc1 n1 vcp f1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4
xmpc2 out vcp f2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4
xmnc1 n1 vcn m1 vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=7
xmnc2 out vcn m2 vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=7
xmnm1 m1 n1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5
xmnm2 m2 n1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5
xmb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4
xmb2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
xmb3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2
xmb4 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
xmb5 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
xmb6 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2
xmb7 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1
.ends ota
