.subckt cacus_gm2 vdda vssa order2 outp outn ip2 in2 vbn

* tails, one a side, off in first-order mode
Xtailp sp vbn enp vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u  ; 1 uA, two folding sink fingers
Xtailn sn vbn enn vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u
Xenp enp order2 vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; a few mV at 1 uA
Xenn enn order2 vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pair; outp draws from in2, so v2 rises with v1
Xinp in2 outp sp vssa sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; low vgs, the tail keeps 0.22 V or more at slow_cold
Xinn ip2 outn sn vssa sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* degeneration sets gm2 near 2 uS
* rppd, because rhigh's -2300 ppm/K and 25% corners would move g2 out of 0.2 to 0.3
Xdeg sp sn vssa rppd w=0.5u l=92u b=19  ; 905k

* wire loads
Xw_sp sp vssa cparasitic c=3f
Xw_sn sn vssa cparasitic c=3f
Xw_ip2 ip2 vssa cparasitic c=3f
Xw_in2 in2 vssa cparasitic c=3f
.ends cacus_gm2
