CACUS input-referred noise, 20 Hz to 8 kHz
.param servo_hz=0.01 dacp=1 dacn=1

Vdd vdda 0 {vdd}
Vss vssa 0 0
Iref 0 iref dc 2u
Rref iref 0 10meg

* input, with a dc servo from the integrator output well below the band
Vcm cm 0 0.3
Esp spx cm sf 0 -0.5
Vin sp spx dc 0 ac 1
Esn sn cm sf 0 0.5
Rsp sp inp 1k
Rsn sn inn 1k
Eservo se 0 outp outn 1000
Rservo se sf 1g
Cservo sf 0 {1/(6.2832*1g*servo_hz)}

* dac drive, split first and then fully into foldn
* in the split state the noise of the dac current divides equally and is common mode; in operation
* it reaches one folding node in full whatever the bit, so its share is taken from the second state
Vd d 0 {dacn*vdd}
Vdb db 0 {dacp*vdd}

* front end; the comparator rests in reset as the load
Xbias vdda vssa iref vbp vbpd vbpc vbpf vlow vbn vbns vbnc vbpl vbplc vcm cacus_bias
Xcore vdda vssa inp inn d db vssa vssa vdda foldp foldn vbp vbpd vbpc vlow cacus_core
Xint vdda vssa foldp foldn outp outn vcmfb vbns vbnc vbpl vbplc cacus_integrator
Xcmfb vdda vssa outp outn vcm vcmfb vbn cacus_cmfb
Xcomp vdda vssa vssa vssa outp outn vssa vssa q qb cacus_comparator

.control
op
let vout_mv = 1000*(v(outp) - v(outn))
echo "vout_op_mv = $&vout_mv"
noise v(outp,outn) vin dec 20 20 8k 1
setplot noise1
set filetype=ascii
write noise.raw
setplot noise2
let vin_all = 1e6*inoise_total
echo "vin_all_uvrms = $&vin_all"

alterparam dacp=0
reset
op
let vin_null_mv = 1000*(v(inp) - v(inn))
echo "vin_dac_on_side_null_mv = $&vin_null_mv"
noise v(outp,outn) vin dec 20 20 8k 1
setplot noise3
write noise_side.raw
setplot noise4
let vin_all = 1e6*inoise_total
echo "vin_all_dac_on_side_uvrms = $&vin_all"
.endc
.end
