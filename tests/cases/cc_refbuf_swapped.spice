* the buffer with drain and source written the other way round, and M6 above a series switch
.subckt refbuf vdda vssa pd ref_en vrefin ref fb
X2 a_33 vrefin a_12 vssa sg13_lv_nmos w=8u l=0.13u ng=4
X1 a_40 fb a_33 vssa sg13_lv_nmos w=8u l=0.13u ng=4
X4 a_40 a_40 vdda vdda sg13_lv_pmos w=8u l=0.5u ng=4
X0 vdda a_40 a_12 vdda sg13_lv_pmos w=8u l=0.5u ng=4
X3 vdda a_12 ref vdda sg13_lv_pmos w=56u l=0.13u ng=8
X5 ref nb a_61 vssa sg13_lv_nmos w=17u l=2u ng=17
X10 a_61 ref_en vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2
X6 a_33 nb vssa vssa sg13_lv_nmos w=5u l=2u ng=5
X9 vrefin ref_en a_70 vdda sg13_lv_pmos w=4u l=0.13u ng=2
X11 a_70 ref vssa rhigh w=0.5u l=55u b=0
C9 ref a_12 3.7p
.ends refbuf
