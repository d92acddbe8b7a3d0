seq
* power sequencing: vdda up with vddl at 0 v and every logic pin low; vref must come up in low power at code 16

vdda vdda 0 pwl(0 0 1u {vdd})
vddl vddl 0 0
vss vssa 0 0
rpin0 vddl pins 200
xdut vdda vssa vddl vref pins pins pins pins pins pins pins pins pins ready trabrok
cl vref vssa 5p
cready ready 0 20f

.include ../ip/trabrok.sp
.include ../ip/trabrok_analog.sp
* klu: the same figures in about 60% of the time
.options reltol=1e-4 method=gear klu
.tran 10n 40u

.control
set num_threads=1
save v(vref) v(vdda) i(vdda) v(xdut.bf) v(xdut.tb4) v(xdut.tb3) v(xdut.tb2) v(xdut.tb1) v(xdut.tb0) v(xdut.on)
run
meas tran vref_v find v(vref) at=39.9u
meas tran i_seq avg i(vdda) from=35u to=40u
meas tran bf_v find v(xdut.bf) at=39.9u
meas tran tb4_v find v(xdut.tb4) at=39.9u
meas tran tb3_v find v(xdut.tb3) at=39.9u
meas tran on_v find v(xdut.on) at=39.9u
let idd_ua = -i_seq * 1e6
* trim code and mode seen by the core, read back from the level shifters
let half = v(vdda)[length(v(vdda)) - 1] / 2
let code = 0
if tb4_v < half
  let code = code + 16
end
if tb3_v < half
  let code = code + 8
end
meas tran tb2_v find v(xdut.tb2) at=39.9u
meas tran tb1_v find v(xdut.tb1) at=39.9u
meas tran tb0_v find v(xdut.tb0) at=39.9u
if tb2_v < half
  let code = code + 4
end
if tb1_v < half
  let code = code + 2
end
if tb0_v < half
  let code = code + 1
end
let fast = 0
if bf_v > half
  let fast = 1
end
print idd_ua code fast
write seq.raw v(vref)
.endc
.end
