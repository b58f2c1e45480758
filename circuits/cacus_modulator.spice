.subckt cacus_modulator vdda vssa inp inn clk iref order2 dith bs bsb
Xbias vdda vssa iref vbp vbpd vbpc vbpf vlow vbn vbns vbnc vbpl vbplc vcm cacus_bias
Xcore vdda vssa inp inn bs bsb dd ddb dump foldp foldn vbp vbpd vbpc vlow cacus_core
Xint vdda vssa foldp foldn outp outn vcmfb vbns vbnc vbpl vbplc cacus_integrator
Xcmfb vdda vssa outp outn vcm vcmfb vbn cacus_cmfb
Xgm2 vdda vssa order2 outp outn ip2 in2 vbn cacus_gm2
Xint2 vdda vssa ip2 in2 outp2 outn2 vcmfb2 order2 vbn vbnc vbpf cacus_integrator2
Xcmfb2 vdda vssa outp2 outn2 vcm vcmfb2 vbn order2 cacus_cmfb2
Xcomp vdda vssa clk order2 outp outn outp2 outn2 q qb cacus_comparator
Xretime vdda vssa clk order2 q qb dith bs bsb dd ddb dump cacus_retime

* wire loads between blocks
Xw_foldp foldp vssa cparasitic c=10f
Xw_foldn foldn vssa cparasitic c=10f
Xw_outp outp vssa cparasitic c=8f
Xw_outn outn vssa cparasitic c=8f
Xw_vcmfb vcmfb vssa cparasitic c=4f
Xw_ip2 ip2 vssa cparasitic c=4f
Xw_in2 in2 vssa cparasitic c=4f
Xw_outp2 outp2 vssa cparasitic c=6f
Xw_outn2 outn2 vssa cparasitic c=6f
Xw_vcmfb2 vcmfb2 vssa cparasitic c=3f
Xw_order2 order2 vssa cparasitic c=10f
Xw_vbp vbp vssa cparasitic c=10f
Xw_vbpd vbpd vssa cparasitic c=10f
Xw_vbpc vbpc vssa cparasitic c=15f
Xw_vbn vbn vssa cparasitic c=15f
Xw_vbnc vbnc vssa cparasitic c=10f
Xw_vbns vbns vssa cparasitic c=10f
Xw_vbpl vbpl vssa cparasitic c=10f
Xw_vbplc vbplc vssa cparasitic c=10f
Xw_vbpf vbpf vssa cparasitic c=10f
Xw_vlow vlow vssa cparasitic c=10f
Xw_vcm vcm vssa cparasitic c=5f
Xw_q q vssa cparasitic c=2f
Xw_qb qb vssa cparasitic c=2f
Xw_bs bs vssa cparasitic c=5f
Xw_bsb bsb vssa cparasitic c=5f
Xw_dd dd vssa cparasitic c=5f
Xw_ddb ddb vssa cparasitic c=5f
Xw_dump dump vssa cparasitic c=5f
.ends cacus_modulator
