.subckt cacus_integrator vdda vssa foldp foldn outp outn vcmfb vbns vbnc vbpl vbplc

* folding sinks, fifteen units of the vbns replica with their resistors
Xsinkp foldp vbns sinkp vssa sg13_lv_nmos w=420u l=42u ng=30 as=84p ad=79.8p ps=460u pd=431.4u  ; 23 uA, 17640 um2 for offset
Xsinkn foldn vbns sinkn vssa sg13_lv_nmos w=420u l=42u ng=30 as=84p ad=79.8p ps=460u pd=431.4u
Xsinkdegp sinkp vssa vssa rppd w=14.55u l=123u  ; 2.2k, 50 mV, 1790 um2 for offset
Xsinkdegn sinkn vssa vssa rppd w=14.55u l=123u

* nmos cascodes
Xcasp outp vbnc foldp vssa sg13_lv_nmos w=100u l=10u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; 11 uA at gm/Id 18, long l for output resistance
Xcasn outn vbnc foldn vssa sg13_lv_nmos w=100u l=10u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* pmos loads, a fixed part on vbpl and a part on vcmfb
Xloadp dp vbpl vdda vdda sg13_lv_pmos w=170u l=20u ng=17 as=33.8p ad=33.8p ps=186.8u pd=186.8u  ; 8.5 uA, 3400 um2 for offset
Xloadn dn vbpl vdda vdda sg13_lv_pmos w=170u l=20u ng=17 as=33.8p ad=33.8p ps=186.8u pd=186.8u
Xloadcmp dp vcmfb vdda vdda sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; 2.2 uA at the cmfb mirror's density
Xloadcmn dn vcmfb vdda vdda sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
Xlcasp outp vbplc dp vdda sg13_lv_pmos w=56u l=1u ng=4 as=14.84p ad=10.64p ps=86.12u pd=57.52u  ; gm/Id 20, for a low saturation voltage
Xlcasn outn vbplc dn vdda sg13_lv_pmos w=56u l=1u ng=4 as=14.84p ad=10.64p ps=86.12u pd=57.52u

* integrating capacitor, anti-parallel halves
Xcinta outp outn cap_cmim w=57.9u l=57.9u  ; 3350 um2, 5 pF
Xcintb outn outp cap_cmim w=57.9u l=57.9u

* common-mode compensation
* these return to vcmfb, not to a rail, since caps to a rail leave the common-mode loop with no phase margin
* the resistors move the right-half-plane zero of the vcmfb part out past the crossover
* the resistors carry the loads' names, so that the noise bench's post counts them with the loads
Xccp vcmfb ccp cap_cmim w=40u l=40u  ; 2.4 pF, sets the loop bandwidth
Xccn vcmfb ccn cap_cmim w=40u l=40u
Xloadzerop ccp outp vssa rhigh w=0.5u l=8.5u  ; 25k, near 1/gm of the vcmfb part
Xloadzeron ccn outn vssa rhigh w=0.5u l=8.5u

* wire loads
Xw_foldp foldp vssa cparasitic c=5f
Xw_foldn foldn vssa cparasitic c=5f
Xw_sinkp sinkp vssa cparasitic c=3f
Xw_sinkn sinkn vssa cparasitic c=3f
Xw_ccp ccp vssa cparasitic c=1f
Xw_ccn ccn vssa cparasitic c=1f
Xw_dp dp vdda cparasitic c=2f
Xw_dn dn vdda cparasitic c=2f
Xw_outp outp vssa cparasitic c=5f
Xw_outn outn vssa cparasitic c=5f
Xw_vcmfb vcmfb vdda cparasitic c=4f
.ends cacus_integrator
