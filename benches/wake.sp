* wake bench: pd falls 1 ns before a rising edge, ready, two conversions of one level, power-down in the third
.include $ROOT/circuits/sar_analog.spice
.include $ROOT/benches/lib/ctrl_rtl.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvref vref_source 0 {vref}
rvref vref_source vref 10k
* mid-scale input, code 511
vvin vin_source 0 {511.5 * vref / 1024}
rvin vin_source vin 5k
vclk clk_source 0 pulse(0 {vddd} 0 0.5n 0.5n 124.5n 250n)
rclk clk_source clk 100
vpd pd_source 0 pwl(0 {vddd} 499n {vddd} 499.5n 0 11.6u 0 11.6005u {vddd})
rpd pd_source pd 100
vstart start_source 0 {vddd}
rstart start_source start 100

xctrl vddd 0 clk pd start dec trk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 cmp_clk ref_en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done ready ctrl_rtl
xadc vdda 0 vin vref ref ref vx x y pd ref_en trk cmp_clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dec sar_analog

* The operating point is solved before the controller's first evaluation, when its outputs read 0. With trk low
* the DAC drivers would hold the plates on VSSA, and their step to VIN a moment later kicks REF through X and VX,
* which the high-ohmic hold of REF takes microseconds to undo. trk, the plates, X and Y start at their power-down
* rest values instead; the 1 ns that trk then spends low before the first evaluation moves nothing.
.ic v(x)={vref} v(y)={vref} v(trk)={vddd}
.ic v(xadc.b0)={511.5 * vref / 1024} v(xadc.b1)={511.5 * vref / 1024} v(xadc.b2)={511.5 * vref / 1024} v(xadc.b3)={511.5 * vref / 1024} v(xadc.b4)={511.5 * vref / 1024} v(xadc.b5)={511.5 * vref / 1024} v(xadc.b6)={511.5 * vref / 1024} v(xadc.b7)={511.5 * vref / 1024} v(xadc.b8)={511.5 * vref / 1024} v(xadc.b9)={511.5 * vref / 1024} v(xadc.b10)={511.5 * vref / 1024}

.control
* trtol as in the adc bench
set xtrtol=3
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(ready) v(trk) v(ref) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(vref)
tran 1n 13.6u
wrdata wake_waves.txt v(clk) v(pd) v(ready) v(trk) v(ref) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(vref)
.endc
.end
