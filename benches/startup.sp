CACUS start-up from a supply ramp
.include circuits/cacus_modulator.spice
.param period=244.140625n

* supply ramps from 0 V in 10 us; clock and reference run from the start
Vdd vdda 0 pwl(0 0 10u {vdd})
Vss vssa 0 0
Iref 0 iref dc 2u
Rref iref 0 10meg
Vinp sp 0 0.3
Vinn sn 0 0.3
Rsp sp inp 1k
Rsn sn inn 1k
* each corner of the clock's pwl is a breakpoint, as in the modulator deck
Vclk ck 0 pwl(0 0 20n 0 20.25n {0.25*vdd} 20.5n {0.5*vdd} 20.75n {0.75*vdd} 21n {vdd} 22n {vdd} 23n {vdd} 24n {vdd} 25n {vdd} 26n {vdd} 27n {vdd} 28n {vdd} 29n {vdd} 30n {vdd} 31n {vdd} 32n {vdd} 33n {vdd} 34n {vdd} 35n {vdd} 36n {vdd} {period/2 + 20n} {vdd} {period/2 + 20.25n} {0.75*vdd} {period/2 + 20.5n} {0.5*vdd} {period/2 + 20.75n} {0.25*vdd} {period/2 + 21n} 0 {period/2 + 22n} 0 {period/2 + 23n} 0 {period/2 + 24n} 0 {period/2 + 25n} 0 {period/2 + 26n} 0 {period/2 + 27n} 0 {period/2 + 28n} 0 {period} 0) td=80n r=0
Rclk ck clk 50

* first-order mode, dither held low, both from the logic through 50 ohm
Vorder order2_source 0 0
Rorder order2_source order2 50
Vdith dith_source 0 0
Rdith dith_source dith 50

Xdut vdda vssa inp inn clk iref order2 dith bs bsb cacus_modulator
Cbs bs 0 10f
Cbsb bsb 0 10f

* a long time step across a clock edge, while the latches or the clkd chain switch, can send the
* newton iterates far off and then to nan, since the kit's psp103 does no voltage limiting, and the
* run stops with a time step too small. The clock's breakpoints keep those steps short at reltol 1e-4.
.options method=gear reltol=1e-4 klu

.control
save v(xdut.outp) v(xdut.outn) v(xdut.vcm) v(vdda)
tran 5n 30u 0 10n uic
let cm_error = 1000*((v(xdut.outp) + v(xdut.outn))/2 - v(xdut.vcm))
meas tran cm_error_mv find cm_error at=30u
.endc
.end
