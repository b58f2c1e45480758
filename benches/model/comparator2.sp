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
* the values (sources vstep1 and vstep2) and the run's length (stop) come from comparator2_steps.sp,
* written beside the run
.include comparator2_steps.sp
Einp inp cm step1 0 0.5
Einn inn cm step1 0 -0.5
Einp2 inp2 cm step2 0 0.5
Einn2 inn2 cm step2 0 -0.5
Vcm cm 0 {0.52*vdd}

Xdut vdda vssa clk order2 inp inn inp2 inn2 q qb cacus_comparator

* only the settled bit is read here, so each output carries 4 fF in place of the retiming flip-flops,
* which took three quarters of the run's work. With 4 fF the first-order deck's delays at inputs of 1 mV
* and more are within 10 ps of those with the flip-flops.
Cretime_q q 0 4f
Cretime_qb qb 0 4f
Xw_q q vssa cparasitic c=2f
Xw_qb qb vssa cparasitic c=2f

.options method=gear reltol=1e-5 klu

* with the flip-flops in the deck, a 1 ns step limit moved a decision at slow_cold by more than the
* 0.23 mV of the search's last bracket. With the capacitors, 1 ns gives every decision of the search
* that 0.2 ns gives at typical, slow_cold and fast_hot, in less than half the time.
.control
save v(clk) v(q) v(qb)
tran 10p $&stop 0 1n
wrdata comparator2.dat v(clk) v(q) v(qb)
.endc
.end
