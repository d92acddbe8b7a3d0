trabrok_ctrl on kit stdcells: reset release, enable, make-before-break mode steps and trim
.include ../build/ctrl/trabrok_ctrl.sp

* supplies; the pin drivers have their own, so that i(vdl) is the logic's alone
vdl vddl 0 {vddl}
vdr vdrv 0 {vddl}
vda vdda 0 {vdd}
vs vss 0 0
vmid mid 0 {vddl/2}

* 10 mhz clock and pins: kit buffers fed with 1 ns edges through 1 kohm and
* 100 ff (a ramp straight on a kit gate stalls the solver), 20 ff of routing
vclk clk_s 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk clk_s clk_f 1k
cclk_f clk_f 0 100f
xbclk clk clk_f vdrv vss sg13g2_buf_4
cclk clk 0 20f
vrst rst_s 0 pwl(0 0 230n 0 231n {vddl})
rrst rst_s rst_f 1k
crst_f rst_f 0 100f
xbrst rst_n rst_f vdrv vss sg13g2_buf_4
crst rst_n 0 20f
ven en_s 0 {vddl}
xben en en_s vdrv vss sg13g2_buf_1
cen en 0 20f
vspd spd_s 0 pwl(0 0 425n 0 426n {vddl} 2525n {vddl} 2526n 0)
rspd spd_s spd_f 1k
cspd_f spd_f 0 100f
xbspd speed spd_f vdrv vss sg13g2_buf_1
cspd speed 0 20f

* trim pins at code 15, so every trim bit moves at reset release
vt0 tlo 0 0
vt1 thi 0 {vddl}
xbti4 trim_in_4 tlo vdrv vss sg13g2_buf_1
xbti3 trim_in_3 thi vdrv vss sg13g2_buf_1
xbti2 trim_in_2 thi vdrv vss sg13g2_buf_1
xbti1 trim_in_1 thi vdrv vss sg13g2_buf_1
xbti0 trim_in_0 thi vdrv vss sg13g2_buf_1
cti4 trim_in_4 0 20f
cti3 trim_in_3 0 20f
cti2 trim_in_2 0 20f
cti1 trim_in_1 0 20f
cti0 trim_in_0 0 20f

xdut clk rst_n en speed trim_in_4 trim_in_3 trim_in_2 trim_in_1 trim_in_0
+ core_on bias_fast cc_small ready trim_4 trim_3 trim_2 trim_1 trim_0 vddl vss trabrok_ctrl

* next stage: level shifters, running; ready goes to the chip's logic
xl_on core_on on onb 0 0 vddl vdda 0 trabrok_lvl
xl_bf bias_fast bf bfb 0 0 vddl vdda 0 trabrok_lvl
xl_cs cc_small cs csb 0 0 vddl vdda 0 trabrok_lvl
xl_t4 trim_4 y4 yb4 0 0 vddl vdda 0 trabrok_lvl
xl_t3 trim_3 y3 yb3 0 0 vddl vdda 0 trabrok_lvl
xl_t2 trim_2 y2 yb2 0 0 vddl vdda 0 trabrok_lvl
xl_t1 trim_1 y1 yb1 0 0 vddl vdda 0 trabrok_lvl
xl_t0 trim_0 y0 yb0 0 0 vddl vdda 0 trabrok_lvl
cready ready 0 20f

.options method=gear reltol=1e-4
.tran 2n 4.6u

.control
set num_threads=1
save v(clk) v(rst_n) v(speed) v(mid) v(core_on) v(bias_fast) v(cc_small) v(ready)
+ v(trim_4) v(trim_3) v(trim_2) v(trim_1) v(trim_0) i(vdl)
run
meas tran vddl_half find v(mid) at=1u
meas tran t_rst_up when v(rst_n)=v(mid) rise=1
meas tran t_sp_up when v(speed)=v(mid) rise=1
meas tran t_sp_dn when v(speed)=v(mid) fall=1
meas tran t_bf_up when v(bias_fast)=v(mid) rise=1
meas tran t_cs_up when v(cc_small)=v(mid) rise=1
meas tran t_cs_dn when v(cc_small)=v(mid) fall=1
meas tran t_bf_dn when v(bias_fast)=v(mid) fall=1
meas tran ready_max max v(ready) from=0 to=4.6u

* mode steps
let t_bias_fast_ns = (t_bf_up - t_sp_up) * 1e9
let t_cc_small_ns = (t_cs_up - t_sp_up) * 1e9
let gap_fast_ns = (t_cs_up - t_bf_up) * 1e9
let t_cc_small_off_ns = (t_cs_dn - t_sp_dn) * 1e9
let t_bias_fast_off_ns = (t_bf_dn - t_sp_dn) * 1e9
let gap_lp_ns = (t_bf_dn - t_cs_dn) * 1e9
let ready_max_frac = ready_max / (2 * vddl_half)
print t_bias_fast_ns t_cc_small_ns gap_fast_ns
print t_cc_small_off_ns t_bias_fast_off_ns gap_lp_ns ready_max_frac

* core_on through reset release with en high: no dip, no edge
meas tran core_on_min min v(core_on) from=200n to=4.6u
let core_on_min_frac = core_on_min / (2 * vddl_half)
let on_hi = v(core_on) gt vddl_half
let on_steps = on_hi[1,length(on_hi)-1] - on_hi[0,length(on_hi)-2]
let core_on_edges = mean(abs(on_steps)) * length(on_steps)
print core_on_min_frac core_on_edges

* trim code in reset and after, and every crossing of a trim bit
meas tran t4_rst find v(trim_4) at=200n
meas tran t3_rst find v(trim_3) at=200n
meas tran t2_rst find v(trim_2) at=200n
meas tran t1_rst find v(trim_1) at=200n
meas tran t0_rst find v(trim_0) at=200n
meas tran t4_run find v(trim_4) at=1u
meas tran t3_run find v(trim_3) at=1u
meas tran t2_run find v(trim_2) at=1u
meas tran t1_run find v(trim_1) at=1u
meas tran t0_run find v(trim_0) at=1u
let trim_reset_code = 16 * (t4_rst gt vddl_half) + 8 * (t3_rst gt vddl_half) + 4 * (t2_rst gt vddl_half) + 2 * (t1_rst gt vddl_half) + (t0_rst gt vddl_half)
let trim_code = 16 * (t4_run gt vddl_half) + 8 * (t3_run gt vddl_half) + 4 * (t2_run gt vddl_half) + 2 * (t1_run gt vddl_half) + (t0_run gt vddl_half)
let trim_edges = 0
foreach bit trim_4 trim_3 trim_2 trim_1 trim_0
  let hi = v($bit) gt vddl_half
  let steps = hi[1,length(hi)-1] - hi[0,length(hi)-2]
  let trim_edges = trim_edges + mean(abs(steps)) * length(steps)
end
meas tran t4_dn when v(trim_4)=v(mid) fall=1
meas tran t0_up when v(trim_0)=v(mid) rise=1
let t_trim_release_ns = (max(t4_dn, t0_up) - t_rst_up) * 1e9
print trim_reset_code trim_code trim_edges t_trim_release_ns

* vddl current: idle between clock edges after the last mode step, then a whole clock
meas tran idd_static avg i(vdl) from=4.425u to=4.448u
meas tran idd_clk avg i(vdl) from=4.4u to=4.5u
let idd_static_ua = -idd_static * 1e6
let idd_clk_ua = -idd_clk * 1e6
print idd_static_ua idd_clk_ua
.endc
.end
