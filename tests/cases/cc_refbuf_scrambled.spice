* the same buffer as an extractor might write it: names scrambled, order shuffled, M5 in two pieces
.subckt refbuf vdda vssa pd ref_en vrefin ref fb
X7 a_12 pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
X3 ref a_12 vdda vdda sg13_lv_pmos w=28u l=0.13u ng=4
C9 a_12 ref 4.5p
X0 a_12 a_40 vdda vdda sg13_lv_pmos w=8u l=0.5u ng=4
X5 ref nb vssa vssa sg13_lv_nmos
+ w=17u l=2u ng=17
X1 a_40 fb a_33 vssa sg13_lv_nmos w=8u l=0.13u ng=4
X9 vrefin ref_en ref vdda sg13_lv_pmos w=4u l=0.13u ng=2
X2 a_12 vrefin a_33 vssa sg13_lv_nmos w=8u l=0.13u ng=4 $ input
X8 ref a_12 vdda vdda sg13_lv_pmos w=28u l=0.13u ng=4
X4 a_40 a_40 vdda vdda sg13_lv_pmos w=8u l=0.5u ng=4
X6 a_33 nb vssa vssa sg13_lv_nmos w=5u l=2u ng=5
.ends refbuf
