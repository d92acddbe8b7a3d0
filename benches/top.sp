top
* whole circuit: supplies up, reset released, speed to fast through the logic and level shifters, then a kick

* fast mode holds vref within 0.1 mv of its final value from 5.3 us at every corner
* a kick at 5.4 us recovered 4 ns slower at ss_cold
.param tkick=5.6u
vdda vdda 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u 0 2u {vddl})
vss vssa 0 0

* logic pins from kit buffers on vddl, sources with 1 ns edges; en and trim4 rise with vddl
* each source reaches its buffer through 1 kohm and 100 ff: a ramp straight on a kit gate stalls the solver
vclk sclk 0 pulse(0 {vddl} 2.05u 1n 1n 49n 100n)
rclk sclk fclk 1k
cclk fclk vssa 100f
xbclk clk fclk vddl vssa sg13g2_buf_4
vrst srst 0 pwl(0 0 2.5u 0 2.501u {vddl})
rrst srst frst 1k
crst frst vssa 100f
xbrst rst_n frst vddl vssa sg13g2_buf_4
ven sen 0 pwl(0 0 1u 0 2u {vddl})
ren sen fen 1k
cen fen vssa 100f
xben en fen vddl vssa sg13g2_buf_1
vspd sspd 0 pwl(0 0 3u 0 3.001u {vddl})
rspd sspd fspd 1k
cspd fspd vssa 100f
xbspd speed fspd vddl vssa sg13g2_buf_1
vtr4 str4 0 pwl(0 0 1u 0 2u {vddl})
rtr4 str4 ftr4 1k
ctr4 ftr4 vssa 100f
xbtr4 trim4 ftr4 vddl vssa sg13g2_buf_1
vtr0 str0 0 0
xbtr3 trim3 str0 vddl vssa sg13g2_buf_1
xbtr2 trim2 str0 vddl vssa sg13g2_buf_1
xbtr1 trim1 str0 vddl vssa sg13g2_buf_1
xbtr0 trim0 str0 vddl vssa sg13g2_buf_1

xdut vdda vssa vddl vref en speed trim4 trim3 trim2 trim1 trim0 clk rst_n ready trabrok
cl vref vssa 5p
cready ready 0 20f

* kick: gate from 50 ohm with 1 ns edges, left on; discharge switch open 10 ns before
vk sk 0 pwl(0 0 {tkick} 0 {tkick+1n} {vdd})
rk sk kick 50
vkb skb 0 pwl(0 0 1u {vdd} {tkick} {vdd} {tkick+1n} 0)
rkb skb kickb 50
vdis sdis 0 pwl(0 0 1u {vdd} {tkick-10n} {vdd} {tkick-9n} 0)
rdis sdis dis 50
xkick vref kick kickb dis vdda vssa kicker

.include ../ip/trabrok.sp
.include ../ip/trabrok_analog.sp
.include kicker.sp
* steps up to 4 ns: at 10 ns the 1 mv ringing of the recovery is lost
* klu; chgtol 1e-13 widens steps at clock edges, 1e-12 stalled at fclk
* abstol 1e-11: at the default 1e-12 the step also stalled at fclk, on a clock
* edge at 3.15 us at ff_hot, once the start-up's timing had moved; the kick's
* recovery moves by less than 0.01 ns at the other corners
.options reltol=1e-4 method=gear klu chgtol=1e-13 abstol=1e-11
.tran 4n {tkick+0.5u}

.control
set num_threads=1
save v(vref) v(kick) v(xdut.bf) v(xdut.ccs) v(xdut.on) i(vdda)
run
meas tran vref_before find v(vref) at=5.59u
meas tran vref_min min v(vref) from=5.6u to=6.1u
meas tran t_bias_fast when v(xdut.bf)=1.65 rise=1
meas tran t_cc_small when v(xdut.ccs)=1.65 rise=1
meas tran core_on_min min v(xdut.on) from=1.5u to=6.1u
let step_mv = (vref_before - vref_min) * 1e3
print step_mv
write top.raw v(vref) v(kick)
.endc
.end
