CACUS model characterization, comparator offset and clock-to-bit delay
.param period=244.140625n

Vdd vdda 0 {vdd}
Vss vssa 0 0

* clock through 50 ohm, 1 ns edges
Vclk ck 0 pulse(0 {vdd} 100n 1n 1n {period/2 - 1n} {period})
Rclk ck clk 50

* first-order mode; the v2 pair's inputs rest at vssa, where the second integrator clamps them
Vorder ord 0 0
Rorder ord order2 50

* differential input about the integrator's common mode, one step a clock
* the steps (source vstep) come from comparator_steps.sp, written beside the run
.include comparator_steps.sp
Einp inp cm step 0 0.5
Einn inn cm step 0 -0.5
Vcm cm 0 {0.52*vdd}

Xdut vdda vssa clk order2 inp inn vssa vssa q qb cacus_comparator

* the retiming flip-flops and their wire are the load, with dith low
Xretime vdda vssa clk order2 q qb vssa bs bsb dd ddb dump cacus_retime
Xw_q q vssa cparasitic c=2f
Xw_qb qb vssa cparasitic c=2f
Cbs bs 0 20f
Cbsb bsb 0 20f

.options method=gear reltol=1e-5 klu

* against a 0.2 ns step limit, 1 ns moved no delay by more than 7 ps at any corner and halved the run
.control
save v(clk) v(q) v(qb)
tran 10p 5.4u 0 1n
wrdata comparator.dat v(clk) v(q) v(qb)
.endc
.end
