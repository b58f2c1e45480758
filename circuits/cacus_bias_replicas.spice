.subckt cacus_bias_replicas vdda vssa vbn vbnc vbp vbpd vbpc vbpf vlow vcm

* vbp, replica of one v/i tail unit at 3 uA
Xsinkp vbp_sink vbn vssa vssa sg13_lv_nmos w=37.5u l=10u ng=6 as=9p ad=7.125p ps=52.88u pd=39.78u  ; 3 uA
Xcascp vbp_diode vbnc vbp_sink vssa sg13_lv_nmos w=30u l=10u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  ; holds the sink at the folding node voltage
Xdiodep vbp_diode vbp_diode vdda vdda sg13_lv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; same as a tail unit
Xfiltp vbp_diode vbp vssa rhigh w=0.5u l=68u  ; 200k
Xcapp vdda vbp cap_cmim w=30u l=30u  ; 1.35 pF, corner near 400 kHz with the tail gates

* vbpd, replica of the dac's eight units at their full 8 uA
Xsinkpd vbpd_sink vbn vssa vssa sg13_lv_nmos w=100u l=10u ng=16 as=20.875p ad=19p ps=119.18u pd=106.08u  ; 8 uA
Xcascpd vbpd_diode vbnc vbpd_sink vssa sg13_lv_nmos w=80u l=10u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
Xdiodepd vbpd_diode vbpd_diode vdda vdda sg13_lv_pmos w=32u l=20u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; eight fingers of the 4/20 um unit, so its noise reaches the dac at a gain of one
Xfiltpd vbpd_diode vbpd vssa rhigh w=0.5u l=17u  ; 50k, its thermal noise reaches the dac current
Xcappd vdda vbpd cap_cmim w=30u l=30u  ; 1.35 pF

* vbpc, a dac unit's replica diode over a drop, so the units keep their vdsat plus about 55 mV
* a diode narrower than a unit adds a part that follows the units' overdrive, since the drop alone left 11 mV of spread over the corners
Xsinkpc vbpc_diode vbn vssa vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u  ; 1 uA
Xdiodepc vbpc_gate vbpc_gate vdda vdda sg13_lv_pmos w=3.5u l=20u as=1.19p ad=1.19p ps=7.68u pd=7.68u  ; the unit's l, 0.875 of its w
Xdroppc vbpc_gate vbpc_diode vssa rppd w=0.5u l=42u b=5  ; 131k, 0.13 V at 1 uA
Xfiltpc vbpc_diode vbpc vssa rhigh w=0.5u l=34u  ; 100k
Xcappc vdda vbpc cap_cmim w=20u l=20u  ; 0.6 pF

* vbpf, integrator 2's cascodes, replica with its source a fixed 0.26 V below vdda
Xsinkpf vbpf_diode vbn vssa vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u  ; 1 uA
Xdiodepf vbpf_diode vbpf_diode vbpf_source vdda sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xdroppf vdda vbpf_source vssa rppd w=0.5u l=46u b=10  ; 262k, splits the room between integrator 2's loads and cascodes at v2 of 0.14 V
Xfiltpf vbpf_diode vbpf vssa rhigh w=0.5u l=34u  ; 100k
Xcappf vdda vbpf cap_cmim w=20u l=20u  ; 0.6 pF

* vlow, a flipped follower from a folding node replica, one nmos drop below it
* where the drop exceeds the folding node the loop drives the clamp fully on and vlow rests at vssa
Xsourcelow low_drive vbpd vdda vdda sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 0.125 uA
Xfoldlow low_drive vbnc low_fold vssa sg13_lv_nmos w=2.5u l=10u as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; half the cascodes' density offsets its narrow-width threshold, so its source sits on the folding node
Xdroplow low_fold low_fold vlow vssa sg13_lv_nmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; weak inversion, so its drop falls from slow_cold to fast_hot as the switches' vsg does
Xshiftlow vdda low_drive low_gate vssa sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; holds low_drive above the clamp's gate so the replica cascode stays saturated
Xsinklow low_gate vbn vssa vssa sg13_lv_nmos w=1.5625u l=10u as=0.53p ad=0.53p ps=4.26u pd=4.26u  ; 0.125 uA
Xclamplow vlow low_gate vssa vssa sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; long, so its gate keeps the follower's sink saturated at fast_hot
Xcaplow vlow vssa cap_cmim w=30u l=30u  ; 1.35 pF against the drivers' turn-on charge
Xcapdrive low_drive vssa cap_cmim w=26u l=26u  ; 1 pF, the loop's dominant pole, without which vlow cycles about 1 us apart

* vcm, 13 of 25 equal units
Xdiv1 vdda tap1 vssa rhigh w=0.5u l=34u  ; 100k units, 0.5 uA
Xdiv2 tap1 tap2 vssa rhigh w=0.5u l=34u
Xdiv3 tap2 tap3 vssa rhigh w=0.5u l=34u
Xdiv4 tap3 tap4 vssa rhigh w=0.5u l=34u
Xdiv5 tap4 tap5 vssa rhigh w=0.5u l=34u
Xdiv6 tap5 tap6 vssa rhigh w=0.5u l=34u
Xdiv7 tap6 tap7 vssa rhigh w=0.5u l=34u
Xdiv8 tap7 tap8 vssa rhigh w=0.5u l=34u
Xdiv9 tap8 tap9 vssa rhigh w=0.5u l=34u
Xdiv10 tap9 tap10 vssa rhigh w=0.5u l=34u
Xdiv11 tap10 tap11 vssa rhigh w=0.5u l=34u
Xdiv12 tap11 vcm vssa rhigh w=0.5u l=34u
Xdiv13 vcm tap13 vssa rhigh w=0.5u l=34u
Xdiv14 tap13 tap14 vssa rhigh w=0.5u l=34u
Xdiv15 tap14 tap15 vssa rhigh w=0.5u l=34u
Xdiv16 tap15 tap16 vssa rhigh w=0.5u l=34u
Xdiv17 tap16 tap17 vssa rhigh w=0.5u l=34u
Xdiv18 tap17 tap18 vssa rhigh w=0.5u l=34u
Xdiv19 tap18 tap19 vssa rhigh w=0.5u l=34u
Xdiv20 tap19 tap20 vssa rhigh w=0.5u l=34u
Xdiv21 tap20 tap21 vssa rhigh w=0.5u l=34u
Xdiv22 tap21 tap22 vssa rhigh w=0.5u l=34u
Xdiv23 tap22 tap23 vssa rhigh w=0.5u l=34u
Xdiv24 tap23 tap24 vssa rhigh w=0.5u l=34u
Xdiv25 tap24 vssa vssa rhigh w=0.5u l=34u
Xcapcm vcm vssa cap_cmim w=20u l=20u  ; 0.6 pF

* wire loads
Xw_vbp_diode vbp_diode vdda cparasitic c=2f
Xw_vbpd_diode vbpd_diode vdda cparasitic c=2f
Xw_vbpc_diode vbpc_diode vdda cparasitic c=2f
Xw_vbpc_gate vbpc_gate vdda cparasitic c=2f
Xw_vbpf_diode vbpf_diode vdda cparasitic c=2f
Xw_vbpf_source vbpf_source vdda cparasitic c=2f
Xw_low_drive low_drive vssa cparasitic c=2f
Xw_low_fold low_fold vssa cparasitic c=2f
Xw_low_gate low_gate vssa cparasitic c=2f
Xw_vbp_sink vbp_sink vssa cparasitic c=1f
Xw_vbpd_sink vbpd_sink vssa cparasitic c=1f
.ends cacus_bias_replicas
