CACUS model characterization, second integrator transfer, impedance and swing
.param held=1

* supplies and reference
Vdd vdda 0 {vdd}
Vss vssa 0 0
Iref 0 iref dc 2u
Rref iref 0 10meg

* second-order mode
Vorder ord 0 {vdd}
Rorder ord order2 50

* v1 about the first integrator's common mode, with a dc servo from v2 far below the measured band
* while the outputs are free
Vcm1 cm1 0 {0.52*vdd}
Vdiff diff 0 dc 0 ac 1
Bsum sum 0 v = v(diff) - v(sf)
Esp sp cm1 sum 0 0.5
Esn sn cm1 sum 0 -0.5
Rsp sp outp 1k
Rsn sn outn 1k
Eservo se 0 outp2 outn2 {held ? 0 : 10}
Rservo se sf 1g
Cservo sf 0 {1/(6.2832*1g*1u)}

* second path; the comparator rests in reset as the load
Xbias vdda vssa iref vbp vbpd vbpc vbpf vlow vbn vbns vbnc vbpl vbplc vcm cacus_bias
Xgm2 vdda vssa order2 outp outn ip2 in2 vbn cacus_gm2
Xint2 vdda vssa ip2 in2 outp2 outn2 vcmfb2 order2 vbn vbnc vbpf cacus_integrator2
Xcmfb2 vdda vssa outp2 outn2 vcm vcmfb2 vbn order2 cacus_cmfb2
Xcomp vdda vssa vssa order2 outp outn outp2 outn2 q qb cacus_comparator
Xw_ip2 ip2 vssa cparasitic c=5f
Xw_in2 in2 vssa cparasitic c=5f
Xw_outp2 outp2 vssa cparasitic c=8f
Xw_outn2 outn2 vssa cparasitic c=8f
Xw_vcmfb2 vcmfb2 vssa cparasitic c=4f

* ammeters that hold the outputs at the common mode with v2 at vforce, or open to free them
Vop outp2 heldp 0
Von outn2 heldn 0
Rop heldp forcep {held ? 1m : 1t}
Ron heldn forcen {held ? 1m : 1t}
Vhold hold 0 {0.52*vdd}
Vforce force 0 0
Efp forcep hold force 0 0.5
Efn forcen hold force 0 -0.5

.control
* gm2 transfer with the outputs held at the common mode
save i(vop) i(von)
dc vdiff -0.3 0.3 0.01
wrdata second_transfer.dat i(vop) i(von)

* current delivered at v1 of plus and minus 0.3 V while v2 is held further and further out
alter vdiff dc=0.3
dc vforce 0 0.9 0.01
wrdata second_swing_high.dat i(vop) i(von)
alter vdiff dc=-0.3
dc vforce -0.9 0 0.01
wrdata second_swing_low.dat i(vop) i(von)
alter vdiff dc=0

* held current per volt of v1
op
ac dec 4 1k 100k
let gain = i(vop) - i(von)
wrdata second_held.dat real(gain) imag(gain)

* v2 per volt of v1 with the outputs free
alterparam held=0
reset
op
let v2_op_mv = 1000*(v(outp2) - v(outn2))
echo "v2_op_mv = $&v2_op_mv"
let v1_op_mv = 1000*(v(outp) - v(outn))
echo "v1_op_mv = $&v1_op_mv"
ac dec 4 1k 100k
let gain = v(outp2) - v(outn2)
wrdata second_free.dat real(gain) imag(gain)
.endc
.end
