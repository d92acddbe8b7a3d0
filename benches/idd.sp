idd
* idle supply current from a transient: low power, then fast

xpins en enb tb4 tb3 tb2 tb1 tb0 vsup vssa pins_fix vdd={vdd} code=16
vidd vdda vsup 0

* mode: fast bias at 40 us, small cc 2 us later
vbf sbf 0 pwl(0 0 40u 0 40.001u {vdd})
rbf sbf bf 1k
vbfb sbfb 0 pwl(0 0 1u {vdd} 40u {vdd} 40.001u 0)
rbfb sbfb bfb 1k
vccs sccs 0 pwl(0 0 42u 0 42.001u {vdd})
rccs sccs ccs 1k

xdut vref en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vdda vssa trabrok_analog
cl vref vssa 5p

.include ../ip/trabrok_analog.sp
.include pins.sp
.options reltol=1e-4 method=gear
.tran 10n 60u

.control
set num_threads=1
save v(vref) i(vidd)
run
* the core must conduct: vref within the untrimmed range in both windows
meas tran vref_lp find v(vref) at=39.9u
meas tran vref_fast find v(vref) at=59.9u
meas tran i_lp avg i(vidd) from=35u to=40u
meas tran i_fast avg i(vidd) from=55u to=60u
let lp_ua = -i_lp * 1e6
let fast_ua = -i_fast * 1e6
if abs(vref_lp - 1.2) > 0.04
  let lp_ua = 1e6
end
if abs(vref_fast - 1.2) > 0.04
  let fast_ua = 1e6
end
print lp_ua fast_ua
.endc
.end
