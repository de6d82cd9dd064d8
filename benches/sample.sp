sample: analog top level, one sampling event at eight dc levels, endpoint-fitted error of the sampled charge

.param period=250n
.param sample_time={3*period}
.param edge=50p
.param code=32
.param level=0.0285

.include $ROOT/circuits/sar_analog.spice

* supplies and pins
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvref vref_source 0 {vref}
rvref vref_source vref 10k
vpd pd_source 0 0
rpd pd_source pd 100
vvin vin_source 0 {level}
rvin vin_source vin 5k

* controls through the controller's own output buffers on the logic supply
vref_en ref_en_source 0 {vddd}
xbuf_ref_en ref_en ref_en_source vddd 0 sg13g2_buf_1
vtrk trk_source 0 pwl(0 {vddd} {sample_time} {vddd} {sample_time+edge} 0)
xbuf_trk trk trk_source vddd 0 sg13g2_buf_1
vcmp_clk cmp_clk_source 0 0
xbuf_cmp_clk cmp_clk cmp_clk_source vddd 0 sg13g2_buf_1

* the dac waits at the level's own code, so x returns to within an lsb of vx once the drivers connect
.func keep(k) {floor(code/2**k)-2*floor(code/2**(k+1))}
vd9 d9_source 0 {keep(9)*vddd}
vd8 d8_source 0 {keep(8)*vddd}
vd7 d7_source 0 {keep(7)*vddd}
vd6 d6_source 0 {keep(6)*vddd}
vd5 d5_source 0 {keep(5)*vddd}
vd4 d4_source 0 {keep(4)*vddd}
vd3 d3_source 0 {keep(3)*vddd}
vd2 d2_source 0 {keep(2)*vddd}
vd1 d1_source 0 {keep(1)*vddd}
vd0 d0_source 0 {keep(0)*vddd}
xbuf_d9 d9 d9_source vddd 0 sg13g2_buf_1
xbuf_d8 d8 d8_source vddd 0 sg13g2_buf_1
xbuf_d7 d7 d7_source vddd 0 sg13g2_buf_1
xbuf_d6 d6 d6_source vddd 0 sg13g2_buf_1
xbuf_d5 d5 d5_source vddd 0 sg13g2_buf_1
xbuf_d4 d4 d4_source vddd 0 sg13g2_buf_1
xbuf_d3 d3 d3_source vddd 0 sg13g2_buf_1
xbuf_d2 d2 d2_source vddd 0 sg13g2_buf_1
xbuf_d1 d1 d1_source vddd 0 sg13g2_buf_1
xbuf_d0 d0 d0_source vddd 0 sg13g2_buf_1

xadc vdda 0 vin vref ref ref vx x y pd ref_en trk cmp_clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dec sar_analog

.control
set num_threads=1
save x y ref vref_source
let codes = vector(8)*137 + 32
let sampled = vector(8)

* gain from the dac to x - y: code 580 and eight codes above it, same input
alterparam level = 0.5102
alterparam code = 580
reset
tran 1n 1.05u 0 2n
let last = length(time) - 1
let low = v(x)[last] - v(y)[last]
set low = "$&low"
alterparam code = 588
reset
tran 1n 1.05u 0 2n
let last = length(time) - 1
let lsb = v(vref_source)[0]/1024
set lsb = "$&lsb"
let gain = (v(x)[last] - v(y)[last] - $low)/(8*v(ref)[last]/1024)
set gain = "$&gain"

* sampled input against each level, in lsb
* Once the drivers connect, x - y is gain times the dac less the sampled input,
* and the dac sits at the level's own code.
set count = 0
foreach target 32 169 306 443 580 717 854 991
  let volts = ($target + 0.5)*$lsb
  set volts = "$&volts"
  alterparam code = $target
  alterparam level = $volts
  reset
  tran 1n 1.05u 0 2n
  let last = length(time) - 1
  let error = ($target*v(ref)[last]/1024 - (v(x)[last] - v(y)[last])/$gain - $volts)/$lsb
  let sampled[$count] = error
  let next = $count + 1
  set count = "$&next"
end

* endpoint fit over the eight levels
let slope = (const.sampled[7] - const.sampled[0])/(const.codes[7] - const.codes[0])
let residual = const.sampled - const.sampled[0] - slope*(const.codes - const.codes[0])
let spread = vecmax(residual) - vecmin(residual)
let worst = vecmax(abs(residual))
echo "gain = $gain"
echo "spread_lsb = $&spread"
echo "worst_lsb = $&worst"
.endc

.end
