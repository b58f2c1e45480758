.subckt cacus_bias_fold vdda vssa vbn vbns vbnc vbpl vbplc

* vbns, the folding sinks' line, a filtered copy of vbn
Xfilts vbn vbns vssa rppd w=0.5u l=0.5u  ; about 300 ohm, no filter of its own

* vbplc, integrator load cascodes, replica with its source 0.3 V below vdda
Xsinkplc plc_diode vbn vssa vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u  ; 1 uA
Xdiodeplc plc_diode plc_diode plc_source vdda sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xdropplc vdda plc_source vssa rppd w=0.5u l=48u b=5  ; 150k, 0.3 V at 2 uA
Xfiltplc plc_diode vbplc vssa rhigh w=0.5u l=34u  ; 100k
Xcapplc vdda vbplc cap_cmim w=20u l=20u  ; 0.6 pF

* vbpl, the loads' fixed line, not yet used by the loads
Xfiltpl plc_diode vbpl vssa rhigh w=0.5u l=34u  ; 100k

* vbnc, folding nodes at 0.2 V
Xmirrornc vbnc_diode plc_diode plc_source vdda sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1 uA, shares the 0.3 V drop
Xdiodenc vbnc_diode vbnc_diode vbnc_source vssa sg13_lv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; integrator cascode density
Xdropnc vbnc_source vssa vssa rppd w=0.5u l=44u b=7  ; 183k, 0.2 V at 1.1 uA
Xfiltnc vbnc_diode vbnc vssa rhigh w=0.5u l=34u  ; 100k
Xcapnc vbnc vssa cap_cmim w=20u l=20u  ; 0.6 pF

* wire loads
Xw_plc_diode plc_diode vdda cparasitic c=2f
Xw_plc_source plc_source vdda cparasitic c=2f
Xw_vbnc_diode vbnc_diode vssa cparasitic c=2f
Xw_vbnc_source vbnc_source vssa cparasitic c=2f
.ends cacus_bias_fold
