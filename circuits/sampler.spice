.subckt sampler vdda vssa pd trk ref_en vin ref vx x y b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10

* reset switch gates
* Both reset switches share these two gates, so x and y open at the same
* instant and their charge injection per farad matches.
* In power-down every gate driver is a nor with pd, which opens the nmos halves
* and leaves the pmos halves on: the plates rest at vin and x, y and vx at ref,
* and no wide nmos gate tunnels over its channel. The pd device of each stack
* sits at the output, so that the stack node is held at vdda in power-down.
XMT1 trk_b trk vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the 18 um reset driver
XMT2 trk_b trk vdda vdda sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off in power-down, 0.2 um leaks a third as much
XMRN1 reset_gate_n trk_b vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 0.4 pF of switch gates in under 100 ps
XMRP1 reset_pull trk_b vdda vdda sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; acts only at the start of tracking, narrow and long
XMRQ1 reset_gate_n pd reset_pull vdda sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off in power-down with the supply across it, narrow and long
XMRH1 reset_gate_n pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nmos halves off in power-down, minimum
XMRN2 reset_gate_p reset_gate_n vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 0.5 pF of switch gates in under 100 ps
XMRP2 reset_head reset_gate_n vdda vdda sg13_lv_pmos w=12u l=0.2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; drives the sampling edge of the pmos halves
XMRQ2 reset_gate_p pd reset_head vdda sg13_lv_pmos w=24u l=0.3u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; off in power-down, 0.3 um leaks an eighth as much as 0.13 um
XMRH2 reset_gate_p pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pmos halves on in power-down, minimum

* x and y reset switches
* Widths follow the capacitance of x (about 8.5 pF with the comparator and
* wiring) and of y (about 3.2 pF), 3:8.
XMXN x reset_gate_n vx vssa sg13_lv_nmos w=120u l=0.13u ng=32 as=23.925p ad=22.8p ps=140.26u pd=132.16u ; with XMXP about 260 Ohm at vx, ss, 0 C
XMXP x reset_gate_p vx vdda sg13_lv_pmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u ; pmos is the stronger half at 0.6 V
XMYN y reset_gate_n vx vssa sg13_lv_nmos w=45u l=0.13u ng=12 as=9.675p ad=8.55p ps=57.66u pd=49.56u ; 3/8 of XMXN, same fingers
XMYP y reset_gate_p vx vdda sg13_lv_pmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; 3/8 of XMXP, same fingers

* held reference
XCY y vssa cap_cmim w=44u l=44u

* track gates, opened a few gate delays after the reset switches
XMDN1 delay1 reset_gate_p vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; delay stage, small load
XMDP1 delay1 reset_gate_p vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos for mobility
XMDN2 delay2 delay1 vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; taper into the 36 um driver
XMDP2 delay2 delay1 vdda vdda sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; off in power-down, 0.2 um leaks a third as much
XMGN1 track_gate_n delay2 vssa vssa sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 1 pF of nmos track gates, narrow because it leaks in power-down
XMGP1 track_pull delay2 vdda vdda sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; acts only at the start of tracking, narrow and long
XMGQ1 track_gate_n pd track_pull vdda sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; off in power-down with the supply across it, narrow and long
XMGH1 track_gate_n pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nmos halves off in power-down, minimum
XMGN2 track_gate_p track_gate_n vssa vssa sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 1 pF of pmos track gates
XMGP2 track_head track_gate_n vdda vdda sg13_lv_pmos w=24u l=0.3u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; opens the pmos halves after the reset switches
XMGQ2 track_gate_p pd track_head vdda sg13_lv_pmos w=24u l=0.3u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; off in power-down, 0.3 um leaks an eighth as much as 0.13 um
XMGH2 track_gate_p pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pmos halves on in power-down, minimum

* track switches
* 0.4 um of nmos and 0.35 um of pmos per unit, so every plate tracks with the
* same time constant. At ss, 1.08 V, 0 C the bank is 21 Ohm at mid-scale and
* 135 Ohm at its worst point near 0.55 V, where both halves are weak.
XMSN9 b9 track_gate_n vin vssa sg13_lv_nmos w=204.8u l=0.13u ng=40 as=40.448p ad=38.912p ps=230.84u pd=220u ; 512 units
XMSP9 b9 track_gate_p vin vdda sg13_lv_pmos w=179.2u l=0.13u ng=36 as=35.5413p ad=34.048p ps=203.4356u pd=192.88u ; 512 units
XMSN8 b8 track_gate_n vin vssa sg13_lv_nmos w=102.4u l=0.13u ng=20 as=20.992p ad=19.456p ps=120.84u pd=110u ; 256 units
XMSP8 b8 track_gate_p vin vdda sg13_lv_pmos w=89.6u l=0.13u ng=18 as=18.5173p ad=17.024p ps=106.9956u pd=96.44u ; 256 units
XMSN7 b7 track_gate_n vin vssa sg13_lv_nmos w=51.2u l=0.13u ng=10 as=11.264p ad=9.728p ps=65.84u pd=55u ; 128 units
XMSP7 b7 track_gate_p vin vdda sg13_lv_pmos w=44.8u l=0.13u ng=10 as=9.856p ad=8.512p ps=58.16u pd=48.6u ; 128 units
XMSN6 b6 track_gate_n vin vssa sg13_lv_nmos w=25.6u l=0.13u ng=6 as=6.144p ad=4.864p ps=37.0133u pd=27.88u ; 64 units
XMSP6 b6 track_gate_p vin vdda sg13_lv_pmos w=22.4u l=0.13u ng=6 as=5.376p ad=4.256p ps=32.7467u pd=24.68u ; 64 units
XMSN5 b5 track_gate_n vin vssa sg13_lv_nmos w=12.8u l=0.13u ng=4 as=3.392p ad=2.432p ps=21.32u pd=14.32u ; 32 units
XMSP5 b5 track_gate_p vin vdda sg13_lv_pmos w=11.2u l=0.13u ng=4 as=2.968p ad=2.128p ps=18.92u pd=12.72u ; 32 units
XMSN4 b4 track_gate_n vin vssa sg13_lv_nmos w=6.4u l=0.13u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u ; 16 units
XMSP4 b4 track_gate_p vin vdda sg13_lv_pmos w=5.6u l=0.13u ng=2 as=1.904p ad=1.064p ps=12.56u pd=6.36u ; 16 units
XMSN3 b3 track_gate_n vin vssa sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; 8 units
XMSP3 b3 track_gate_p vin vdda sg13_lv_pmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; 8 units
XMSN2 b2 track_gate_n vin vssa sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 4 units
XMSP2 b2 track_gate_p vin vdda sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; 4 units
XMSN1 b1 track_gate_n vin vssa sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2 units
XMSP1 b1 track_gate_p vin vdda sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; 2 units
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
