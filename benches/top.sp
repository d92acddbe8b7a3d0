top
* whole circuit: supplies up, reset released, speed to fast through the logic and level shifters, then a kick

.param tkick=7.2u
vdda vdda 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u 0 2u {vddl})
vss vssa 0 0

* logic pins from 200 ohm drivers with 1 ns edges
vclk sclk 0 pulse(0 {vddl} 2.05u 1n 1n 49n 100n)
rclk sclk clk 200
vrst srst 0 pwl(0 0 2.5u 0 2.501u {vddl})
rrst srst rst_n 200
ven sen 0 pwl(0 0 1u 0 2u {vddl})
ren sen en 200
vspd sspd 0 pwl(0 0 3u 0 3.001u {vddl})
rspd sspd speed 200
vtr4 str4 0 pwl(0 0 1u 0 2u {vddl})
rtr4 str4 trim4 200
vtr0 str0 0 0
rtr3 str0 trim3 200
rtr2 str0 trim2 200
rtr1 str0 trim1 200
rtr0 str0 trim0 200
cpin_clk clk 0 20f
cpin_rst rst_n 0 20f
cpin_spd speed 0 20f

xdut vdda vssa vddl vref en speed trim4 trim3 trim2 trim1 trim0 clk rst_n ready trabrok
cl vref vssa 5p
cready ready 0 20f

* kick: gate from 50 ohm with 1 ns edges, left on
vk sk 0 pwl(0 0 {tkick} 0 {tkick+1n} {vdd})
rk sk kick 50
vkb skb 0 pwl(0 0 1u {vdd} {tkick} {vdd} {tkick+1n} 0)
rkb skb kickb 50
xkick vref kick kickb vdda vssa kicker

.include ../ip/trabrok.sp
.include ../ip/trabrok_analog.sp
.include kicker.sp
* steps held under 0.2 ns and 1 ff on every node: the stdcell flops stall the solver at input edges otherwise
.options reltol=1e-4 method=gear cshunt=1e-15
.tran 1n {tkick+0.8u} 0 0.2n

.control
set num_threads=1
save v(vref) v(kick) v(xdut.bf) v(xdut.ccs) v(xdut.on) i(vdda)
run
meas tran vref_before find v(vref) at=7.19u
meas tran vref_min min v(vref) from=7.2u to=8u
meas tran t_bias_fast when v(xdut.bf)=1.65 rise=1
meas tran t_cc_small when v(xdut.ccs)=1.65 rise=1
meas tran core_on_min min v(xdut.on) from=1.5u to=8u
let step_mv = (vref_before - vref_min) * 1e3
print step_mv
write top.raw v(vref) v(kick)
.endc
.end
