CACUS input-referred supply rejection, 1 Hz to 1 MHz
.param acin=1 acsup=0 servo_hz=0.01

* supply carries the ac stimulus in the second run
Vdd vdda 0 dc {vdd} ac {acsup}
Vss vssa 0 0
Iref 0 iref dc 2u
Rref iref 0 10meg

* input, with a dc servo from the integrator output well below 1 Hz
Vcm cm 0 0.3
Esp spx cm sf 0 -0.5
Vin sp spx dc 0 ac {acin}
Esn sn cm sf 0 0.5
Rsp sp inp 1k
Rsn sn inn 1k
Eservo se 0 outp outn 1000
Rservo se sf 1g
Cservo sf 0 {1/(6.2832*1g*servo_hz)}

* front end with the dac split; the comparator rests in reset as the load
Xbias vdda vssa iref vbp vbpd vbpc vbpf vlow vbn vbns vbnc vbpl vbplc vcm cacus_bias
Xcore vdda vssa inp inn vdda vdda vssa vssa vdda foldp foldn vbp vbpd vbpc vlow cacus_core
Xint vdda vssa foldp foldn outp outn vcmfb vbns vbnc vbpl vbplc cacus_integrator
Xcmfb vdda vssa outp outn vcm vcmfb vbn cacus_cmfb
Xcomp vdda vssa vssa vssa outp outn vssa vssa q qb cacus_comparator

.control
op
let vout_mv = 1000*(v(outp) - v(outn))
echo "vout_op_mv = $&vout_mv"
ac dec 10 1 1meg
let hin = v(outp) - v(outn)
alterparam acin=0
alterparam acsup=1
reset
ac dec 10 1 1meg
let hsup = v(outp) - v(outn)
let rejection = db(ac1.hin / hsup)
meas ac psrr_db min rejection
.endc
.end
