.subckt cacus_cmfb2 vdda vssa outp outn vcm vcmfb vbn order2

* tails, one per input device, off in first-order mode
Xtail1 s1 vbn e1 vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u  ; 1 uA
Xtail2 s2 vbn e2 vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u
Xtail3 s3 vbn e3 vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u
Xtail4 s4 vbn e4 vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u
Xen1 e1 order2 vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xen2 e2 order2 vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xen3 e3 order2 vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xen4 e4 order2 vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pairs, outputs against vcm
Xin1 x outp s1 vssa sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; low vgs for the tail at slow_cold
Xin2 vcmfb vcm s2 vssa sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
Xin3 x outn s3 vssa sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
Xin4 vcmfb vcm s4 vssa sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* degeneration, linear with the outputs 300 mV apart
Xdega s1 s2 vssa rhigh w=0.5u l=150u  ; 440k
Xdegb s3 s4 vssa rhigh w=0.5u l=150u

* mirror into vcmfb
Xmx x x vdda vdda sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; the loads' density, so vcmfb rests where they carry 2 uA
Xmy vcmfb x vdda vdda sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* loads off in first-order mode
Xoff vcmfb order2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
Xw_s1 s1 vssa cparasitic c=1f
Xw_s2 s2 vssa cparasitic c=1f
Xw_s3 s3 vssa cparasitic c=1f
Xw_s4 s4 vssa cparasitic c=1f
Xw_x x vdda cparasitic c=2f
Xw_vcmfb vcmfb vdda cparasitic c=3f
.ends cacus_cmfb2
