kick_lp
* 1 pf at 0 v joined to vref in low-power mode; recovery measured by meas settle

.param cload=5p tkick=10u
xpins en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vdda vssa pins vdd={vdd} fast=0 code=16

xdut vref en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vdda vssa trabrok_analog
cl vref vssa {cload}

* kick: gate from 50 ohm with 1 ns edges, left on; discharge switch open 10 ns before
vk sk 0 pwl(0 0 {tkick} 0 {tkick+1n} {vdd})
rk sk kick 50
vkb skb 0 pwl(0 0 1u {vdd} {tkick} {vdd} {tkick+1n} 0)
rkb skb kickb 50
vdis sdis 0 pwl(0 0 1u {vdd} {tkick-10n} {vdd} {tkick-9n} 0)
rdis sdis dis 50
xkick vref kick kickb dis vdda vssa kicker

.include ../ip/trabrok_analog.sp
.include pins.sp
.include kicker.sp
* klu: the same figures in about 60% of the time
.options reltol=1e-4 method=gear klu
.tran 1n {tkick+4u}

.control
set num_threads=1
save v(vref) v(kick)
run
meas tran vref_before find v(vref) at=9.99u
meas tran vref_end find v(vref) at=13.999u
meas tran vref_min min v(vref) from=10u to=14u
let step_mv = (vref_before - vref_min) * 1e3
print step_mv
write kick.raw v(vref) v(kick)
.endc
.end
