CACUS V/I third harmonic at -6 dBFS, 1 kHz
.param vpeak=0.07

* supplies and reference
Vdd vdda 0 {vdd}
Vss vssa 0 0
Iref 0 iref dc 2u
Rref iref 0 10meg

* 70 mV peak differential at 1 kHz through 1 kohm each side
Vinp sp 0 sin(0.3 {vpeak/2} 1k)
Vinn sn 0 sin(0.3 {-vpeak/2} 1k)
Rsp sp inp 1k
Rsn sn inn 1k

* core with the dac split, into the integrator's folding stage
Xbias vdda vssa iref vbp vbpd vbpc vbpf vlow vbn vbns vbnc vbpl vbplc vcm cacus_bias
Xcore vdda vssa inp inn vdda vdda vssa vssa vdda foldp foldn vbp vbpd vbpc vlow cacus_core
Xint vdda vssa foldp foldn outp outn vcmfb vbns vbnc vbpl vbplc cacus_integrator
Xcmfb vdda vssa outp outn vcm vcmfb vbn cacus_cmfb

* outputs held at the common mode; the ammeters read the folded signal current
Vop outp 0 {0.52*vdd}
Von outn 0 {0.52*vdd}

.options method=gear reltol=1e-4

.control
save i(vop) i(von)
tran 1u 2m 0 1u
wrdata vi.dat i(vop) i(von)
.endc
.end
