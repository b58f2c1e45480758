CACUS second integrator common-mode loop gain, balanced and with v2 held at the swing
.param vac=1 iac=0 state=0

Vdd vdda 0 {vdd}
Vdd2 vdda2 0 {vdd}
Vss vssa 0 0
Iref 0 iref dc 2u
Rref iref 0 10meg

* second-order mode
Vorder ord 0 {vdd}
Rorder ord order2 50

* v1 about the first integrator's common mode, with a dc servo that holds v2 at state
Vcm1 cm1 0 {0.52*vdd}
Esp sp cm1 sf 0 -0.5
Esn sn cm1 sf 0 0.5
Rsp sp outp 1k
Rsn sn outn 1k
Vstate st 0 {-state}
Esense sd st outp2 outn2 1
* bounded, as in the first loop's bench, so that no false operating point takes the inputs to hundreds of volts
Bservo se 0 v = 0.6*tanh(1000*v(sd)/0.6)
Rservo se sf 1g
Cservo sf 0 {1/(6.2832*1g*0.01)}

* second path on a supply of its own, so that its current can be read; the comparator rests in
* reset as the load of both integrators
Xbias vdda vssa iref vbp vbpd vbpc vbpf vlow vbn vbns vbnc vbpl vbplc vcm cacus_bias
Xgm2 vdda2 vssa order2 outp outn ip2 in2 vbn cacus_gm2
Xint2 vdda2 vssa ip2 in2 outp2 outn2 vcmfb2 order2 vbn vbnc vbpf cacus_integrator2
Xcmfb2 vdda2 vssa outp2 outn2 vcm vcmfb2_drv vbn order2 cacus_cmfb2
Xcomp vdda vssa vssa order2 outp outn outp2 outn2 q qb cacus_comparator
Xw_ip2 ip2 vssa cparasitic c=5f
Xw_in2 in2 vssa cparasitic c=5f
Xw_outp2 outp2 vssa cparasitic c=8f
Xw_outn2 outn2 vssa cparasitic c=8f
Xw_vcmfb2 vcmfb2 vssa cparasitic c=4f

* loop broken at vcmfb2 by a voltage and a current probe (Middlebrook)
Vprobe vcmfb2 vcmfb2_drv dc 0 ac {vac}
Iprobe 0 vcmfb2_drv dc 0 ac {iac}

.control
op
let v2_mv = 1000*(v(outp2) - v(outn2))
let cm_mv = 1000*((v(outp2) + v(outn2))/2 - v(vcm))
echo "v2_op_mv = $&v2_mv"
echo "cm_error_mv = $&cm_mv"
ac dec 20 1 1g
let tv = -v(vcmfb2_drv)/v(vcmfb2)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 1g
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
let vstate_mv = 1000*(v(outp2) - v(outn2))
echo "vstate_mv = $&vstate_mv"
ac dec 20 1 1g
let tv = -v(vcmfb2_drv)/v(vcmfb2)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 1g
let ti = -(1 + i(vprobe))/i(vprobe)
let loop_db = db((ac3.tv*ti - 1)/(ac3.tv + ti + 2))
let loop_ph = 180/pi*cph((ac3.tv*ti - 1)/(ac3.tv + ti + 2))
meas ac ugf_swing_hz when loop_db=0 fall=1
meas ac phase_swing find loop_ph when loop_db=0 fall=1
meas ac gain_swing_db find loop_db at=1
let margin = 180 + phase_swing
echo "margin_swing_deg = $&margin"

let balanced = $margin_balanced
let worst = (balanced + margin - abs(balanced - margin))/2
echo "phase_margin_deg = $&worst"

* supply current of the second path, balanced, then powered down
alterparam state=0
reset
op
let idd2 = -1e6*i(vdd2)
echo "idd2_on_ua = $&idd2"
alter vorder dc=0
op
let idd2 = -1e6*i(vdd2)
echo "idd2_off_ua = $&idd2"
let out2_off_mv = 1000*max(abs(v(outp2)), abs(v(outn2)))
echo "out2_off_mv = $&out2_off_mv"
.endc
.end
