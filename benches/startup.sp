jeweleye startup: settling of vcm and the pads after power-up with discharged coupling capacitors

* SUPPLY AND REFERENCE RAMP
* The operating point is taken with both at zero, so the coupling capacitors start discharged.
Vdd vdd 0 pwl(0 0 1u {vdd})
Iref vdd iref pwl(0 0 1u 100u)
Xbias iref vbn vbp vcm vdd 0 bias

* FAR-END DRIVER AT 0 V
Vdrv drv 0 0
Rdrv_p drv line_p 50
Rdrv_n drv line_n 50
Ccouple_p line_p pad_p 100n
Ccouple_n line_n pad_n 100n

* PADS AND TERMINATION
Xpad_p pad_p vdd 0 pad_esd
Xpad_n pad_n vdd 0 pad_esd
Xterm pad_p pad_n vcm 0 term

.control
* The coupling capacitors charge through the bias cell in milliseconds, so a 5 us maximum step
* keeps the run short while still resolving the 10 mV band.
tran 1u 30m 0 5u

* final values from the last point
let last = length(time) - 1
let vcm_final = v(vcm)[last]
let pad_p_final = v(pad_p)[last]
let pad_n_final = v(pad_n)[last]
let vbn_final = v(vbn)[last]

* last instant outside the 10 mV band
let vcm_outside = time * (abs(v(vcm) - vcm_final) gt 0.01)
let pad_outside = time * ((abs(v(pad_p) - pad_p_final) gt 0.01) + (abs(v(pad_n) - pad_n_final) gt 0.01) gt 0)
let vbn_outside = time * (abs(v(vbn) - vbn_final) gt 0.01)
let vcm_settle_us = vecmax(vcm_outside)*1e6
let vbn_settle_us = vecmax(vbn_outside)*1e6
let pad_settle_us = vecmax(pad_outside)*1e6
let vcm_final_mv = vcm_final*1000
let vcm_drift_mv = vecmax(abs(v(vcm) - vcm_final) * (time gt 25m))*1000
echo "vcm_settle_us = $&vcm_settle_us"
echo "pad_settle_us = $&pad_settle_us"
echo "vbn_settle_us = $&vbn_settle_us"
echo "vcm_final_mv = $&vcm_final_mv"
echo "vcm_drift_mv = $&vcm_drift_mv"
.endc
.end
