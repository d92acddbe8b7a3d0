idd
.include ../ip/trabrok_analog.sp

vdda vdda 0 pwl(0 0 1u {vdd})
vss vssa 0 0

* controls: on, low power, code 16
ven sen 0 pwl(0 0 1u {vdd})
ren sen en 1k
venb senb 0 0
renb senb enb 1k
vbf sbf 0 0
rbf sbf bf 1k
vbfb sbfb 0 pwl(0 0 1u {vdd})
rbfb sbfb bfb 1k
vccs sccs 0 0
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
cload vref 0 5p

.options reltol=1e-4 method=gear
.tran 10n 40u
.control
set num_threads=1
save v(vref) i(vdda)
run
meas tran vref_lp find v(vref) at=39u
meas tran i_lp avg i(vdda) from=36u to=40u
let lp_ua = -i_lp * 1e6
print lp_ua
.endc
.end
