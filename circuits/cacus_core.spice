.subckt cacus_core vdda vssa inp inn d db dd ddb dump foldp foldn vbp vbpd vbpc vlow
Xvi vdda inp inn foldp foldn vbp cacus_vi
Xdac vdda vssa d db dd ddb dump foldp foldn vbpd vbpc vlow cacus_dac
.ends cacus_core
