CACUS model characterization, retimed dac drive
.param period=244.140625n first_edge=100n order2=1 q_delay=1n q_walk=0

* supplies; the retiming block has its own, so that its current can be read
Vdd vdda 0 {vdd}
Vddr vdd_retime 0 {vdd}
Vss vssa 0 0
Iref 0 iref dc 2u
Rref iref 0 10meg

* clock, mode and dither from the logic through 50 ohm; dith moves 2 ns after each rising clock edge
Vclk clk_source 0 pulse(0 {vdd} {first_edge} 1n 1n {period/2 - 1n} {period})
Rclk clk_source clk 50
Vorder order2_source 0 {order2*vdd}
Rorder order2_source order2 50
Vdith dith_source 0 pulse(0 {vdd} {first_edge + 2n} 1n 1n {period - 1n} {2*period})
Rdith dith_source dith 50

* decisions, one a clock and alternating, q_delay after the clock edge; q_walk makes each one
* later than the one before, so that one run steps across the capture limit
* setb or resetb falls as the strongarm decides and rises again in its reset phase
Vsetb setb 0 pulse({vdd} 0 {first_edge + q_delay} 50p 50p 60n {2*(period + q_walk)})
Vresetb resetb 0 pulse({vdd} 0 {first_edge + q_delay + period + q_walk} 50p 50p 60n {2*(period + q_walk)})

* a nand sr latch of the comparator's sizes drives q and qb
Xsetp q setb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsetfp q qb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsetfn q qb stackq vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsetn stackq setb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xresetp qb resetb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xresetfp qb q vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xresetfn qb q stackqb vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xresetn stackqb resetb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

Xdut vdd_retime vssa clk order2 q qb dith bs bsb dd ddb dump cacus_retime

* loads as in the modulator: the core's drivers, the decimator input and the wires
* the folding nodes are held at their 0.2 V, since only the drivers' gates matter here
Vinp inp 0 0.3
Vinn inn 0 0.3
Xbias vdda vssa iref vbp vbpd vbpc vbpf vlow vbn vbns vbnc vbpl vbplc vcm cacus_bias
Xcore vdda vssa inp inn bs bsb dd ddb dump foldp foldn vbp vbpd vbpc vlow cacus_core
Vfoldp foldp 0 0.2
Vfoldn foldn 0 0.2
Cbs bs 0 10f
Cbsb bsb 0 10f
Xw_q q vssa cparasitic c=2f
Xw_qb qb vssa cparasitic c=2f
Xw_bs bs vssa cparasitic c=5f
Xw_bsb bsb vssa cparasitic c=5f
Xw_dd dd vssa cparasitic c=5f
Xw_ddb ddb vssa cparasitic c=5f
Xw_dump dump vssa cparasitic c=5f

* at the default tolerance a clock edge can stop the transient with a time step too small, as in the
* modulator deck
.options method=gear reltol=1e-5 klu

.control
save v(vdda) v(clk) v(q) v(bs) v(bsb) v(dd) v(ddb) v(dump) v(xdut.clkd) i(vddr)
set walk_clocks = 16

* delays, with each decision early and the dither moving every clock
* the run ends 170 ns after the fourth rising edge, the last one measured
tran 20p 1u 0 2n
meas tran supply find v(vdda) at=1n
let vh = supply/2
meas tran edge when v(clk)=$&vh rise=4
meas tran clkd when v(xdut.clkd)=$&vh rise=1 td=$&edge
meas tran bit when v(bs)=v(bsb) cross=1 td=$&clkd
meas tran dither when v(dd)=v(ddb) cross=1 td=$&clkd
let clkd_ns = 1e9*(clkd - edge)
let flipflop_ns = 1e9*(bit - clkd)
let dither_skew_ns = 1e9*(dither - bit)
echo "clkd_ns = $&clkd_ns"
echo "flipflop_ns = $&flipflop_ns"
echo "dither_skew_ns = $&dither_skew_ns"

* capture limit in first-order mode, in a coarse walk of 250 ps steps from 2.5 ns ahead of clkd,
* then a fine walk of 25 ps steps from the last decision that the coarse walk saw taken
* a decision that the flip-flop misses leaves the previous bit, so bs then reads the opposite of q
* the limit is the arrival of the last decision taken before the first one missed; q rising and
* q falling alternate, so it holds for the slower of the two to within two steps
* each walk ends 70 ns after its last clock's bit is read
let walk_start = clkd - edge - 2.5e-9
set walk_start = "$&walk_start"
set walk_step = 250e-12
alterparam order2=0
foreach walk coarse fine
  alterparam q_delay = $walk_start
  alterparam q_walk = $walk_step
  reset
  tran 20p 3.95u 0 2n
  meas tran supply find v(vdda) at=1n
  let vh = supply/2
  let clock = 0
  let taken = 0
  let first_miss = -1
  let capture = 0
  while clock lt $walk_clocks
    let count = clock + 1
    meas tran edge when v(clk)=$&vh rise=$&count
    let sample = edge + 120e-9
    meas tran bit_level find v(bs) at=$&sample
    meas tran q_level find v(q) at=$&sample
    if first_miss lt 0
      if (bit_level - vh)*(q_level - vh) gt 0
        let taken = taken + 1
        meas tran arrival when v(q)=$&vh cross=1 td=$&edge
        let capture = arrival - edge
      else
        let first_miss = clock
      end
    end
    let clock = clock + 1
  end
  let walk_start = $walk_start + (taken - 1)*$walk_step
  set walk_start = "$&walk_start"
  set walk_step = 25e-12
end
echo "capture_taken = $&taken"
echo "capture_first_miss = $&first_miss"

* the dither unit is dumped in first-order mode, and the block draws its own current with a new bit every clock
meas tran edge when v(clk)=$&vh rise=2
let stop = edge + 4*244.140625e-9
meas tran retime_supply avg i(vddr) from=$&edge to=$&stop
let retime_idd_ua = -1e6*retime_supply
echo "retime_idd_ua = $&retime_idd_ua"
meas tran dd_v max v(dd) from=$&edge to=$&stop
meas tran ddb_v max v(ddb) from=$&edge to=$&stop
meas tran dump_v min v(dump) from=$&edge to=$&stop
echo "dd_max_v = $&dd_v"
echo "ddb_max_v = $&ddb_v"
echo "dump_min_v = $&dump_v"

* no figure unless the fine walk starts with a decision taken and ends past the limit
if taken gt 0 and first_miss gt 0
  let capture_ns = 1e9*capture
  echo "capture_ns = $&capture_ns"
end
.endc
.end
