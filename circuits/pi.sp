.subckt pi_unit g0 g90 g180 g270 s0 s1 s2 s3 out_p out_n vbn vss weight=1

* UNIT CURRENT
XMsrc tail vbn vss vss sky130_fd_pr__nfet_01v8 W={1.55*weight} L=0.5 nf=1 ad={0.45*weight} as={0.45*weight} pd={3.1*weight+0.58} ps={3.1*weight+0.58} ; about 25 uA at weight 1 at tt, 0.83 mA for the 33 weights in all
XMsw0 t0 s0 tail vss sky130_fd_pr__nfet_01v8 W={1.0*weight} L=0.15 nf=1 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58} ; wide enough to keep its drop small beside the source's headroom
XMsw1 t1 s1 tail vss sky130_fd_pr__nfet_01v8 W={1.0*weight} L=0.15 nf=1 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
XMsw2 t2 s2 tail vss sky130_fd_pr__nfet_01v8 W={1.0*weight} L=0.15 nf=1 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
XMsw3 t3 s3 tail vss sky130_fd_pr__nfet_01v8 W={1.0*weight} L=0.15 nf=1 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}

* STEERED PAIRS
* Every pair scales with its unit, so all units switch with the same waveform and their
* currents add linearly at the load.
XMa0 out_n g0 t0 vss sky130_fd_pr__nfet_01v8_lvt W={1.5*weight} L=0.5 nf=1 ad={0.44*weight} as={0.44*weight} pd={3*weight+0.58} ps={3*weight+0.58} ; long and lvt, stays near linear over the filtered clock and leaves tail headroom at 1.2 V common mode
XMb0 out_p g180 t0 vss sky130_fd_pr__nfet_01v8_lvt W={1.5*weight} L=0.5 nf=1 ad={0.44*weight} as={0.44*weight} pd={3*weight+0.58} ps={3*weight+0.58}
XMa1 out_n g90 t1 vss sky130_fd_pr__nfet_01v8_lvt W={1.5*weight} L=0.5 nf=1 ad={0.44*weight} as={0.44*weight} pd={3*weight+0.58} ps={3*weight+0.58}
XMb1 out_p g270 t1 vss sky130_fd_pr__nfet_01v8_lvt W={1.5*weight} L=0.5 nf=1 ad={0.44*weight} as={0.44*weight} pd={3*weight+0.58} ps={3*weight+0.58}
XMa2 out_n g180 t2 vss sky130_fd_pr__nfet_01v8_lvt W={1.5*weight} L=0.5 nf=1 ad={0.44*weight} as={0.44*weight} pd={3*weight+0.58} ps={3*weight+0.58}
XMb2 out_p g0 t2 vss sky130_fd_pr__nfet_01v8_lvt W={1.5*weight} L=0.5 nf=1 ad={0.44*weight} as={0.44*weight} pd={3*weight+0.58} ps={3*weight+0.58}
XMa3 out_n g270 t3 vss sky130_fd_pr__nfet_01v8_lvt W={1.5*weight} L=0.5 nf=1 ad={0.44*weight} as={0.44*weight} pd={3*weight+0.58} ps={3*weight+0.58}
XMb3 out_p g90 t3 vss sky130_fd_pr__nfet_01v8_lvt W={1.5*weight} L=0.5 nf=1 ad={0.44*weight} as={0.44*weight} pd={3*weight+0.58} ps={3*weight+0.58}

.ends pi_unit


.subckt pi ck0 ck90 ck180 ck270
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+ c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47
+ c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63
+ c64 c65 c66 c67 c68 c69 c70 c71 c72 c73 c74 c75 c76 c77 c78 c79
+ c80 c81 c82 c83 c84 c85 c86 c87 c88 c89 c90 c91 c92 c93 c94 c95
+ c96 c97 c98 c99 c100 c101 c102 c103 c104 c105 c106 c107 c108 c109 c110 c111
+ c112 c113 c114 c115 c116 c117 c118 c119 c120 c121 c122 c123 c124 c125 c126 c127
+ out_p out_n vbn vdd vss

* INPUT FILTER
* Each phase reaches the pairs through about 3 kohm, which with their gate capacitance turns the
* 100 ps edges into a small near sine. With 2 kohm the gates swung well past the pairs' overdrive
* at ff_cold, where res and cap are low, and much less at ss_hot, so the pairs compressed by
* corner and the phase curve of a quadrant differed by up to 8.7 ps between those corners.
XRin0 ck0 g0 vss sky130_fd_pr__res_high_po w=1 l=8 ; about 3 kohm with its head
XRin90 ck90 g90 vss sky130_fd_pr__res_high_po w=1 l=8
XRin180 ck180 g180 vss sky130_fd_pr__res_high_po w=1 l=8
XRin270 ck270 g270 vss sky130_fd_pr__res_high_po w=1 l=8

* LOAD
XRlp vdd out_p vss sky130_fd_pr__res_high_po w=2 l=4.5 ; about 930 ohm, common mode 1.41 V at tt and 1.28 V at ss_hot, 0.83 mA at tt
XRln vdd out_n vss sky130_fd_pr__res_high_po w=2 l=4.5
XCout out_p out_n sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0 mult=1 ; about 72 fF across, with the load a pole near 1 GHz that leaves the output close to a sine

* UNITS
* The weights come from benches/pi_fit.py: make pi-fit (one refit over codes 0 to 32), then one
* full round (--full-rounds 1) over all 128 codes, each with the clk edge read behind the ckbuf
* with the lane's clock load at tt, ss_hot and ff_cold. They undo the bend of interpolating
* between near-sine phases and the shift in gate loading as current moves between pairs. The
* quadrants are not alike to a picosecond, and no one quadrant's fit holds for all four.
Xu0 g0 g90 g180 g270 c0 c32 c64 c96 out_p out_n vbn vss pi_unit weight=1.096
Xu1 g0 g90 g180 g270 c1 c33 c65 c97 out_p out_n vbn vss pi_unit weight=1.132
Xu2 g0 g90 g180 g270 c2 c34 c66 c98 out_p out_n vbn vss pi_unit weight=1.115
Xu3 g0 g90 g180 g270 c3 c35 c67 c99 out_p out_n vbn vss pi_unit weight=1.111
Xu4 g0 g90 g180 g270 c4 c36 c68 c100 out_p out_n vbn vss pi_unit weight=1.097
Xu5 g0 g90 g180 g270 c5 c37 c69 c101 out_p out_n vbn vss pi_unit weight=1.095
Xu6 g0 g90 g180 g270 c6 c38 c70 c102 out_p out_n vbn vss pi_unit weight=1.076
Xu7 g0 g90 g180 g270 c7 c39 c71 c103 out_p out_n vbn vss pi_unit weight=1.019
Xu8 g0 g90 g180 g270 c8 c40 c72 c104 out_p out_n vbn vss pi_unit weight=1.082
Xu9 g0 g90 g180 g270 c9 c41 c73 c105 out_p out_n vbn vss pi_unit weight=0.913
Xu10 g0 g90 g180 g270 c10 c42 c74 c106 out_p out_n vbn vss pi_unit weight=1.036
Xu11 g0 g90 g180 g270 c11 c43 c75 c107 out_p out_n vbn vss pi_unit weight=1.064
Xu12 g0 g90 g180 g270 c12 c44 c76 c108 out_p out_n vbn vss pi_unit weight=0.974
Xu13 g0 g90 g180 g270 c13 c45 c77 c109 out_p out_n vbn vss pi_unit weight=0.856
Xu14 g0 g90 g180 g270 c14 c46 c78 c110 out_p out_n vbn vss pi_unit weight=1.042
Xu15 g0 g90 g180 g270 c15 c47 c79 c111 out_p out_n vbn vss pi_unit weight=0.938
Xu16 g0 g90 g180 g270 c16 c48 c80 c112 out_p out_n vbn vss pi_unit weight=0.846
Xu17 g0 g90 g180 g270 c17 c49 c81 c113 out_p out_n vbn vss pi_unit weight=0.945
Xu18 g0 g90 g180 g270 c18 c50 c82 c114 out_p out_n vbn vss pi_unit weight=0.910
Xu19 g0 g90 g180 g270 c19 c51 c83 c115 out_p out_n vbn vss pi_unit weight=0.891
Xu20 g0 g90 g180 g270 c20 c52 c84 c116 out_p out_n vbn vss pi_unit weight=0.908
Xu21 g0 g90 g180 g270 c21 c53 c85 c117 out_p out_n vbn vss pi_unit weight=0.892
Xu22 g0 g90 g180 g270 c22 c54 c86 c118 out_p out_n vbn vss pi_unit weight=0.911
Xu23 g0 g90 g180 g270 c23 c55 c87 c119 out_p out_n vbn vss pi_unit weight=0.896
Xu24 g0 g90 g180 g270 c24 c56 c88 c120 out_p out_n vbn vss pi_unit weight=0.918
Xu25 g0 g90 g180 g270 c25 c57 c89 c121 out_p out_n vbn vss pi_unit weight=0.933
Xu26 g0 g90 g180 g270 c26 c58 c90 c122 out_p out_n vbn vss pi_unit weight=0.928
Xu27 g0 g90 g180 g270 c27 c59 c91 c123 out_p out_n vbn vss pi_unit weight=1.004
Xu28 g0 g90 g180 g270 c28 c60 c92 c124 out_p out_n vbn vss pi_unit weight=1.014
Xu29 g0 g90 g180 g270 c29 c61 c93 c125 out_p out_n vbn vss pi_unit weight=1.063
Xu30 g0 g90 g180 g270 c30 c62 c94 c126 out_p out_n vbn vss pi_unit weight=1.117
Xu31 g0 g90 g180 g270 c31 c63 c95 c127 out_p out_n vbn vss pi_unit weight=1.174

.ends pi
