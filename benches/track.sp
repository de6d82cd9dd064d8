track: sampler and dac, full-scale tracking steps, plate settling and x/y injection

.param period=250n
.param sample_time={3*period}
.param edge=50p
.param vin_start=0
.param vin_end=0
.param code=0

* supplies and reference stand-in
* ref comes from a 100 Ohm source, about the closed-loop output impedance of the
* buffer, with the 10 pF decoupling of the top level.
VDDA vdda 0 {vdd}
VREF ref_source 0 {vref}
RREF ref_source ref 100
XCR1 ref 0 cap_cmim w=40.8u l=40.8u
XCR2 ref 0 cap_cmim w=40.8u l=40.8u
XCR3 ref 0 cap_cmim w=40.8u l=40.8u
XCR4 ref 0 cap_cmim w=40.8u l=40.8u

* input through the specified 5 kOhm
VIN vin_source 0 pwl(0 {vin_start} 1n {vin_start} 2n {vin_end})
RIN vin_source vin 5k

* controls, as from standard-cell buffers
VPD pd_source 0 0
RPD pd_source pd 300
VREN ref_en_source 0 {vdd}
RREN ref_en_source ref_en 300
VTRK trk_source 0 pwl(0 {vdd} {sample_time} {vdd} {sample_time+edge} 0)
RTRK trk_source trk 300

* sar trial sequence towards a fixed code
* Bit k is tried at the start of bit cycle 9-k and dropped one period later
* unless it is set in code.
.func keep(k) {floor(code/2**k)-2*floor(code/2**(k+1))}
.func rise(k) {sample_time+(9-k)*period}
.func fall(k) {sample_time+(10-k)*period+keep(k)*20*period}
VD9 d9_source 0 pwl(0 0 {rise(9)} 0 {rise(9)+edge} {vdd} {fall(9)} {vdd} {fall(9)+edge} 0)
VD8 d8_source 0 pwl(0 0 {rise(8)} 0 {rise(8)+edge} {vdd} {fall(8)} {vdd} {fall(8)+edge} 0)
VD7 d7_source 0 pwl(0 0 {rise(7)} 0 {rise(7)+edge} {vdd} {fall(7)} {vdd} {fall(7)+edge} 0)
VD6 d6_source 0 pwl(0 0 {rise(6)} 0 {rise(6)+edge} {vdd} {fall(6)} {vdd} {fall(6)+edge} 0)
VD5 d5_source 0 pwl(0 0 {rise(5)} 0 {rise(5)+edge} {vdd} {fall(5)} {vdd} {fall(5)+edge} 0)
VD4 d4_source 0 pwl(0 0 {rise(4)} 0 {rise(4)+edge} {vdd} {fall(4)} {vdd} {fall(4)+edge} 0)
VD3 d3_source 0 pwl(0 0 {rise(3)} 0 {rise(3)+edge} {vdd} {fall(3)} {vdd} {fall(3)+edge} 0)
VD2 d2_source 0 pwl(0 0 {rise(2)} 0 {rise(2)+edge} {vdd} {fall(2)} {vdd} {fall(2)+edge} 0)
VD1 d1_source 0 pwl(0 0 {rise(1)} 0 {rise(1)+edge} {vdd} {fall(1)} {vdd} {fall(1)+edge} 0)
VD0 d0_source 0 pwl(0 0 {rise(0)} 0 {rise(0)+edge} {vdd} {fall(0)} {vdd} {fall(0)+edge} 0)
RD9 d9_source d9 300
RD8 d8_source d8 300
RD7 d7_source d7 300
RD6 d6_source d6 300
RD5 d5_source d5 300
RD4 d4_source d4 300
RD3 d3_source d3 300
RD2 d2_source d2 300
RD1 d1_source d1 300
RD0 d0_source d0 300

* blocks under test
XS vdda 0 pd trk ref_en vin ref vx x y b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 sampler
XD vdda 0 trk ref x d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 dac

* comparator input and the top level's wire estimates
* The comparator's input pair is a linear 250 fF here, because held in reset
* its floating tail would add a history-dependent charge on x and y.
XCX x 0 cparasitic c=250f
XCY y 0 cparasitic c=250f
XWX x 0 cparasitic c=150f
XWY y 0 cparasitic c=30f
XWVX vx 0 cparasitic c=60f
XWB0 b0 0 cparasitic c=10f
XWB1 b1 0 cparasitic c=10f
XWB2 b2 0 cparasitic c=11f
XWB3 b3 0 cparasitic c=12f
XWB4 b4 0 cparasitic c=15f
XWB5 b5 0 cparasitic c=20f
XWB6 b6 0 cparasitic c=30f
XWB7 b7 0 cparasitic c=50f
XWB8 b8 0 cparasitic c=90f
XWB9 b9 0 cparasitic c=170f
XWB10 b10 0 cparasitic c=10f

.control
set num_threads=1
save x y ref ref_source vin vin_source vdda b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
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
  let plates = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + v(b10))/1024
  let difference = v(x) - v(y)

  * gain from the plates to x, from the first two trials
  let gain = (v(x)[12450] - v(x)[9950])/(plates[12450] - plates[9950])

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
  let e9 = abs(v(b9) - v(d9)*scale)
  let e8 = abs(v(b8) - v(d8)*scale)
  let e7 = abs(v(b7) - v(d7)*scale)
  let e6 = abs(v(b6) - v(d6)*scale)
  let e5 = abs(v(b5) - v(d5)*scale)
  let e4 = abs(v(b4) - v(d4)*scale)
  let e3 = abs(v(b3) - v(d3)*scale)
  let e2 = abs(v(b2) - v(d2)*scale)
  let e1 = abs(v(b1) - v(d1)*scale)
  let e0 = abs(v(b0) - v(d0)*scale)
  let e10 = abs(v(b10))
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
  let plates = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + v(b10))/1024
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
