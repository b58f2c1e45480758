CACUS model characterization, comparator weight of v1 against v2 and offset with both pairs on
.param period=244.140625n

Vdd vdda 0 {vdd}
Vss vssa 0 0

* clock through 50 ohm, 1 ns edges
Vclk ck 0 pulse(0 {vdd} 100n 1n 1n {period/2 - 1n} {period})
Rclk ck clk 50

* second-order mode
Vorder ord 0 {vdd}
Rorder ord order2 50

* v1 and v2 about the integrators' common mode, one pair of values a clock
* the values (sources vstep1 and vstep2) come from comparator2_steps.sp, written beside the run
.include comparator2_steps.sp
Einp inp cm step1 0 0.5
Einn inn cm step1 0 -0.5
Einp2 inp2 cm step2 0 0.5
Einn2 inn2 cm step2 0 -0.5
Vcm cm 0 {0.52*vdd}

Xdut vdda vssa clk order2 inp inn inp2 inn2 q qb cacus_comparator

* the retiming flip-flops and their wire are the load, with dith low
Xretime vdda vssa clk order2 q qb vssa bs bsb dd ddb dump cacus_retime
Xw_q q vssa cparasitic c=2f
Xw_qb qb vssa cparasitic c=2f
Cbs bs 0 20f
Cbsb bsb 0 20f

.options method=gear reltol=1e-5 klu

* a 1 ns step limit halved the run's time, but at slow_cold it moved a decision by more than the
* 0.23 mV of the search's last bracket, so the step stays at 0.2 ns
.control
save v(clk) v(q) v(qb)
tran 10p 3.45u 0 200p
wrdata comparator2.dat v(clk) v(q) v(qb)
.endc
.end
