.subckt cacus_comparator vdda vssa clk order2 inp inn inp2 inn2 q qb

* clock buffer
Xbuf1p clkb clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small load on the clock pin
Xbuf1n clkb clk vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbuf2p clkbuf clkb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives tail and resets
Xbuf2n clkbuf clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clocked tail and input pair
Xtail tail clkbuf vssa vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak, slows the output sag
Xinp drainp inp tail vssa sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.17p ps=2.68u pd=1.34u  ; small gate for kickback, vth 0.35 V at slow_cold
Xinn drainn inn tail vssa sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.17p ps=2.68u pd=1.34u

* v2 pair on its own tail
* each v2 device shares its drain diffusion with the v1 device beside it, so drainp and drainn
* keep the junction area of one drain and the first-order decision keeps its time
Xtail2 tail2 clk2 vssa vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinp2 drainp inp2 tail2 vssa sg13_lv_nmos w=1.2u l=0.5u as=0.408p ad=0.204p ps=3.08u pd=1.54u  ; weight of v1 near 1.0, since tail2's clock comes through the pass gate
Xinn2 drainn inn2 tail2 vssa sg13_lv_nmos w=1.2u l=0.5u as=0.408p ad=0.204p ps=3.08u pd=1.54u

* v2 tail clock, passed from clkbuf in second-order mode and held at vssa in first-order mode
* a gate of its own would drive the lighter tail earlier than clkbuf and weigh v2 about 30% above v1
Xmodep order2b order2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmoden order2b order2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpassn clk2 order2 clkbuf vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpassp clk2 order2b clkbuf vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xhold2 clk2 order2b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* regenerative pairs; setb falls when inp wins
* l=0.5u keeps vthn + vthp near 0.8 V at slow_cold. with short channels both outputs sag to the nand threshold and q = qb = 1 for nanoseconds.
Xcrossnp setb resetb drainp vssa sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcrossnn resetb setb drainn vssa sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcrosspp setb resetb vdda vdda sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcrosspn resetb setb vdda vdda sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge
Xresetsp setb clkbuf vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xresetsn resetb clkbuf vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xresetdp drainp clkbuf vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xresetdn drainn clkbuf vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nand sr latch
* setb and resetb drive the bottom of each stack, where the gate sees the same bias in either state; on top they gave millivolts of hysteresis
Xsetp q setb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsetfp q qb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsetfn q qb stackq vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsetn stackq setb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; strong stack, low input threshold
Xresetp qb resetb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xresetfp qb q vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xresetfn qb q stackqb vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xresetn stackqb resetb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
Xw_clkb clkb vssa cparasitic c=1f
Xw_clkbuf clkbuf vssa cparasitic c=3f
Xw_tail tail vssa cparasitic c=1f
Xw_tail2 tail2 vssa cparasitic c=1f
Xw_clk2 clk2 vssa cparasitic c=1f
Xw_drainp drainp vssa cparasitic c=1f
Xw_drainn drainn vssa cparasitic c=1f
Xw_setb setb vssa cparasitic c=2f
Xw_resetb resetb vssa cparasitic c=2f
.ends cacus_comparator
