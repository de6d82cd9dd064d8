* constant-gm bias of the reference buffer
.subckt cgm_bias vdda vssa pd nbias pbias

* power-down inverter
xmpdi pdb pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives two switch gates only
xmndi pdb pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives two switch gates only

* beta multiplier, K = 4
xmsw sp pd vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ opens the pmos branches in power-down, short for low on-resistance
xmpa nbias pbias sp vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 um long for mirror accuracy at 5 uA
xmpb pbias pbias sp vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmpa
xmna nbias nbias vssa vssa sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit device of the K = 4 pair, long for low output conductance
xmnb pbias nbias nr vssa sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four units of xmna, so K = 4
xrs nr nrb vssa rppd w=0.5u l=50u
xmswr nrb pdb vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ opens the resistor branch in power-down

* off rails in power-down
* sp and the resistor's ends lie between open switches and off devices, so they are held on rails too
xmoffs sp pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sp to vdda, where neither its switch nor the pair leaks, minimum
xmoffr nrb pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ nrb, and nr through the resistor, to vdda, so only the short switch below sees the supply
xmoffn nbias pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ nbias to vssa in power-down
xmoffp pbias pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pbias to vdda in power-down

* start-up: st stays high until nbias conducts, then its pull-up is outrun
xmst1 sw vssa vdda vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 10 um long, a pull-up of a few hundred nA that xmst2 outruns
xmst0 st pd sw vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ cuts the start-up pull-up in power-down
xmst2 st nbias vssa vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns start-up off once nbias conducts
xmst3 pbias st vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls pbias down until the core conducts
xmst4 st pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds st low in power-down
.ends cgm_bias

