mode
* speed changes with the make-before-break order; cc_lp's free plate preset to vssa first

xpins en enb tb4 tb3 tb2 tb1 tb0 vdda vssa pins_fix vdd={vdd} code=16

* mode: to fast at 20 us, back to low power at 40 us
vbf sbf 0 pwl(0 0 20u 0 20.001u {vdd} 41.6u {vdd} 41.601u 0)
rbf sbf bf 1k
vbfb sbfb 0 pwl(0 0 1u {vdd} 20u {vdd} 20.001u 0 41.6u 0 41.601u {vdd})
rbfb sbfb bfb 1k
vccs sccs 0 pwl(0 0 21.6u 0 21.601u {vdd} 40u {vdd} 40.001u 0)
rccs sccs ccs 1k

xdut vref en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vdda vssa trabrok_analog
cl vref vssa 5p

* bench switch: drags the free plate to vssa at 30 us, where leakage would take it over minutes; the holder must restore it before the return to low power
vpre spre 0 pwl(0 0 30u 0 30.001u 1 30.2u 1 30.201u 0)
spre xdut.xstage2.ncl vssa spre 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=1k roff=1e12

.include ../ip/trabrok_analog.sp
.include pins.sp
* klu: the same figures in about 60% of the time
.options reltol=1e-4 method=gear klu
.tran 10n 60u

.control
set num_threads=1
save v(vref) v(xdut.xstage2.ncl)
run
meas tran vref_lp find v(vref) at=19.9u
meas tran vref_fast find v(vref) at=39.9u
meas tran vref_lp2 find v(vref) at=59.9u
meas tran plate_v find v(xdut.xstage2.ncl) at=39.9u
meas tran plate_low min v(xdut.xstage2.ncl) from=30u to=31u
meas tran up_min min v(vref) from=20u to=30u
meas tran up_max max v(vref) from=20u to=30u
meas tran down_min min v(vref) from=40u to=60u
meas tran down_max max v(vref) from=40u to=60u
let glitch_fast_mv = max(abs(up_min - vref_lp), abs(up_max - vref_lp)) * 1e3
let glitch_lp_mv = max(abs(down_min - vref_fast), abs(down_max - vref_fast)) * 1e3
let mode_offset_mv = (vref_lp - vref_fast) * 1e3
print glitch_fast_mv glitch_lp_mv mode_offset_mv
write mode.raw v(vref)
.endc
.end
