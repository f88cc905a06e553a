** Netlisted by xschem from dvcccta.sch (lvs_netlist, top_is_subckt), emitted by bin/odeladder emit from sizes/dvcccta.tcl; do not edit
.subckt dvcccta y1 y2 vcm x z o ib1 ib2 vdd vss
*.PININFO y1:I y2:I vcm:I x:B z:B o:B ib1:I ib2:I vdd:B vss:B
Xmb1 ib1 ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=60 nf=4 m=1
Xmt1 sy ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=60 nf=4 m=8
Xmt2 sx ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=60 nf=4 m=8
Xmb2 ib2 ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=60 nf=4 m=8
Xmt3 so ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=60 nf=4 m=16
Xmr r1 ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=60 nf=4 m=8
Xmy1 n1 y1 sy vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 m=6
Xmy2 n2 y2 sy vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 m=6
Xmx1 n1 vcm sx vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 m=6
Xmx2 n2 x sx vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 m=6
Xmo1 o z so vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 m=12
Xmo2 vdd vcm so vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 m=12
Xmrr m3 vcm r1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 m=12
Xmn3 n3 n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=30 nf=2 m=4
Xmn3x x n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=30 nf=2 m=4
Xmn3z z n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=30 nf=2 m=4
Xmp1 n1 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=30 nf=2 m=4
Xmp2 n2 n2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=30 nf=2 m=4
Xmp1x x n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=30 nf=2 m=4
Xmp1z z n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=30 nf=2 m=4
Xmp2c n3 n2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=30 nf=2 m=4
Xmp3 m3 m3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=30 nf=2 m=8
Xmp3o o m3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=30 nf=2 m=8
.ends
