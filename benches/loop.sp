loop
* return ratio at the break between vref and the core's divider, by double injection

.param cload=5p
vdda vdda 0 {vdd}
vss vssa 0 0

* controls: on, code 16; mode set below
ven sen 0 {vdd}
ren sen en 1k
venb senb 0 0
renb senb enb 1k
vbf sbf 0 {vdd}
rbf sbf bf 1k
vbfb sbfb 0 0
rbfb sbfb bfb 1k
vccs sccs 0 {vdd}
rccs sccs ccs 1k
vt4 st4 0 0
rt4 st4 tb4 1k
vt3 st3 0 {vdd}
rt3 st3 tb3 1k
vt2 st2 0 {vdd}
rt2 st2 tb2 1k
vt1 st1 0 {vdd}
rt1 st1 tb1 1k
vt0 st0 0 {vdd}
rt0 st0 tb0 1k

* the analog top, opened at vref
xcore vfb vb out1 c1 nbias pbias en enb tb0 tb1 tb2 tb3 tb4 vdda vssa trabrok_core
xstage2 out1 vref nbias bf bfb ccs run vdda vssa trabrok_stage2
xstart out1 vref vb c1 pbias run en vdda vssa trabrok_startup
xdecap vref vssa trabrok_decap
xkick vref vssa vdda vdda vssa kicker
cl vref vssa {cload}
vinj vfb vref dc 0 ac 1
iinj vssa vfb dc 0 ac 0

.include kicker.sp
.options reltol=1e-4 method=gear

.control
set num_threads=1
* the operating point comes from a transient from zero, through the start-up;
* npn13G2 gives wrong ac stamps after it, so these margins are not trusted yet
optran 0 0 0 20n 100u 0

op
let vsup = v(vdda)
set vsup = "$&vsup"
let vref_fast = v(vref)
let i_fast_ua = -i(vdda) * 1e6
print vref_fast i_fast_ua
ac dec 40 10 1g
write loop_fast_v.raw v(vfb) i(vinj)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 1g
write loop_fast_i.raw v(vfb) i(vinj)

alter vbf dc=0
alter vbfb dc=$vsup
alter vccs dc=0
alter vinj acmag=1
alter iinj acmag=0
op
let vref_lp = v(vref)
let i_lp_ua = -i(vdda) * 1e6
print vref_lp i_lp_ua
ac dec 40 1 1g
write loop_lp_v.raw v(vfb) i(vinj)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1 1g
write loop_lp_i.raw v(vfb) i(vinj)
.endc
.end
