startup
* from all-zero: 1 us and 100 us supply ramps in low power, enable edges in both modes

* a: 1 us supply ramp, enabled with it
vda vdda_a 0 pwl(0 0 1u {vdd})
vena sena 0 pwl(0 0 1u {vdd})
rena sena en_a 1k
* b: 100 us supply ramp
vdb vdda_b 0 pwl(0 0 100u {vdd})
venb_ senb 0 pwl(0 0 100u {vdd})
renb_ senb en_b 1k
* c: enable edge at 5 us, low power
vdc vdda_c 0 pwl(0 0 1u {vdd})
venc senc 0 pwl(0 0 5u 0 5.001u {vdd})
renc senc en_c 1k
venbc senbc 0 pwl(0 0 1u {vdd} 5u {vdd} 5.001u 0)
renbc senbc enb_c 1k
* d: enable edge at 5 us with fast bias and small cc already asked for
vdd_ vdda_d 0 pwl(0 0 1u {vdd})
vend send 0 pwl(0 0 5u 0 5.001u {vdd})
rend send en_d 1k
venbd senbd 0 pwl(0 0 1u {vdd} 5u {vdd} 5.001u 0)
renbd senbd enb_d 1k
vbfbd sbfbd 0 pwl(0 0 1u {vdd} 5u {vdd} 5.001u 0)
rbfbd sbfbd bfb_d 1k
vbfd sbfd 0 pwl(0 0 5u 0 5.001u {vdd})
rbfd sbfd bf_d 1k
vcsd scsd 0 pwl(0 0 5u 0 5.001u {vdd})
rcsd scsd ccs_d 1k
vss vssa 0 0

* the rest follow their supply: low-power bias unless asked, code 16
xa vref_a en_a vssa vssa vdda_a vssa vssa vdda_a vdda_a vdda_a vdda_a vdda_a vssa trabrok_analog
xb vref_b en_b vssa vssa vdda_b vssa vssa vdda_b vdda_b vdda_b vdda_b vdda_b vssa trabrok_analog
xc vref_c en_c enb_c vssa vdda_c vssa vssa vdda_c vdda_c vdda_c vdda_c vdda_c vssa trabrok_analog
xd vref_d en_d enb_d bf_d bfb_d ccs_d vssa vdda_d vdda_d vdda_d vdda_d vdda_d vssa trabrok_analog
cla vref_a vssa 5p
clb vref_b vssa 5p
clc vref_c vssa 5p
cld vref_d vssa 5p

.include ../ip/trabrok_analog.sp
.options reltol=1e-4 method=gear
.tran 10n 160u

.control
set num_threads=1
save v(vref_a) v(vref_b) v(vref_c) v(vref_d)
run
meas tran peak_a max v(vref_a)
meas tran peak_b max v(vref_b)
meas tran peak_c max v(vref_c)
meas tran peak_d max v(vref_d)
let overshoot_v = max(max(peak_a, peak_b), max(peak_c, peak_d))
print overshoot_v
write startup.raw v(vref_a) v(vref_b) v(vref_c) v(vref_d)
.endc
.end
