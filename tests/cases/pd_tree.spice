.subckt leaf vdda vssa in out
XM1 out in vssa vssa sg13_lv_nmos w=1u l=0.13u
XM2 out in mid vdda sg13_lv_pmos w=2u l=0.13u
XM3 mid in vdda vdda sg13_lv_pmos w=2u l=0.13u
.ends leaf

.subckt top vdda vssa a y
xone vdda vssa a n1 leaf
xtwo vdda vssa n1 y leaf
xc n1 vssa cap_cmim w=5u
+ l=5u
.ends top
