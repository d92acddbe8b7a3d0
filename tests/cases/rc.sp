rc step for raw reading and settling
vin in 0 pulse(0 1 10n 1n 1n 2u 4u)
r1 in out 1k
c1 out 0 100p
.options reltol=1e-6
.control
set num_threads=1
tran 0.5n 1u
write rc_bin.raw v(in) v(out)
set filetype=ascii
write rc_asc.raw v(in) v(out)
.endc
.end
