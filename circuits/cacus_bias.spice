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
