CACUS reference loop gain at the bias pin
.param vac=1 iac=0 servo_hz=0.01

Vdd vdda 0 {vdd}
Vss vssa 0 0
Iref 0 iref dc 2u
Rref iref 0 10meg

* input, with a dc servo that holds the differential output near zero
Vcm cm 0 0.3
Esp sp cm sf 0 -0.5
Esn sn cm sf 0 0.5
Rsp sp inp 1k
Rsn sn inn 1k
Eservo se 0 outp outn 1000
Rservo se sf 1g
Cservo sf 0 {1/(6.2832*1g*servo_hz)}

* bias block as two halves, so the reference loop can be opened between the level shift and the
* reference gate; every load of the modulator sits on vbn and vbnc
Xreference vssa iref vbnc shift gate vbn cacus_bias_reference
Xreplicas vdda vssa vbn vbnc vbp vbpd vbpc vbpf vlow vcm cacus_bias_replicas
Xfold vdda vssa vbn vbns vbnc vbpl vbplc cacus_bias_fold
Xcore vdda vssa inp inn vdda vdda vssa vssa vdda foldp foldn vbp vbpd vbpc vlow cacus_core
Xint vdda vssa foldp foldn outp outn vcmfb vbns vbnc vbpl vbplc cacus_integrator
Xcmfb vdda vssa outp outn vcm vcmfb vbn cacus_cmfb
Xcomp vdda vssa vssa vssa outp outn vssa vssa q qb cacus_comparator
Xw_vbn vbn vssa cparasitic c=15f
Xw_vbnc vbnc vssa cparasitic c=10f

* loop broken at the reference gate by a voltage and a current probe (Middlebrook)
Vprobe gate shift dc 0 ac {vac}
Iprobe 0 shift dc 0 ac {iac}

.control
op
print v(iref) v(vbn) v(vbnc) v(vbp) v(vbpd) v(vbpc) v(vcm)

ac dec 20 1 100meg
let tv = -v(shift)/v(gate)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 100meg
let ti = -(1 + i(vprobe))/i(vprobe)
let loop_db = db((ac1.tv*ti - 1)/(ac1.tv + ti + 2))
let loop_ph = 180/pi*cph((ac1.tv*ti - 1)/(ac1.tv + ti + 2))

* the last crossing, in case the gain rises through 0 dB again above the first
meas ac ugf_hz when loop_db=0 fall=last
meas ac phase_at_ugf find loop_ph when loop_db=0 fall=last
meas ac gain_db find loop_db at=1
let margin = 180 + phase_at_ugf
echo "phase_margin_deg = $&margin"
.endc
.end
