core_ptat
* trabrok_core alone at code 16: Q2's emitter current, the PTAT current of
* each side, from a plain operating point.
*
* Test equipment of this bench, not of the IP: an ideal inverting amplifier
* closes the Brokaw loop in place of trabrok_stage2. It drives vfb (VREF) from
* the mirror's two drains, out1 against the diode d1, and so holds them equal;
* an ideal amplifier is acceptable in a bench around one block. A copy of R1
* (9 units of rppd, as in the core) carries 10 uA, so that the voltage across
* the core's R1 reads as a current at any corner.

vdda vdda 0 {vdd}
vss vssa 0 0

* on, trickles on; code 16 as the IP drives it: a trim switch closes while
* its bit is low, so tb4 is low and tb3 to tb0 are high
ven en 0 {vdd}
venb enb 0 0
vt4 tb4 0 0
vt3 tb3 0 {vdd}
vt2 tb2 0 {vdd}
vt1 tb1 0 {vdd}
vt0 tb0 0 {vdd}

xdut vfb vb out1 c1 nbias pbias en enb tb0 tb1 tb2 tb3 tb4 vdda vssa trabrok_core

* the loop's amplifier: 62 dB, smooth limits at 0 and 2.4 V; out1 above d1
* (the first stage too far on) lowers vfb, and vfb = 1.2 V holds out1 = d1
bamp vfb vssa v = 1.2 + 1.2 * tanh(1000 * (v(xdut.d1) - v(out1)))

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
.nodeset v(vfb)=1.2 v(vb)=1.041 v(c1)=1.214 v(xdut.c2)=1.214 v(xdut.e1)=0.386
+ v(xdut.e2)=0.440 v(nbias)=0.911 v(out1)={vdd-1.108} v(xdut.d1)={vdd-1.108}
+ v(xdut.s1)={vdd-0.279} v(xdut.s2)={vdd-0.279} v(pbias)={vdd-1.296}
+ v(xdut.vcas)=2.134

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
