CACUS modulator in second-order mode at plus or minus half scale, with dither
.include circuits/cacus_modulator.spice
.param level=0.07 period=244.140625n

* polarity, first_bit and the dither source, written beside the run for each half-scale input
.include modulator2_run.sp
.param vin={polarity*level}

* supplies and reference
Vdd vdda 0 {vdd}
Vss vssa 0 0
Iref 0 iref dc 2u
Rref iref 0 10meg

* input through 1 kohm each side at 0.3 V common mode
Vinp sp 0 {0.3 + vin/2}
Vinn sn 0 {0.3 - vin/2}
Rsp sp inp 1k
Rsn sn inn 1k

* clock through 50 ohm, 1 ns edges
Vclk ck 0 pulse(0 {vdd} 100n 1n 1n {period/2 - 1n} {period})
Rclk ck clk 50

* second-order mode and the lfsr's dither bit from the logic through 50 ohm
Vorder order2_source 0 {vdd}
Rorder order2_source order2 50
Rdith dith_source dith 50

Xdut vdda vssa inp inn clk iref order2 dith bs bsb cacus_modulator

* decimator input as the load
Cbs bs 0 10f
Cbsb bsb 0 10f

* the minus run starts from the mirrored latch state and takes the complemented dither
.ic v(bs)={first_bit*vdd} v(bsb)={(1 - first_bit)*vdd}
+ v(xdut.q)={first_bit*vdd} v(xdut.qb)={(1 - first_bit)*vdd}
+ v(xdut.xretime.qs)={first_bit*vdd} v(xdut.xretime.qbs)={(1 - first_bit)*vdd}
* a newton iterate at a clock edge can take a psp103 junction past its forward limit, where the
* model returns nan and the transient stops; klu and the tighter reltol keep every corner running.
* the looser truncation-error bound of the first-order deck stops this deck within the first 20 us,
* so it keeps the default bound
.options method=gear reltol=1e-5 klu

.control
save v(clk) v(bs) v(bsb) i(vdd) v(xdut.dd) v(xdut.ddb) v(xdut.outp) v(xdut.outn) v(xdut.outp2) v(xdut.outn2)
tran 1n 78.6u 0 2n
wrdata modulator2.dat v(clk) v(bs) v(bsb) i(vdd) v(xdut.dd) v(xdut.ddb) v(xdut.outp) v(xdut.outn) v(xdut.outp2) v(xdut.outn2)
let start = v(bs)[0]
echo "bs_start_v = $&start"
let start = v(xdut.outp)[0] - v(xdut.outn)[0]
echo "vint_start_v = $&start"
let start = v(xdut.outp2)[0] - v(xdut.outn2)[0]
echo "vint2_start_v = $&start"
.endc
.end
