* Two binned families and one unused one, laid out as the kit's models_fet.spice.
.param outside_param = 1

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w} nf = {nf}

.model nshort_model.1 nmos
+ level = 54 lmin = 1.0E-6 lmax = 2.0E-6 wmin = 4.2E-7
+ wmax = 1.0E-6 version = 4.5
* comment inside a card
.model nshort_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.0E-6 wmin = 4.2E-7
+ wmax = 1.0E-6 version = 4.5
.model nshort_model.3 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.0E-6 wmin = 1.0E-6
+ wmax = 7.0E-6 version = 4.5
.model nshort_model.4 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.0E-6 wmin = 7.0E-6
+ wmax = 1.0E-4 version = 4.5
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8 d g s b pshort_model l = {l} w = {w} nf = {nf}
.model pshort_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 5.0E-7 wmin = 4.2E-7 wmax = 2.0E-6 version = 4.5
.model pshort_model.2 pmos
+ level = 54 lmin = 5.0E-7 lmax = 2.0E-6 wmin = 4.2E-7 wmax = 2.0E-6 version = 4.5
.model pshort_model.3 pmos
+ level = 54 lmin = 1.5E-7 lmax = 5.0E-7 wmin = 2.0E-6 wmax = 1.0E-4 version = 4.5
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_g5v0d10v5 d g s b nhv_model l = {l} w = {w} nf = {nf}
.model nhv_model.1 nmos
+ level = 54 lmin = 5.0E-7 lmax = 1.0E-4 wmin = 4.2E-7 wmax = 1.0E-4 version = 4.5
.ends sky130_fd_pr__nfet_g5v0d10v5
