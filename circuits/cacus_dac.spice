.subckt cacus_dac vdda vssa d db dd ddb dump foldp foldn vbpd vbpc vlow

* unit sources, eight of 1 uA
Xunit1 src vbpd vdda vdda sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 0.30 to 0.37 V overdrive over the corners, 640 um2 together for flicker
Xunit2 src vbpd vdda vdda sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xunit3 src vbpd vdda vdda sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xunit4 src vbpd vdda vdda sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xunit5 src vbpd vdda vdda sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xunit6 src vbpd vdda vdda sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xunit7 src vbpd vdda vdda sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xunit8 src vbpd vdda vdda sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dither unit, a ninth of the same, so the dither is 1/8 of the dac by count
Xunitd srcd vbpd vdda vdda sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascodes
Xcas1 com vbpc src vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; w/l 2 at 1 uA, vdsat 0.12 to 0.16 V
Xcas2 com vbpc src vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcas3 com vbpc src vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcas4 com vbpc src vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcas5 com vbpc src vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcas6 com vbpc src vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcas7 com vbpc src vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcas8 com vbpc src vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcasd comd vbpc srcd vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* steering pair in its own well on com
Xswn foldn gn com com sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; short for small charge injection, 4 um for 37 mV less vsg at slow_cold, where com rests on vsg
Xswp foldp gp com com sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dither steering pair and dump switch in their own well on comd
Xdswn foldn gdn comd comd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; little load on the folding nodes
Xdswp foldp gdp comd comd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdump vssa gdump comd comd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* drivers; d and dd high steer into foldn, dump high sends the dither unit to vssa
* the low side returns to vlow, which lifts the on switches' gates at fast_hot so com stays above the folding node
Xinvdp gn d vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinvdn gn d vlow vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinvbp gp db vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinvbn gp db vlow vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinvddp gdn dd vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinvddn gdn dd vlow vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinvddbp gdp ddb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinvddbn gdp ddb vlow vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinvdumpp gdump dump vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinvdumpn gdump dump vlow vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends cacus_dac
