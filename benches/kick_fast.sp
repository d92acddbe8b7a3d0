kick_fast
* 1 pf at 0 v joined to vref in fast mode; recovery measured by meas settle

.param cload=5p tkick=20u
vdda vdda 0 pwl(0 0 1u {vdd})
vss vssa 0 0

* controls: on, fast, code 16
ven sen 0 pwl(0 0 1u {vdd})
ren sen en 1k
venb senb 0 0
renb senb enb 1k
vbf sbf 0 pwl(0 0 1u {vdd})
rbf sbf bf 1k
vbfb sbfb 0 0
rbfb sbfb bfb 1k
vccs sccs 0 pwl(0 0 1u {vdd})
rccs sccs ccs 1k
vt4 st4 0 0
rt4 st4 tb4 1k
vt3 st3 0 pwl(0 0 1u {vdd})
rt3 st3 tb3 1k
vt2 st2 0 pwl(0 0 1u {vdd})
rt2 st2 tb2 1k
vt1 st1 0 pwl(0 0 1u {vdd})
rt1 st1 tb1 1k
vt0 st0 0 pwl(0 0 1u {vdd})
rt0 st0 tb0 1k

xdut vref en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vdda vssa trabrok_analog
cl vref vssa {cload}

* kick: gate from 50 ohm with 1 ns edges, left on
vk sk 0 pwl(0 0 {tkick} 0 {tkick+1n} {vdd})
rk sk kick 50
vkb skb 0 pwl(0 0 1u {vdd} {tkick} {vdd} {tkick+1n} 0)
rkb skb kickb 50
xkick vref kick kickb vdda vssa kicker

.include ../ip/trabrok_analog.sp
.include kicker.sp
* klu: the same figures in about 60% of the time
.options reltol=1e-4 method=gear klu
.tran 1n {tkick+1.5u}

.control
set num_threads=1
save v(vref) v(kick) i(vdda)
run
meas tran vref_before find v(vref) at=19.99u
meas tran vref_end find v(vref) at=21.499u
meas tran vref_min min v(vref) from=20u to=21.5u
let step_mv = (vref_before - vref_min) * 1e3
print step_mv
write kick.raw v(vref) v(kick)
.endc
.end
