.subckt cacus_cmfb vdda vssa outp outn vcm vcmfb vbn

* tails, one per input device
Xtail1 s1 vbn vssa vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u  ; 1 uA
Xtail2 s2 vbn vssa vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u
Xtail3 s3 vbn vssa vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u
Xtail4 s4 vbn vssa vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u

* input pairs, outputs against vcm
Xin1 x outp s1 vssa sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; wide, low vgs for the tail at slow_cold
Xin2 vcmfb vcm s2 vssa sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
Xin3 x outn s3 vssa sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
Xin4 vcmfb vcm s4 vssa sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* degeneration
* keeps the pairs linear with the outputs 150 mV apart, so the loop keeps its gain at full scale
Xdega s1 s2 vssa rhigh w=0.5u l=150u  ; 440k
Xdegb s3 s4 vssa rhigh w=0.5u l=150u

* mirror into vcmfb
Xmx x x vdda vdda sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; short, keeps the mirror pole far out
Xmy vcmfb x vdda vdda sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
Xw_s1 s1 vssa cparasitic c=1f
Xw_s2 s2 vssa cparasitic c=1f
Xw_s3 s3 vssa cparasitic c=1f
Xw_s4 s4 vssa cparasitic c=1f
Xw_x x vdda cparasitic c=2f
Xw_vcmfb vcmfb vdda cparasitic c=3f
.ends cacus_cmfb
