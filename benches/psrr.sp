psrr
* supply rejection at 100 khz in fast mode, from a transient with a 100 mv sine on vdda

xpins en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vdda vssa pins vdd={vdd} fast=1 code=16
vrip vddr vdda sin(0 0.1 100k 30u)

xdut vref en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vddr vssa trabrok_analog
cl vref vssa 5p

.include ../ip/trabrok_analog.sp
.include pins.sp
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
