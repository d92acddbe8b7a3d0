smoke
.include ../ip/trabrok_decap.sp
vdd vdda 0 {vdd}
r1 vdda vref 1k
x1 vref 0 trabrok_decap
.tran 1n 200n
.control
run
meas tran vfin find v(vref) at=190n
.endc
.end
