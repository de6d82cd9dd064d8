* refbuf loop bench: loop gain of the drawn buffer under its macro load, Middlebrook's double injection between ref and fb

vdda vdda 0 {vdd}

* MSB trial: the MSB half of the DAC from ref to x, the other half from x to ground
vvref_m vref_src_m 0 {vref}
rvref_m vref_src_m vref_m 10k
vlow_m low_src_m 0 0
rlow_m low_src_m low_m 1k
vhigh_m high_src_m 0 {vddd}
rhigh_m high_src_m high_m 1k
xbuf_m vdda 0 low_m high_m vref_m ref_m fb_m refbuf
xdecap0_m ref_m 0 cap_cmim w=40.8u l=40.8u
xdecap1_m ref_m 0 cap_cmim w=40.8u l=40.8u
xdecap2_m ref_m 0 cap_cmim w=40.8u l=40.8u
xdecap3_m ref_m 0 cap_cmim w=40.8u l=40.8u
xdac_msb_m x_m ref_m cap_cmim w=50.46u l=50.46u
xdac_rest_m x_m 0 cap_cmim w=50.46u l=50.46u
* x floats in a conversion; 1 GOhm gives it a DC level with its pole near 20 Hz, far below the loop
rhold_x_m x_m vx_m 1G
xrt_m ref_m vx_m 0 rppd w=1u l=10.75u b=0
xrb_m vx_m nb_m 0 rppd w=1u l=21.5u b=0
xmvs_m nb_m high_m 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* tracking: DAC drivers floating, divider on
vvref_t vref_src_t 0 {vref}
rvref_t vref_src_t vref_t 10k
vlow_t low_src_t 0 0
rlow_t low_src_t low_t 1k
vhigh_t high_src_t 0 {vddd}
rhigh_t high_src_t high_t 1k
xbuf_t vdda 0 low_t high_t vref_t ref_t fb_t refbuf
xdecap0_t ref_t 0 cap_cmim w=40.8u l=40.8u
xdecap1_t ref_t 0 cap_cmim w=40.8u l=40.8u
xdecap2_t ref_t 0 cap_cmim w=40.8u l=40.8u
xdecap3_t ref_t 0 cap_cmim w=40.8u l=40.8u
xrt_t ref_t vx_t 0 rppd w=1u l=10.75u b=0
xrb_t vx_t nb_t 0 rppd w=1u l=21.5u b=0
xmvs_t nb_t high_t 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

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
