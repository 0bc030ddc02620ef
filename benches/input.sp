jeweleye input: differential return loss of pads, ESD, termination and CTLE input

* SUPPLIES AND REFERENCE
* The bias cell gets its own supply so that its power, reference included, can be printed.
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Iref vdd_bias iref 100u
Xbias iref vbn vbp vcm vdd_bias 0 bias

* DIFFERENTIAL PORT
* 100 ohm differential source with 1 V of differential EMF, so S11dd = 2 vd - 1 at the pads.
Vsrc_p src_p 0 dc 0 ac 0.5
Vsrc_n src_n 0 dc 0 ac 0.5 180
Rsrc_p src_p line_p 50
Rsrc_n src_n line_n 50
Ccouple_p line_p pad_p 100n
Ccouple_n line_n pad_n 100n

* PADS AND TERMINATION
Xpad_p pad_p vdd 0 pad_esd
Xpad_n pad_n vdd 0 pad_esd
cw_pad_p pad_p 0 20f ; 100 um of metal 2, pad to termination and CTLE
cw_pad_n pad_n 0 20f ; 100 um of metal 2, pad to termination and CTLE
Xterm pad_p pad_n vcm 0 term

* CTLE AT MAXIMUM BOOST
Xctle pad_p pad_n out_p out_n vdd vdd vdd vdd 0 vcm vbn vdd 0 ctle
Cslicers_p out_p 0 40f ; four slicer inputs and their wire, estimated
Cslicers_n out_n 0 40f ; four slicer inputs and their wire, estimated

* BIAS CONTRACT DEVICES
Vprobe_n probe_n 0 {vdd/2}
XMprobe_n probe_n vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vprobe_p probe_p 0 {vdd/2}
XMprobe_p probe_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
op
let vbn_mv = v(vbn)*1000
let vbp_mv = v(vbp)*1000
let vcm_mv = v(vcm)*1000
let nfet_contract_ua = -i(Vprobe_n)*1e6
let pfet_contract_ua = i(Vprobe_p)*1e6
let bias_power_mw = -i(Vdd_bias)*v(vdd_bias)*1000
echo "bias_vbn_mv = $&vbn_mv"
echo "bias_vbp_mv = $&vbp_mv"
echo "bias_vcm_mv = $&vcm_mv"
echo "bias_nfet_contract_ua = $&nfet_contract_ua"
echo "bias_pfet_contract_ua = $&pfet_contract_ua"
echo "bias_power_mw = $&bias_power_mw"

ac dec 100 10meg 1g
let s11 = 2*(v(pad_p) - v(pad_n)) - 1
let return_loss = db(s11)
meas ac return_loss_db max return_loss from=10meg to=1g

* differential impedance at 1 GHz
ac lin 1 1g 1g
let vd = v(pad_p) - v(pad_n)
let idiff = (v(src_p) - v(line_p) - v(src_n) + v(line_n))/100
let zdd = vd/idiff
let zdd_mag = mag(zdd)
let zdd_real = real(zdd)
let zdd_imag = imag(zdd)
echo "zin_diff_1ghz_ohm = $&zdd_mag"
echo "zin_diff_1ghz_real_ohm = $&zdd_real"
echo "zin_diff_1ghz_imag_ohm = $&zdd_imag"
.endc
.end
