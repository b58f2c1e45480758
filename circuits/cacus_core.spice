.subckt cacus_core vdda vssa inp inn d db foldp foldn vbp vbpd vbpc
Xvi vdda inp inn foldp foldn vbp cacus_vi
Xdac vdda vssa d db foldp foldn vbpd vbpc cacus_dac
.ends cacus_core
