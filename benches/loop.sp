* loop bench: reference buffer loop gain, Middlebrook's double injection between ref and fb
.include $ROOT/circuits/sar_analog.spice

vdda vdda 0 {vdd}

* MSB trial: trk low, d = 512
vvref_m vref_src_m 0 {vref}
rvref_m vref_src_m vref_m 10k
vvin_m vin_src_m 0 {0.5 * vref}
rvin_m vin_src_m vin_m 5k
vlow_m low_src_m 0 0
rlow_m low_src_m low_m 1k
vhigh_m high_src_m 0 {vddd}
rhigh_m high_src_m high_m 1k
vd9_m d9_src_m 0 {vddd}
rd9_m d9_src_m d9_m 1k
xadc_m vdda 0 vin_m vref_m ref_m fb_m vx_m x_m y_m low_m high_m low_m low_m
+ low_m low_m low_m low_m low_m low_m low_m low_m low_m d9_m dec_m sar_analog
* X and Y hold the sample's charge with every switch off, so nothing else fixes their DC level. 1 MOhm to VX
* gives them the level that they hold after sampling mid-scale, with a pole near 20 kHz, two decades below
* the loop's crossover. With 1 GOhm the leakage at ff, 70 C moved them by hundreds of mV, the operating point
* failed, and ngspice's transient fallback left the MSB driver in the wrong state. With 10 MOhm Newton failed
* at ss, 0 C with both copies in the deck, and the transient fallback did not end in 30 minutes.
rhold_x_m x_m vx_m 1Meg
rhold_y_m y_m vx_m 1Meg

* tracking: trk high, drivers floating
vvref_t vref_src_t 0 {vref}
rvref_t vref_src_t vref_t 10k
vvin_t vin_src_t 0 {0.5 * vref}
rvin_t vin_src_t vin_t 5k
vlow_t low_src_t 0 0
rlow_t low_src_t low_t 1k
vhigh_t high_src_t 0 {vddd}
rhigh_t high_src_t high_t 1k
xadc_t vdda 0 vin_t vref_t ref_t fb_t vx_t x_t y_t low_t high_t high_t low_t
+ low_t low_t low_t low_t low_t low_t low_t low_t low_t low_t dec_t sar_analog

* held state as a conversion leaves it: Newton from zero failed at ss, 0 C with bcs passives without it
.nodeset v(ref_m)={vref} v(xadc_m.b9)={vref} v(vx_m)={2 * vref / 3} v(x_m)={2 * vref / 3} v(y_m)={2 * vref / 3}
.nodeset v(ref_t)={vref} v(vx_t)={2 * vref / 3} v(x_t)={2 * vref / 3} v(y_t)={2 * vref / 3}

* Middlebrook probes at the break point: a series source from ref to fb and a current into fb
vprobe_m fb_m ref_m dc 0 ac 1
iprobe_m 0 fb_m dc 0 ac 0
vprobe_t fb_t ref_t dc 0 ac 1
iprobe_t 0 fb_t dc 0 ac 0

.control
save v(ref_m) v(fb_m) i(vprobe_m) v(ref_t) v(fb_t) i(vprobe_t) v(x_m) v(y_m) v(vx_m) v(xadc_m.b0) v(xadc_m.b1) v(xadc_m.b2) v(xadc_m.b3) v(xadc_m.b4) v(xadc_m.b5) v(xadc_m.b6) v(xadc_m.b7) v(xadc_m.b8) v(xadc_m.b9) v(xadc_m.b10)

* held state of the MSB trial: x and y on vx, b9 on ref, the other plates on vssa
op
let held = vecmax(abs(v(x_m) - v(vx_m)) + abs(v(y_m) - v(vx_m)) + abs(v(xadc_m.b9) - v(ref_m)))
let plates_low = abs(v(xadc_m.b0)) + abs(v(xadc_m.b1)) + abs(v(xadc_m.b2)) + abs(v(xadc_m.b3)) + abs(v(xadc_m.b4))
let plates_low = plates_low + abs(v(xadc_m.b5)) + abs(v(xadc_m.b6)) + abs(v(xadc_m.b7)) + abs(v(xadc_m.b8)) + abs(v(xadc_m.b10))
let held_mv = 1000 * (held + plates_low)
echo "held_offset_mv = $&held_mv"

ac dec 50 10k 2g
let vref_m = v(ref_m)
let vfb_m = v(fb_m)
let vref_t = v(ref_t)
let vfb_t = v(fb_t)

alter vprobe_m acmag = 0
alter vprobe_t acmag = 0
alter iprobe_m acmag = 1
alter iprobe_t acmag = 1
ac dec 50 10k 2g

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(ref)/v(fb), Ti = i(ref side)/i(fb side)
let tv_m = -ac1.vref_m / ac1.vfb_m
let ti_m = i(vprobe_m) / (1 - i(vprobe_m))
let t_m = (tv_m * ti_m - 1) / (tv_m + ti_m + 2)
let tv_t = -ac1.vref_t / ac1.vfb_t
let ti_t = i(vprobe_t) / (1 - i(vprobe_t))
let t_t = (tv_t * ti_t - 1) / (tv_t + ti_t + 2)
wrdata loop_msb.txt t_m
wrdata loop_track.txt t_t
.endc
.end
