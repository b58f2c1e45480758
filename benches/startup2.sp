CACUS start-up of both integrators in second-order mode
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
Vclk ck 0 pulse(0 {vdd} 100n 1n 1n {period/2 - 1n} {period})
Rclk ck clk 50

* second-order mode from the logic, whose output follows the supply; the lfsr is held in reset
* through the ramp, so dith stays low
Vorder order2_source 0 pwl(0 0 10u {vdd})
Rorder order2_source order2 50
Vdith dith_source 0 0
Rdith dith_source dith 50

Xdut vdda vssa inp inn clk iref order2 dith bs bsb cacus_modulator
Cbs bs 0 10f
Cbsb bsb 0 10f

* a newton iterate at a clock edge can take a psp103 junction past its forward limit, where the
* model returns nan and the transient stops; klu and the tighter reltol keep every corner running
.options method=gear reltol=1e-5 klu

.control
save v(xdut.outp) v(xdut.outn) v(xdut.outp2) v(xdut.outn2) v(xdut.vcm) v(vdda)
tran 5n 30u uic
let first = 1000*((v(xdut.outp) + v(xdut.outn))/2 - v(xdut.vcm))
let second = 1000*((v(xdut.outp2) + v(xdut.outn2))/2 - v(xdut.vcm))
meas tran cm1_error_mv find first at=30u
meas tran cm2_error_mv find second at=30u

* the larger error of the two, with its sign
let larger = abs(cm1_error_mv) ge abs(cm2_error_mv)
let worst = larger*cm1_error_mv + (1 - larger)*cm2_error_mv
echo "cm_error_mv = $&worst"
.endc
.end
