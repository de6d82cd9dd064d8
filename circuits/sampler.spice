.subckt sampler vdda vssa pd trk ref_en vin ref vx x y b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10

* reset switch gates
* Both reset switches share these two gates, so x and y open at the same
* instant and their charge injection per farad matches.
* In power-down every gate driver is a nor with pd, which opens the nmos halves
* and leaves the pmos halves on: the plates rest at vin and x, y and vx at ref,
* and no wide nmos gate tunnels over its channel. The pd device of each stack
* sits at the supply end, so its stack node rests at vdda while the macro
* runs, and a minimum nmos holds that node on vssa in power-down.
XMT1 trk_b trk vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the 18 um reset driver
XMT2 trk_b trk vdda vdda sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off in power-down, 0.2 um leaks a third as much
XMRN1 reset_gate_n trk_b vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 0.4 pF of switch gates in under 100 ps
XMRQ1 reset_pull pd vdda vdda sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off in power-down with the supply across it, narrow and long
XMRP1 reset_gate_n trk_b reset_pull vdda sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; acts only at the start of tracking, narrow and long
XMRK1 reset_pull pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the stack node in power-down, minimum
XMRH1 reset_gate_n pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nmos halves off in power-down, minimum
XMRN2 reset_gate_p reset_gate_n vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 0.5 pF of switch gates in under 100 ps
XMRQ2 reset_head pd vdda vdda sg13_lv_pmos w=24u l=0.3u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; off in power-down, 0.3 um leaks an eighth as much as 0.13 um
XMRP2 reset_gate_p reset_gate_n reset_head vdda sg13_lv_pmos w=12u l=0.2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; drives the sampling edge of the pmos halves
XMRK2 reset_head pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the stack node in power-down, minimum
XMRH2 reset_gate_p pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pmos halves on in power-down, minimum

* x and y reset switches
* The 8:3 ratio no longer follows the capacitance: y holds about 8 pF with the
* comparator's balance capacitor, x about 8.5 pF. At the sampling edge x looks
* like only about 1.5 pF, because its plates reach ground through the track
* switches and the input node, so x hands most of its switch's charge to vx
* while y keeps nearly all of its own. At 8:3 the two charges per farad meet
* within 0.2 mV at every corner; equal switches of the first size left 9 mV at ff.
XMXN x reset_gate_n vx vssa sg13_lv_nmos w=60u l=0.13u ng=16 as=12.53p ad=11.4p ps=74.18u pd=66.08u ; with XMXP about 0.5 kOhm at vx, ss, 0 C; at twice this size its split charge bent the sampled input by 0.33 LSB at ff, now 0.05
XMXP x reset_gate_p vx vdda sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; pmos is the stronger half at 0.6 V
XMYN y reset_gate_n vx vssa sg13_lv_nmos w=22.5u l=0.13u ng=6 as=5.4p ad=4.275p ps=32.88u pd=24.78u ; 3/8 of XMXN, same fingers
XMYP y reset_gate_p vx vdda sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; 3/8 of XMXP, same fingers

* held reference
XCY y vssa cap_cmim w=44u l=44u

* track gates, opened a few gate delays after the reset switches
XMDN1 delay1 reset_gate_p vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; delay stage, small load
XMDP1 delay1 reset_gate_p vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos for mobility
XMDN2 delay2 delay1 vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; taper into the track gate drivers
XMDP2 delay2 delay1 vdda vdda sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; off in power-down, 0.2 um leaks a third as much
XMGN1 track_gate_n delay2 vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 0.5 pF of nmos track gates, narrow because it leaks in power-down
XMGQ1 track_pull pd vdda vdda sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off in power-down with the supply across it, narrow and long
XMGP1 track_gate_n delay2 track_pull vdda sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; acts only at the start of tracking, narrow and long
XMGK1 track_pull pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the stack node in power-down, minimum
XMGH1 track_gate_n pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nmos halves off in power-down, minimum
XMGN2 track_gate_p track_gate_n vssa vssa sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 1 pF of pmos track gates
XMGQ2 track_head pd vdda vdda sg13_lv_pmos w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; off in power-down, 0.3 um leaks an eighth as much as 0.13 um
XMGP2 track_gate_p track_gate_n track_head vdda sg13_lv_pmos w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; opens the pmos halves after the reset switches; x is free by then, so this edge may be slow
XMGK2 track_head pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the stack node in power-down, minimum
XMGH2 track_gate_p pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pmos halves on in power-down, minimum

* track switches
* 0.125 um of nmos and 0.5 um of pmos per unit, so every plate tracks with the
* same time constant. The nmos halves are kept narrow because their gate
* tunnelling at ff, 70 C flows through the 5 kOhm source and bends the sampled
* input, by 0.17 LSB at 0.25 um per unit and 0.09 LSB at 0.125 um. At ss the
* b9 pair then stays under 175 Ohm over 0 to 0.9 V.
XMSN9 b9 track_gate_n vin vssa sg13_lv_nmos w=64u l=0.13u ng=13 as=12.9p ad=12.9p ps=74.16u pd=74.16u ; 512 units
XMSP9 b9 track_gate_p vin vdda sg13_lv_pmos w=256u l=0.13u ng=52 as=50.12p ad=48.64p ps=286.2u pd=275.8u ; 512 units
XMSN8 b8 track_gate_n vin vssa sg13_lv_nmos w=32u l=0.13u ng=7 as=6.766p ad=6.766p ps=39.53u pd=39.53u ; 256 units
XMSP8 b8 track_gate_p vin vdda sg13_lv_pmos w=128u l=0.13u ng=26 as=25.8p ad=24.32p ps=148.3u pd=137.9u ; 256 units
XMSN7 b7 track_gate_n vin vssa sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 128 units
XMSP7 b7 track_gate_p vin vdda sg13_lv_pmos w=64u l=0.13u ng=14 as=13.53p ad=12.16p ps=79.06u pd=69.32u ; 128 units
XMSN6 b6 track_gate_n vin vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 64 units
XMSP6 b6 track_gate_p vin vdda sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 64 units
XMSN5 b5 track_gate_n vin vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 32 units
XMSP5 b5 track_gate_p vin vdda sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 32 units
XMSN4 b4 track_gate_n vin vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 16 units
XMSP4 b4 track_gate_p vin vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 16 units
XMSN3 b3 track_gate_n vin vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 8 units
XMSP3 b3 track_gate_p vin vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 units
XMSN2 b2 track_gate_n vin vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 4 units
XMSP2 b2 track_gate_p vin vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4 units
XMSN1 b1 track_gate_n vin vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 2 units, minimum switch
XMSP1 b1 track_gate_p vin vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 units
XMSN0 b0 track_gate_n vin vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1 unit, minimum switch
XMSP0 b0 track_gate_p vin vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1 unit, minimum switch
XMSN10 b10 track_gate_n vin vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; termination unit, minimum switch
XMSP10 b10 track_gate_p vin vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; termination unit, minimum switch

* divider enable, divider_off = nand(ref_en, pd_b)
XMPB1 pd_b pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum
XMPB2 pd_b pd vdda vdda sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, long to cut its power-down leakage
XMON1 divider_off ref_en off_mid vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two in series, static
XMON2 off_mid pd_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two in series, static
XMOP1 divider_off ref_en vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, small
XMOP2 divider_off pd_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, small
XMOK off_mid pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the stack node in power-down, minimum

* vx divider
* The Thevenin resistance is 1.9 kOhm (about 105 uA from ref) because c_y
* charges through it too, in the slow mode of tracking. The enable switch sits
* at the bottom, so in power-down vx, x and y rest at ref. With vx on vssa the
* reset switches' nmos gates tunnelled about 50 nA at ff, 70 C.
XMVI divider_on divider_off vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum
XMVJ divider_on divider_off vdda vdda sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, long to cut its power-down leakage
XRT ref vx vssa rppd w=1u l=10.75u b=0
XRB vx divider_bottom vssa rppd w=1u l=21.5u b=0
XMVS divider_bottom divider_on vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; about 100 Ohm, counted in the lower leg

.ends sampler
