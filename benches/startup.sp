* startup bench: constant-gm bias start-up after power-down falls, and on a supply ramp with pd held low
.include $ROOT/circuits/sar_analog.spice

.param t_pd = 1u
.param t_ramp = 10u

* power-down falling with the supplies up
vdda_p vdda_p 0 {vdd}
vvref_p vref_src_p 0 {vref}
rvref_p vref_src_p vref_p 10k
vvin_p vin_src_p 0 {0.5 * vref}
rvin_p vin_src_p vin_p 5k
vlow_p low_src_p 0 0
rlow_p low_src_p low_p 1k
vhigh_p high_src_p 0 {vddd}
rhigh_p high_src_p high_p 1k
vpd_p pd_src_p 0 pwl(0 {vddd} {t_pd} {vddd} {t_pd + 1n} 0)
rpd_p pd_src_p pd_p 1k
* ref_en rises two clock periods after pd falls
ven_p en_src_p 0 pwl(0 0 {t_pd + 500n} 0 {t_pd + 501n} {vddd})
ren_p en_src_p ref_en_p 1k
xadc_p vdda_p 0 vin_p vref_p ref_p ref_p vx_p x_p y_p pd_p ref_en_p high_p low_p
+ low_p low_p low_p low_p low_p low_p low_p low_p low_p low_p dec_p sar_analog

* supply ramp with pd held low; the logic inputs follow the logic supply
vdda_r vdda_r 0 pwl(0 0 {t_ramp} {vdd})
vddd_r vddd_r 0 pwl(0 0 {t_ramp} {vddd})
vvref_r vref_src_r 0 {vref}
rvref_r vref_src_r vref_r 10k
vvin_r vin_src_r 0 {0.5 * vref}
rvin_r vin_src_r vin_r 5k
vlow_r low_src_r 0 0
rlow_r low_src_r low_r 1k
rhigh_r vddd_r high_r 1k
xadc_r vdda_r 0 vin_r vref_r ref_r ref_r vx_r x_r y_r low_r low_r high_r low_r
+ low_r low_r low_r low_r low_r low_r low_r low_r low_r low_r dec_r sar_analog

* bias current monitors: a copy of the diode of the beta multiplier on each nbias
vmon_p mon_p 0 0.5
xmon_p mon_p xadc_p.xrefbuf.nbias 0 0 sg13_lv_nmos w=1u l=2u
vmon_r mon_r 0 0.5
xmon_r mon_r xadc_r.xrefbuf.nbias 0 0 sg13_lv_nmos w=1u l=2u

.control
save i(vmon_p) i(vmon_r) v(pd_p)
tran 2n 14u
meas tran final_p avg i(vmon_p) from=13.5u to=14u
meas tran final_r avg i(vmon_r) from=13.5u to=14u
meas tran pd_fall when v(pd_p)=0.5 fall=1
let share_p = i(vmon_p) / final_p
let share_r = i(vmon_r) / final_r
meas tran settle_p when share_p=0.95 cross=last
meas tran settle_r when share_r=0.95 cross=last
let bias_ua = -1e6 * final_p
* a bias that never came up is charged the whole run, whatever its noise crossed
let up_p = final_p lt -1u
let up_r = final_r lt -1u
let pd_ns = up_p * 1e9 * (settle_p - pd_fall) + (1 - up_p) * 14000
* a bias already up when the ramp ends counts as no delay
let ramp_late = 1e9 * (settle_r - 10u)
let ramp_ns = up_r * (ramp_late + abs(ramp_late)) / 2 + (1 - up_r) * 14000
let ramp_settle_us = 1e6 * settle_r
echo "bias_ua = $&bias_ua"
echo "bias_ns = $&pd_ns"
echo "bias_ns = $&ramp_ns"
echo "ramp_settle_us = $&ramp_settle_us"
.endc
.end
