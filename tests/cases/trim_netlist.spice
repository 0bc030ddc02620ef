* A unit scaled by a parameter, placed twice, and a buffer with literal sizes.
.subckt unit a y vss weight=1
XMu y a vss vss sky130_fd_pr__nfet_01v8 w={0.5*weight} l=0.5 nf=1
.ends unit

.subckt buffer a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2   $ w/nf = 2 lies on the edge of two bins
XMn y a vss vss sky130_fd_pr__nfet_01v8
+ w=0.5 l=0.15
Xu0 a y vss unit weight=1
Xu1 a y vss unit weight=4
.ends buffer
