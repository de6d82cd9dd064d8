* two-stage buffer whose sink is cut by a switch at its drain
.subckt refbuf vdda vssa pd ref_en vrefin ref fb
xbias vdda vssa pd nbias pbias cgm_bias
xm1 n1 vrefin tail vssa sg13_lv_nmos w=8u l=0.13u ng=4
xm2 n2 fb tail vssa sg13_lv_nmos w=8u l=0.13u ng=4
xm3 n2 n2 vdda vdda sg13_lv_pmos w=8u l=0.5u ng=4
xm4 n1 n2 vdda vdda sg13_lv_pmos w=8u l=0.5u ng=4
xm7 tail nbias vssa vssa sg13_lv_nmos w=5u l=2u ng=5
xm5 ref n1 vdda vdda sg13_lv_pmos w=56u l=0.13u ng=8
xm6 nd6 nbias vssa vssa sg13_lv_nmos w=17u l=2u ng=17
xm6sw ref ref_en nd6 vssa sg13_lv_nmos w=4u l=0.13u ng=2
xcc n1 ref cap_cmim w=54.7u l=54.7u
xmpd vrefin ref_en ref vdda sg13_lv_pmos w=4u l=0.13u ng=2
xmoff1 n1 pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
.ends refbuf
