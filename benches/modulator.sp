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

* clock through 50 ohm, 1 ns edges
Vclk ck 0 pulse(0 {vdd} 100n 1n 1n {period/2 - 1n} {period})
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
* a newton iterate at a clock edge can take a psp103 junction past its forward limit, where the
* model returns nan and the transient stops; klu and the tighter reltol keep every corner running.
* a looser truncation-error bound (trtol=50) saved a third of the time steps but stopped in about
* one transient in three under a full sign-off load, each then run again, so the default is kept
.options method=gear reltol=1e-5 klu

.control
save v(clk) v(bs) v(bsb) i(vdd) v(xdut.q) v(xdut.qb) v(xdut.outp) v(xdut.outn) @n.xdut.xint.xcasp.nsg13_lv_nmos[ids] @n.xdut.xint.xcasn.nsg13_lv_nmos[ids]
tran 1n 70.8u 0 2n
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
tran 1n 70.8u 0 2n
let start = v(bs)[0]
echo "bs_start_minus_v = $&start"
let start = v(bsb)[0]
echo "bsb_start_minus_v = $&start"
let start = v(xdut.outp)[0] - v(xdut.outn)[0]
echo "vint_start_minus_v = $&start"
wrdata minus.dat v(clk) v(bs) v(bsb) i(vdd) @n.xdut.xint.xcasp.nsg13_lv_nmos[ids] @n.xdut.xint.xcasn.nsg13_lv_nmos[ids] v(xdut.q) v(xdut.qb)
.endc
.end
