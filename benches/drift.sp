drift
.include ../ip/trabrok_analog.sp

.param code=16 supply={vdd} fast=0
* bit k of the code puts its r2 segment in while tbk is low
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

vdda vdda 0 {supply}
vss vssa 0 0

* controls
ven sen 0 {supply}
ren sen en 1k
venb senb 0 0
renb senb enb 1k
vbf sbf 0 {supply*fast}
rbf sbf bf 1k
vbfb sbfb 0 {supply*(1-fast)}
rbfb sbfb bfb 1k
vccs sccs 0 {supply*fast}
rccs sccs ccs 1k
vt4 st4 0 {supply*(1-b4)}
rt4 st4 tb4 1k
vt3 st3 0 {supply*(1-b3)}
rt3 st3 tb3 1k
vt2 st2 0 {supply*(1-b2)}
rt2 st2 tb2 1k
vt1 st1 0 {supply*(1-b1)}
rt1 st1 tb1 1k
vt0 st0 0 {supply*(1-b0)}
rt0 st0 tb0 1k

xdut vref en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vdda vssa trabrok_analog

* a plain op lands on the latched state (vref near vdda) whatever the nodesets,
* so each point is a dc sweep of vsteer: vref starts pinned at 1.2 v through 1 ohm,
* the pin weakens a decade a step and is exactly zero at the last step, which is read
vsteer steer 0 0
bsteer vref 0 i=(v(vref)-1.2)*exp(-2.302585*v(steer))*u(7.5-v(steer))
.nodeset v(vref)=1.2 v(xdut.out1)=2.6

* the tied dummy npns leave near-singular nodes, so a fresh op can fail in gmin
* stepping; 1 tohm from each node to ground mends that and moves vref by less than 1 uv
.options reltol=1e-4 rshunt=1e14

.control
set num_threads=1
save v(vref) i(vdda)
shell rm -f drift_fast.raw drift_lp.raw

let vcorner = @vdda[dc]
let temps = vector(12) * 10
let vfast = vector(12) * 0
let vlp = vector(12) * 0
let vcode = vector(32) * 0
let phase = 1
let lo = 0
let hi = 31
let step = 0
let code = 16
let supply = 3.3
let fast = 1
let temperature = 25
let vr = 0
let ir = 0
let conducts = 1

* phase 1: bisection for the code nearest 1.200 v, fast, 3.3 v, 25 c
* phase 2: that code from 0 to 110 c at the corner's supply, fast then low power
* reset starts each point afresh (a point solved after others can fail to converge)
* and keeps the sample's mismatch, but restores the corner's temperature
while phase < 3
  if phase eq 1
    if hi - lo > 1
      let code = floor((lo + hi + 1) / 2)
    else
      if vcode[lo] eq 0
        let code = lo
      else
        let code = hi
      end
    end
  end
  if phase eq 2
    let supply = vcorner
    let fast = 1 - floor(step / 12)
    let temperature = temps[step - 12 * floor(step / 12)]
  end

  alterparam code = $&code
  alterparam supply = $&supply
  alterparam fast = $&fast
  reset
  option temp = $&temperature

  * solve, then prove the core conducts
  let vr = 0
  let ir = 0
  dc vsteer 0 8 1
  let vr = v(vref)[8]
  let ir = -i(vdda)[8]
  if abs(vr - 1.2) > 0.1
    let conducts = 0
  end
  if ir < 40e-6
    let conducts = 0
  end
  if conducts eq 0
    let phase = 3
  end

  * record, choose the next point
  if phase eq 2
    if fast eq 1
      let vfast[step] = vr
    else
      let vlp[step - 12] = vr
    end
    let step = step + 1
    if step > 23
      let phase = 3
    end
  end
  if phase eq 1
    let vcode[code] = vr
    if hi - lo > 1
      if vr < 1.2
        let lo = code
      else
        let hi = code
      end
    end
    if hi - lo < 2
      if vcode[lo] > 0
        if vcode[hi] > 0
          if abs(vcode[lo] - 1.2) > abs(vcode[hi] - 1.2)
            let code = hi
          else
            let code = lo
          end
          let phase = 2
        end
      end
    end
  end
end

* curves for the box drift, written only when every point conducts
print code conducts
if conducts eq 1
  setplot new
  let temp = const.temps
  let vref = const.vfast
  setscale temp
  write drift_fast.raw vref
  let vref = const.vlp
  write drift_lp.raw vref
end
.endc
.end
