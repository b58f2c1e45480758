.subckt cacus_bias vdda vssa iref vbp vbpd vbpc vbpf vlow vbn vbns vbnc vbpl vbplc vcm
Xreference vssa iref vbnc vbn_gate vbn_gate vbn cacus_bias_reference
Xreplicas vdda vssa vbn vbnc vbp vbpd vbpc vbpf vlow vcm cacus_bias_replicas
Xfold vdda vssa vbn vbns vbnc vbpl vbplc cacus_bias_fold
.ends cacus_bias

* shift and gate are joined by the level above; the loop's own bench opens them
.subckt cacus_bias_reference vssa iref vbnc shift gate vbn

* reference, an nmos diode closed through a level shift
* the cascode holds the reference drain at the folding node voltage, which a plain diode cannot reach at fast_hot
* the level shift takes its current from iref, not vdda, so vbn cannot overshoot while vbnc is still low
Xrefcas iref vbnc ref_source vssa sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; integrator cascode density
Xref ref_source gate vssa vssa sg13_lv_nmos w=18.75u l=10u ng=3 as=4.5p ad=4.5p ps=26.44u pd=26.44u  ; 1.5 uA, same fingers as the folding sinks
Xshift iref iref shift vssa sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; narrow and long, lifts iref above the cascode
Xshiftsink shift shift vssa vssa sg13_lv_nmos w=6.25u l=10u as=2.125p ad=2.125p ps=13.18u pd=13.18u  ; one finger, 0.5 uA of iref
Xcapref iref vssa cap_cmim w=36u l=36u  ; second pole of the reference loop; the sink gates on vbn set the first
Xfiltn shift vbn vssa rhigh w=0.5u l=10u  ; 30k, the sink gates are the capacitor
Xcapn vbn vssa cap_cmim w=20u l=20u  ; local decoupling

* wire loads
Xw_iref iref vssa cparasitic c=2f
Xw_ref_source ref_source vssa cparasitic c=1f
Xw_shift shift vssa cparasitic c=2f
.ends cacus_bias_reference

.subckt cacus_bias_replicas vdda vssa vbn vbnc vbp vbpd vbpc vbpf vlow vcm

* vbp, replica of one v/i tail unit at 3 uA
Xsinkp vbp_sink vbn vssa vssa sg13_lv_nmos w=37.5u l=10u ng=6 as=9p ad=7.125p ps=52.88u pd=39.78u  ; 3 uA
Xcascp vbp_diode vbnc vbp_sink vssa sg13_lv_nmos w=30u l=10u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  ; holds the sink at the folding node voltage
Xdiodep vbp_diode vbp_diode vdda vdda sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; same as a tail unit
Xfiltp vbp_diode vbp vssa rhigh w=0.5u l=68u  ; 200k
Xcapp vdda vbp cap_cmim w=30u l=30u  ; 1.35 pF, corner near 400 kHz with the tail gates

* vbpd, replica of the dac's eight units at their full 8 uA
Xsinkpd vbpd_sink vbn vssa vssa sg13_lv_nmos w=100u l=10u ng=16 as=20.875p ad=19p ps=119.18u pd=106.08u  ; 8 uA
Xcascpd vbpd_diode vbnc vbpd_sink vssa sg13_lv_nmos w=80u l=10u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
Xdiodepd vbpd_diode vbpd_diode vdda vdda sg13_lv_pmos w=32u l=20u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; eight fingers of the 4/20 um unit, so its noise reaches the dac at a gain of one
Xfiltpd vbpd_diode vbpd vssa rhigh w=0.5u l=17u  ; 50k, its thermal noise reaches the dac current
Xcappd vdda vbpd cap_cmim w=30u l=30u  ; 1.35 pF

* vbpc, dac cascode replica with its source 0.3 V below vdda
* this sink has no cascode, because the branch starts vbnc and with it every cascoded sink
Xsinkpc vbpc_diode vbn vssa vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u  ; 1 uA
Xdiodepc vbpc_diode vbpc_diode vbpc_source vdda sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; dac cascode density, 8 um2 since its flicker noise reaches the dac current
Xdroppc vdda vbpc_source vssa rppd w=0.5u l=48u b=5  ; 150k, 0.3 V at 2 uA
Xfiltpc vbpc_diode vbpc vssa rhigh w=0.5u l=34u  ; 100k
Xcappc vdda vbpc cap_cmim w=20u l=20u  ; 0.6 pF

* vbpf, integrator 2's cascodes, on the same fixed 0.3 V drop
Xfiltpf vbpc_diode vbpf vssa rhigh w=0.5u l=34u  ; 100k
Xcappf vdda vbpf cap_cmim w=20u l=20u  ; 0.6 pF

* vlow, low level of the dac switch drivers, at vssa
Xlow vlow vssa vssa rppd w=0.5u l=0.5u  ; about 300 ohm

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
Xw_vbpc_source vbpc_source vdda cparasitic c=2f
Xw_vbp_sink vbp_sink vssa cparasitic c=1f
Xw_vbpd_sink vbpd_sink vssa cparasitic c=1f
.ends cacus_bias_replicas
