* reference buffer, two-stage Miller op amp in unity gain
.subckt refbuf vdda vssa pd ref_en vrefin ref fb

xbias vdda vssa pd nbias pbias cgm_bias

* power-down inverter
xmpdi pdb pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the switch gates only
xmndi pdb pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the switch gates only

* input pair and mirror
xm1 n1 vrefin tail vssa sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ short, moderate inversion: gm1 of 0.24 mS at 11 uA
xm2 n2 fb tail vssa sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ matches xm1
xm3 n2 n2 vdda vdda sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 0.5 um long for mirror accuracy, Vsg well inside the headroom
xm4 n1 n2 vdda vdda sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ matches xm3

* tail with its power-down switch
xm7 tail nbias ns7 vssa sg13_lv_nmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u $ five bias units, 23 uA, long for high output resistance
xm7sw ns7 pdb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ opens the tail in power-down, short for low drop
xmk7 ns7 pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ns7 to vssa in power-down, where it lies between two off devices; minimum

* output stage
xm5 ref n1 vdda vdda sg13_lv_pmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u $ short for low C1 and low off current, gm5 of 2.1 mS at ss
* The switch sits at xm6's drain, not its source: switched at the source, xm6's channel formed at ref_en and
* drew its charge from nbias, which dipped the bias current to a third for 80 ns.
xm6 nd6 nbias vssa vssa sg13_lv_nmos w=17u l=2u ng=17 as=3.38p ad=3.38p ps=24.76u pd=24.76u $ 17 units of the bias device, sinks 88 uA beside the vx divider
xm6sw ref ref_en nd6 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cuts xm6 until ref_en; narrow, because a faster edge on nd6 kicks nbias harder

* Miller capacitor, bottom plate on ref to keep it off n1
xcc n1 ref cap_cmim w=49.6u l=49.6u $ 3.7 pF, from the cc bench: Q of 0.55 to 0.67 over the corners and load states

* vrefin filter
xcf vrefin vssa cap_cmim w=57.7u l=57.7u

* ref held on vrefin until ref_en rises
* The path is high-ohmic so that the charge that ref gives or takes at power-down entry and at ref_en reaches the
* vref pin only slowly.
xmpd vrefin ref_en nhold vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ pmos since both ends sit at 0.9 V
xrhold nhold ref vssa rhigh w=0.5u l=55u b=0 $ about 180 kOhm at tt, 131 squares of 1360 Ohm at 0.42 um effective width

* off rails in power-down, xm5 off until ref_en
xmoff1 n1 ref_en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ n1 to vdda until ref_en, so xm5 is off
xmoff2 n2 pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ n2 to vdda in power-down
.ends refbuf

