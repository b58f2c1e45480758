CACUS integrator common-mode loop gain, balanced and at the full-scale state
.param vac=1 iac=0 state=0 servo_hz=0.01

Vdd vdda 0 {vdd}
Vss vssa 0 0
Iref 0 iref dc 2u
Rref iref 0 10meg

* input, with a dc servo that holds the differential output at state
Vcm cm 0 0.3
Esp sp cm sf 0 -0.5
Esn sn cm sf 0 0.5
Rsp sp inp 1k
Rsn sn inn 1k
Vstate st 0 {-state}
Esense sd st outp outn 1
* the servo is bounded, because unbounded it lets the full-scale state converge with the inputs at hundreds of volts
Bservo se 0 v = 0.6*tanh(1000*v(sd)/0.6)
Rservo se sf 1g
Cservo sf 0 {1/(6.2832*1g*servo_hz)}

* front end with the dac split; the comparator rests in reset as the load
Xbias vdda vssa iref vbp vbpd vbpc vbpf vlow vbn vbns vbnc vbpl vbplc vcm cacus_bias
Xcore vdda vssa inp inn vdda vdda vssa vssa vdda foldp foldn vbp vbpd vbpc vlow cacus_core
Xint vdda vssa foldp foldn outp outn vcmfb vbns vbnc vbpl vbplc cacus_integrator
Xcmfb vdda vssa outp outn vcm vcmfb_drv vbn cacus_cmfb
Xcomp vdda vssa vssa vssa outp outn vssa vssa q qb cacus_comparator
Xw_outp outp vssa cparasitic c=8f
Xw_outn outn vssa cparasitic c=8f
Xw_vcmfb vcmfb vssa cparasitic c=4f

* loop broken at vcmfb by a voltage and a current probe (Middlebrook)
Vprobe vcmfb vcmfb_drv dc 0 ac {vac}
Iprobe 0 vcmfb_drv dc 0 ac {iac}

.control
op
let vout_mv = 1000*(v(outp) - v(outn))
echo "vout_op_mv = $&vout_mv"
ac dec 20 1 100meg
let tv = -v(vcmfb_drv)/v(vcmfb)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 100meg
let ti = -(1 + i(vprobe))/i(vprobe)
let loop_db = db((ac1.tv*ti - 1)/(ac1.tv + ti + 2))
let loop_ph = 180/pi*cph((ac1.tv*ti - 1)/(ac1.tv + ti + 2))
meas ac ugf_balanced_hz when loop_db=0 fall=1
meas ac phase_balanced find loop_ph when loop_db=0 fall=1
meas ac gain_balanced_db find loop_db at=1
let margin = 180 + phase_balanced
set margin_balanced = "$&margin"
echo "margin_balanced_deg = $margin_balanced"

alterparam state=0.3
alterparam vac=1
alterparam iac=0
reset
op
let vstate_mv = 1000*(v(outp) - v(outn))
echo "vstate_mv = $&vstate_mv"
ac dec 20 1 100meg
let tv = -v(vcmfb_drv)/v(vcmfb)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 100meg
let ti = -(1 + i(vprobe))/i(vprobe)
let loop_db = db((ac3.tv*ti - 1)/(ac3.tv + ti + 2))
let loop_ph = 180/pi*cph((ac3.tv*ti - 1)/(ac3.tv + ti + 2))
meas ac ugf_full_scale_hz when loop_db=0 fall=1
meas ac phase_full_scale find loop_ph when loop_db=0 fall=1
meas ac gain_full_scale_db find loop_db at=1
let margin = 180 + phase_full_scale
echo "margin_full_scale_deg = $&margin"

let balanced = $margin_balanced
let worst = (balanced + margin - abs(balanced - margin))/2
echo "phase_margin_deg = $&worst"
.endc
.end
