lvl
vdda vdda 0 {vdd}
vddl vddl 0 pwl(0 {vddl} 6.0u {vddl} 6.1u 0)

* drivers through real source impedance
va sa 0 pwl(0 0 200n 0 201n {vddl} 400n {vddl} 401n 0 600n 0 601n {vddl} 2800n {vddl} 2801n 0 5000n 0 5500n {vddl} 5600n {vddl} 5601n 0 5800n 0 5801n {vddl/2} 6000n {vddl/2} 6001n 0)
ra sa a 1k
vf0 sf0 0 pwl(0 {vdd} 100n {vdd} 101n 0 700n 0 701n {vdd} 2700n {vdd} 2701n 0 5700n 0 5701n {vdd} 8000n {vdd} 8001n 0)
rf0 sf0 f0 1k
vf1 sf1 0 pwl(0 0 2900n 0 2901n {vdd} 4900n {vdd} 4901n 0 8000n 0 8001n {vdd})
rf1 sf1 f1 1k

xdut a y yb f0 f1 vddl vdda 0 trabrok_lvl
cy y 0 20f
cyb yb 0 20f

.options reltol=1e-4 method=gear
.tran 0.1n 10u
.control
set num_threads=1
save v(a) v(y) v(yb) v(f0) v(f1) v(vdda) v(vddl) i(vdda) i(vddl)
run
let ia = -i(vdda)*1e9
let il = -i(vddl)*1e9
let vh = v(vdda)[0]/2
let vl = v(vddl)[0]/2

* delays
meas tran t_rise_y trig v(a) val=vl rise=1 targ v(y) val=vh rise=1
meas tran t_fall_y trig v(a) val=vl fall=1 targ v(y) val=vh fall=1
meas tran t_rise_yb trig v(a) val=vl fall=1 targ v(yb) val=vh rise=1
meas tran t_fall_yb trig v(a) val=vl rise=1 targ v(yb) val=vh fall=1
let t_rise_ns = 1e9*max(t_rise_y, t_rise_yb)
let t_fall_ns = 1e9*max(t_fall_y, t_fall_yb)
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"

* idle current, both states
meas tran idd_a1 avg ia from=300n to=390n
meas tran idd_a0 avg ia from=500n to=590n
meas tran idl_a1 avg il from=300n to=390n
meas tran idl_a0 avg il from=500n to=590n
let idd_static_na = max(abs(idd_a1), abs(idd_a0))
let idl_static_na = max(abs(idl_a1), abs(idl_a0))
echo "idd_static_na = $&idd_static_na"
echo "idl_static_na = $&idl_static_na"

* forcing against the input
meas tran t_force_y trig v(f0) val=vh rise=1 targ v(y) val=vh fall=2
let t_force_ns = 1e9*t_force_y
echo "t_force_ns = $&t_force_ns"
meas tran y_forced_at find v(y) at=2690n
let y_forced_v = abs(y_forced_at)
echo "y_forced_v = $&y_forced_v"
meas tran yb_forced_v find v(yb) at=2690n
meas tran idd_forced_na avg ia from=2200n to=2690n
meas tran y_forced1_v find v(y) at=4890n
meas tran idd_forced1_na avg ia from=4400n to=4890n

* input level that flips y, slow ramp
meas tran t_flip when v(y)=vh td=4950n rise=1
meas tran a_flip_v find v(a) at=t_flip
let flip_margin_v = v(vddl)[0] - a_flip_v
echo "flip_margin_v = $&flip_margin_v"

* forced with input undefined, then without vddl
meas tran y_mid_at find v(y) at=5990n
let y_mid_v = abs(y_mid_at)
echo "y_mid_v = $&y_mid_v"
meas tran y_novddl0_at find v(y) at=7990n
let y_novddl0_v = abs(y_novddl0_at)
echo "y_novddl0_v = $&y_novddl0_v"
meas tran idd_novddl0_na avg ia from=7500n to=7990n
meas tran y_novddl1_v find v(y) at=9990n
meas tran idd_novddl1_na avg ia from=9500n to=9990n
.endc
.end
