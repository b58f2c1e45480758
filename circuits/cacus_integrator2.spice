.subckt cacus_integrator2 vdda vssa ip2 in2 outp2 outn2 vcmfb2 order2 vbn vbnc vbpc

* mode inverter
Xmodep order2b order2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmoden order2b order2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pmos loads into the folding nodes
Xloadp ip2 vcmfb2 vdda vdda sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; 2 uA, gm2's 1 uA and the branch's; the cmfb2 mirror's density
Xloadn in2 vcmfb2 vdda vdda sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* pmos cascodes
Xcasp outp2 vbpc ip2 vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half the vbpc diode's density, folding node 0.27 V below vdda
Xcasn outn2 vbpc in2 vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nmos cascodes and sinks
Xncasp outp2 vbnc sinkp vssa sg13_lv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 1 uA at the integrator cascodes' density
Xncasn outn2 vbnc sinkn vssa sg13_lv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xsinkp sinkp vbn enp vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u  ; 1 uA
Xsinkn sinkn vbn enn vssa sg13_lv_nmos w=12.5u l=10u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u
Xenp enp order2 vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xenn enn order2 vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integrating capacitor, anti-parallel halves
Xc2a outp2 outn2 cap_cmim w=14.7u l=14.7u  ; 0.33 pF, with the compensation 2 pF referred for g2 near 0.25
Xc2b outn2 outp2 cap_cmim w=14.7u l=14.7u

* common-mode compensation to vcmfb2, as in the first integrator
* each adds half its value across c2, so c2 is drawn smaller by as much
Xccp vcmfb2 outp2 cap_cmim w=20u l=20u  ; 0.6 pF, 72 degrees or more
Xccn vcmfb2 outn2 cap_cmim w=20u l=20u

* clamps to vssa in first-order mode, so that no node floats and the comparator's v2 pair is off
Xclampop outp2 order2b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclampon outn2 order2b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclampip ip2 order2b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclampin in2 order2b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
Xw_outp2 outp2 vssa cparasitic c=4f
Xw_outn2 outn2 vssa cparasitic c=4f
Xw_sinkp sinkp vssa cparasitic c=1f
Xw_sinkn sinkn vssa cparasitic c=1f
Xw_vcmfb2 vcmfb2 vdda cparasitic c=3f
Xw_order2b order2b vssa cparasitic c=2f
.ends cacus_integrator2
