.subckt cacus_vi vdda inp inn foldp foldn vbp

* tail, six units of 3 uA
Xtail1 s vbp vdda vdda sg13_lv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; w/l 4, vdsat 0.13 V at slow_cold
Xtail2 s vbp vdda vdda sg13_lv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xtail3 s vbp vdda vdda sg13_lv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xtail4 s vbp vdda vdda sg13_lv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xtail5 s vbp vdda vdda sg13_lv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xtail6 s vbp vdda vdda sg13_lv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* main pair, well on the common source
Xmp1 foldp inn s s sg13_lv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; w/l 4 sets gm near 57 uS, 400 um2 for flicker
Xmp2 foldp inn s s sg13_lv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp3 foldp inn s s sg13_lv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp4 foldp inn s s sg13_lv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmn1 foldn inp s s sg13_lv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmn2 foldn inp s s sg13_lv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmn3 foldn inp s s sg13_lv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmn4 foldn inp s s sg13_lv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* compensation paths, both gate orders into each output
* a stack sheds current as |inp-inn| grows, pushing it into the main pair
Xc1a mid1 inp s s sg13_lv_pmos w=12.2u l=6u as=4.148p ad=4.148p ps=25.08u pd=25.08u  ; w/l near 2 nulls hd3 at 6 um, 73 um2 for offset and flicker
Xc1b foldp inn mid1 s sg13_lv_pmos w=12.2u l=6u as=4.148p ad=4.148p ps=25.08u pd=25.08u
Xc2a mid2 inn s s sg13_lv_pmos w=12.2u l=6u as=4.148p ad=4.148p ps=25.08u pd=25.08u
Xc2b foldp inp mid2 s sg13_lv_pmos w=12.2u l=6u as=4.148p ad=4.148p ps=25.08u pd=25.08u
Xc3a mid3 inp s s sg13_lv_pmos w=12.2u l=6u as=4.148p ad=4.148p ps=25.08u pd=25.08u
Xc3b foldn inn mid3 s sg13_lv_pmos w=12.2u l=6u as=4.148p ad=4.148p ps=25.08u pd=25.08u
Xc4a mid4 inn s s sg13_lv_pmos w=12.2u l=6u as=4.148p ad=4.148p ps=25.08u pd=25.08u
Xc4b foldn inp mid4 s sg13_lv_pmos w=12.2u l=6u as=4.148p ad=4.148p ps=25.08u pd=25.08u
.ends cacus_vi
