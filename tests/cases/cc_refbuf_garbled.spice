* a buffer cut off before its end
.subckt refbuf vdda vssa pd ref_en vrefin ref fb
xm1 n1 vrefin tail vssa sg13_lv_nmos w=8u l=0.13u
xm5 ref n1 vdda vdda sg13_lv_pmos w=56u
