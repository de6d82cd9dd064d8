* noise bench: buffer and comparator from .noise, kT/C of the array and of the held node Y
* ngspice has no periodic noise analysis and its devices make no noise in transient, so every figure
* here is an estimate from small-signal noise at a fixed operating point.
.include $ROOT/circuits/sar_analog.spice

.options sparse

vdda vdda 0 {vdd}
vlow low 0 0
vhigh high 0 {vddd}

* buffer in the MSB trial, behind the reference source's 10 kOhm
vvref vref_source 0 dc {vref} ac 1
rvref vref_source vref 10k
vvin vin_source 0 {0.5 * vref}
rvin vin_source vin 5k
xadc vdda 0 vin vref ref ref vx x y low high low low
+ low low low low low low low low low high dec sar_analog
* X and Y hold the sample's charge with every switch off, so nothing else fixes their DC level. 10 MOhm to VX
* gives them the level that they hold after sampling mid-scale, with a pole near 2 kHz; 1 GOhm let the leakage
* at ff, 70 C move them far enough that the operating point failed.
rhold_x x vx 10Meg
rhold_y y vx 10Meg
* held state as a conversion leaves it: Newton from zero failed at ss, 0 C with bcs passives without it
.nodeset v(ref)={vref} v(xadc.b9)={vref} v(vx)={2 * vref / 3} v(x)={2 * vref / 3} v(y)={2 * vref / 3}

* array capacitance at X, bottom plates driven to vssa
vrefc refc 0 {vref}
vcx xc 0 dc 0.6 ac 1
xdacc vdda 0 low refc xc low low low low low low low low low low
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 dac

* held node capacitance: the sampler with its reset switches open, and the comparator's input
vcy yc 0 dc 0.6 ac 1
vinc vinc 0 {0.5 * vref}
xsamplerc vdda 0 low low high vinc refc vxc xsc yc
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 sampler
xcompc vdda 0 low low xsc yc decc comparator
* the open switches leave X and the bottom plates of this copy without a DC path: 10 MOhm to where they were held
rhold_xsc xsc vxc 10Meg
rhold_s0 s0 vinc 10Meg
rhold_s1 s1 vinc 10Meg
rhold_s2 s2 vinc 10Meg
rhold_s3 s3 vinc 10Meg
rhold_s4 s4 vinc 10Meg
rhold_s5 s5 vinc 10Meg
rhold_s6 s6 vinc 10Meg
rhold_s7 s7 vinc 10Meg
rhold_s8 s8 vinc 10Meg
rhold_s9 s9 vinc 10Meg
rhold_s10 s10 vinc 10Meg

* comparator at the start of evaluation: clock high, inputs equal, outputs held at vdda,
* the differential output current read through the holding sources
vcmp_supply cmp_vdda 0 {vdd}
vcmp_inp cmp_inp 0 0.6 ac 1
vcmp_inn cmp_inn 0 0.6
xcmp_noise cmp_vdda 0 low high cmp_inp cmp_inn cmp_dec comparator
vcmp_hold_p xcmp_noise.out_p 0 {vdd}
vcmp_hold_n xcmp_noise.out_n 0 {vdd}
hcmp_sense_p cmp_sense_p 0 vcmp_hold_p 100k
hcmp_sense_n cmp_sense_n 0 vcmp_hold_n 100k

* integration time from one evaluation at 1 mV
vcmp_clk_step cmp_clk_step 0 pulse(0 {vdd} 5n 0.2n 0.2n 100n 200n)
vcmp_inp_step cmp_inp_step 0 0.6005
vcmp_inn_step cmp_inn_step 0 0.5995
xcmp_time cmp_vdda 0 low cmp_clk_step cmp_inp_step cmp_inn_step cmp_dec_step comparator

btemperature kelvin 0 v = temper + 273.15

.control
op
let held = abs(v(x) - v(vx)) + abs(v(y) - v(vx)) + abs(v(xadc.b9) - v(ref))
let plates_low = abs(v(xadc.b0)) + abs(v(xadc.b1)) + abs(v(xadc.b2)) + abs(v(xadc.b3)) + abs(v(xadc.b4))
let plates_low = plates_low + abs(v(xadc.b5)) + abs(v(xadc.b6)) + abs(v(xadc.b7)) + abs(v(xadc.b8)) + abs(v(xadc.b10))
let held_mv = 1000 * (held + plates_low)
set held_value = "$&held_mv"
let kelvin = v(kelvin)
let cmp_branch = -i(vcmp_hold_p)
let supply = v(vdda)
set kelvin_value = "$&kelvin"
set cmp_branch_value = "$&cmp_branch"
set supply_value = "$&supply"

* integration time: from the clock edge to the outputs' common mode falling to 3/4 of the supply
tran 0.01n 40n
let cmp_half = $supply_value / 2
let cmp_knee = 0.75 * $supply_value
let cmp_common = (v(xcmp_time.out_p) + v(xcmp_time.out_n)) / 2
meas tran cmp_clk_edge when v(cmp_clk_step)=cmp_half rise=1
meas tran cmp_latch_start when cmp_common=cmp_knee fall=1
let cmp_tint = cmp_latch_start - cmp_clk_edge
set cmp_tint_value = "$&cmp_tint"

ac lin 1 1meg 1meg
let c_array = abs(imag(i(vcx))) / (2 * pi * 1meg)
let c_held = abs(imag(i(vcy))) / (2 * pi * 1meg)
set c_array_value = "$&c_array"
set c_held_value = "$&c_held"

* reference node, weighted one for one into the input at full scale
noise v(ref) vvref dec 20 10 10g
let buffer_uv = 1e6 * onoise_total
set buffer_value = "$&buffer_uv"

* comparator: output noise referred to the input by the gain at 1 MHz (point 80 of dec 20 from 100 Hz),
* weighted by sinc^2(pi f T) of an integrator over T, whose noise bandwidth is 1/(2T)
noise v(cmp_sense_p, cmp_sense_n) vcmp_inp dec 20 100 10g
setplot previous
let cmp_x = pi * frequency * $cmp_tint_value
let cmp_weight = (sin(cmp_x) / cmp_x)^2
let cmp_gain = onoise_spectrum / inoise_spectrum
let cmp_power = integ((onoise_spectrum / cmp_gain[80])^2 * cmp_weight)
let comparator_uv = sqrt(cmp_power[length(cmp_power) - 1]) * 1e6

let array_uv = 1e6 * sqrt(1.380649e-23 * $kelvin_value / $c_array_value)
let held_uv = 1e6 * sqrt(1.380649e-23 * $kelvin_value / $c_held_value)
let buffer_uv = $buffer_value
let input_uv = sqrt(buffer_uv^2 + comparator_uv^2 + array_uv^2 + held_uv^2)
let c_array_pf = $c_array_value * 1e12
let c_held_pf = $c_held_value * 1e12
let cmp_tint_ns = $cmp_tint_value * 1e9

* the comparator's pair must carry its evaluation current, or its estimate means nothing
if $cmp_branch_value gt 1e-7
  echo "buffer_uv = $&buffer_uv"
  echo "comparator_uv = $&comparator_uv"
  echo "array_uv = $&array_uv"
  echo "held_uv = $&held_uv"
  echo "c_array_pf = $&c_array_pf"
  echo "c_held_pf = $&c_held_pf"
  echo "comparator_tint_ns = $&cmp_tint_ns"
  echo "input_uv = $&input_uv"
  echo "held_offset_mv = $held_value"
else
  echo "error: the comparator's noise bias failed, branch current $cmp_branch_value A"
end
.endc
.end
