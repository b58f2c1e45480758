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

* clock through 50 ohm, 1 ns edges, rising first at 100 ns
* each corner of the pwl is a breakpoint, so no time step is long while the comparator, the flip-flops
* and the clkd chain switch. The corners are 0.25 ns apart through each edge, then 1 ns apart for
* 15 ns after the rising edge and 7 ns after the falling one. ngspice sets no breakpoint at the first
* corner after a repeat, so each repeat starts 20 ns ahead of the rising edge.
Vclk ck 0 pwl(0 0 20n 0 20.25n {0.25*vdd} 20.5n {0.5*vdd} 20.75n {0.75*vdd} 21n {vdd} 22n {vdd} 23n {vdd} 24n {vdd} 25n {vdd} 26n {vdd} 27n {vdd} 28n {vdd} 29n {vdd} 30n {vdd} 31n {vdd} 32n {vdd} 33n {vdd} 34n {vdd} 35n {vdd} 36n {vdd} {period/2 + 20n} {vdd} {period/2 + 20.25n} {0.75*vdd} {period/2 + 20.5n} {0.5*vdd} {period/2 + 20.75n} {0.25*vdd} {period/2 + 21n} 0 {period/2 + 22n} 0 {period/2 + 23n} 0 {period/2 + 24n} 0 {period/2 + 25n} 0 {period/2 + 26n} 0 {period/2 + 27n} 0 {period/2 + 28n} 0 {period} 0) td=80n r=0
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
* a long time step across a clock edge, while the latches or the clkd chain switch, can send the
* newton iterates far off and then to nan, since the kit's psp103 does no voltage limiting, and the
* run stops with a time step too small. The breakpoints keep those steps short at reltol 1e-4, and a
* run that stops all the same is run again at 1e-5.
.options method=gear reltol=1e-4 klu

.control
save v(clk) v(bs) v(bsb) i(vdd) v(xdut.dd) v(xdut.ddb) v(xdut.outp) v(xdut.outn) v(xdut.outp2) v(xdut.outn2)
tran 1n 78.6u 0 10n
wrdata modulator2.dat v(clk) v(bs) v(bsb) i(vdd) v(xdut.dd) v(xdut.ddb) v(xdut.outp) v(xdut.outn) v(xdut.outp2) v(xdut.outn2)
let start = v(bs)[0]
echo "bs_start_v = $&start"
let start = v(xdut.outp)[0] - v(xdut.outn)[0]
echo "vint_start_v = $&start"
let start = v(xdut.outp2)[0] - v(xdut.outn2)[0]
echo "vint2_start_v = $&start"
.endc
.end
