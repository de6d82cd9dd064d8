* The unit capacitor array between the two marker comments below is written
* by scripts/gen_dac.py. Everything else in this file is hand-written.

.subckt dac_bit_logic vdda vssa en en_b d pgate ngate

* pgate = nand(d, en, ngate_b), so the pmos waits for the nmos to turn off
XMPA pgate d vdda vdda sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u ; turns the 12 um b9 driver off well before the track switches close
XMPB pgate en vdda vdda sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u ; as XMPA
XMPC pgate ngate_b vdda vdda sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u ; as XMPA
XMNA pgate d nand_mid vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; three in series
XMNB nand_mid en nand_low vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; as XMNA
XMNC nand_low ngate_b vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; as XMNA

* While the drivers are disabled nand_mid sits between two off devices, so it
* is clamped to vdda, the side that keeps pgate high whatever d does.
XMKA nand_mid en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clamp only, minimum

* ngate = nor(d, en_b, pgate_b), so the nmos waits for the pmos to turn off
* en_b sits next to the output, so with d low both stack nodes are on vdda.
XMPD nor_high d vdda vdda sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u ; three in series, wider to match the pull-down
XMPE nor_mid pgate_b nor_high vdda sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u ; as XMPD
XMPF ngate en_b nor_mid vdda sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; off in power-down with the supply across it, 0.2 um leaks a fifth as much
XMND ngate d vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light load, minimum
XMNE ngate en_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMND
XMNF ngate pgate_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMND

* feedback inverters
XMNG pgate_b pgate vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two gate loads, minimum
XMPG pgate_b pgate vdda vdda sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; off in power-down, 0.2 um leaks a fifth as much
XMNH ngate_b ngate vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two gate loads, minimum
XMPH ngate_b ngate vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nmos for mobility

.ends dac_bit_logic

.subckt dac vdda vssa trk ref x d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10

* enable delay
* The drivers must not move a bottom plate before the sampler's switches have
* opened, so they are enabled only after this chain of inverters, 2.4 ns at ff
* and 3.9 ns at ss. The enabling edge rises through long pmos devices and falls
* through short nmos devices, since each nmos is off in power-down and a long
* nmos leaks most in this kit. trk rising disables them through the nor at once.
XMND1 delay1 trk vssa vssa sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long channel for delay
XMPD1 delay1 trk vdda vdda sg13_lv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; carries the delay on the enabling edge, and a long pmos leaks little
XMND2 delay2 delay1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; short: off in power-down, where a 0.5 um nmos leaks seven times as much
XMPD2 delay2 delay1 vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long channel for delay
XMND3 delay3 delay2 vssa vssa sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long channel for delay
XMPD3 delay3 delay2 vdda vdda sg13_lv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; carries the delay on the enabling edge, and a long pmos leaks little
XMND4 delay4 delay3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; short: off in power-down, where a 0.5 um nmos leaks seven times as much
XMPD4 delay4 delay3 vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long channel for delay
XMND5 delay5 delay4 vssa vssa sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long channel for delay
XMPD5 delay5 delay4 vdda vdda sg13_lv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; carries the delay on the enabling edge, and a long pmos leaks little
XMND6 delay6 delay5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; short: off in power-down, where a 0.5 um nmos leaks seven times as much
XMPD6 delay6 delay5 vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long channel for delay
XMND7 delay7 delay6 vssa vssa sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long channel for delay
XMPD7 delay7 delay6 vdda vdda sg13_lv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; carries the delay on the enabling edge, and a long pmos leaks little
XMND8 delay8 delay7 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; short: off in power-down, where a 0.5 um nmos leaks seven times as much
XMPD8 delay8 delay7 vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long channel for delay

* en = nor(trk, delay8)
* The clamp holds the stack node low while trk is high, where both pmos are off.
XMPE1 enable_mid trk vdda vdda sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off in power-down, 0.2 um leaks a fifth as much
XMPE2 en delay8 enable_mid vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; two in series drive eleven gates
XMNE1 en trk vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fast disable on trk rising
XMNE2 en delay8 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMNE1
XMKE enable_mid trk vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clamp only, minimum
XMNEB en_b en vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives ten nor inputs
XMPEB en_b en vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the nmos for mobility

* break-before-make logic
XL9 vdda vssa en en_b d9 pgate9 ngate9 dac_bit_logic
XL8 vdda vssa en en_b d8 pgate8 ngate8 dac_bit_logic
XL7 vdda vssa en en_b d7 pgate7 ngate7 dac_bit_logic
XL6 vdda vssa en en_b d6 pgate6 ngate6 dac_bit_logic
XL5 vdda vssa en en_b d5 pgate5 ngate5 dac_bit_logic
XL4 vdda vssa en en_b d4 pgate4 ngate4 dac_bit_logic
XL3 vdda vssa en en_b d3 pgate3 ngate3 dac_bit_logic
XL2 vdda vssa en en_b d2 pgate2 ngate2 dac_bit_logic
XL1 vdda vssa en en_b d1 pgate1 ngate1 dac_bit_logic
XL0 vdda vssa en en_b d0 pgate0 ngate0 dac_bit_logic

* bottom-plate drivers
* Widths scale with the plate down to the minimum. They are sized for the
* leakage of the open track switches at ff, 70 C (about 250 nA into b9), which
* must drop no more than about 60 uV across the driver. That leaves a plate
* time constant of about 2 ns at ss.
XMP9 b9 pgate9 ref vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 512 units, about 0.25 kOhm at ff
XMN9 b9 ngate9 vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 512 units, about 0.2 kOhm at ff
XMP8 b8 pgate8 ref vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 256 units, half of b9
XMN8 b8 ngate8 vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 256 units, half of b9
XMP7 b7 pgate7 ref vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 128 units, quarter of b9
XMN7 b7 ngate7 vssa vssa sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; 128 units, quarter of b9
XMP6 b6 pgate6 ref vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 64 units, eighth of b9
XMN6 b6 ngate6 vssa vssa sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 64 units, near the minimum
XMP5 b5 pgate5 ref vdda sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; 32 units
XMN5 b5 ngate5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMP4 b4 pgate4 ref vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 16 units
XMN4 b4 ngate4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMP3 b3 pgate3 ref vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMN3 b3 ngate3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMP2 b2 pgate2 ref vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMN2 b2 ngate2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMP1 b1 pgate1 ref vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMN1 b1 ngate1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMP0 b0 pgate0 ref vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMN0 b0 ngate0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMN10 b10 en vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; termination unit, minimum

* unit capacitors, x on the upper plate
* begin of unit array written by scripts/gen_dac.py
* b9, 512 units
XC9_0 x b9 cap_cmim w=2.23u l=2.23u
XC9_1 x b9 cap_cmim w=2.23u l=2.23u
XC9_2 x b9 cap_cmim w=2.23u l=2.23u
XC9_3 x b9 cap_cmim w=2.23u l=2.23u
XC9_4 x b9 cap_cmim w=2.23u l=2.23u
XC9_5 x b9 cap_cmim w=2.23u l=2.23u
XC9_6 x b9 cap_cmim w=2.23u l=2.23u
XC9_7 x b9 cap_cmim w=2.23u l=2.23u
XC9_8 x b9 cap_cmim w=2.23u l=2.23u
XC9_9 x b9 cap_cmim w=2.23u l=2.23u
XC9_10 x b9 cap_cmim w=2.23u l=2.23u
XC9_11 x b9 cap_cmim w=2.23u l=2.23u
XC9_12 x b9 cap_cmim w=2.23u l=2.23u
XC9_13 x b9 cap_cmim w=2.23u l=2.23u
XC9_14 x b9 cap_cmim w=2.23u l=2.23u
XC9_15 x b9 cap_cmim w=2.23u l=2.23u
XC9_16 x b9 cap_cmim w=2.23u l=2.23u
XC9_17 x b9 cap_cmim w=2.23u l=2.23u
XC9_18 x b9 cap_cmim w=2.23u l=2.23u
XC9_19 x b9 cap_cmim w=2.23u l=2.23u
XC9_20 x b9 cap_cmim w=2.23u l=2.23u
XC9_21 x b9 cap_cmim w=2.23u l=2.23u
XC9_22 x b9 cap_cmim w=2.23u l=2.23u
XC9_23 x b9 cap_cmim w=2.23u l=2.23u
XC9_24 x b9 cap_cmim w=2.23u l=2.23u
XC9_25 x b9 cap_cmim w=2.23u l=2.23u
XC9_26 x b9 cap_cmim w=2.23u l=2.23u
XC9_27 x b9 cap_cmim w=2.23u l=2.23u
XC9_28 x b9 cap_cmim w=2.23u l=2.23u
XC9_29 x b9 cap_cmim w=2.23u l=2.23u
XC9_30 x b9 cap_cmim w=2.23u l=2.23u
XC9_31 x b9 cap_cmim w=2.23u l=2.23u
XC9_32 x b9 cap_cmim w=2.23u l=2.23u
XC9_33 x b9 cap_cmim w=2.23u l=2.23u
XC9_34 x b9 cap_cmim w=2.23u l=2.23u
XC9_35 x b9 cap_cmim w=2.23u l=2.23u
XC9_36 x b9 cap_cmim w=2.23u l=2.23u
XC9_37 x b9 cap_cmim w=2.23u l=2.23u
XC9_38 x b9 cap_cmim w=2.23u l=2.23u
XC9_39 x b9 cap_cmim w=2.23u l=2.23u
XC9_40 x b9 cap_cmim w=2.23u l=2.23u
XC9_41 x b9 cap_cmim w=2.23u l=2.23u
XC9_42 x b9 cap_cmim w=2.23u l=2.23u
XC9_43 x b9 cap_cmim w=2.23u l=2.23u
XC9_44 x b9 cap_cmim w=2.23u l=2.23u
XC9_45 x b9 cap_cmim w=2.23u l=2.23u
XC9_46 x b9 cap_cmim w=2.23u l=2.23u
XC9_47 x b9 cap_cmim w=2.23u l=2.23u
XC9_48 x b9 cap_cmim w=2.23u l=2.23u
XC9_49 x b9 cap_cmim w=2.23u l=2.23u
XC9_50 x b9 cap_cmim w=2.23u l=2.23u
XC9_51 x b9 cap_cmim w=2.23u l=2.23u
XC9_52 x b9 cap_cmim w=2.23u l=2.23u
XC9_53 x b9 cap_cmim w=2.23u l=2.23u
XC9_54 x b9 cap_cmim w=2.23u l=2.23u
XC9_55 x b9 cap_cmim w=2.23u l=2.23u
XC9_56 x b9 cap_cmim w=2.23u l=2.23u
XC9_57 x b9 cap_cmim w=2.23u l=2.23u
XC9_58 x b9 cap_cmim w=2.23u l=2.23u
XC9_59 x b9 cap_cmim w=2.23u l=2.23u
XC9_60 x b9 cap_cmim w=2.23u l=2.23u
XC9_61 x b9 cap_cmim w=2.23u l=2.23u
XC9_62 x b9 cap_cmim w=2.23u l=2.23u
XC9_63 x b9 cap_cmim w=2.23u l=2.23u
XC9_64 x b9 cap_cmim w=2.23u l=2.23u
XC9_65 x b9 cap_cmim w=2.23u l=2.23u
XC9_66 x b9 cap_cmim w=2.23u l=2.23u
XC9_67 x b9 cap_cmim w=2.23u l=2.23u
XC9_68 x b9 cap_cmim w=2.23u l=2.23u
XC9_69 x b9 cap_cmim w=2.23u l=2.23u
XC9_70 x b9 cap_cmim w=2.23u l=2.23u
XC9_71 x b9 cap_cmim w=2.23u l=2.23u
XC9_72 x b9 cap_cmim w=2.23u l=2.23u
XC9_73 x b9 cap_cmim w=2.23u l=2.23u
XC9_74 x b9 cap_cmim w=2.23u l=2.23u
XC9_75 x b9 cap_cmim w=2.23u l=2.23u
XC9_76 x b9 cap_cmim w=2.23u l=2.23u
XC9_77 x b9 cap_cmim w=2.23u l=2.23u
XC9_78 x b9 cap_cmim w=2.23u l=2.23u
XC9_79 x b9 cap_cmim w=2.23u l=2.23u
XC9_80 x b9 cap_cmim w=2.23u l=2.23u
XC9_81 x b9 cap_cmim w=2.23u l=2.23u
XC9_82 x b9 cap_cmim w=2.23u l=2.23u
XC9_83 x b9 cap_cmim w=2.23u l=2.23u
XC9_84 x b9 cap_cmim w=2.23u l=2.23u
XC9_85 x b9 cap_cmim w=2.23u l=2.23u
XC9_86 x b9 cap_cmim w=2.23u l=2.23u
XC9_87 x b9 cap_cmim w=2.23u l=2.23u
XC9_88 x b9 cap_cmim w=2.23u l=2.23u
XC9_89 x b9 cap_cmim w=2.23u l=2.23u
XC9_90 x b9 cap_cmim w=2.23u l=2.23u
XC9_91 x b9 cap_cmim w=2.23u l=2.23u
XC9_92 x b9 cap_cmim w=2.23u l=2.23u
XC9_93 x b9 cap_cmim w=2.23u l=2.23u
XC9_94 x b9 cap_cmim w=2.23u l=2.23u
XC9_95 x b9 cap_cmim w=2.23u l=2.23u
XC9_96 x b9 cap_cmim w=2.23u l=2.23u
XC9_97 x b9 cap_cmim w=2.23u l=2.23u
XC9_98 x b9 cap_cmim w=2.23u l=2.23u
XC9_99 x b9 cap_cmim w=2.23u l=2.23u
XC9_100 x b9 cap_cmim w=2.23u l=2.23u
XC9_101 x b9 cap_cmim w=2.23u l=2.23u
XC9_102 x b9 cap_cmim w=2.23u l=2.23u
XC9_103 x b9 cap_cmim w=2.23u l=2.23u
XC9_104 x b9 cap_cmim w=2.23u l=2.23u
XC9_105 x b9 cap_cmim w=2.23u l=2.23u
XC9_106 x b9 cap_cmim w=2.23u l=2.23u
XC9_107 x b9 cap_cmim w=2.23u l=2.23u
XC9_108 x b9 cap_cmim w=2.23u l=2.23u
XC9_109 x b9 cap_cmim w=2.23u l=2.23u
XC9_110 x b9 cap_cmim w=2.23u l=2.23u
XC9_111 x b9 cap_cmim w=2.23u l=2.23u
XC9_112 x b9 cap_cmim w=2.23u l=2.23u
XC9_113 x b9 cap_cmim w=2.23u l=2.23u
XC9_114 x b9 cap_cmim w=2.23u l=2.23u
XC9_115 x b9 cap_cmim w=2.23u l=2.23u
XC9_116 x b9 cap_cmim w=2.23u l=2.23u
XC9_117 x b9 cap_cmim w=2.23u l=2.23u
XC9_118 x b9 cap_cmim w=2.23u l=2.23u
XC9_119 x b9 cap_cmim w=2.23u l=2.23u
XC9_120 x b9 cap_cmim w=2.23u l=2.23u
XC9_121 x b9 cap_cmim w=2.23u l=2.23u
XC9_122 x b9 cap_cmim w=2.23u l=2.23u
XC9_123 x b9 cap_cmim w=2.23u l=2.23u
XC9_124 x b9 cap_cmim w=2.23u l=2.23u
XC9_125 x b9 cap_cmim w=2.23u l=2.23u
XC9_126 x b9 cap_cmim w=2.23u l=2.23u
XC9_127 x b9 cap_cmim w=2.23u l=2.23u
XC9_128 x b9 cap_cmim w=2.23u l=2.23u
XC9_129 x b9 cap_cmim w=2.23u l=2.23u
XC9_130 x b9 cap_cmim w=2.23u l=2.23u
XC9_131 x b9 cap_cmim w=2.23u l=2.23u
XC9_132 x b9 cap_cmim w=2.23u l=2.23u
XC9_133 x b9 cap_cmim w=2.23u l=2.23u
XC9_134 x b9 cap_cmim w=2.23u l=2.23u
XC9_135 x b9 cap_cmim w=2.23u l=2.23u
XC9_136 x b9 cap_cmim w=2.23u l=2.23u
XC9_137 x b9 cap_cmim w=2.23u l=2.23u
XC9_138 x b9 cap_cmim w=2.23u l=2.23u
XC9_139 x b9 cap_cmim w=2.23u l=2.23u
XC9_140 x b9 cap_cmim w=2.23u l=2.23u
XC9_141 x b9 cap_cmim w=2.23u l=2.23u
XC9_142 x b9 cap_cmim w=2.23u l=2.23u
XC9_143 x b9 cap_cmim w=2.23u l=2.23u
XC9_144 x b9 cap_cmim w=2.23u l=2.23u
XC9_145 x b9 cap_cmim w=2.23u l=2.23u
XC9_146 x b9 cap_cmim w=2.23u l=2.23u
XC9_147 x b9 cap_cmim w=2.23u l=2.23u
XC9_148 x b9 cap_cmim w=2.23u l=2.23u
XC9_149 x b9 cap_cmim w=2.23u l=2.23u
XC9_150 x b9 cap_cmim w=2.23u l=2.23u
XC9_151 x b9 cap_cmim w=2.23u l=2.23u
XC9_152 x b9 cap_cmim w=2.23u l=2.23u
XC9_153 x b9 cap_cmim w=2.23u l=2.23u
XC9_154 x b9 cap_cmim w=2.23u l=2.23u
XC9_155 x b9 cap_cmim w=2.23u l=2.23u
XC9_156 x b9 cap_cmim w=2.23u l=2.23u
XC9_157 x b9 cap_cmim w=2.23u l=2.23u
XC9_158 x b9 cap_cmim w=2.23u l=2.23u
XC9_159 x b9 cap_cmim w=2.23u l=2.23u
XC9_160 x b9 cap_cmim w=2.23u l=2.23u
XC9_161 x b9 cap_cmim w=2.23u l=2.23u
XC9_162 x b9 cap_cmim w=2.23u l=2.23u
XC9_163 x b9 cap_cmim w=2.23u l=2.23u
XC9_164 x b9 cap_cmim w=2.23u l=2.23u
XC9_165 x b9 cap_cmim w=2.23u l=2.23u
XC9_166 x b9 cap_cmim w=2.23u l=2.23u
XC9_167 x b9 cap_cmim w=2.23u l=2.23u
XC9_168 x b9 cap_cmim w=2.23u l=2.23u
XC9_169 x b9 cap_cmim w=2.23u l=2.23u
XC9_170 x b9 cap_cmim w=2.23u l=2.23u
XC9_171 x b9 cap_cmim w=2.23u l=2.23u
XC9_172 x b9 cap_cmim w=2.23u l=2.23u
XC9_173 x b9 cap_cmim w=2.23u l=2.23u
XC9_174 x b9 cap_cmim w=2.23u l=2.23u
XC9_175 x b9 cap_cmim w=2.23u l=2.23u
XC9_176 x b9 cap_cmim w=2.23u l=2.23u
XC9_177 x b9 cap_cmim w=2.23u l=2.23u
XC9_178 x b9 cap_cmim w=2.23u l=2.23u
XC9_179 x b9 cap_cmim w=2.23u l=2.23u
XC9_180 x b9 cap_cmim w=2.23u l=2.23u
XC9_181 x b9 cap_cmim w=2.23u l=2.23u
XC9_182 x b9 cap_cmim w=2.23u l=2.23u
XC9_183 x b9 cap_cmim w=2.23u l=2.23u
XC9_184 x b9 cap_cmim w=2.23u l=2.23u
XC9_185 x b9 cap_cmim w=2.23u l=2.23u
XC9_186 x b9 cap_cmim w=2.23u l=2.23u
XC9_187 x b9 cap_cmim w=2.23u l=2.23u
XC9_188 x b9 cap_cmim w=2.23u l=2.23u
XC9_189 x b9 cap_cmim w=2.23u l=2.23u
XC9_190 x b9 cap_cmim w=2.23u l=2.23u
XC9_191 x b9 cap_cmim w=2.23u l=2.23u
XC9_192 x b9 cap_cmim w=2.23u l=2.23u
XC9_193 x b9 cap_cmim w=2.23u l=2.23u
XC9_194 x b9 cap_cmim w=2.23u l=2.23u
XC9_195 x b9 cap_cmim w=2.23u l=2.23u
XC9_196 x b9 cap_cmim w=2.23u l=2.23u
XC9_197 x b9 cap_cmim w=2.23u l=2.23u
XC9_198 x b9 cap_cmim w=2.23u l=2.23u
XC9_199 x b9 cap_cmim w=2.23u l=2.23u
XC9_200 x b9 cap_cmim w=2.23u l=2.23u
XC9_201 x b9 cap_cmim w=2.23u l=2.23u
XC9_202 x b9 cap_cmim w=2.23u l=2.23u
XC9_203 x b9 cap_cmim w=2.23u l=2.23u
XC9_204 x b9 cap_cmim w=2.23u l=2.23u
XC9_205 x b9 cap_cmim w=2.23u l=2.23u
XC9_206 x b9 cap_cmim w=2.23u l=2.23u
XC9_207 x b9 cap_cmim w=2.23u l=2.23u
XC9_208 x b9 cap_cmim w=2.23u l=2.23u
XC9_209 x b9 cap_cmim w=2.23u l=2.23u
XC9_210 x b9 cap_cmim w=2.23u l=2.23u
XC9_211 x b9 cap_cmim w=2.23u l=2.23u
XC9_212 x b9 cap_cmim w=2.23u l=2.23u
XC9_213 x b9 cap_cmim w=2.23u l=2.23u
XC9_214 x b9 cap_cmim w=2.23u l=2.23u
XC9_215 x b9 cap_cmim w=2.23u l=2.23u
XC9_216 x b9 cap_cmim w=2.23u l=2.23u
XC9_217 x b9 cap_cmim w=2.23u l=2.23u
XC9_218 x b9 cap_cmim w=2.23u l=2.23u
XC9_219 x b9 cap_cmim w=2.23u l=2.23u
XC9_220 x b9 cap_cmim w=2.23u l=2.23u
XC9_221 x b9 cap_cmim w=2.23u l=2.23u
XC9_222 x b9 cap_cmim w=2.23u l=2.23u
XC9_223 x b9 cap_cmim w=2.23u l=2.23u
XC9_224 x b9 cap_cmim w=2.23u l=2.23u
XC9_225 x b9 cap_cmim w=2.23u l=2.23u
XC9_226 x b9 cap_cmim w=2.23u l=2.23u
XC9_227 x b9 cap_cmim w=2.23u l=2.23u
XC9_228 x b9 cap_cmim w=2.23u l=2.23u
XC9_229 x b9 cap_cmim w=2.23u l=2.23u
XC9_230 x b9 cap_cmim w=2.23u l=2.23u
XC9_231 x b9 cap_cmim w=2.23u l=2.23u
XC9_232 x b9 cap_cmim w=2.23u l=2.23u
XC9_233 x b9 cap_cmim w=2.23u l=2.23u
XC9_234 x b9 cap_cmim w=2.23u l=2.23u
XC9_235 x b9 cap_cmim w=2.23u l=2.23u
XC9_236 x b9 cap_cmim w=2.23u l=2.23u
XC9_237 x b9 cap_cmim w=2.23u l=2.23u
XC9_238 x b9 cap_cmim w=2.23u l=2.23u
XC9_239 x b9 cap_cmim w=2.23u l=2.23u
XC9_240 x b9 cap_cmim w=2.23u l=2.23u
XC9_241 x b9 cap_cmim w=2.23u l=2.23u
XC9_242 x b9 cap_cmim w=2.23u l=2.23u
XC9_243 x b9 cap_cmim w=2.23u l=2.23u
XC9_244 x b9 cap_cmim w=2.23u l=2.23u
XC9_245 x b9 cap_cmim w=2.23u l=2.23u
XC9_246 x b9 cap_cmim w=2.23u l=2.23u
XC9_247 x b9 cap_cmim w=2.23u l=2.23u
XC9_248 x b9 cap_cmim w=2.23u l=2.23u
XC9_249 x b9 cap_cmim w=2.23u l=2.23u
XC9_250 x b9 cap_cmim w=2.23u l=2.23u
XC9_251 x b9 cap_cmim w=2.23u l=2.23u
XC9_252 x b9 cap_cmim w=2.23u l=2.23u
XC9_253 x b9 cap_cmim w=2.23u l=2.23u
XC9_254 x b9 cap_cmim w=2.23u l=2.23u
XC9_255 x b9 cap_cmim w=2.23u l=2.23u
XC9_256 x b9 cap_cmim w=2.23u l=2.23u
XC9_257 x b9 cap_cmim w=2.23u l=2.23u
XC9_258 x b9 cap_cmim w=2.23u l=2.23u
XC9_259 x b9 cap_cmim w=2.23u l=2.23u
XC9_260 x b9 cap_cmim w=2.23u l=2.23u
XC9_261 x b9 cap_cmim w=2.23u l=2.23u
XC9_262 x b9 cap_cmim w=2.23u l=2.23u
XC9_263 x b9 cap_cmim w=2.23u l=2.23u
XC9_264 x b9 cap_cmim w=2.23u l=2.23u
XC9_265 x b9 cap_cmim w=2.23u l=2.23u
XC9_266 x b9 cap_cmim w=2.23u l=2.23u
XC9_267 x b9 cap_cmim w=2.23u l=2.23u
XC9_268 x b9 cap_cmim w=2.23u l=2.23u
XC9_269 x b9 cap_cmim w=2.23u l=2.23u
XC9_270 x b9 cap_cmim w=2.23u l=2.23u
XC9_271 x b9 cap_cmim w=2.23u l=2.23u
XC9_272 x b9 cap_cmim w=2.23u l=2.23u
XC9_273 x b9 cap_cmim w=2.23u l=2.23u
XC9_274 x b9 cap_cmim w=2.23u l=2.23u
XC9_275 x b9 cap_cmim w=2.23u l=2.23u
XC9_276 x b9 cap_cmim w=2.23u l=2.23u
XC9_277 x b9 cap_cmim w=2.23u l=2.23u
XC9_278 x b9 cap_cmim w=2.23u l=2.23u
XC9_279 x b9 cap_cmim w=2.23u l=2.23u
XC9_280 x b9 cap_cmim w=2.23u l=2.23u
XC9_281 x b9 cap_cmim w=2.23u l=2.23u
XC9_282 x b9 cap_cmim w=2.23u l=2.23u
XC9_283 x b9 cap_cmim w=2.23u l=2.23u
XC9_284 x b9 cap_cmim w=2.23u l=2.23u
XC9_285 x b9 cap_cmim w=2.23u l=2.23u
XC9_286 x b9 cap_cmim w=2.23u l=2.23u
XC9_287 x b9 cap_cmim w=2.23u l=2.23u
XC9_288 x b9 cap_cmim w=2.23u l=2.23u
XC9_289 x b9 cap_cmim w=2.23u l=2.23u
XC9_290 x b9 cap_cmim w=2.23u l=2.23u
XC9_291 x b9 cap_cmim w=2.23u l=2.23u
XC9_292 x b9 cap_cmim w=2.23u l=2.23u
XC9_293 x b9 cap_cmim w=2.23u l=2.23u
XC9_294 x b9 cap_cmim w=2.23u l=2.23u
XC9_295 x b9 cap_cmim w=2.23u l=2.23u
XC9_296 x b9 cap_cmim w=2.23u l=2.23u
XC9_297 x b9 cap_cmim w=2.23u l=2.23u
XC9_298 x b9 cap_cmim w=2.23u l=2.23u
XC9_299 x b9 cap_cmim w=2.23u l=2.23u
XC9_300 x b9 cap_cmim w=2.23u l=2.23u
XC9_301 x b9 cap_cmim w=2.23u l=2.23u
XC9_302 x b9 cap_cmim w=2.23u l=2.23u
XC9_303 x b9 cap_cmim w=2.23u l=2.23u
XC9_304 x b9 cap_cmim w=2.23u l=2.23u
XC9_305 x b9 cap_cmim w=2.23u l=2.23u
XC9_306 x b9 cap_cmim w=2.23u l=2.23u
XC9_307 x b9 cap_cmim w=2.23u l=2.23u
XC9_308 x b9 cap_cmim w=2.23u l=2.23u
XC9_309 x b9 cap_cmim w=2.23u l=2.23u
XC9_310 x b9 cap_cmim w=2.23u l=2.23u
XC9_311 x b9 cap_cmim w=2.23u l=2.23u
XC9_312 x b9 cap_cmim w=2.23u l=2.23u
XC9_313 x b9 cap_cmim w=2.23u l=2.23u
XC9_314 x b9 cap_cmim w=2.23u l=2.23u
XC9_315 x b9 cap_cmim w=2.23u l=2.23u
XC9_316 x b9 cap_cmim w=2.23u l=2.23u
XC9_317 x b9 cap_cmim w=2.23u l=2.23u
XC9_318 x b9 cap_cmim w=2.23u l=2.23u
XC9_319 x b9 cap_cmim w=2.23u l=2.23u
XC9_320 x b9 cap_cmim w=2.23u l=2.23u
XC9_321 x b9 cap_cmim w=2.23u l=2.23u
XC9_322 x b9 cap_cmim w=2.23u l=2.23u
XC9_323 x b9 cap_cmim w=2.23u l=2.23u
XC9_324 x b9 cap_cmim w=2.23u l=2.23u
XC9_325 x b9 cap_cmim w=2.23u l=2.23u
XC9_326 x b9 cap_cmim w=2.23u l=2.23u
XC9_327 x b9 cap_cmim w=2.23u l=2.23u
XC9_328 x b9 cap_cmim w=2.23u l=2.23u
XC9_329 x b9 cap_cmim w=2.23u l=2.23u
XC9_330 x b9 cap_cmim w=2.23u l=2.23u
XC9_331 x b9 cap_cmim w=2.23u l=2.23u
XC9_332 x b9 cap_cmim w=2.23u l=2.23u
XC9_333 x b9 cap_cmim w=2.23u l=2.23u
XC9_334 x b9 cap_cmim w=2.23u l=2.23u
XC9_335 x b9 cap_cmim w=2.23u l=2.23u
XC9_336 x b9 cap_cmim w=2.23u l=2.23u
XC9_337 x b9 cap_cmim w=2.23u l=2.23u
XC9_338 x b9 cap_cmim w=2.23u l=2.23u
XC9_339 x b9 cap_cmim w=2.23u l=2.23u
XC9_340 x b9 cap_cmim w=2.23u l=2.23u
XC9_341 x b9 cap_cmim w=2.23u l=2.23u
XC9_342 x b9 cap_cmim w=2.23u l=2.23u
XC9_343 x b9 cap_cmim w=2.23u l=2.23u
XC9_344 x b9 cap_cmim w=2.23u l=2.23u
XC9_345 x b9 cap_cmim w=2.23u l=2.23u
XC9_346 x b9 cap_cmim w=2.23u l=2.23u
XC9_347 x b9 cap_cmim w=2.23u l=2.23u
XC9_348 x b9 cap_cmim w=2.23u l=2.23u
XC9_349 x b9 cap_cmim w=2.23u l=2.23u
XC9_350 x b9 cap_cmim w=2.23u l=2.23u
XC9_351 x b9 cap_cmim w=2.23u l=2.23u
XC9_352 x b9 cap_cmim w=2.23u l=2.23u
XC9_353 x b9 cap_cmim w=2.23u l=2.23u
XC9_354 x b9 cap_cmim w=2.23u l=2.23u
XC9_355 x b9 cap_cmim w=2.23u l=2.23u
XC9_356 x b9 cap_cmim w=2.23u l=2.23u
XC9_357 x b9 cap_cmim w=2.23u l=2.23u
XC9_358 x b9 cap_cmim w=2.23u l=2.23u
XC9_359 x b9 cap_cmim w=2.23u l=2.23u
XC9_360 x b9 cap_cmim w=2.23u l=2.23u
XC9_361 x b9 cap_cmim w=2.23u l=2.23u
XC9_362 x b9 cap_cmim w=2.23u l=2.23u
XC9_363 x b9 cap_cmim w=2.23u l=2.23u
XC9_364 x b9 cap_cmim w=2.23u l=2.23u
XC9_365 x b9 cap_cmim w=2.23u l=2.23u
XC9_366 x b9 cap_cmim w=2.23u l=2.23u
XC9_367 x b9 cap_cmim w=2.23u l=2.23u
XC9_368 x b9 cap_cmim w=2.23u l=2.23u
XC9_369 x b9 cap_cmim w=2.23u l=2.23u
XC9_370 x b9 cap_cmim w=2.23u l=2.23u
XC9_371 x b9 cap_cmim w=2.23u l=2.23u
XC9_372 x b9 cap_cmim w=2.23u l=2.23u
XC9_373 x b9 cap_cmim w=2.23u l=2.23u
XC9_374 x b9 cap_cmim w=2.23u l=2.23u
XC9_375 x b9 cap_cmim w=2.23u l=2.23u
XC9_376 x b9 cap_cmim w=2.23u l=2.23u
XC9_377 x b9 cap_cmim w=2.23u l=2.23u
XC9_378 x b9 cap_cmim w=2.23u l=2.23u
XC9_379 x b9 cap_cmim w=2.23u l=2.23u
XC9_380 x b9 cap_cmim w=2.23u l=2.23u
XC9_381 x b9 cap_cmim w=2.23u l=2.23u
XC9_382 x b9 cap_cmim w=2.23u l=2.23u
XC9_383 x b9 cap_cmim w=2.23u l=2.23u
XC9_384 x b9 cap_cmim w=2.23u l=2.23u
XC9_385 x b9 cap_cmim w=2.23u l=2.23u
XC9_386 x b9 cap_cmim w=2.23u l=2.23u
XC9_387 x b9 cap_cmim w=2.23u l=2.23u
XC9_388 x b9 cap_cmim w=2.23u l=2.23u
XC9_389 x b9 cap_cmim w=2.23u l=2.23u
XC9_390 x b9 cap_cmim w=2.23u l=2.23u
XC9_391 x b9 cap_cmim w=2.23u l=2.23u
XC9_392 x b9 cap_cmim w=2.23u l=2.23u
XC9_393 x b9 cap_cmim w=2.23u l=2.23u
XC9_394 x b9 cap_cmim w=2.23u l=2.23u
XC9_395 x b9 cap_cmim w=2.23u l=2.23u
XC9_396 x b9 cap_cmim w=2.23u l=2.23u
XC9_397 x b9 cap_cmim w=2.23u l=2.23u
XC9_398 x b9 cap_cmim w=2.23u l=2.23u
XC9_399 x b9 cap_cmim w=2.23u l=2.23u
XC9_400 x b9 cap_cmim w=2.23u l=2.23u
XC9_401 x b9 cap_cmim w=2.23u l=2.23u
XC9_402 x b9 cap_cmim w=2.23u l=2.23u
XC9_403 x b9 cap_cmim w=2.23u l=2.23u
XC9_404 x b9 cap_cmim w=2.23u l=2.23u
XC9_405 x b9 cap_cmim w=2.23u l=2.23u
XC9_406 x b9 cap_cmim w=2.23u l=2.23u
XC9_407 x b9 cap_cmim w=2.23u l=2.23u
XC9_408 x b9 cap_cmim w=2.23u l=2.23u
XC9_409 x b9 cap_cmim w=2.23u l=2.23u
XC9_410 x b9 cap_cmim w=2.23u l=2.23u
XC9_411 x b9 cap_cmim w=2.23u l=2.23u
XC9_412 x b9 cap_cmim w=2.23u l=2.23u
XC9_413 x b9 cap_cmim w=2.23u l=2.23u
XC9_414 x b9 cap_cmim w=2.23u l=2.23u
XC9_415 x b9 cap_cmim w=2.23u l=2.23u
XC9_416 x b9 cap_cmim w=2.23u l=2.23u
XC9_417 x b9 cap_cmim w=2.23u l=2.23u
XC9_418 x b9 cap_cmim w=2.23u l=2.23u
XC9_419 x b9 cap_cmim w=2.23u l=2.23u
XC9_420 x b9 cap_cmim w=2.23u l=2.23u
XC9_421 x b9 cap_cmim w=2.23u l=2.23u
XC9_422 x b9 cap_cmim w=2.23u l=2.23u
XC9_423 x b9 cap_cmim w=2.23u l=2.23u
XC9_424 x b9 cap_cmim w=2.23u l=2.23u
XC9_425 x b9 cap_cmim w=2.23u l=2.23u
XC9_426 x b9 cap_cmim w=2.23u l=2.23u
XC9_427 x b9 cap_cmim w=2.23u l=2.23u
XC9_428 x b9 cap_cmim w=2.23u l=2.23u
XC9_429 x b9 cap_cmim w=2.23u l=2.23u
XC9_430 x b9 cap_cmim w=2.23u l=2.23u
XC9_431 x b9 cap_cmim w=2.23u l=2.23u
XC9_432 x b9 cap_cmim w=2.23u l=2.23u
XC9_433 x b9 cap_cmim w=2.23u l=2.23u
XC9_434 x b9 cap_cmim w=2.23u l=2.23u
XC9_435 x b9 cap_cmim w=2.23u l=2.23u
XC9_436 x b9 cap_cmim w=2.23u l=2.23u
XC9_437 x b9 cap_cmim w=2.23u l=2.23u
XC9_438 x b9 cap_cmim w=2.23u l=2.23u
XC9_439 x b9 cap_cmim w=2.23u l=2.23u
XC9_440 x b9 cap_cmim w=2.23u l=2.23u
XC9_441 x b9 cap_cmim w=2.23u l=2.23u
XC9_442 x b9 cap_cmim w=2.23u l=2.23u
XC9_443 x b9 cap_cmim w=2.23u l=2.23u
XC9_444 x b9 cap_cmim w=2.23u l=2.23u
XC9_445 x b9 cap_cmim w=2.23u l=2.23u
XC9_446 x b9 cap_cmim w=2.23u l=2.23u
XC9_447 x b9 cap_cmim w=2.23u l=2.23u
XC9_448 x b9 cap_cmim w=2.23u l=2.23u
XC9_449 x b9 cap_cmim w=2.23u l=2.23u
XC9_450 x b9 cap_cmim w=2.23u l=2.23u
XC9_451 x b9 cap_cmim w=2.23u l=2.23u
XC9_452 x b9 cap_cmim w=2.23u l=2.23u
XC9_453 x b9 cap_cmim w=2.23u l=2.23u
XC9_454 x b9 cap_cmim w=2.23u l=2.23u
XC9_455 x b9 cap_cmim w=2.23u l=2.23u
XC9_456 x b9 cap_cmim w=2.23u l=2.23u
XC9_457 x b9 cap_cmim w=2.23u l=2.23u
XC9_458 x b9 cap_cmim w=2.23u l=2.23u
XC9_459 x b9 cap_cmim w=2.23u l=2.23u
XC9_460 x b9 cap_cmim w=2.23u l=2.23u
XC9_461 x b9 cap_cmim w=2.23u l=2.23u
XC9_462 x b9 cap_cmim w=2.23u l=2.23u
XC9_463 x b9 cap_cmim w=2.23u l=2.23u
XC9_464 x b9 cap_cmim w=2.23u l=2.23u
XC9_465 x b9 cap_cmim w=2.23u l=2.23u
XC9_466 x b9 cap_cmim w=2.23u l=2.23u
XC9_467 x b9 cap_cmim w=2.23u l=2.23u
XC9_468 x b9 cap_cmim w=2.23u l=2.23u
XC9_469 x b9 cap_cmim w=2.23u l=2.23u
XC9_470 x b9 cap_cmim w=2.23u l=2.23u
XC9_471 x b9 cap_cmim w=2.23u l=2.23u
XC9_472 x b9 cap_cmim w=2.23u l=2.23u
XC9_473 x b9 cap_cmim w=2.23u l=2.23u
XC9_474 x b9 cap_cmim w=2.23u l=2.23u
XC9_475 x b9 cap_cmim w=2.23u l=2.23u
XC9_476 x b9 cap_cmim w=2.23u l=2.23u
XC9_477 x b9 cap_cmim w=2.23u l=2.23u
XC9_478 x b9 cap_cmim w=2.23u l=2.23u
XC9_479 x b9 cap_cmim w=2.23u l=2.23u
XC9_480 x b9 cap_cmim w=2.23u l=2.23u
XC9_481 x b9 cap_cmim w=2.23u l=2.23u
XC9_482 x b9 cap_cmim w=2.23u l=2.23u
XC9_483 x b9 cap_cmim w=2.23u l=2.23u
XC9_484 x b9 cap_cmim w=2.23u l=2.23u
XC9_485 x b9 cap_cmim w=2.23u l=2.23u
XC9_486 x b9 cap_cmim w=2.23u l=2.23u
XC9_487 x b9 cap_cmim w=2.23u l=2.23u
XC9_488 x b9 cap_cmim w=2.23u l=2.23u
XC9_489 x b9 cap_cmim w=2.23u l=2.23u
XC9_490 x b9 cap_cmim w=2.23u l=2.23u
XC9_491 x b9 cap_cmim w=2.23u l=2.23u
XC9_492 x b9 cap_cmim w=2.23u l=2.23u
XC9_493 x b9 cap_cmim w=2.23u l=2.23u
XC9_494 x b9 cap_cmim w=2.23u l=2.23u
XC9_495 x b9 cap_cmim w=2.23u l=2.23u
XC9_496 x b9 cap_cmim w=2.23u l=2.23u
XC9_497 x b9 cap_cmim w=2.23u l=2.23u
XC9_498 x b9 cap_cmim w=2.23u l=2.23u
XC9_499 x b9 cap_cmim w=2.23u l=2.23u
XC9_500 x b9 cap_cmim w=2.23u l=2.23u
XC9_501 x b9 cap_cmim w=2.23u l=2.23u
XC9_502 x b9 cap_cmim w=2.23u l=2.23u
XC9_503 x b9 cap_cmim w=2.23u l=2.23u
XC9_504 x b9 cap_cmim w=2.23u l=2.23u
XC9_505 x b9 cap_cmim w=2.23u l=2.23u
XC9_506 x b9 cap_cmim w=2.23u l=2.23u
XC9_507 x b9 cap_cmim w=2.23u l=2.23u
XC9_508 x b9 cap_cmim w=2.23u l=2.23u
XC9_509 x b9 cap_cmim w=2.23u l=2.23u
XC9_510 x b9 cap_cmim w=2.23u l=2.23u
XC9_511 x b9 cap_cmim w=2.23u l=2.23u
* b8, 256 units
XC8_0 x b8 cap_cmim w=2.23u l=2.23u
XC8_1 x b8 cap_cmim w=2.23u l=2.23u
XC8_2 x b8 cap_cmim w=2.23u l=2.23u
XC8_3 x b8 cap_cmim w=2.23u l=2.23u
XC8_4 x b8 cap_cmim w=2.23u l=2.23u
XC8_5 x b8 cap_cmim w=2.23u l=2.23u
XC8_6 x b8 cap_cmim w=2.23u l=2.23u
XC8_7 x b8 cap_cmim w=2.23u l=2.23u
XC8_8 x b8 cap_cmim w=2.23u l=2.23u
XC8_9 x b8 cap_cmim w=2.23u l=2.23u
XC8_10 x b8 cap_cmim w=2.23u l=2.23u
XC8_11 x b8 cap_cmim w=2.23u l=2.23u
XC8_12 x b8 cap_cmim w=2.23u l=2.23u
XC8_13 x b8 cap_cmim w=2.23u l=2.23u
XC8_14 x b8 cap_cmim w=2.23u l=2.23u
XC8_15 x b8 cap_cmim w=2.23u l=2.23u
XC8_16 x b8 cap_cmim w=2.23u l=2.23u
XC8_17 x b8 cap_cmim w=2.23u l=2.23u
XC8_18 x b8 cap_cmim w=2.23u l=2.23u
XC8_19 x b8 cap_cmim w=2.23u l=2.23u
XC8_20 x b8 cap_cmim w=2.23u l=2.23u
XC8_21 x b8 cap_cmim w=2.23u l=2.23u
XC8_22 x b8 cap_cmim w=2.23u l=2.23u
XC8_23 x b8 cap_cmim w=2.23u l=2.23u
XC8_24 x b8 cap_cmim w=2.23u l=2.23u
XC8_25 x b8 cap_cmim w=2.23u l=2.23u
XC8_26 x b8 cap_cmim w=2.23u l=2.23u
XC8_27 x b8 cap_cmim w=2.23u l=2.23u
XC8_28 x b8 cap_cmim w=2.23u l=2.23u
XC8_29 x b8 cap_cmim w=2.23u l=2.23u
XC8_30 x b8 cap_cmim w=2.23u l=2.23u
XC8_31 x b8 cap_cmim w=2.23u l=2.23u
XC8_32 x b8 cap_cmim w=2.23u l=2.23u
XC8_33 x b8 cap_cmim w=2.23u l=2.23u
XC8_34 x b8 cap_cmim w=2.23u l=2.23u
XC8_35 x b8 cap_cmim w=2.23u l=2.23u
XC8_36 x b8 cap_cmim w=2.23u l=2.23u
XC8_37 x b8 cap_cmim w=2.23u l=2.23u
XC8_38 x b8 cap_cmim w=2.23u l=2.23u
XC8_39 x b8 cap_cmim w=2.23u l=2.23u
XC8_40 x b8 cap_cmim w=2.23u l=2.23u
XC8_41 x b8 cap_cmim w=2.23u l=2.23u
XC8_42 x b8 cap_cmim w=2.23u l=2.23u
XC8_43 x b8 cap_cmim w=2.23u l=2.23u
XC8_44 x b8 cap_cmim w=2.23u l=2.23u
XC8_45 x b8 cap_cmim w=2.23u l=2.23u
XC8_46 x b8 cap_cmim w=2.23u l=2.23u
XC8_47 x b8 cap_cmim w=2.23u l=2.23u
XC8_48 x b8 cap_cmim w=2.23u l=2.23u
XC8_49 x b8 cap_cmim w=2.23u l=2.23u
XC8_50 x b8 cap_cmim w=2.23u l=2.23u
XC8_51 x b8 cap_cmim w=2.23u l=2.23u
XC8_52 x b8 cap_cmim w=2.23u l=2.23u
XC8_53 x b8 cap_cmim w=2.23u l=2.23u
XC8_54 x b8 cap_cmim w=2.23u l=2.23u
XC8_55 x b8 cap_cmim w=2.23u l=2.23u
XC8_56 x b8 cap_cmim w=2.23u l=2.23u
XC8_57 x b8 cap_cmim w=2.23u l=2.23u
XC8_58 x b8 cap_cmim w=2.23u l=2.23u
XC8_59 x b8 cap_cmim w=2.23u l=2.23u
XC8_60 x b8 cap_cmim w=2.23u l=2.23u
XC8_61 x b8 cap_cmim w=2.23u l=2.23u
XC8_62 x b8 cap_cmim w=2.23u l=2.23u
XC8_63 x b8 cap_cmim w=2.23u l=2.23u
XC8_64 x b8 cap_cmim w=2.23u l=2.23u
XC8_65 x b8 cap_cmim w=2.23u l=2.23u
XC8_66 x b8 cap_cmim w=2.23u l=2.23u
XC8_67 x b8 cap_cmim w=2.23u l=2.23u
XC8_68 x b8 cap_cmim w=2.23u l=2.23u
XC8_69 x b8 cap_cmim w=2.23u l=2.23u
XC8_70 x b8 cap_cmim w=2.23u l=2.23u
XC8_71 x b8 cap_cmim w=2.23u l=2.23u
XC8_72 x b8 cap_cmim w=2.23u l=2.23u
XC8_73 x b8 cap_cmim w=2.23u l=2.23u
XC8_74 x b8 cap_cmim w=2.23u l=2.23u
XC8_75 x b8 cap_cmim w=2.23u l=2.23u
XC8_76 x b8 cap_cmim w=2.23u l=2.23u
XC8_77 x b8 cap_cmim w=2.23u l=2.23u
XC8_78 x b8 cap_cmim w=2.23u l=2.23u
XC8_79 x b8 cap_cmim w=2.23u l=2.23u
XC8_80 x b8 cap_cmim w=2.23u l=2.23u
XC8_81 x b8 cap_cmim w=2.23u l=2.23u
XC8_82 x b8 cap_cmim w=2.23u l=2.23u
XC8_83 x b8 cap_cmim w=2.23u l=2.23u
XC8_84 x b8 cap_cmim w=2.23u l=2.23u
XC8_85 x b8 cap_cmim w=2.23u l=2.23u
XC8_86 x b8 cap_cmim w=2.23u l=2.23u
XC8_87 x b8 cap_cmim w=2.23u l=2.23u
XC8_88 x b8 cap_cmim w=2.23u l=2.23u
XC8_89 x b8 cap_cmim w=2.23u l=2.23u
XC8_90 x b8 cap_cmim w=2.23u l=2.23u
XC8_91 x b8 cap_cmim w=2.23u l=2.23u
XC8_92 x b8 cap_cmim w=2.23u l=2.23u
XC8_93 x b8 cap_cmim w=2.23u l=2.23u
XC8_94 x b8 cap_cmim w=2.23u l=2.23u
XC8_95 x b8 cap_cmim w=2.23u l=2.23u
XC8_96 x b8 cap_cmim w=2.23u l=2.23u
XC8_97 x b8 cap_cmim w=2.23u l=2.23u
XC8_98 x b8 cap_cmim w=2.23u l=2.23u
XC8_99 x b8 cap_cmim w=2.23u l=2.23u
XC8_100 x b8 cap_cmim w=2.23u l=2.23u
XC8_101 x b8 cap_cmim w=2.23u l=2.23u
XC8_102 x b8 cap_cmim w=2.23u l=2.23u
XC8_103 x b8 cap_cmim w=2.23u l=2.23u
XC8_104 x b8 cap_cmim w=2.23u l=2.23u
XC8_105 x b8 cap_cmim w=2.23u l=2.23u
XC8_106 x b8 cap_cmim w=2.23u l=2.23u
XC8_107 x b8 cap_cmim w=2.23u l=2.23u
XC8_108 x b8 cap_cmim w=2.23u l=2.23u
XC8_109 x b8 cap_cmim w=2.23u l=2.23u
XC8_110 x b8 cap_cmim w=2.23u l=2.23u
XC8_111 x b8 cap_cmim w=2.23u l=2.23u
XC8_112 x b8 cap_cmim w=2.23u l=2.23u
XC8_113 x b8 cap_cmim w=2.23u l=2.23u
XC8_114 x b8 cap_cmim w=2.23u l=2.23u
XC8_115 x b8 cap_cmim w=2.23u l=2.23u
XC8_116 x b8 cap_cmim w=2.23u l=2.23u
XC8_117 x b8 cap_cmim w=2.23u l=2.23u
XC8_118 x b8 cap_cmim w=2.23u l=2.23u
XC8_119 x b8 cap_cmim w=2.23u l=2.23u
XC8_120 x b8 cap_cmim w=2.23u l=2.23u
XC8_121 x b8 cap_cmim w=2.23u l=2.23u
XC8_122 x b8 cap_cmim w=2.23u l=2.23u
XC8_123 x b8 cap_cmim w=2.23u l=2.23u
XC8_124 x b8 cap_cmim w=2.23u l=2.23u
XC8_125 x b8 cap_cmim w=2.23u l=2.23u
XC8_126 x b8 cap_cmim w=2.23u l=2.23u
XC8_127 x b8 cap_cmim w=2.23u l=2.23u
XC8_128 x b8 cap_cmim w=2.23u l=2.23u
XC8_129 x b8 cap_cmim w=2.23u l=2.23u
XC8_130 x b8 cap_cmim w=2.23u l=2.23u
XC8_131 x b8 cap_cmim w=2.23u l=2.23u
XC8_132 x b8 cap_cmim w=2.23u l=2.23u
XC8_133 x b8 cap_cmim w=2.23u l=2.23u
XC8_134 x b8 cap_cmim w=2.23u l=2.23u
XC8_135 x b8 cap_cmim w=2.23u l=2.23u
XC8_136 x b8 cap_cmim w=2.23u l=2.23u
XC8_137 x b8 cap_cmim w=2.23u l=2.23u
XC8_138 x b8 cap_cmim w=2.23u l=2.23u
XC8_139 x b8 cap_cmim w=2.23u l=2.23u
XC8_140 x b8 cap_cmim w=2.23u l=2.23u
XC8_141 x b8 cap_cmim w=2.23u l=2.23u
XC8_142 x b8 cap_cmim w=2.23u l=2.23u
XC8_143 x b8 cap_cmim w=2.23u l=2.23u
XC8_144 x b8 cap_cmim w=2.23u l=2.23u
XC8_145 x b8 cap_cmim w=2.23u l=2.23u
XC8_146 x b8 cap_cmim w=2.23u l=2.23u
XC8_147 x b8 cap_cmim w=2.23u l=2.23u
XC8_148 x b8 cap_cmim w=2.23u l=2.23u
XC8_149 x b8 cap_cmim w=2.23u l=2.23u
XC8_150 x b8 cap_cmim w=2.23u l=2.23u
XC8_151 x b8 cap_cmim w=2.23u l=2.23u
XC8_152 x b8 cap_cmim w=2.23u l=2.23u
XC8_153 x b8 cap_cmim w=2.23u l=2.23u
XC8_154 x b8 cap_cmim w=2.23u l=2.23u
XC8_155 x b8 cap_cmim w=2.23u l=2.23u
XC8_156 x b8 cap_cmim w=2.23u l=2.23u
XC8_157 x b8 cap_cmim w=2.23u l=2.23u
XC8_158 x b8 cap_cmim w=2.23u l=2.23u
XC8_159 x b8 cap_cmim w=2.23u l=2.23u
XC8_160 x b8 cap_cmim w=2.23u l=2.23u
XC8_161 x b8 cap_cmim w=2.23u l=2.23u
XC8_162 x b8 cap_cmim w=2.23u l=2.23u
XC8_163 x b8 cap_cmim w=2.23u l=2.23u
XC8_164 x b8 cap_cmim w=2.23u l=2.23u
XC8_165 x b8 cap_cmim w=2.23u l=2.23u
XC8_166 x b8 cap_cmim w=2.23u l=2.23u
XC8_167 x b8 cap_cmim w=2.23u l=2.23u
XC8_168 x b8 cap_cmim w=2.23u l=2.23u
XC8_169 x b8 cap_cmim w=2.23u l=2.23u
XC8_170 x b8 cap_cmim w=2.23u l=2.23u
XC8_171 x b8 cap_cmim w=2.23u l=2.23u
XC8_172 x b8 cap_cmim w=2.23u l=2.23u
XC8_173 x b8 cap_cmim w=2.23u l=2.23u
XC8_174 x b8 cap_cmim w=2.23u l=2.23u
XC8_175 x b8 cap_cmim w=2.23u l=2.23u
XC8_176 x b8 cap_cmim w=2.23u l=2.23u
XC8_177 x b8 cap_cmim w=2.23u l=2.23u
XC8_178 x b8 cap_cmim w=2.23u l=2.23u
XC8_179 x b8 cap_cmim w=2.23u l=2.23u
XC8_180 x b8 cap_cmim w=2.23u l=2.23u
XC8_181 x b8 cap_cmim w=2.23u l=2.23u
XC8_182 x b8 cap_cmim w=2.23u l=2.23u
XC8_183 x b8 cap_cmim w=2.23u l=2.23u
XC8_184 x b8 cap_cmim w=2.23u l=2.23u
XC8_185 x b8 cap_cmim w=2.23u l=2.23u
XC8_186 x b8 cap_cmim w=2.23u l=2.23u
XC8_187 x b8 cap_cmim w=2.23u l=2.23u
XC8_188 x b8 cap_cmim w=2.23u l=2.23u
XC8_189 x b8 cap_cmim w=2.23u l=2.23u
XC8_190 x b8 cap_cmim w=2.23u l=2.23u
XC8_191 x b8 cap_cmim w=2.23u l=2.23u
XC8_192 x b8 cap_cmim w=2.23u l=2.23u
XC8_193 x b8 cap_cmim w=2.23u l=2.23u
XC8_194 x b8 cap_cmim w=2.23u l=2.23u
XC8_195 x b8 cap_cmim w=2.23u l=2.23u
XC8_196 x b8 cap_cmim w=2.23u l=2.23u
XC8_197 x b8 cap_cmim w=2.23u l=2.23u
XC8_198 x b8 cap_cmim w=2.23u l=2.23u
XC8_199 x b8 cap_cmim w=2.23u l=2.23u
XC8_200 x b8 cap_cmim w=2.23u l=2.23u
XC8_201 x b8 cap_cmim w=2.23u l=2.23u
XC8_202 x b8 cap_cmim w=2.23u l=2.23u
XC8_203 x b8 cap_cmim w=2.23u l=2.23u
XC8_204 x b8 cap_cmim w=2.23u l=2.23u
XC8_205 x b8 cap_cmim w=2.23u l=2.23u
XC8_206 x b8 cap_cmim w=2.23u l=2.23u
XC8_207 x b8 cap_cmim w=2.23u l=2.23u
XC8_208 x b8 cap_cmim w=2.23u l=2.23u
XC8_209 x b8 cap_cmim w=2.23u l=2.23u
XC8_210 x b8 cap_cmim w=2.23u l=2.23u
XC8_211 x b8 cap_cmim w=2.23u l=2.23u
XC8_212 x b8 cap_cmim w=2.23u l=2.23u
XC8_213 x b8 cap_cmim w=2.23u l=2.23u
XC8_214 x b8 cap_cmim w=2.23u l=2.23u
XC8_215 x b8 cap_cmim w=2.23u l=2.23u
XC8_216 x b8 cap_cmim w=2.23u l=2.23u
XC8_217 x b8 cap_cmim w=2.23u l=2.23u
XC8_218 x b8 cap_cmim w=2.23u l=2.23u
XC8_219 x b8 cap_cmim w=2.23u l=2.23u
XC8_220 x b8 cap_cmim w=2.23u l=2.23u
XC8_221 x b8 cap_cmim w=2.23u l=2.23u
XC8_222 x b8 cap_cmim w=2.23u l=2.23u
XC8_223 x b8 cap_cmim w=2.23u l=2.23u
XC8_224 x b8 cap_cmim w=2.23u l=2.23u
XC8_225 x b8 cap_cmim w=2.23u l=2.23u
XC8_226 x b8 cap_cmim w=2.23u l=2.23u
XC8_227 x b8 cap_cmim w=2.23u l=2.23u
XC8_228 x b8 cap_cmim w=2.23u l=2.23u
XC8_229 x b8 cap_cmim w=2.23u l=2.23u
XC8_230 x b8 cap_cmim w=2.23u l=2.23u
XC8_231 x b8 cap_cmim w=2.23u l=2.23u
XC8_232 x b8 cap_cmim w=2.23u l=2.23u
XC8_233 x b8 cap_cmim w=2.23u l=2.23u
XC8_234 x b8 cap_cmim w=2.23u l=2.23u
XC8_235 x b8 cap_cmim w=2.23u l=2.23u
XC8_236 x b8 cap_cmim w=2.23u l=2.23u
XC8_237 x b8 cap_cmim w=2.23u l=2.23u
XC8_238 x b8 cap_cmim w=2.23u l=2.23u
XC8_239 x b8 cap_cmim w=2.23u l=2.23u
XC8_240 x b8 cap_cmim w=2.23u l=2.23u
XC8_241 x b8 cap_cmim w=2.23u l=2.23u
XC8_242 x b8 cap_cmim w=2.23u l=2.23u
XC8_243 x b8 cap_cmim w=2.23u l=2.23u
XC8_244 x b8 cap_cmim w=2.23u l=2.23u
XC8_245 x b8 cap_cmim w=2.23u l=2.23u
XC8_246 x b8 cap_cmim w=2.23u l=2.23u
XC8_247 x b8 cap_cmim w=2.23u l=2.23u
XC8_248 x b8 cap_cmim w=2.23u l=2.23u
XC8_249 x b8 cap_cmim w=2.23u l=2.23u
XC8_250 x b8 cap_cmim w=2.23u l=2.23u
XC8_251 x b8 cap_cmim w=2.23u l=2.23u
XC8_252 x b8 cap_cmim w=2.23u l=2.23u
XC8_253 x b8 cap_cmim w=2.23u l=2.23u
XC8_254 x b8 cap_cmim w=2.23u l=2.23u
XC8_255 x b8 cap_cmim w=2.23u l=2.23u
* b7, 128 units
XC7_0 x b7 cap_cmim w=2.23u l=2.23u
XC7_1 x b7 cap_cmim w=2.23u l=2.23u
XC7_2 x b7 cap_cmim w=2.23u l=2.23u
XC7_3 x b7 cap_cmim w=2.23u l=2.23u
XC7_4 x b7 cap_cmim w=2.23u l=2.23u
XC7_5 x b7 cap_cmim w=2.23u l=2.23u
XC7_6 x b7 cap_cmim w=2.23u l=2.23u
XC7_7 x b7 cap_cmim w=2.23u l=2.23u
XC7_8 x b7 cap_cmim w=2.23u l=2.23u
XC7_9 x b7 cap_cmim w=2.23u l=2.23u
XC7_10 x b7 cap_cmim w=2.23u l=2.23u
XC7_11 x b7 cap_cmim w=2.23u l=2.23u
XC7_12 x b7 cap_cmim w=2.23u l=2.23u
XC7_13 x b7 cap_cmim w=2.23u l=2.23u
XC7_14 x b7 cap_cmim w=2.23u l=2.23u
XC7_15 x b7 cap_cmim w=2.23u l=2.23u
XC7_16 x b7 cap_cmim w=2.23u l=2.23u
XC7_17 x b7 cap_cmim w=2.23u l=2.23u
XC7_18 x b7 cap_cmim w=2.23u l=2.23u
XC7_19 x b7 cap_cmim w=2.23u l=2.23u
XC7_20 x b7 cap_cmim w=2.23u l=2.23u
XC7_21 x b7 cap_cmim w=2.23u l=2.23u
XC7_22 x b7 cap_cmim w=2.23u l=2.23u
XC7_23 x b7 cap_cmim w=2.23u l=2.23u
XC7_24 x b7 cap_cmim w=2.23u l=2.23u
XC7_25 x b7 cap_cmim w=2.23u l=2.23u
XC7_26 x b7 cap_cmim w=2.23u l=2.23u
XC7_27 x b7 cap_cmim w=2.23u l=2.23u
XC7_28 x b7 cap_cmim w=2.23u l=2.23u
XC7_29 x b7 cap_cmim w=2.23u l=2.23u
XC7_30 x b7 cap_cmim w=2.23u l=2.23u
XC7_31 x b7 cap_cmim w=2.23u l=2.23u
XC7_32 x b7 cap_cmim w=2.23u l=2.23u
XC7_33 x b7 cap_cmim w=2.23u l=2.23u
XC7_34 x b7 cap_cmim w=2.23u l=2.23u
XC7_35 x b7 cap_cmim w=2.23u l=2.23u
XC7_36 x b7 cap_cmim w=2.23u l=2.23u
XC7_37 x b7 cap_cmim w=2.23u l=2.23u
XC7_38 x b7 cap_cmim w=2.23u l=2.23u
XC7_39 x b7 cap_cmim w=2.23u l=2.23u
XC7_40 x b7 cap_cmim w=2.23u l=2.23u
XC7_41 x b7 cap_cmim w=2.23u l=2.23u
XC7_42 x b7 cap_cmim w=2.23u l=2.23u
XC7_43 x b7 cap_cmim w=2.23u l=2.23u
XC7_44 x b7 cap_cmim w=2.23u l=2.23u
XC7_45 x b7 cap_cmim w=2.23u l=2.23u
XC7_46 x b7 cap_cmim w=2.23u l=2.23u
XC7_47 x b7 cap_cmim w=2.23u l=2.23u
XC7_48 x b7 cap_cmim w=2.23u l=2.23u
XC7_49 x b7 cap_cmim w=2.23u l=2.23u
XC7_50 x b7 cap_cmim w=2.23u l=2.23u
XC7_51 x b7 cap_cmim w=2.23u l=2.23u
XC7_52 x b7 cap_cmim w=2.23u l=2.23u
XC7_53 x b7 cap_cmim w=2.23u l=2.23u
XC7_54 x b7 cap_cmim w=2.23u l=2.23u
XC7_55 x b7 cap_cmim w=2.23u l=2.23u
XC7_56 x b7 cap_cmim w=2.23u l=2.23u
XC7_57 x b7 cap_cmim w=2.23u l=2.23u
XC7_58 x b7 cap_cmim w=2.23u l=2.23u
XC7_59 x b7 cap_cmim w=2.23u l=2.23u
XC7_60 x b7 cap_cmim w=2.23u l=2.23u
XC7_61 x b7 cap_cmim w=2.23u l=2.23u
XC7_62 x b7 cap_cmim w=2.23u l=2.23u
XC7_63 x b7 cap_cmim w=2.23u l=2.23u
XC7_64 x b7 cap_cmim w=2.23u l=2.23u
XC7_65 x b7 cap_cmim w=2.23u l=2.23u
XC7_66 x b7 cap_cmim w=2.23u l=2.23u
XC7_67 x b7 cap_cmim w=2.23u l=2.23u
XC7_68 x b7 cap_cmim w=2.23u l=2.23u
XC7_69 x b7 cap_cmim w=2.23u l=2.23u
XC7_70 x b7 cap_cmim w=2.23u l=2.23u
XC7_71 x b7 cap_cmim w=2.23u l=2.23u
XC7_72 x b7 cap_cmim w=2.23u l=2.23u
XC7_73 x b7 cap_cmim w=2.23u l=2.23u
XC7_74 x b7 cap_cmim w=2.23u l=2.23u
XC7_75 x b7 cap_cmim w=2.23u l=2.23u
XC7_76 x b7 cap_cmim w=2.23u l=2.23u
XC7_77 x b7 cap_cmim w=2.23u l=2.23u
XC7_78 x b7 cap_cmim w=2.23u l=2.23u
XC7_79 x b7 cap_cmim w=2.23u l=2.23u
XC7_80 x b7 cap_cmim w=2.23u l=2.23u
XC7_81 x b7 cap_cmim w=2.23u l=2.23u
XC7_82 x b7 cap_cmim w=2.23u l=2.23u
XC7_83 x b7 cap_cmim w=2.23u l=2.23u
XC7_84 x b7 cap_cmim w=2.23u l=2.23u
XC7_85 x b7 cap_cmim w=2.23u l=2.23u
XC7_86 x b7 cap_cmim w=2.23u l=2.23u
XC7_87 x b7 cap_cmim w=2.23u l=2.23u
XC7_88 x b7 cap_cmim w=2.23u l=2.23u
XC7_89 x b7 cap_cmim w=2.23u l=2.23u
XC7_90 x b7 cap_cmim w=2.23u l=2.23u
XC7_91 x b7 cap_cmim w=2.23u l=2.23u
XC7_92 x b7 cap_cmim w=2.23u l=2.23u
XC7_93 x b7 cap_cmim w=2.23u l=2.23u
XC7_94 x b7 cap_cmim w=2.23u l=2.23u
XC7_95 x b7 cap_cmim w=2.23u l=2.23u
XC7_96 x b7 cap_cmim w=2.23u l=2.23u
XC7_97 x b7 cap_cmim w=2.23u l=2.23u
XC7_98 x b7 cap_cmim w=2.23u l=2.23u
XC7_99 x b7 cap_cmim w=2.23u l=2.23u
XC7_100 x b7 cap_cmim w=2.23u l=2.23u
XC7_101 x b7 cap_cmim w=2.23u l=2.23u
XC7_102 x b7 cap_cmim w=2.23u l=2.23u
XC7_103 x b7 cap_cmim w=2.23u l=2.23u
XC7_104 x b7 cap_cmim w=2.23u l=2.23u
XC7_105 x b7 cap_cmim w=2.23u l=2.23u
XC7_106 x b7 cap_cmim w=2.23u l=2.23u
XC7_107 x b7 cap_cmim w=2.23u l=2.23u
XC7_108 x b7 cap_cmim w=2.23u l=2.23u
XC7_109 x b7 cap_cmim w=2.23u l=2.23u
XC7_110 x b7 cap_cmim w=2.23u l=2.23u
XC7_111 x b7 cap_cmim w=2.23u l=2.23u
XC7_112 x b7 cap_cmim w=2.23u l=2.23u
XC7_113 x b7 cap_cmim w=2.23u l=2.23u
XC7_114 x b7 cap_cmim w=2.23u l=2.23u
XC7_115 x b7 cap_cmim w=2.23u l=2.23u
XC7_116 x b7 cap_cmim w=2.23u l=2.23u
XC7_117 x b7 cap_cmim w=2.23u l=2.23u
XC7_118 x b7 cap_cmim w=2.23u l=2.23u
XC7_119 x b7 cap_cmim w=2.23u l=2.23u
XC7_120 x b7 cap_cmim w=2.23u l=2.23u
XC7_121 x b7 cap_cmim w=2.23u l=2.23u
XC7_122 x b7 cap_cmim w=2.23u l=2.23u
XC7_123 x b7 cap_cmim w=2.23u l=2.23u
XC7_124 x b7 cap_cmim w=2.23u l=2.23u
XC7_125 x b7 cap_cmim w=2.23u l=2.23u
XC7_126 x b7 cap_cmim w=2.23u l=2.23u
XC7_127 x b7 cap_cmim w=2.23u l=2.23u
* b6, 64 units
XC6_0 x b6 cap_cmim w=2.23u l=2.23u
XC6_1 x b6 cap_cmim w=2.23u l=2.23u
XC6_2 x b6 cap_cmim w=2.23u l=2.23u
XC6_3 x b6 cap_cmim w=2.23u l=2.23u
XC6_4 x b6 cap_cmim w=2.23u l=2.23u
XC6_5 x b6 cap_cmim w=2.23u l=2.23u
XC6_6 x b6 cap_cmim w=2.23u l=2.23u
XC6_7 x b6 cap_cmim w=2.23u l=2.23u
XC6_8 x b6 cap_cmim w=2.23u l=2.23u
XC6_9 x b6 cap_cmim w=2.23u l=2.23u
XC6_10 x b6 cap_cmim w=2.23u l=2.23u
XC6_11 x b6 cap_cmim w=2.23u l=2.23u
XC6_12 x b6 cap_cmim w=2.23u l=2.23u
XC6_13 x b6 cap_cmim w=2.23u l=2.23u
XC6_14 x b6 cap_cmim w=2.23u l=2.23u
XC6_15 x b6 cap_cmim w=2.23u l=2.23u
XC6_16 x b6 cap_cmim w=2.23u l=2.23u
XC6_17 x b6 cap_cmim w=2.23u l=2.23u
XC6_18 x b6 cap_cmim w=2.23u l=2.23u
XC6_19 x b6 cap_cmim w=2.23u l=2.23u
XC6_20 x b6 cap_cmim w=2.23u l=2.23u
XC6_21 x b6 cap_cmim w=2.23u l=2.23u
XC6_22 x b6 cap_cmim w=2.23u l=2.23u
XC6_23 x b6 cap_cmim w=2.23u l=2.23u
XC6_24 x b6 cap_cmim w=2.23u l=2.23u
XC6_25 x b6 cap_cmim w=2.23u l=2.23u
XC6_26 x b6 cap_cmim w=2.23u l=2.23u
XC6_27 x b6 cap_cmim w=2.23u l=2.23u
XC6_28 x b6 cap_cmim w=2.23u l=2.23u
XC6_29 x b6 cap_cmim w=2.23u l=2.23u
XC6_30 x b6 cap_cmim w=2.23u l=2.23u
XC6_31 x b6 cap_cmim w=2.23u l=2.23u
XC6_32 x b6 cap_cmim w=2.23u l=2.23u
XC6_33 x b6 cap_cmim w=2.23u l=2.23u
XC6_34 x b6 cap_cmim w=2.23u l=2.23u
XC6_35 x b6 cap_cmim w=2.23u l=2.23u
XC6_36 x b6 cap_cmim w=2.23u l=2.23u
XC6_37 x b6 cap_cmim w=2.23u l=2.23u
XC6_38 x b6 cap_cmim w=2.23u l=2.23u
XC6_39 x b6 cap_cmim w=2.23u l=2.23u
XC6_40 x b6 cap_cmim w=2.23u l=2.23u
XC6_41 x b6 cap_cmim w=2.23u l=2.23u
XC6_42 x b6 cap_cmim w=2.23u l=2.23u
XC6_43 x b6 cap_cmim w=2.23u l=2.23u
XC6_44 x b6 cap_cmim w=2.23u l=2.23u
XC6_45 x b6 cap_cmim w=2.23u l=2.23u
XC6_46 x b6 cap_cmim w=2.23u l=2.23u
XC6_47 x b6 cap_cmim w=2.23u l=2.23u
XC6_48 x b6 cap_cmim w=2.23u l=2.23u
XC6_49 x b6 cap_cmim w=2.23u l=2.23u
XC6_50 x b6 cap_cmim w=2.23u l=2.23u
XC6_51 x b6 cap_cmim w=2.23u l=2.23u
XC6_52 x b6 cap_cmim w=2.23u l=2.23u
XC6_53 x b6 cap_cmim w=2.23u l=2.23u
XC6_54 x b6 cap_cmim w=2.23u l=2.23u
XC6_55 x b6 cap_cmim w=2.23u l=2.23u
XC6_56 x b6 cap_cmim w=2.23u l=2.23u
XC6_57 x b6 cap_cmim w=2.23u l=2.23u
XC6_58 x b6 cap_cmim w=2.23u l=2.23u
XC6_59 x b6 cap_cmim w=2.23u l=2.23u
XC6_60 x b6 cap_cmim w=2.23u l=2.23u
XC6_61 x b6 cap_cmim w=2.23u l=2.23u
XC6_62 x b6 cap_cmim w=2.23u l=2.23u
XC6_63 x b6 cap_cmim w=2.23u l=2.23u
* b5, 32 units
XC5_0 x b5 cap_cmim w=2.23u l=2.23u
XC5_1 x b5 cap_cmim w=2.23u l=2.23u
XC5_2 x b5 cap_cmim w=2.23u l=2.23u
XC5_3 x b5 cap_cmim w=2.23u l=2.23u
XC5_4 x b5 cap_cmim w=2.23u l=2.23u
XC5_5 x b5 cap_cmim w=2.23u l=2.23u
XC5_6 x b5 cap_cmim w=2.23u l=2.23u
XC5_7 x b5 cap_cmim w=2.23u l=2.23u
XC5_8 x b5 cap_cmim w=2.23u l=2.23u
XC5_9 x b5 cap_cmim w=2.23u l=2.23u
XC5_10 x b5 cap_cmim w=2.23u l=2.23u
XC5_11 x b5 cap_cmim w=2.23u l=2.23u
XC5_12 x b5 cap_cmim w=2.23u l=2.23u
XC5_13 x b5 cap_cmim w=2.23u l=2.23u
XC5_14 x b5 cap_cmim w=2.23u l=2.23u
XC5_15 x b5 cap_cmim w=2.23u l=2.23u
XC5_16 x b5 cap_cmim w=2.23u l=2.23u
XC5_17 x b5 cap_cmim w=2.23u l=2.23u
XC5_18 x b5 cap_cmim w=2.23u l=2.23u
XC5_19 x b5 cap_cmim w=2.23u l=2.23u
XC5_20 x b5 cap_cmim w=2.23u l=2.23u
XC5_21 x b5 cap_cmim w=2.23u l=2.23u
XC5_22 x b5 cap_cmim w=2.23u l=2.23u
XC5_23 x b5 cap_cmim w=2.23u l=2.23u
XC5_24 x b5 cap_cmim w=2.23u l=2.23u
XC5_25 x b5 cap_cmim w=2.23u l=2.23u
XC5_26 x b5 cap_cmim w=2.23u l=2.23u
XC5_27 x b5 cap_cmim w=2.23u l=2.23u
XC5_28 x b5 cap_cmim w=2.23u l=2.23u
XC5_29 x b5 cap_cmim w=2.23u l=2.23u
XC5_30 x b5 cap_cmim w=2.23u l=2.23u
XC5_31 x b5 cap_cmim w=2.23u l=2.23u
* b4, 16 units
XC4_0 x b4 cap_cmim w=2.23u l=2.23u
XC4_1 x b4 cap_cmim w=2.23u l=2.23u
XC4_2 x b4 cap_cmim w=2.23u l=2.23u
XC4_3 x b4 cap_cmim w=2.23u l=2.23u
XC4_4 x b4 cap_cmim w=2.23u l=2.23u
XC4_5 x b4 cap_cmim w=2.23u l=2.23u
XC4_6 x b4 cap_cmim w=2.23u l=2.23u
XC4_7 x b4 cap_cmim w=2.23u l=2.23u
XC4_8 x b4 cap_cmim w=2.23u l=2.23u
XC4_9 x b4 cap_cmim w=2.23u l=2.23u
XC4_10 x b4 cap_cmim w=2.23u l=2.23u
XC4_11 x b4 cap_cmim w=2.23u l=2.23u
XC4_12 x b4 cap_cmim w=2.23u l=2.23u
XC4_13 x b4 cap_cmim w=2.23u l=2.23u
XC4_14 x b4 cap_cmim w=2.23u l=2.23u
XC4_15 x b4 cap_cmim w=2.23u l=2.23u
* b3, 8 units
XC3_0 x b3 cap_cmim w=2.23u l=2.23u
XC3_1 x b3 cap_cmim w=2.23u l=2.23u
XC3_2 x b3 cap_cmim w=2.23u l=2.23u
XC3_3 x b3 cap_cmim w=2.23u l=2.23u
XC3_4 x b3 cap_cmim w=2.23u l=2.23u
XC3_5 x b3 cap_cmim w=2.23u l=2.23u
XC3_6 x b3 cap_cmim w=2.23u l=2.23u
XC3_7 x b3 cap_cmim w=2.23u l=2.23u
* b2, 4 units
XC2_0 x b2 cap_cmim w=2.23u l=2.23u
XC2_1 x b2 cap_cmim w=2.23u l=2.23u
XC2_2 x b2 cap_cmim w=2.23u l=2.23u
XC2_3 x b2 cap_cmim w=2.23u l=2.23u
* b1, 2 units
XC1_0 x b1 cap_cmim w=2.23u l=2.23u
XC1_1 x b1 cap_cmim w=2.23u l=2.23u
* b0, 1 units
XC0_0 x b0 cap_cmim w=2.23u l=2.23u
* b10, termination unit
XC10_0 x b10 cap_cmim w=2.23u l=2.23u
* end of unit array written by scripts/gen_dac.py

.ends dac
