.subckt cacus_integrator vdda vssa foldp foldn outp outn vcmfb vbns vbnc vbpl vbplc

* folding sinks, three in series
* each sink is a stack of the reference's 6.25/10 um fingers, so it keeps the mirror ratio
* that a longer l would lose, with nine times the gate area for offset
Xsinkp1 sinkp1 vbns vssa vssa sg13_lv_nmos w=900u l=10u ng=144 as=172.9p ad=171p ps=967.8u pd=954.7u  ; 23 uA, 27000 um2 a sink
Xsinkp2 sinkp2 vbns sinkp1 vssa sg13_lv_nmos w=900u l=10u ng=144 as=172.9p ad=171p ps=967.8u pd=954.7u
Xsinkp3 foldp vbns sinkp2 vssa sg13_lv_nmos w=900u l=10u ng=144 as=172.9p ad=171p ps=967.8u pd=954.7u
Xsinkn1 sinkn1 vbns vssa vssa sg13_lv_nmos w=900u l=10u ng=144 as=172.9p ad=171p ps=967.8u pd=954.7u
Xsinkn2 sinkn2 vbns sinkn1 vssa sg13_lv_nmos w=900u l=10u ng=144 as=172.9p ad=171p ps=967.8u pd=954.7u
Xsinkn3 foldn vbns sinkn2 vssa sg13_lv_nmos w=900u l=10u ng=144 as=172.9p ad=171p ps=967.8u pd=954.7u

* nmos cascodes
Xcasp outp vbnc foldp vssa sg13_lv_nmos w=100u l=10u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; 10 uA in weak inversion, long l for output resistance
Xcasn outn vbnc foldn vssa sg13_lv_nmos w=100u l=10u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* pmos loads
Xloadp dp vcmfb vdda vdda sg13_lv_pmos w=110u l=10u ng=11 as=22.4p ad=22.4p ps=124.5u pd=124.5u  ; 10 uA, 1100 um2 for flicker
Xloadn dn vcmfb vdda vdda sg13_lv_pmos w=110u l=10u ng=11 as=22.4p ad=22.4p ps=124.5u pd=124.5u
Xlcasp outp vbplc dp vdda sg13_lv_pmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u  ; denser than the dac cascode, lifts dp
Xlcasn outn vbplc dn vdda sg13_lv_pmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

* integrating capacitor, anti-parallel halves
Xcinta outp outn cap_cmim w=57.9u l=57.9u  ; 3350 um2, 5 pF
Xcintb outn outp cap_cmim w=57.9u l=57.9u

* common-mode compensation
* these return to vcmfb, not to a rail, because the load gates put about 18 pF on vcmfb
* and caps to a rail leave the common-mode loop with no phase margin
Xccp vcmfb outp cap_cmim w=28.3u l=28.3u  ; 1.2 pF, sets the loop bandwidth
Xccn vcmfb outn cap_cmim w=28.3u l=28.3u

* wire loads
Xw_foldp foldp vssa cparasitic c=5f
Xw_foldn foldn vssa cparasitic c=5f
Xw_sinkp1 sinkp1 vssa cparasitic c=3f
Xw_sinkp2 sinkp2 vssa cparasitic c=3f
Xw_sinkn1 sinkn1 vssa cparasitic c=3f
Xw_sinkn2 sinkn2 vssa cparasitic c=3f
Xw_dp dp vdda cparasitic c=2f
Xw_dn dn vdda cparasitic c=2f
Xw_outp outp vssa cparasitic c=5f
Xw_outn outn vssa cparasitic c=5f
Xw_vcmfb vcmfb vdda cparasitic c=4f
.ends cacus_integrator
