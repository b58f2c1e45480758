.subckt cacus_bias_fold vdda vssa vbn vbns vbnc vbpl vbplc

* vbpl, the loads' fixed line, from a copy of the reference
* the load gates, about 50 pF, and the diode filter the line; its noise reaches both loads alike
* the copy's cascode waits for vbnc, which is fed from vbpl, so a third of the copy has no cascode
* and starts the line; it puts the line about 4% above the reference and lets vbpl dip during start-up
Xcopy copy_source vbn vssa vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u  ; 1 uA, two reference fingers
Xcopycas vbpl vbnc copy_source vssa sg13_lv_nmos w=13.3u l=10u ng=2 as=4.5p ad=2.5p ps=27.96u pd=14.06u  ; reference cascode density
Xstartpl vbpl vbn vssa vssa sg13_lv_nmos w=6.25u l=10u as=2.125p ad=2.125p ps=13.18u pd=13.18u  ; 0.5 uA, one reference finger
Xdiodepl vbpl vbpl vdda vdda sg13_lv_pmos w=30u l=20u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  ; three fingers of the fixed load, 1 uA a square as the cmfb mirror

* vbns, replica of one sink unit
Xfeedns vbns vbpl vdda vdda sg13_lv_pmos w=30u l=20u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  ; 1.5 uA
Xunitns vbns vbns unit_source vssa sg13_lv_nmos w=28u l=42u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u  ; one fifteenth of a sink
Xdegns unit_source vssa vssa rppd w=0.97u l=123u  ; 33k, 50 mV

* start-up charge of the sink gates
* the charger stops once half a sink unit carries more than one diode finger, about two thirds
* of the unit's current, and the replica's own feed brings the line the rest of the way
Xcharger charge vbpl vdda vdda sg13_lv_pmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
Xswitch charge kick vbns vssa sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xpull kick vbpl vdda vdda sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 0.5 uA, one diode finger
Xdetect kick vbns detect_source vssa sg13_lv_nmos w=14u l=42u as=4.76p ad=4.76p ps=28.68u pd=28.68u  ; half a sink unit
Xdegdetect detect_source vssa vssa rppd w=0.5u l=127u  ; 66k, the unit's resistor at half its width

* vbnc, folding nodes at the sinks' saturation voltage, their degeneration drop and about 60 mV
* a sink unit fed nine tenths of its density sets the edge, the dense cascode replica and the resistor the rest
Xfeednc nc_diode vbpl vdda vdda sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 0.5 uA
Xcasnc nc_diode nc_diode nc_edge vssa sg13_lv_nmos w=2.5u l=24u as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; five times the cascodes' density
Xedgenc nc_edge vbns edge_source vssa sg13_lv_nmos w=10.4u l=42u as=3.536p ad=3.536p ps=21.48u pd=21.48u  ; 0.57 uA at the unit's density
Xdegedge edge_source vssa vssa rppd w=0.5u l=171u  ; the unit's drop at its own width
Xfiltnc nc_diode vbnc vssa rhigh w=0.5u l=34u  ; 100k
Xcapnc vbnc vssa cap_cmim w=20u l=20u  ; 0.6 pF

* vbplc, load cascodes, from a fixed load fed nine tenths of its density
Xedgepl pl_edge vbpl vdda vdda sg13_lv_pmos w=11.1u l=20u as=3.774p ad=3.774p ps=22.88u pd=22.88u  ; 0.56 uA at the loads' density
Xmarginpl pl_edge pl_source vssa rppd w=0.5u l=347u  ; 180k, about 90 mV
Xcaspl plc_diode plc_diode pl_source vdda sg13_lv_pmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; four times the cascodes' density
Xsinkplcas plc_diode vbnc sinkpl_drain vssa sg13_lv_nmos w=6.25u l=10u as=2.125p ad=2.125p ps=13.18u pd=13.18u  ; holds the finger at the reference's drain voltage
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
