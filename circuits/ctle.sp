* Two-stage source-degenerated CTLE with a 4-bit boost code and an input calibration switch.
.subckt ctle in_p in_n out_p out_n boost0 boost1 boost2 boost3 cal vcm vbn vdd vss

* CALIBRATION SWITCHES
* The pass devices are pfets because an nfet with 1.8 V on its gate barely turns on at a 1.2 V
* common mode once body effect is counted.
XMcalinvp calb cal vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives two small gates
XMcalinvn calb cal vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives two small gates
XMpassp in_p cal gate_p vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 440 ohm, input pole above 10 GHz
XMpassn in_n cal gate_n vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 440 ohm, input pole above 10 GHz
XMtiep vcm calb gate_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds a DC level only
XMtien vcm calb gate_n vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds a DC level only

* STAGE 1
XR1p vdd mid_n vss sky130_fd_pr__res_high_po W=4 L=11.03 ; 1 kohm, mid common mode near 1.43 V
XR1n vdd mid_p vss sky130_fd_pr__res_high_po W=4 L=11.03 ; 1 kohm, mid common mode near 1.43 V
XM1p mid_n gate_p src1_p vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; gm about 5 mS at 0.37 mA
XM1n mid_p gate_n src1_n vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; gm about 5 mS at 0.37 mA
XM1tp src1_p vbn vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; four contract fingers
XM1tn src1_n vbn vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; four contract fingers
XR1deg src1_p src1_n vss sky130_fd_pr__res_high_po W=2 L=5.53 ; 1.1 kohm, about 10 dB of peaking

* stage 1 zero bank, 81 fF unit
XC1b0 cap1a0 cap1b0 sky130_fd_pr__cap_mim_m3_1 W=10 L=3.84 ; 1 unit
XS1a0 src1_p boost0 cap1a0 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um a unit
XS1b0 src1_n boost0 cap1b0 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um a unit
XC1b1 cap1a1 cap1b1 sky130_fd_pr__cap_mim_m3_1 W=10 L=7.83 ; 2 units
XS1a1 src1_p boost1 cap1a1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 4 um a unit
XS1b1 src1_n boost1 cap1b1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 4 um a unit
XC1b2 cap1a2 cap1b2 sky130_fd_pr__cap_mim_m3_1 W=10 L=15.81 ; 4 units
XS1a2 src1_p boost2 cap1a2 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 4 um a unit
XS1b2 src1_n boost2 cap1b2 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 4 um a unit
XC1b3 cap1a3 cap1b3 sky130_fd_pr__cap_mim_m3_1 W=10 L=31.77 ; 8 units
XS1a3 src1_p boost3 cap1a3 vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 4 um a unit
XS1b3 src1_n boost3 cap1b3 vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 4 um a unit

Cw_mid_p mid_p vss 8f ; 40 um to stage 2
Cw_mid_n mid_n vss 8f ; 40 um to stage 2

* STAGE 2
* The shared resistor carries both halves, so it sets the output common mode and is invisible to
* the differential signal. This keeps the loads small for bandwidth.
XR2top vdd top2 vss sky130_fd_pr__res_high_po W=4 L=2.67 ; 320 ohm, output common mode near 1.15 V
XR2p top2 out_n vss sky130_fd_pr__res_high_po W=4 L=4.64 ; 480 ohm against about 120 fF of slicers and wire
XR2n top2 out_p vss sky130_fd_pr__res_high_po W=4 L=4.64 ; 480 ohm against about 120 fF of slicers and wire
XM2p out_n mid_p src2_p vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; gm about 7 mS at 0.56 mA
XM2n out_p mid_n src2_n vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; gm about 7 mS at 0.56 mA
XM2tp src2_p vbn vss vss sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; six contract fingers
XM2tn src2_n vbn vss vss sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; six contract fingers
XR2deg src2_p src2_n vss sky130_fd_pr__res_high_po W=2 L=2.83 ; 660 ohm, about 10 dB of peaking

* stage 2 zero bank, 135 fF unit
XC2b0 cap2a0 cap2b0 sky130_fd_pr__cap_mim_m3_1 W=10 L=6.50 ; 1 unit
XS2a0 src2_p boost0 cap2a0 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 8 um a unit, sources sit higher here
XS2b0 src2_n boost0 cap2b0 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 8 um a unit
XC2b1 cap2a1 cap2b1 sky130_fd_pr__cap_mim_m3_1 W=10 L=13.15 ; 2 units
XS2a1 src2_p boost1 cap2a1 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 8 um a unit
XS2b1 src2_n boost1 cap2b1 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 8 um a unit
XC2b2 cap2a2 cap2b2 sky130_fd_pr__cap_mim_m3_1 W=10 L=26.45 ; 4 units
XS2a2 src2_p boost2 cap2a2 vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 8 um a unit
XS2b2 src2_n boost2 cap2b2 vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 8 um a unit
XC2b3 cap2a3 cap2b3 sky130_fd_pr__cap_mim_m3_1 W=10 L=53.05 ; 8 units
XS2a3 src2_p boost3 cap2a3 vss sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; 8 um a unit
XS2b3 src2_n boost3 cap2b3 vss sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; 8 um a unit

.ends ctle
