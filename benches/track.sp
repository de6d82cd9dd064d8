track: analog top level, full-scale tracking steps, plate settling and x/y injection

.param period=250n
.param sample_time={3*period}
.param edge=50p
.param vin_start=0
.param vin_end=0
.param code=0

* supplies and pins
.include $ROOT/circuits/sar_analog.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvref vref_source 0 {vref}
rvref vref_source vref 10k
vpd pd_source 0 0
rpd pd_source pd 100

* input through the specified 5 kOhm
VIN vin_source 0 pwl(0 {vin_start} 1n {vin_start} 2n {vin_end})
RIN vin_source vin 5k

* controls through the controller's own output buffers on the logic supply
vref_en ref_en_source 0 {vddd}
xbuf_ref_en ref_en ref_en_source vddd 0 sg13g2_buf_1
vtrk trk_source 0 pwl(0 {vddd} {sample_time} {vddd} {sample_time+edge} 0)
xbuf_trk trk trk_source vddd 0 sg13g2_buf_1

* comparator strobed at the falling clock edge of every bit cycle
vcmp_clk cmp_clk_source 0 pwl(0 0 875n 0 875.05n {vddd} 1000n {vddd} 1000.05n 0 1125n 0 1125.05n {vddd} 1250n {vddd} 1250.05n 0 1375n 0 1375.05n {vddd} 1500n {vddd} 1500.05n 0 1625n 0 1625.05n {vddd} 1750n {vddd} 1750.05n 0 1875n 0 1875.05n {vddd} 2000n {vddd} 2000.05n 0 2125n 0 2125.05n {vddd} 2250n {vddd} 2250.05n 0 2375n 0 2375.05n {vddd} 2500n {vddd} 2500.05n 0 2625n 0 2625.05n {vddd} 2750n {vddd} 2750.05n 0 2875n 0 2875.05n {vddd} 3000n {vddd} 3000.05n 0 3125n 0 3125.05n {vddd} 3250n {vddd} 3250.05n 0)
xbuf_cmp_clk cmp_clk cmp_clk_source vddd 0 sg13g2_buf_1

* sar trial sequence towards a fixed code
* Bit k is tried at the start of bit cycle 9-k and dropped one period later
* unless it is set in code.
.func keep(k) {floor(code/2**k)-2*floor(code/2**(k+1))}
.func rise(k) {sample_time+(9-k)*period}
.func fall(k) {sample_time+(10-k)*period+keep(k)*20*period}
VD9 d9_source 0 pwl(0 0 {rise(9)} 0 {rise(9)+edge} {vddd} {fall(9)} {vddd} {fall(9)+edge} 0)
VD8 d8_source 0 pwl(0 0 {rise(8)} 0 {rise(8)+edge} {vddd} {fall(8)} {vddd} {fall(8)+edge} 0)
VD7 d7_source 0 pwl(0 0 {rise(7)} 0 {rise(7)+edge} {vddd} {fall(7)} {vddd} {fall(7)+edge} 0)
VD6 d6_source 0 pwl(0 0 {rise(6)} 0 {rise(6)+edge} {vddd} {fall(6)} {vddd} {fall(6)+edge} 0)
VD5 d5_source 0 pwl(0 0 {rise(5)} 0 {rise(5)+edge} {vddd} {fall(5)} {vddd} {fall(5)+edge} 0)
VD4 d4_source 0 pwl(0 0 {rise(4)} 0 {rise(4)+edge} {vddd} {fall(4)} {vddd} {fall(4)+edge} 0)
VD3 d3_source 0 pwl(0 0 {rise(3)} 0 {rise(3)+edge} {vddd} {fall(3)} {vddd} {fall(3)+edge} 0)
VD2 d2_source 0 pwl(0 0 {rise(2)} 0 {rise(2)+edge} {vddd} {fall(2)} {vddd} {fall(2)+edge} 0)
VD1 d1_source 0 pwl(0 0 {rise(1)} 0 {rise(1)+edge} {vddd} {fall(1)} {vddd} {fall(1)+edge} 0)
VD0 d0_source 0 pwl(0 0 {rise(0)} 0 {rise(0)+edge} {vddd} {fall(0)} {vddd} {fall(0)+edge} 0)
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

* analog top level: buffer, sampler, dac, comparator and their wire estimates
xadc vdda 0 vin vref ref ref vx x y pd ref_en trk cmp_clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dec sar_analog

* tracking state as the bench starts it: Newton from zero failed at ss with VIN at 0.9 V without it, and the
* transient fallback failed at ss with VIN at 0.45 V until the input and the plates, which track it, were set too
.nodeset v(ref)={vref} v(vx)={2 * vref / 3} v(x)={2 * vref / 3} v(y)={2 * vref / 3}
.nodeset v(vin)={vin_start} v(xadc.b0)={vin_start} v(xadc.b1)={vin_start} v(xadc.b2)={vin_start}
+ v(xadc.b3)={vin_start} v(xadc.b4)={vin_start} v(xadc.b5)={vin_start} v(xadc.b6)={vin_start}
+ v(xadc.b7)={vin_start} v(xadc.b8)={vin_start} v(xadc.b9)={vin_start} v(xadc.b10)={vin_start}

.control
set num_threads=1
save x y ref vin vin_source vdda xadc.b0 xadc.b1 xadc.b2 xadc.b3 xadc.b4 xadc.b5 xadc.b6 xadc.b7 xadc.b8 xadc.b9 xadc.b10 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
set plate_worst = 0
set dac_worst = 0
set settle_worst = 0

* settled conversions at three levels
foreach level 0 1 2
  if $level = 0
    alterparam vin_start = 0
    alterparam vin_end = 0
    alterparam code = 0
  end
  if $level = 1
    alterparam vin_start = 0.45
    alterparam vin_end = 0.45
    alterparam code = 512
  end
  if $level = 2
    alterparam vin_start = 0.9
    alterparam vin_end = 0.9
    alterparam code = 1023
  end
  reset
  tran 0.1n 3.5u 0 5n

  * linearize puts a point every 0.1 ns, so index 7500 is the sampling instant
  linearize
  let plates = (v(xadc.b0) + 2*v(xadc.b1) + 4*v(xadc.b2) + 8*v(xadc.b3) + 16*v(xadc.b4) + 32*v(xadc.b5) + 64*v(xadc.b6) + 128*v(xadc.b7) + 256*v(xadc.b8) + 512*v(xadc.b9) + v(xadc.b10))/1024
  let difference = v(x) - v(y)

  * gain from the plates to x, from the first two trials, read before each strobe
  let gain = (v(x)[11200] - v(x)[8700])/(plates[11200] - plates[8700])

  * x against y after the last trial, input-referred
  * This holds the reset switches' injection and whatever x and y leak during
  * the conversion. The plates' own move is taken out through gain.
  let injection = ((difference[34500] - difference[7500])/gain - (plates[34500] - plates[7500]))*1000

  * static error of the sampled input, the reference for the step cases
  let static = (plates[7500] - v(vin_source)[7500] - difference[7500]/gain)*1024/0.9
  if $level = 0
    echo "inj_x_minus_y_0v00_mv = $&injection"
    echo "static_error_0v00_lsb = $&static"
    set static_low = "$&static"
    let lag_static = v(vin_source)[7500] - v(vin)[7500]
    set lag_low = "$&lag_static"
  end
  if $level = 1
    echo "inj_x_minus_y_0v45_mv = $&injection"
    echo "static_error_0v45_lsb = $&static"
    set gain_mid = "$&gain"
  end
  if $level = 2
    echo "inj_x_minus_y_0v90_mv = $&injection"
    echo "static_error_0v90_lsb = $&static"
    set static_high = "$&static"
    let lag_static = v(vin_source)[7500] - v(vin)[7500]
    set lag_high = "$&lag_static"
  end

  * plate settling in the second half of every bit cycle
  let phase = (time - 750n)/250n
  let window = (phase - floor(phase) ge 0.5) * (time gt 750n) * (time lt 3.25u)
  let scale = v(ref)/v(vdda)
  let e9 = abs(v(xadc.b9) - v(d9)*scale)
  let e8 = abs(v(xadc.b8) - v(d8)*scale)
  let e7 = abs(v(xadc.b7) - v(d7)*scale)
  let e6 = abs(v(xadc.b6) - v(d6)*scale)
  let e5 = abs(v(xadc.b5) - v(d5)*scale)
  let e4 = abs(v(xadc.b4) - v(d4)*scale)
  let e3 = abs(v(xadc.b3) - v(d3)*scale)
  let e2 = abs(v(xadc.b2) - v(d2)*scale)
  let e1 = abs(v(xadc.b1) - v(d1)*scale)
  let e0 = abs(v(xadc.b0) - v(d0)*scale)
  let e10 = abs(v(xadc.b10))
  let worst = $plate_worst
  foreach plate e9 e8 e7 e6 e5 e4 e3 e2 e1 e0 e10
    let candidate = vecmax(window*$plate)
    if candidate > worst
      let worst = candidate
    end
  end
  set plate_worst = "$&worst"
  let target = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7) + 256*v(d8) + 512*v(d9))*scale/1024
  let dac_error = vecmax(window*abs(plates - target))

  * latest time in any bit cycle at which the dac is off by more than 0.1 lsb
  let late = (abs(plates - target) gt 0.1*0.9/1024) * (time gt 750n) * (time lt 3.25u)
  let settle = vecmax(late*(phase - floor(phase)))*250
  let worst = $settle_worst
  if settle > worst
    let worst = settle
  end
  set settle_worst = "$&worst"
  let worst = $dac_worst
  if dac_error > worst
    let worst = dac_error
  end
  set dac_worst = "$&worst"
end

* full-scale steps at the start of tracking
foreach direction 1 2
  if $direction = 1
    alterparam vin_start = 0
    alterparam vin_end = 0.9
  else
    alterparam vin_start = 0.9
    alterparam vin_end = 0
  end
  alterparam code = 0
  reset
  tran 0.1n 760n 0 5n
  linearize
  let plates = (v(xadc.b0) + 2*v(xadc.b1) + 4*v(xadc.b2) + 8*v(xadc.b3) + 16*v(xadc.b4) + 32*v(xadc.b5) + 64*v(xadc.b6) + 128*v(xadc.b7) + 256*v(xadc.b8) + 512*v(xadc.b9) + v(xadc.b10))/1024
  let difference = v(x) - v(y)
  let lag = v(vin_source) - v(vin)
  let error = (plates[7500] - v(vin_source)[7500] - difference[7500]/$gain_mid)*1024/0.9
  if $direction = 1
    let lag = lag - ($lag_high)
  else
    let lag = lag - ($lag_low)
  end
  let tau = 250/ln(lag[2500]/lag[5000])
  if $direction = 1
    let error = abs(error - ($static_high))
    echo "track_error_rise_lsb = $&error"
    echo "track_tau_rise_ns = $&tau"
  else
    let error = abs(error - ($static_low))
    echo "track_error_fall_lsb = $&error"
    echo "track_tau_fall_ns = $&tau"
  end
end

let plate_mv = $plate_worst*1000
let dac_lsb = $dac_worst*1024/0.9
echo "plate_settle_mv = $&plate_mv"
echo "dac_settle_lsb = $&dac_lsb"
echo "dac_settle_ns = $settle_worst"
.endc

.end
