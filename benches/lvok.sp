lvok
vdda vdda 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 20u 0 120u {vddl} 150u {vddl} 250u 0 300u 0 301u {vddl} 350u {vddl} 351u 0)

xdut vddl ok okb vdda 0 trabrok_lvok
* okb drives the force inputs of eight level shifters
cok ok 0 20f
cokb okb 0 60f

.options reltol=1e-4 method=gear
.tran 10n 400u uic
.control
set num_threads=1
save v(vddl) v(ok) v(okb) v(vdda) i(vdda) i(vddl)
run
let ia = -i(vdda)*1e9
let il = -i(vddl)*1e9
let vh = v(vdda)[length(v(vdda))-1]/2
let vl = vecmax(v(vddl))/2

* power-on default from all-zero, vddl held at 0
* okb lag counted once vdda is above 1.5 v
let lag = (v(vdda) - v(okb))*(v(vdda) gt 1.5)
meas tran okb_lag_v max lag from=0 to=15u
meas tran ok_glitch_v max v(ok) from=0 to=15u
meas tran okb_por_v find v(okb) at=15u

* thresholds from the slow ramp
meas tran t_on when v(ok)=vh td=20u rise=1
meas tran v_on find v(vddl) at=t_on
meas tran t_off when v(ok)=vh td=20u fall=1
meas tran v_off find v(vddl) at=t_off
let hyst_mv = 1e3*(v_on - v_off)
echo "hyst_mv = $&hyst_mv"

* response to 1 us vddl edges
meas tran t_up trig v(vddl) val=vl td=299u rise=1 targ v(okb) val=vh td=299u fall=1
meas tran t_down trig v(vddl) val=vl td=349u fall=1 targ v(okb) val=vh td=349u rise=1
let t_up_us = 1e6*t_up
let t_down_us = 1e6*t_down
echo "t_up_us = $&t_up_us"
echo "t_down_us = $&t_down_us"

* supply current, vddl present and absent
meas tran idd_on_na avg ia from=130u to=150u
meas tran idd_off_na avg ia from=270u to=300u
let idd_na = max(abs(idd_on_na), abs(idd_off_na))
echo "idd_na = $&idd_na"
meas tran idl_avg avg il from=130u to=150u
let idl_na = abs(idl_avg)
echo "idl_na = $&idl_na"
.endc
.end
