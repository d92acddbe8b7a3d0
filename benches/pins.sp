* pins: vdda ramp and the analog top's control pins, each from a source through 1 kohm
* fast: bias_fast on bf, off on bfb; small: cc_small on ccs, follows fast when negative
* code: trim, a switch closes while its bit is low
.subckt pins en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vdda vssa vdd=3.3 tramp=1u fast=1 small=-1 code=16
xfix en enb tb4 tb3 tb2 tb1 tb0 vdda vssa pins_fix vdd={vdd} tramp={tramp} code={code}
vbf sbf 0 pwl(0 0 {tramp} {vdd*fast})
rbf sbf bf 1k
vbfb sbfb 0 pwl(0 0 {tramp} {vdd*(1-fast)})
rbfb sbfb bfb 1k
vccs sccs 0 pwl(0 0 {tramp} {vdd*(small < 0 ? fast : small)})
rccs sccs ccs 1k
.ends pins

* pins_fix: supply, enable and trim alone, for decks that drive the mode pins themselves
.subckt pins_fix en enb tb4 tb3 tb2 tb1 tb0 vdda vssa vdd=3.3 tramp=1u code=16
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vss vssa 0 0
ven sen 0 pwl(0 0 {tramp} {vdd})
ren sen en 1k
venb senb 0 0
renb senb enb 1k
vt4 st4 0 pwl(0 0 {tramp} {vdd*(1-floor(code/16)+2*floor(code/32))})
rt4 st4 tb4 1k
vt3 st3 0 pwl(0 0 {tramp} {vdd*(1-floor(code/8)+2*floor(code/16))})
rt3 st3 tb3 1k
vt2 st2 0 pwl(0 0 {tramp} {vdd*(1-floor(code/4)+2*floor(code/8))})
rt2 st2 tb2 1k
vt1 st1 0 pwl(0 0 {tramp} {vdd*(1-floor(code/2)+2*floor(code/4))})
rt1 st1 tb1 1k
vt0 st0 0 pwl(0 0 {tramp} {vdd*(1-code+2*floor(code/2))})
rt0 st0 tb0 1k
.ends pins_fix
