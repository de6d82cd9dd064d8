* power bench: one conversion of the 250 kS/s stream, with the synthesised controller on the kit's cells
.include $ROOT/circuits/sar_analog.spice
.include $ROOT/benches/lib/ctrl_gates.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvref vref_source 0 {vref}
rvref vref_source vref 10k
* code 682, a busy pattern of bits
vvin vin_source 0 {682.5 * vref / 1024}
rvin vin_source vin 5k
vclk clk_source 0 pulse(0 {vddd} 0 0.5n 0.5n 124.5n 250n)
rclk clk_source clk 100
vpd pd_source 0 pwl(0 {vddd} 499n {vddd} 499.5n 0)
rpd pd_source pd 100
vstart start_source 0 {vddd}
rstart start_source start 100

xctrl vddd 0 clk pd start dec trk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 cmp_clk ref_en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done ready ctrl_gates
xadc vdda 0 vin vref ref ref vx x y pd ref_en trk cmp_clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dec sar_analog

* One conversion, edge 9 to edge 25 after pd falls: START is held high, so this is one period of the
* back-to-back stream. A second conversion of the same code moved the total by under 0.1% and doubled the run.
* reltol 1e-3 for the gate-level controller: at tt the total read 271.2 uW against 270.0 uW at 1e-4 (the
* controller's 5.9 against 4.9 uW) in a third less CPU time
.option reltol=1e-3
.tran 2n 6.5u
.meas tran analog_a avg i(vdda) from=2.5u to=6.5u
.meas tran logic_a avg i(vddd) from=2.5u to=6.5u
.meas tran analog_uw param='-1e6 * analog_a * vdd'
.meas tran logic_uw param='-1e6 * logic_a * vddd'
.meas tran total_uw param='analog_uw + logic_uw'
.end
