.subckt comparator vdda vssa pd clk inp inn dec

* input pair
xm1 int_p inp tail vssa sg13_lv_nmos w=24u l=1u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; area for flicker noise and 1.1 mV offset sigma
xm2 int_n inn tail vssa sg13_lv_nmos w=24u l=1u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; matches xm1

* tail
xm3 tail eval vssa vssa sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; limits the current, keeps the pair near weak inversion
xm4 tail eval vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; parks the tail at vdda, minimum size

* brings inn to the capacitance of inp, so the pair's kickback moves both inputs alike
xc3 inn vssa cap_cmim w=57.74u l=57.74u

* integration capacitors
xc1 int_p vssa cap_cmim w=12u l=12u
xc2 int_n vssa cap_cmim w=12u l=12u

* cross-coupled latch
xm5 out_p out_n int_p vssa sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; longer than minimum to cut the latch offset seen at the inputs
xm6 out_n out_p int_n vssa sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xm5
xm7 out_p out_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short for fast regeneration
xm8 out_n out_p vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xm7

* reset
xm9 out_p eval vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; resets in a few ns, small load on out_p
xm10 out_n eval vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xm9
xm11 int_p eval vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; recharges xc1 well within the reset phase
xm12 int_n eval vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xm11

* clock gate
xm13 pd_b pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; minimum inverter
xm14 pd_b pd vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u ; twice the nmos for a balanced edge
xm15 eval_b pd_b gate_mid vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u ; stacked pair of the nand
xm16 gate_mid clk vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u ; stacked pair of the nand
xm17 gate_mid pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; holds the stack node in power-down, minimum size
xm18 eval_b pd_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u ; nand pull-up
xm19 eval_b clk vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u ; nand pull-up
xm20 eval eval_b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the tail and five reset gates
xm21 eval eval_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos for a balanced edge

* output inverters
xm22 set out_p vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; minimum load on out_p
xm23 set out_p vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u ; twice the nmos for a balanced edge
xm24 reset out_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; matches xm22
xm25 reset out_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u ; matches xm23

* set-reset latch
xm26 dec reset vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; minimum nor
xm27 dec dec_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; minimum nor
xm28 nor_p reset vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u ; series pull-up of the nor
xm29 dec dec_b nor_p vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u ; series pull-up of the nor
xm30 dec_b set vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; minimum nor
xm31 dec_b dec vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; minimum nor
xm32 nor_n set vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u ; series pull-up of the nor
xm33 dec_b dec nor_n vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u ; series pull-up of the nor

* stack node keepers
* With both series pull-ups off, nor_p and nor_n floated and the rising input
* kicked them about 0.15 V above vdda. Each keeper ties its node to the nor
* output, which that input is already holding low.
xm35 nor_p reset dec vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; keeper only, minimum
xm36 nor_n set dec_b vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; keeper only, minimum
xm34 dec pd vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overpowers the series pull-up to force dec low

.ends comparator
