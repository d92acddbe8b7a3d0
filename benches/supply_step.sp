supply_step
* vdda steps in fast mode: +0.2 v in 10 ns at 10 us and back at 15 us, then to the far end of 3.0 to 3.6 v in 10 ns at 20 us
* vref holds within 1 uv of its value before the steps from 8 us at every ci corner

xpins en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vsup vssa pins vdd={vdd} fast=1 code=16
vstep vdda vsup pwl(0 0 10u 0 10.01u 0.2 15u 0.2 15.01u 0 20u 0 20.01u {(vdd > 3.45 ? 3.0 : 3.6) - vdd})

xdut vref en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vdda vssa trabrok_analog
cl vref vssa 5p

.include ../ip/trabrok_analog.sp
.include pins.sp
.options reltol=1e-4 method=gear klu
.tran 2n 25u

.control
set num_threads=1
save v(vref) v(vdda)
run
meas tran vref_before find v(vref) at=9.99u
meas tran up_min min v(vref) from=10u to=15u
meas tran up_max max v(vref) from=10u to=15u
meas tran peak_min min v(vref) from=10u to=11u
meas tran peak_max max v(vref) from=10u to=11u
meas tran down_min min v(vref) from=15u to=20u
meas tran down_max max v(vref) from=15u to=20u
meas tran big_min min v(vref) from=20u to=25u
meas tran big_max max v(vref) from=20u to=25u
* first peak after the step up: largest excursion within 1 us of the edge
let peak_up_mv = max(abs(peak_min - vref_before), abs(peak_max - vref_before)) * 1e3
let up_low_mv = (up_min - vref_before) * 1e3
let up_high_mv = (up_max - vref_before) * 1e3
let down_low_mv = (down_min - vref_before) * 1e3
let down_high_mv = (down_max - vref_before) * 1e3
let big_low_mv = (big_min - vref_before) * 1e3
let big_high_mv = (big_max - vref_before) * 1e3
print peak_up_mv up_low_mv up_high_mv down_low_mv down_high_mv big_low_mv big_high_mv
write supply_step.raw v(vref) v(vdda)
.endc
.end
