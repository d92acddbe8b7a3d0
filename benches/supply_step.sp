supply_step
* vdda steps in fast mode: +0.2 v in 10 ns at 20 us and back at 25 us, then up to 3.6 v in 10 ns at 30 us

vdda vdda 0 pwl(0 0 1u {vdd} 20u {vdd} 20.01u {vdd+0.2} 25u {vdd+0.2} 25.01u {vdd} 30u {vdd} 30.01u 3.6)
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
cl vref vssa 5p

.include ../ip/trabrok_analog.sp
.options reltol=1e-4 method=gear klu
.tran 2n 35u

.control
set num_threads=1
save v(vref) v(vdda)
run
meas tran vref_before find v(vref) at=19.99u
meas tran up_min min v(vref) from=20u to=25u
meas tran up_max max v(vref) from=20u to=25u
meas tran down_min min v(vref) from=25u to=30u
meas tran down_max max v(vref) from=25u to=30u
meas tran big_min min v(vref) from=30u to=35u
meas tran big_max max v(vref) from=30u to=35u
let up_low_mv = (up_min - vref_before) * 1e3
let up_high_mv = (up_max - vref_before) * 1e3
let down_low_mv = (down_min - vref_before) * 1e3
let down_high_mv = (down_max - vref_before) * 1e3
let big_low_mv = (big_min - vref_before) * 1e3
let big_high_mv = (big_max - vref_before) * 1e3
print up_low_mv up_high_mv down_low_mv down_high_mv big_low_mv big_high_mv
write supply_step.raw v(vref) v(vdda)
.endc
.end
