trabrok_ctrl on kit stdcells: reset release, enable and make-before-break mode steps
.include ../build/ctrl/trabrok_ctrl.sp

* supplies
vdl vddl 0 {vddl}
vs vss 0 0
vmid mid 0 {vddl/2}

* 10 MHz clock and inputs, 1 ns edges through 1 kOhm
vclk clk_s 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 230n 0 231n {vddl})
rrst rst_s rst_n 1k
ven en_s 0 {vddl}
ren en_s en 1k
vspd spd_s 0 pwl(0 0 425n 0 426n {vddl} 2525n {vddl} 2526n 0)
rspd spd_s speed 1k

xdut clk rst_n en speed core_on bias_fast cc_small ready vddl vss trabrok_ctrl

* next-stage loads
cl1 core_on 0 10f
cl2 bias_fast 0 10f
cl3 cc_small 0 10f
cl4 ready 0 10f

.tran 0.2n 4.6u

.control
set num_threads=1
save v(clk) v(rst_n) v(speed) v(mid) v(core_on) v(bias_fast) v(cc_small) v(ready) i(vdl)
run
meas tran t_sp_up when v(speed)=v(mid) rise=1
meas tran t_sp_dn when v(speed)=v(mid) fall=1
meas tran t_bf_up when v(bias_fast)=v(mid) rise=1
meas tran t_cs_up when v(cc_small)=v(mid) rise=1
meas tran t_cs_dn when v(cc_small)=v(mid) fall=1
meas tran t_bf_dn when v(bias_fast)=v(mid) fall=1
meas tran core_on_min min v(core_on) from=0 to=4.6u
meas tran ready_max max v(ready) from=0 to=4.6u
meas tran vddl_v find v(mid) at=1u
* idle: between a falling and a rising clock edge, after the last mode step
meas tran idd_static avg i(vdl) from=4.425u to=4.448u
* one whole clock period in the same state
meas tran idd_clk avg i(vdl) from=4.4u to=4.5u
let t_bias_fast_ns = (t_bf_up - t_sp_up) * 1e9
let t_cc_small_ns = (t_cs_up - t_sp_up) * 1e9
let gap_fast_ns = (t_cs_up - t_bf_up) * 1e9
let t_cc_small_off_ns = (t_cs_dn - t_sp_dn) * 1e9
let t_bias_fast_off_ns = (t_bf_dn - t_sp_dn) * 1e9
let gap_lp_ns = (t_bf_dn - t_cs_dn) * 1e9
let core_on_min_frac = core_on_min / (2 * vddl_v)
let ready_max_frac = ready_max / (2 * vddl_v)
let idd_static_ua = -idd_static * 1e6
let idd_clk_ua = -idd_clk * 1e6
print t_bias_fast_ns
print t_cc_small_ns
print gap_fast_ns
print t_cc_small_off_ns
print t_bias_fast_off_ns
print gap_lp_ns
print core_on_min_frac
print ready_max_frac
print idd_static_ua
print idd_clk_ua
.endc
.end
