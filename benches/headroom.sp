CACUS headroom of the devices meant to be saturated, at the held peak states
* held states, differential, the largest over the three corners; from python -m cacus.held_states on
* the model bench's parameters at typical, slow_cold and fast_hot, with a 1 kHz sine of 119 mV
* (first-order) and 95.2 mV (second-order)
.param first_v1=0.1611 second_v1=0.1677 second_v2=0.1423
.param order2=0 state=0 state2=0 dacn=1 dithn=1 servo_hz=0.01

Vdd vdda 0 {vdd}
Vss vssa 0 0
Iref 0 iref dc 2u
Rref iref 0 10meg
Vorder order2 0 {order2*vdd}

* input, with the cmfb bench's bounded dc servo holding outp - outn at state
Vcm cm 0 0.3
Esp sp cm sf 0 -0.5
Esn sn cm sf 0 0.5
Rsp sp inp 1k
Rsn sn inn 1k
Vstate st 0 {-state}
Esense sd st outp outn 1
Bservo se 0 v = 0.6*tanh(1000*v(sd)/0.6)
Rservo se sf 1g
Cservo sf 0 {1/(6.2832*1g*servo_hz)}

* v2 held at state2 by a bounded current between integrator 2's folding nodes, off in first-order mode
Vstate2 st2 0 {-state2}
Esense2 sd2 st2 outp2 outn2 1
Bservo2 ip2 in2 i = {order2}*2u*tanh(v(sd2)/2m)

* dac and dither drivers from sources; d and dd high steer into foldn, dump high in first-order mode
Vd d 0 {dacn*vdd}
Vdb db 0 {(1 - dacn)*vdd}
Vdd_dither dd 0 {order2*dithn*vdd}
Vddb_dither ddb 0 {order2*(1 - dithn)*vdd}
Vdump dump 0 {(1 - order2)*vdd}

* both modes' blocks; the comparator rests in reset as the load, so the sr latch is never in the bench
* the bias has an unstable zero state (vbnc near 40 mV, the dac off) that a plain operating point
* once found at slow_cold; these guesses start the solver near the state the supply ramp reaches
.nodeset v(vbnc)=0.55 v(vbns)=0.35

Xbias vdda vssa iref vbp vbpd vbpc vbpf vlow vbn vbns vbnc vbpl vbplc vcm cacus_bias
Xcore vdda vssa inp inn d db dd ddb dump foldp foldn vbp vbpd vbpc vlow cacus_core
Xint vdda vssa foldp foldn outp outn vcmfb vbns vbnc vbpl vbplc cacus_integrator
Xcmfb vdda vssa outp outn vcm vcmfb vbn cacus_cmfb
Xgm2 vdda vssa order2 outp outn ip2 in2 vbn cacus_gm2
Xint2 vdda vssa ip2 in2 outp2 outn2 vcmfb2 order2 vbn vbnc vbpf cacus_integrator2
Xcmfb2 vdda vssa outp2 outn2 vcm vcmfb2 vbn order2 cacus_cmfb2
Xcomp vdda vssa vssa order2 outp outn outp2 outn2 q qb cacus_comparator
Xw_outp outp vssa cparasitic c=8f
Xw_outn outn vssa cparasitic c=8f
Xw_outp2 outp2 vssa cparasitic c=6f
Xw_outn2 outn2 vssa cparasitic c=6f
.end
