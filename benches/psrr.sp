psrr
* supply rejection at 100 khz in fast mode, from a transient with a 100 mv sine on vdda

vdda vdda 0 pwl(0 0 1u {vdd}) 
vrip vddr vdda sin(0 0.1 100k 30u)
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

xdut vref en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vddr vssa trabrok_analog
cl vref vssa 5p

.include ../ip/trabrok_analog.sp
* tight tolerances: the ripple at vref is tens of microvolts
.options reltol=1e-5 vntol=1e-8 method=gear
.tran 10n 60u 0 20n

.control
set num_threads=1
save v(vref) v(vddr)
run
meas tran vref_mean avg v(vref) from=40u to=60u
meas tran ref_max max v(vref) from=40u to=60u
meas tran ref_min min v(vref) from=40u to=60u
meas tran sup_max max v(vddr) from=40u to=60u
meas tran sup_min min v(vddr) from=40u to=60u
let fast_100k_db = 20 * log10((sup_max - sup_min) / (ref_max - ref_min))
if abs(vref_mean - 1.2) > 0.04
  let fast_100k_db = -1e3
end
print fast_100k_db
.endc
.end
