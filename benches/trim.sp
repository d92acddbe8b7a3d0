trim
.include ../ip/trabrok_analog.sp

* each analysis is a dc sweep of vsteer, a walk: code, supply and mode are
* functions of the sweep position, set per walk by the parameters below
.param aim=1.19 fast=1 xa=23 ca=31 xb=54 cb=0 p0=3.3 p1=3.3 p2=3.3
vsteer steer 0 0
bcode code 0 v=pwl(v(steer), 0,16, 8,16, {xa},{ca}, {xb},{cb}, 100,{cb})

* supply: {vdd} plus the walk's offset
vdda nsup 0 {vdd}
bwalk vdda nsup v=pwl(v(steer), 0,{p0}, 24,{p0}, 27,{p1}, 33,{p2}, 100,{p2})-{vdd}
vss vssa 0 0

* controls follow the supply; trim bit k is in while tbk is low
ben sen 0 v=v(vdda)
ren sen en 1k
venb senb 0 0
renb senb enb 1k
bbf sbf 0 v=v(vdda)*{fast}
rbf sbf bf 1k
bbfb sbfb 0 v=v(vdda)*{1-fast}
rbfb sbfb bfb 1k
bccs sccs 0 v=v(vdda)*{fast}
rccs sccs ccs 1k
bt4 st4 0 v=v(vdda)*(1-floor((v(code)+0.5)/16)+2*floor((v(code)+0.5)/32))
rt4 st4 tb4 1k
bt3 st3 0 v=v(vdda)*(1-floor((v(code)+0.5)/8)+2*floor((v(code)+0.5)/16))
rt3 st3 tb3 1k
bt2 st2 0 v=v(vdda)*(1-floor((v(code)+0.5)/4)+2*floor((v(code)+0.5)/8))
rt2 st2 tb2 1k
bt1 st1 0 v=v(vdda)*(1-floor((v(code)+0.5)/2)+2*floor((v(code)+0.5)/4))
rt1 st1 tb1 1k
bt0 st0 0 v=v(vdda)*(1-floor(v(code)+0.5)+2*floor((v(code)+0.5)/2))
rt0 st0 tb0 1k

xdut vref en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vdda vssa trabrok_analog

* a fresh op often fails (gmin and source stepping) away from code 16, and a
* change of mode within a walk fails too; so every walk keeps one mode and starts
* at code 16 with vref pinned through 1 ohm near its expected value (aim); the pin
* weakens a decade a step and is exactly zero from step 8, and every later point,
* other codes included, follows from the one before
bsteer vref 0 i=(v(vref)-{aim})*exp(-2.302585*v(steer))*u(7.5-v(steer))

* the tied dummy npns leave near-singular nodes; 1 tohm from each node to
* ground mends that and moves vref by less than 1 uv
.options reltol=1e-4 rshunt=1e14

.control
set num_threads=1
save v(vref) i(vdda)

let vcorner = @vdda[dc]
let vcode = vector(32) * 0
let vcase = vector(6) * 0
compose steps values 24 27 33
let k = 0
let mode = 0
let level = 1
let code = 16
let conducts = 1
let corner_mv = 999

* every code, fast, 3.3 v, 25 c: up from 16 to 31, then down to 0
option temp=25
dc vsteer 0 54 1
let vcode = v(vref)[23,54]
let k = 0
while k < 16
  let swap = vcode[k]
  let vcode[k] = vcode[31 - k]
  let vcode[31 - k] = swap
  let k = k + 1
end
if vecmax(abs(v(vref)[23,54] - 1.2)) > 0.1
  let conducts = 0
end
if vecmin(-i(vdda)[23,54]) < 40e-6
  let conducts = 0
end
let code = 0
let k = 1
while k < 32
  if abs(vcode[k] - 1.2) < abs(vcode[code] - 1.2)
    let code = k
  end
  let k = k + 1
end
let aim = vcode[16]

* that code at 3.3, 3.0 and 3.6 v, 25 c, fast then low power
alterparam aim = $&aim
alterparam xa = 24
alterparam ca = $&code
alterparam xb = 25
alterparam cb = $&code
alterparam p1 = 3.0
alterparam p2 = 3.6
while mode < 2
  let level = 1 - mode
  alterparam fast = $&level
  reset
  option temp=25
  dc vsteer 0 33 1
  let k = 0
  while k < 3
    let vcase[3 * mode + k] = v(vref)[steps[k]]
    if abs(v(vref)[steps[k]] - 1.2) > 0.1
      let conducts = 0
    end
    if -i(vdda)[steps[k]] < 40e-6
      let conducts = 0
    end
    let k = k + 1
  end
  let mode = mode + 1
end

* that code, fast, at the corner's own supply and temperature (reset restores it)
alterparam fast = 1
alterparam p0 = $&vcorner
alterparam p1 = $&vcorner
alterparam p2 = $&vcorner
reset
dc vsteer 0 24 1
if abs(v(vref)[24] - 1.2) < 0.1
  if -i(vdda)[24] > 40e-6
    let corner_mv = (v(vref)[24] - 1.2) * 1e3
  end
end

let err_mv = 999
let untrimmed_mv = 999
let mode_offset_mv = 999
if conducts eq 1
  let err_mv = vecmax(abs(vcase - 1.2)) * 1e3
  let untrimmed_mv = (vcode[16] - 1.2) * 1e3
  let mode_offset_mv = (vcase[3] - vcase[0]) * 1e3
end
print err_mv untrimmed_mv code mode_offset_mv corner_mv conducts
.endc
.end
