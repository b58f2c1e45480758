CACUS model characterization, integrator impedance and swing
.param dacp=1 dacn=1 servo_gain=10 servo_hz=1u held=1

* supplies and reference
Vdd vdda 0 {vdd}
Vss vssa 0 0
Iref 0 iref dc 2u
Rref iref 0 10meg

* input with a dc servo from the integrator output, far below the measured band
Vcm cm 0 0.3
Esp spx cm sf 0 -0.5
Vin sp spx dc 0 ac 1
Esn sn cm sf 0 0.5
Rsp sp inp 1k
Rsn sn inn 1k
Eservo se 0 outp outn {servo_gain}
Rservo se sf 1g
Cservo sf 0 {1/(6.2832*1g*servo_hz)}

* dac drive, split first; d high steers into foldn
Vd d 0 {dacn*vdd}
Vdb db 0 {dacp*vdd}

* front end; the comparator rests in reset as the load
Xbias vdda vssa iref vbp vbpd vbpc vbpf vlow vbn vbns vbnc vbpl vbplc vcm cacus_bias
Xcore vdda vssa inp inn d db vssa vssa vdda foldp foldn vbp vbpd vbpc vlow cacus_core
Xint vdda vssa foldp foldn outp outn vcmfb vbns vbnc vbpl vbplc cacus_integrator
Xcmfb vdda vssa outp outn vcm vcmfb vbn cacus_cmfb
Xcomp vdda vssa vssa vssa outp outn vssa vssa q qb cacus_comparator

* ammeters that hold the outputs at the common mode, or open to free them
Vop outp heldp 0
Von outn heldn 0
Rop heldp hold {held ? 1m : 1t}
Ron heldn hold {held ? 1m : 1t}
Vhold hold 0 {0.52*vdd}

.control
* folded current per volt of input with the outputs held
op
ac dec 4 1k 100k
let gain = i(vop) - i(von)
wrdata integrator_held.dat real(gain) imag(gain)

* output voltage per volt of input with the outputs free
alterparam held=0
reset
op
let vout_op_mv = 1000*(v(outp) - v(outn))
echo "vout_op_mv = $&vout_op_mv"
ac dec 4 1k 100k
let gain = v(outp) - v(outn)
wrdata integrator_free.dat real(gain) imag(gain)

* swing with the dac fully into foldn, then fully into foldp
alterparam servo_gain=0
alterparam dacp=0
reset
op
let vout_dac_n = v(outp) - v(outn)
echo "vout_dac_n_v = $&vout_dac_n"

alterparam dacp=1
alterparam dacn=0
reset
op
let vout_dac_p = v(outp) - v(outn)
echo "vout_dac_p_v = $&vout_dac_p"
.endc
.end
