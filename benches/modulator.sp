CACUS modulator at plus and minus half scale
.include circuits/cacus_modulator.spice
.param level=0.07 polarity=1 vin={polarity*level} period=244.140625n first_bit=0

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

* first-order mode, dither held low, both from the logic through 50 ohm
Vorder order2_source 0 0
Rorder order2_source order2 50
Vdith dith_source 0 0
Rdith dith_source dith 50

Xdut vdda vssa inp inn clk iref order2 dith bs bsb cacus_modulator

* decimator input as the load
Cbs bs 0 10f
Cbsb bsb 0 10f

* the minus run starts from the mirrored latch state, so the window errors of the two runs cancel
.ic v(bs)={first_bit*vdd} v(bsb)={(1 - first_bit)*vdd}
+ v(xdut.q)={first_bit*vdd} v(xdut.qb)={(1 - first_bit)*vdd}
+ v(xdut.xretime.qs)={first_bit*vdd} v(xdut.xretime.qbs)={(1 - first_bit)*vdd}
* a long time step across a clock edge, while the latches or the clkd chain switch, can send the
* newton iterates far off and then to nan, since the kit's psp103 does no voltage limiting, and the
* run stops with a time step too small. The breakpoints keep those steps short at reltol 1e-4, and a
* run that stops all the same is run again at 1e-5.
.options method=gear reltol=1e-4 klu

.control
save v(clk) v(bs) v(bsb) i(vdd) v(xdut.q) v(xdut.qb) v(xdut.outp) v(xdut.outn) @n.xdut.xint.xcasp.nsg13_lv_nmos[ids] @n.xdut.xint.xcasn.nsg13_lv_nmos[ids]
tran 1n 70.8u 0 10n
wrdata plus.dat v(clk) v(bs) v(bsb) i(vdd) @n.xdut.xint.xcasp.nsg13_lv_nmos[ids] @n.xdut.xint.xcasn.nsg13_lv_nmos[ids] v(xdut.q) v(xdut.qb)
let start = v(bs)[0]
echo "bs_start_plus_v = $&start"
let start = v(bsb)[0]
echo "bsb_start_plus_v = $&start"
let start = v(xdut.outp)[0] - v(xdut.outn)[0]
echo "vint_start_plus_v = $&start"

* reset reloads the deck, so .ic takes the new first_bit
* it also leaves the device probes of the last run frozen, so they are saved again
alterparam polarity=-1
alterparam first_bit=1
reset
save v(clk) v(bs) v(bsb) i(vdd) v(xdut.q) v(xdut.qb) v(xdut.outp) v(xdut.outn) @n.xdut.xint.xcasp.nsg13_lv_nmos[ids] @n.xdut.xint.xcasn.nsg13_lv_nmos[ids]
tran 1n 70.8u 0 10n
let start = v(bs)[0]
echo "bs_start_minus_v = $&start"
let start = v(bsb)[0]
echo "bsb_start_minus_v = $&start"
let start = v(xdut.outp)[0] - v(xdut.outn)[0]
echo "vint_start_minus_v = $&start"
wrdata minus.dat v(clk) v(bs) v(bsb) i(vdd) @n.xdut.xint.xcasp.nsg13_lv_nmos[ids] @n.xdut.xint.xcasn.nsg13_lv_nmos[ids] v(xdut.q) v(xdut.qb)
.endc
.end
