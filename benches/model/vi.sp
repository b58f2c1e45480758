CACUS model characterization, V/I static transfer and DAC current
.param dacp=1 dacn=1

* supplies and reference
Vdd vdda 0 {vdd}
Vss vssa 0 0
Iref 0 iref dc 2u
Rref iref 0 10meg

* differential input through 1 kohm each side at 0.3 V common mode
Vdiff diff 0 0
Esp sp cm diff 0 0.5
Esn sn cm diff 0 -0.5
Vcm cm 0 0.3
Rsp sp inp 1k
Rsn sn inn 1k

* dac drive; d high steers into foldn
* the pulses drive only the transient, which moves the dac from foldp to foldn and back
Vd d 0 dc {dacn*vdd} pulse(0 {vdd} 20n 1n 1n 199n 400n)
Vdb db 0 dc {dacp*vdd} pulse({vdd} 0 20n 1n 1n 199n 400n)

* core into the integrator's folding stage
Xbias vdda vssa iref vbp vbpd vbpc vbpf vlow vbn vbns vbnc vbpl vbplc vcm cacus_bias
Xcore vdda vssa inp inn d db vssa vssa vdda foldp foldn vbp vbpd vbpc vlow cacus_core
Xint vdda vssa foldp foldn outp outn vcmfb vbns vbnc vbpl vbplc cacus_integrator
Xcmfb vdda vssa outp outn vcm vcmfb vbn cacus_cmfb

* outputs held at the common mode; the ammeters read the folded currents
Vop outp 0 {0.52*vdd}
Von outn 0 {0.52*vdd}

.control
save i(vop) i(von)

* transfer and dac current with the dac fully into foldn, then fully into foldp
* the split dac moves the folding nodes to where they never sit in operation, and at fast_hot the
* v/i's output conductance then reads about 2.6% less current at 70 mV than the loop sees
alterparam dacp=0
reset
dc vdiff -0.16 0.16 0.005
wrdata vi_sweep_n.dat i(vop) i(von)
op
let ifold_dac_n_ua = 1e6*(i(vop) - i(von))
echo "ifold_dac_n_ua = $&ifold_dac_n_ua"

alterparam dacp=1
alterparam dacn=0
reset
dc vdiff -0.16 0.16 0.005
wrdata vi_sweep_p.dat i(vop) i(von)
op
let ifold_dac_p_ua = 1e6*(i(vop) - i(von))
echo "ifold_dac_p_ua = $&ifold_dac_p_ua"

* lag of the folded current behind the dac drive
tran 0.1n 420n 0 0.5n
wrdata vi_dac_step.dat i(vop) i(von) v(d)
.endc
.end
