CACUS input offset, dc servo with the dac on either side
.param dacp=0 dacn=1

Vdd vdda 0 {vdd}
Vss vssa 0 0
Iref 0 iref dc 2u
Rref iref 0 10meg

* input, with a dc servo from the integrator output
Vcm cm 0 0.3
Esp sp cm se 0 -0.5
Esn sn cm se 0 0.5
Rsp sp inp 1k
Rsn sn inn 1k
Eservo se 0 outp outn 1000

* dac drive
* the split state is not used, because there the steering pair's threshold mismatch
* divides the dac current unequally (about 9 mV sigma at the input), which never happens in operation
Vd d 0 {dacn*vdd}
Vdb db 0 {dacp*vdd}

* front end; the comparator rests in reset as the load
Xbias vdda vssa iref vbp vbpd vbpc vbpf vlow vbn vbns vbnc vbpl vbplc vcm cacus_bias
Xcore vdda vssa inp inn d db vssa vssa vdda foldp foldn vbp vbpd vbpc vlow cacus_core
Xint vdda vssa foldp foldn outp outn vcmfb vbns vbnc vbpl vbplc cacus_integrator
Xcmfb vdda vssa outp outn vcm vcmfb vbn cacus_cmfb
Xcomp vdda vssa vssa vssa outp outn vssa vssa q qb cacus_comparator

.control
* dac into foldn, then into foldp; the mean of the two nulling inputs is the offset
op
let vnull_mv = 1000*(v(inp) - v(inn))
echo "vnull_dac_n_mv = $&vnull_mv"

alterparam dacp=1
alterparam dacn=0
reset
op
let vnull_mv = 1000*(v(inp) - v(inn))
echo "vnull_dac_p_mv = $&vnull_mv"

let vos_mv = (op1.vnull_mv + op2.vnull_mv)/2
echo "vos_mv = $&vos_mv"
.endc
.end
