** Netlisted by xschem from bias_tree.sch (lvs_netlist, top_is_subckt), emitted by bin/odeladder emit from sizes/bias_tree.tcl; do not edit
.subckt bias_tree iref ib1_1 ib1_2 ib1_3 ib1_4 ib1_5 ib1_6 ib1_7 ib1_8 ib1_9 ib1_10 ib1_11 ib1_12 ib1_13 ib1_14 ib1_15 ib1_16
+ ib2_1 ib2_2 ib2_3 ib2_4 ib2_5 ib2_6 ib2_7 ib2_8 ib2_9 ib2_10 ib2_11 ib2_12 ib2_13 ib2_14 ib2_15 ib2_16 vdd vss
*.PININFO iref:I ib1_1:B ib1_2:B ib1_3:B ib1_4:B ib1_5:B ib1_6:B ib1_7:B ib1_8:B ib1_9:B ib1_10:B ib1_11:B ib1_12:B ib1_13:B
*+ ib1_14:B ib1_15:B ib1_16:B ib2_1:B ib2_2:B ib2_3:B ib2_4:B ib2_5:B ib2_6:B ib2_7:B ib2_8:B ib2_9:B ib2_10:B ib2_11:B ib2_12:B ib2_13:B
*+ ib2_14:B ib2_15:B ib2_16:B vdd:B vss:B
Xmr iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=40 nf=2 m=1
Xmrc pg iref vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=40 nf=2 m=1
Xmpd pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa1 ib1_1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa2 ib1_2 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa3 ib1_3 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa4 ib1_4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa5 ib1_5 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa6 ib1_6 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa7 ib1_7 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa8 ib1_8 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa9 ib1_9 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa10 ib1_10 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa11 ib1_11 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa12 ib1_12 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa13 ib1_13 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa14 ib1_14 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa15 ib1_15 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpa16 ib1_16 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=1
Xmpb1 ib2_1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
Xmpb2 ib2_2 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
Xmpb3 ib2_3 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
Xmpb4 ib2_4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
Xmpb5 ib2_5 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
Xmpb6 ib2_6 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
Xmpb7 ib2_7 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
Xmpb8 ib2_8 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
Xmpb9 ib2_9 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
Xmpb10 ib2_10 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
Xmpb11 ib2_11 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
Xmpb12 ib2_12 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
Xmpb13 ib2_13 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
Xmpb14 ib2_14 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
Xmpb15 ib2_15 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
Xmpb16 ib2_16 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=2 m=8
.ends
