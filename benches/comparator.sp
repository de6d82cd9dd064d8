comparator decision time, kickback and supply current
.include sg13g2_stdcell.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* power-down until 200 ns, with one clock pulse inside it
vpd pd_source 0 pwl(0 {vddd} 200n {vddd} 200.5n 0)
xbuffer_pd pd pd_source vddd 0 sg13g2_buf_1

* cmp_clk: high for 125 ns at 50 ns, then decisions at 1000 ns and 1250 ns
vclk clk_source 0 pwl(0 0 50n 0 50.5n {vddd} 175n {vddd} 175.5n 0
+ 1000n 0 1000.5n {vddd} 1125n {vddd} 1125.5n 0 1250n 0 1250.5n {vddd} 1375n {vddd} 1375.5n 0)
xbuffer_clk clk clk_source vddd 0 sg13g2_buf_2

* x and y track their sources until 900 ns, as in the sampler
vtrack track_source 0 pwl(0 {vddd} 900n {vddd} 900.5n 0)
xbuffer_track track track_source vddd 0 sg13g2_buf_1
xinverter_track track_b track vddd 0 sg13g2_inv_1

* held node y: 3 pF here and 5 pF inside the comparator, so its switch matches that of x
vy y_source 0 0.6
xry y_source y_drive 0 rppd w=1u l=38.5u b=0
xsy_n inn track y_drive 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u
xsy_p inn track_b y_drive vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.28u pd=4.28u
xcy inn 0 cap_cmim w=44.72u l=44.72u

* dac top plate x: 8 pF at 0.6 V + 90 uV
* its bottom plate steps down by 180 uV before the second decision
vx x_source 0 {0.6 + 90u}
xrx x_source x_drive 0 rppd w=1u l=38.5u b=0
xsx_n inp track x_drive 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u
xsx_p inp track_b x_drive vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.28u pd=4.28u
xcx inp plate cap_cmim w=73.03u l=73.03u
vplate plate_source 0 pwl(0 0 1190n 0 1191n -180u)
xrplate plate_source plate 0 rppd w=10u l=0.5u b=0

* device under test, loaded by the controller's input buffer
xdut vdda 0 pd clk inp inn dec comparator
xload dec_load dec vddd 0 sg13g2_buf_1

.tran 0.1n 1500n
.save v(vdda) v(clk) v(dec) v(inp) v(inn) v(xdut.out_p) v(xdut.out_n) i(vdda)

.control
run
meas tran supply find v(vdda) at=1n
let half = supply / 2
let onset = supply / 10
let split_p = v(xdut.out_n) - v(xdut.out_p)
let split_n = v(xdut.out_p) - v(xdut.out_n)

* first decision, +90 uV
meas tran clk_rise_1 when v(clk)=half rise=2
meas tran dec_rise when v(dec)=half rise=1
let decision_plus = (dec_rise - clk_rise_1) * 1e9
meas tran inn_before_1 find v(inn) at=995n
meas tran inp_before_1 find v(inp) at=995n
meas tran inn_at_1 find v(inn) when split_p=onset rise=1 from=1000n to=1125n
meas tran inp_at_1 find v(inp) when split_p=onset rise=1 from=1000n to=1125n

* second decision, -90 uV
meas tran clk_rise_2 when v(clk)=half rise=3
meas tran dec_fall when v(dec)=half fall=1
let decision_minus = (dec_fall - clk_rise_2) * 1e9
meas tran inn_before_2 find v(inn) at=1245n
meas tran inp_before_2 find v(inp) at=1245n
meas tran inn_at_2 find v(inn) when split_n=onset rise=1 from=1250n to=1375n
meas tran inp_at_2 find v(inp) when split_n=onset rise=1 from=1250n to=1375n

* dec in power-down, after each decision and through the falling clock edge
meas tran dec_pd find v(dec) at=195n
meas tran dec_eval_1 find v(dec) at=1120n
meas tran dec_reset_1 find v(dec) at=1245n
meas tran dec_eval_2 find v(dec) at=1370n
meas tran dec_reset_2 find v(dec) at=1495n
let dec_errors = (dec_pd gt half) + (dec_eval_1 lt half) + (dec_reset_1 lt half) + (dec_eval_2 gt half) + (dec_reset_2 gt half)

* kickback on y as the latch outputs start to part, and its differential part
let kick_1 = abs(inn_at_1 - inn_before_1) * 1e6
let kick_2 = abs(inn_at_2 - inn_before_2) * 1e6
let kick_diff_1 = abs((inp_at_1 - inn_at_1) - (inp_before_1 - inn_before_1)) * 1e6
let kick_diff_2 = abs((inp_at_2 - inn_at_2) - (inp_before_2 - inn_before_2)) * 1e6
let overdrive_1 = (inp_before_1 - inn_before_1) * 1e6
let overdrive_2 = (inp_before_2 - inn_before_2) * 1e6

* one 250 ns cycle around the first decision
meas tran supply_avg avg i(vdda) from=995n to=1245n
let current = -supply_avg * 1e6

echo "overdrive_uv = $&overdrive_1"
echo "overdrive_uv = $&overdrive_2"
echo "dec_errors = $&dec_errors"
if dec_errors eq 0
  echo "decision_ns = $&decision_plus"
  echo "decision_ns = $&decision_minus"
else
  echo "dec is wrong, so no decision time is given"
end
echo "kick_uv = $&kick_1"
echo "kick_uv = $&kick_2"
echo "kick_diff_uv = $&kick_diff_1"
echo "kick_diff_uv = $&kick_diff_2"
echo "current_ua = $&current"
.endc

.end
