CACUS dither unit against the dac, ratio of the folded current steps
.param dac=1 dither=1

* supplies and reference
Vdd vdda 0 {vdd}
Vss vssa 0 0
Iref 0 iref dc 2u
Rref iref 0 10meg

* zero input through 1 kohm each side at 0.3 V common mode
Vinp sp 0 0.3
Vinn sn 0 0.3
Rsp sp inp 1k
Rsn sn inn 1k

* dac and dither unit each fully on one side, the dither unit steered (dump low)
Vd d 0 {dac*vdd}
Vdb db 0 {(1 - dac)*vdd}
Vdither dd 0 {dither*vdd}
Vdither_b ddb 0 {(1 - dither)*vdd}
Vdump dump 0 0

* core into the integrator's folding stage
Xbias vdda vssa iref vbp vbpd vbpc vbpf vlow vbn vbns vbnc vbpl vbplc vcm cacus_bias
Xcore vdda vssa inp inn d db dd ddb dump foldp foldn vbp vbpd vbpc vlow cacus_core
Xint vdda vssa foldp foldn outp outn vcmfb vbns vbnc vbpl vbplc cacus_integrator
Xcmfb vdda vssa outp outn vcm vcmfb vbn cacus_cmfb

* outputs held at the common mode; the ammeters read the folded currents
Vop outp 0 {0.52*vdd}
Von outn 0 {0.52*vdd}

* tighter than the default for the ratio; at 1e-6 the operating point fails and ngspice falls back
* on a transient op that has not settled
.options reltol=1e-5

.control
* ip - in with the dac and the dither unit into foldn (1) or foldp (0), all four ways
op
let fold_11 = i(vop) - i(von)
alterparam dither=0
reset
op
let fold_10 = i(vop) - i(von)
alterparam dac=0
reset
op
let fold_00 = i(vop) - i(von)
alterparam dither=1
reset
op
let fold_01 = i(vop) - i(von)

* each step is the mean over the other's two states
let dac_step = op4.fold_01 - op1.fold_11 + op3.fold_00 - op2.fold_10
let dither_step = op2.fold_10 - op1.fold_11 + op3.fold_00 - op4.fold_01
let dac_step_ua = 0.5e6*dac_step
let dither_step_ua = 0.5e6*dither_step
let dither_ratio = 8*dither_step/dac_step
let dither_error_pct = 100*(dither_ratio - 1)
echo "dac_step_ua = $&dac_step_ua"
echo "dither_step_ua = $&dither_step_ua"
echo "dither_ratio = $&dither_ratio"
echo "dither_error_pct = $&dither_error_pct"
.endc
.end
