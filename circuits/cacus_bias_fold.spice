.subckt cacus_bias_fold vdda vssa vbn vbns vbnc vbpl vbplc

* vbpl, the loads' fixed line, from a copy of the reference
* the load gates, about 50 pF, and the diode filter the line near 50 kHz; its noise reaches both loads alike
Xcopy copy_source vbn vssa vssa sg13_lv_nmos w=18.75u l=10u ng=3 as=4.5p ad=4.5p ps=26.44u pd=26.44u  ; 1.5 uA, the reference's own device
Xcopycas vbpl vbnc copy_source vssa sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; reference cascode density
Xdiodepl vbpl vbpl vdda vdda sg13_lv_pmos w=30u l=20u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  ; three fingers of the fixed load, 1 uA a square as the cmfb mirror

* vbns, replica of one sink unit
Xfeedns vbns vbpl vdda vdda sg13_lv_pmos w=30u l=20u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  ; 1.5 uA
Xunitns vbns vbns unit_source vssa sg13_lv_nmos w=28u l=42u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u  ; one fifteenth of a sink
Xdegns unit_source vssa vssa rppd w=0.97u l=123u  ; 33k, 50 mV

* start-up charge of the sink gates
* the charger stops when a copy of the sink unit passes 90% of its current, since after that
* the replica alone settles the 150 pF of sink gate within about 10 us and cannot overshoot
Xcharger charge vbpl vdda vdda sg13_lv_pmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  ; about 15 uA
Xswitch charge kick vbns vssa sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xpull kick vbpl vdda vdda sg13_lv_pmos w=27u l=20u ng=3 as=6.48p ad=6.48p ps=37.44u pd=37.44u  ; 1.35 uA, nine tenths of a unit
Xdetect kick vbns detect_source vssa sg13_lv_nmos w=28u l=42u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u  ; one sink unit
Xdegdetect detect_source vssa vssa rppd w=0.97u l=123u

* vbnc, folding nodes at the sink's saturation voltage, its degeneration drop and about 60 mV
* a sink unit fed nine tenths of its current sits at 0.58 of its saturation voltage at every corner;
* the dense cascode replica adds a drop that grows with temperature and the resistor the rest
Xfeednc nc_diode vbpl vdda vdda sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 0.5 uA
Xcasnc nc_diode nc_diode nc_edge vssa sg13_lv_nmos w=2.5u l=24u as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; five times the cascodes' density
Xedgenc nc_edge vbns edge_source vssa sg13_lv_nmos w=10.4u l=42u as=3.536p ad=3.536p ps=21.48u pd=21.48u  ; 0.56 uA when saturated
Xdegedge edge_source vssa vssa rppd w=0.5u l=171u  ; the unit's drop at its own width
Xfiltnc nc_diode vbnc vssa rhigh w=0.5u l=34u  ; 100k
Xcapnc vbnc vssa cap_cmim w=20u l=20u  ; 0.6 pF

* vbplc, load cascodes, from a fixed load fed nine tenths of its current
Xedgepl pl_edge vbpl vdda vdda sg13_lv_pmos w=11.1u l=20u as=3.774p ad=3.774p ps=22.88u pd=22.88u  ; 0.56 uA when saturated
Xmarginpl pl_edge pl_source vssa rppd w=0.5u l=216u  ; 112k
Xcaspl plc_diode plc_diode pl_source vdda sg13_lv_pmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; four times the cascodes' density
Xsinkplcas plc_diode vbnc sinkpl_drain vssa sg13_lv_nmos w=6.25u l=10u as=2.125p ad=2.125p ps=13.18u pd=13.18u  ; holds the finger at the copy's drain voltage
Xsinkpl sinkpl_drain vbn vssa vssa sg13_lv_nmos w=6.25u l=10u as=2.125p ad=2.125p ps=13.18u pd=13.18u  ; 0.5 uA, one reference finger
Xfiltplc plc_diode vbplc vssa rhigh w=0.5u l=34u  ; 100k
Xcapplc vdda vbplc cap_cmim w=20u l=20u  ; 0.6 pF

* wire loads
Xw_copy_source copy_source vssa cparasitic c=1f
Xw_unit_source unit_source vssa cparasitic c=1f
Xw_charge charge vdda cparasitic c=2f
Xw_kick kick vssa cparasitic c=2f
Xw_detect_source detect_source vssa cparasitic c=1f
Xw_nc_diode nc_diode vssa cparasitic c=2f
Xw_nc_edge nc_edge vssa cparasitic c=1f
Xw_edge_source edge_source vssa cparasitic c=1f
Xw_pl_edge pl_edge vdda cparasitic c=1f
Xw_pl_source pl_source vdda cparasitic c=1f
Xw_plc_diode plc_diode vssa cparasitic c=2f
Xw_sinkpl_drain sinkpl_drain vssa cparasitic c=1f
.ends cacus_bias_fold
