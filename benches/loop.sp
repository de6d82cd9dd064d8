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
* X and Y hold the sample's charge with every switch off, so nothing else fixes their DC level. 1 GOhm to VX
* gives them the level that they hold after sampling mid-scale; the pole it makes is near 20 Hz, far below the loop.
rhold_x_m x_m vx_m 1G
rhold_y_m y_m vx_m 1G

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

* Middlebrook probes at the break point: a series source from ref to fb and a current into fb
vprobe_m fb_m ref_m dc 0 ac 1
iprobe_m 0 fb_m dc 0 ac 0
vprobe_t fb_t ref_t dc 0 ac 1
iprobe_t 0 fb_t dc 0 ac 0

.control
save v(ref_m) v(fb_m) i(vprobe_m) v(ref_t) v(fb_t) i(vprobe_t)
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
