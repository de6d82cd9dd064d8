* a buffer whose output device is missing
.subckt refbuf vdda vssa pd ref_en vrefin ref fb
xm1 n1 vrefin tail vssa sg13_lv_nmos w=8u l=0.13u
xm2 n2 fb tail vssa sg13_lv_nmos w=8u l=0.13u
xm3 n2 n2 vdda vdda sg13_lv_pmos w=8u l=0.5u
xm4 n1 n2 vdda vdda sg13_lv_pmos w=8u l=0.5u
xm6 ref nbias vssa vssa sg13_lv_nmos w=17u l=2u
xcc n1 ref cap_cmim w=54.7u l=54.7u
.ends refbuf
