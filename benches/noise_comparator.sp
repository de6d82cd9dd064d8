comparator input-referred noise, an estimate from .noise
* ngspice has no periodic noise analysis and its devices make no noise in transient, so this is an estimate.
* The pair is biased as in the first part of evaluation (clock high, inputs equal, latch outputs held at vdda),
* and its output noise, referred to the inputs by the gain at 1 MHz, is weighted by sinc^2(pi f T) of an
* integrator over the measured integration time T, whose noise bandwidth is 1/(2T).
* Flicker noise is counted from 100 Hz up.

.options sparse

* supplies and inputs
vcmp_supply cmp_vdda 0 {vdd}
vcmp_pd cmp_pd 0 0
vcmp_clk cmp_clk 0 {vdd}
vcmp_inp cmp_inp 0 0.6 ac 1
vcmp_inn cmp_inn 0 0.6

* latch outputs held at vdda, with their currents read as voltages
xcmp_noise cmp_vdda 0 cmp_pd cmp_clk cmp_inp cmp_inn cmp_dec comparator
vcmp_hold_p xcmp_noise.out_p 0 {vdd}
vcmp_hold_n xcmp_noise.out_n 0 {vdd}
hcmp_sense_p cmp_sense_p 0 vcmp_hold_p 100k
hcmp_sense_n cmp_sense_n 0 vcmp_hold_n 100k

* integration time from one evaluation at 1 mV
vcmp_clk_step cmp_clk_step 0 pulse(0 {vdd} 5n 0.2n 0.2n 100n 200n)
vcmp_inp_step cmp_inp_step 0 0.6005
vcmp_inn_step cmp_inn_step 0 0.5995
xcmp_time cmp_vdda 0 cmp_pd cmp_clk_step cmp_inp_step cmp_inn_step cmp_dec_step comparator

.control
op
let cmp_supply = v(cmp_vdda)
let cmp_branch = -i(vcmp_hold_p)
set cmp_supply_value = "$&cmp_supply"
set cmp_branch_value = "$&cmp_branch"

tran 0.01n 40n
let cmp_half = $cmp_supply_value / 2
let cmp_knee = 0.75 * $cmp_supply_value
let cmp_common = (v(xcmp_time.out_p) + v(xcmp_time.out_n)) / 2
meas tran cmp_clk_edge when v(cmp_clk_step)=cmp_half rise=1
meas tran cmp_latch_start when cmp_common=cmp_knee fall=1
let cmp_tint = cmp_latch_start - cmp_clk_edge
set cmp_tint_value = "$&cmp_tint"

noise v(cmp_sense_p, cmp_sense_n) vcmp_inp dec 20 100 10G
setplot previous
let cmp_x = pi * frequency * $cmp_tint_value
let cmp_weight = (sin(cmp_x) / cmp_x)^2
let cmp_gain = onoise_spectrum / inoise_spectrum
let cmp_power = integ((onoise_spectrum / cmp_gain[80])^2 * cmp_weight)
let comparator = sqrt(cmp_power[length(cmp_power) - 1]) * 1e6
let cmp_tint_ns = $cmp_tint_value * 1e9

* the pair must carry its evaluation current, or the estimate means nothing
if $cmp_branch_value gt 1e-7
  echo "comparator_tint_ns = $&cmp_tint_ns"
  echo "comparator_uv = $&comparator"
else
  echo "comparator noise bias failed: branch current $cmp_branch_value A"
end
.endc

.end
