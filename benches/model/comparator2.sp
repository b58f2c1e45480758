CACUS model characterization, comparator weight of v1 against v2 and offset with both pairs on
.param period=244.140625n

Vdd vdda 0 {vdd}
Vss vssa 0 0

* clock through 50 ohm, 1 ns edges, written as a pwl so that its corners fix the time steps: every
* 0.2 ns through the decision and the precharge, every 0.5 ns through clkd and the flip-flops
Vclk ck 0 pwl(0 0 1n {vdd}
+ 1.2n {vdd} 1.4n {vdd} 1.6n {vdd} 1.8n {vdd} 2n {vdd} 2.2n {vdd} 2.4n {vdd} 2.6n {vdd} 2.8n {vdd} 3n {vdd} 3.2n {vdd} 3.4n {vdd}
+ 3.6n {vdd} 3.8n {vdd} 4n {vdd} 4.2n {vdd} 4.4n {vdd} 4.6n {vdd} 4.8n {vdd} 5n {vdd} 5.2n {vdd} 5.4n {vdd} 5.6n {vdd} 5.8n {vdd} 6n {vdd}
+ 6.5n {vdd} 7n {vdd} 7.5n {vdd} 8n {vdd} 8.5n {vdd} 9n {vdd} 9.5n {vdd} 10n {vdd} 10.5n {vdd} 11n {vdd} 11.5n {vdd} 12n {vdd} 12.5n {vdd} 13n {vdd} 13.5n {vdd} 14n {vdd} 14.5n {vdd} 15n {vdd}
+ 122.0703125n {vdd} 123.0703125n 0
+ 123.2703125n 0 123.4703125n 0 123.6703125n 0 123.8703125n 0 124.0703125n 0 124.2703125n 0 124.4703125n 0 124.6703125n 0 124.8703125n 0 125.0703125n 0
+ 125.2703125n 0 125.4703125n 0 125.6703125n 0 125.8703125n 0 126.0703125n 0 126.2703125n 0 126.4703125n 0 126.6703125n 0 126.8703125n 0 127.0703125n 0
+ 242.140625n 0 242.340625n 0 242.540625n 0 242.740625n 0 242.940625n 0 243.140625n 0 243.340625n 0 243.540625n 0 243.740625n 0 243.940625n 0 244.140625n 0) td=100n r=0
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

* the retiming flip-flops and their wire are the load, with dith low
Xretime vdda vssa clk order2 q qb vssa bs bsb dd ddb dump cacus_retime
Xw_q q vssa cparasitic c=2f
Xw_qb qb vssa cparasitic c=2f
Cbs bs 0 20f
Cbsb bsb 0 20f

.options method=gear reltol=1e-5 klu

* a plain 1 ns step limit moved decisions by a fine step or more (at slow_cold in a bisection search, at
* typical in this one), and 0.2 ns everywhere took about 1.5 times as long as these corners with 1 ns between
.control
save v(clk) v(q) v(qb)
tran 10p $&stop 0 1n
wrdata comparator2.dat v(clk) v(q) v(qb)
.endc
.end
