.subckt bias iref vbn vbp vcm vdd vss

* NMOS REFERENCE
* The reference current runs down through the vcm resistor into the nfet diode, so vcm costs
* no current of its own. vcm sits one resistor drop (about 0.3 V) above vbn.
XRISO iref vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25 ; about 200 ohm, separates the iref pin from the vcm net
XRCM vcm vbn vss sky130_fd_pr__res_high_po w=1.41 l=11.8 ; about 3 kohm, sets the drop from vbn to vcm
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; the vbn contract device itself

* PMOS BRANCH
* The branch runs at about 1/20 of the reference to stay inside the power budget. A minimum
* width pfet is stronger per um than the wide contract device, so its length is stretched instead.
XMN2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about 5.5 uA
XMP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.633 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L trimmed so W=10 L=0.5 sources 100 uA

* DECOUPLING
XCVBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF
XCVBP vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF, referred to vdd
XCVCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF

.ends bias
