.subckt leaf vdda vssa in out
XM1 out in vssa vssa sg13_lv_nmos w=1u l=0.13u
XM2 out in vdda vdda sg13_lv_pmos w=2u l=0.13u
.ends leaf

.subckt top vdda vssa a y
xone vdda vssa a n1 leaf
xr n1 y vssa rhigh w=0.5u l=5u
Cbody net_body n1 1.2f
Cbody2 net_body vssa 6.9f
Rfloat0 net_body 0 1e15
rleak n1 vssa 1e9
xw n1 vssa cparasitic c=5f
rtie tie vssa 1meg
Ctie tie vssa 1f
.ends top
