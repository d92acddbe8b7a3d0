core_ptat
* trabrok_core alone at code 16: Q2's emitter current, the PTAT current of
* each side, from a plain operating point. The second stage, the cascode bias
* and the decap close the Brokaw loop as in the IP, from their schematics; a
* copy of R1 (9 units of rppd, as in the core) carries 10 uA, so that the
* voltage across the core's R1 reads as a current at any corner.

vdda vdda 0 {vdd}
vss vssa 0 0

* on, fast mode, start-up released; code 16 as the IP drives it: a trim
* switch closes while its bit is low, so tb4 is low and tb3 to tb0 are high
ven en 0 {vdd}
venb enb 0 0
vbf bf 0 {vdd}
vbfb bfb 0 0
vccs ccs 0 {vdd}
vrun run 0 {vdd}
vt4 tb4 0 0
vt3 tb3 0 {vdd}
vt2 tb2 0 {vdd}
vt1 tb1 0 {vdd}
vt0 tb0 0 {vdd}

xdut vfb vb out1 c1 c2 vcas nbias pbias en enb tb0 tb1 tb2 tb3 tb4 vdda vssa trabrok_core
xcbias vcas pbias vdda vssa trabrok_cbias
xstage2 out1 c2 vcas vfb nbias bf bfb ccs run vdda vssa trabrok_stage2
xdecap vfb vssa trabrok_decap

* R1's copy at 10 uA: nine units in series, as the core's R1
iref vssa ra0 10u
xra1 ra0 ra1 vssa rppd w=2u l=4.26u
xra2 ra1 ra2 vssa rppd w=2u l=4.26u
xra3 ra2 ra3 vssa rppd w=2u l=4.26u
xra4 ra3 ra4 vssa rppd w=2u l=4.26u
xra5 ra4 ra5 vssa rppd w=2u l=4.26u
xra6 ra5 ra6 vssa rppd w=2u l=4.26u
xra7 ra6 ra7 vssa rppd w=2u l=4.26u
xra8 ra7 ra8 vssa rppd w=2u l=4.26u
xra9 ra8 vssa vssa rppd w=2u l=4.26u

* nodesets of the working point at tt and 25 C, those on the PMOS side
* following the supply, so that op finds the conducting state and not the
* zero-current one
.nodeset v(vfb)=1.2 v(vb)=1.042 v(c1)=1.27 v(c2)=1.27 v(xdut.e1)=0.386
+ v(xdut.e2)=0.440 v(nbias)=0.911 v(out1)={vdd-1.2} v(xdut.d1)={vdd-1.2}
+ v(xdut.s1)={vdd-0.279} v(xdut.s2)={vdd-0.279} v(pbias)={vdd-1.296}
+ v(vcas)=2.14

.include ../ip/trabrok_cbias.sp
.include ../ip/wires/trabrok_cbias_wires.sp
.include ../ip/trabrok_stage2.sp
.include ../ip/wires/trabrok_stage2_wires.sp
.include ../ip/trabrok_decap.sp
.options reltol=1e-4 method=gear
.op

.control
set num_threads=1
run
let r1 = v(ra0) / 10u
let i_ptat_ua = (v(xdut.e2) - v(xdut.e1)) / r1 * 1e6
let vref_v = v(vfb)
print i_ptat_ua vref_v
.endc
.end
