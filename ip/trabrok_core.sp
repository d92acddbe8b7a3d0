* trabrok_core
.subckt trabrok_core vfb vb out1 c1 c2 vcas nbias pbias en enb tb0 tb1 tb2 tb3 tb4 vdda vssa

* npn array: q1 32 units, q2 256 units, ptat leg 8 units, ring dummies; the
* kit draws one area mismatch per unit, so the count sets the pair's match
xarr c1 c2 c3 vb e1 e2 e3 dum vssa trabrok_core_array
* dummies run as diodes on a trickle: a cut-off npn13G2 leaves op no first solve
xmtd dum enb vdda vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3u pd=1.3u

* r1: 9 units of 587 ohm set 10.6 ua per side at 25 c; 9 and not 9.5 since
* q1's lower current density needs more ptat for the flattest base voltage
* r1, r2 and trim units w 2u l 4.26u: the ohms of w 1u l 2u on four times the
* area, which halves their ratio's mismatch (2.2 to 1.2 mv sigma at vref)
xr1a e2 r1m1 vssa rppd w=2u l=4.26u
xr1b r1m1 r1m2 vssa rppd w=2u l=4.26u
xr1c r1m2 r1m3 vssa rppd w=2u l=4.26u
xr1d r1m3 r1m4 vssa rppd w=2u l=4.26u
xr1e r1m4 r1m5 vssa rppd w=2u l=4.26u
xr1f r1m5 r1m6 vssa rppd w=2u l=4.26u
xr1g r1m6 r1m7 vssa rppd w=2u l=4.26u
xr1h r1m7 r1m8 vssa rppd w=2u l=4.26u
xr1i r1m8 e1 vssa rppd w=2u l=4.26u

* r2: 31.25 units fixed, then the trim segments at the vssa end; the quarter
* unit puts code 16 within one code of the flattest base voltage over 0 to
* 110 c at tt (16.7)
xr2_1 e1 r2m1 vssa rppd w=2u l=4.26u
xr2_2 r2m1 r2m2 vssa rppd w=2u l=4.26u
xr2_3 r2m2 r2m3 vssa rppd w=2u l=4.26u
xr2_4 r2m3 r2m4 vssa rppd w=2u l=4.26u
xr2_5 r2m4 r2m5 vssa rppd w=2u l=4.26u
xr2_6 r2m5 r2m6 vssa rppd w=2u l=4.26u
xr2_7 r2m6 r2m7 vssa rppd w=2u l=4.26u
xr2_8 r2m7 r2m8 vssa rppd w=2u l=4.26u
xr2_9 r2m8 r2m9 vssa rppd w=2u l=4.26u
xr2_10 r2m9 r2m10 vssa rppd w=2u l=4.26u
xr2_11 r2m10 r2m11 vssa rppd w=2u l=4.26u
xr2_12 r2m11 r2m12 vssa rppd w=2u l=4.26u
xr2_13 r2m12 r2m13 vssa rppd w=2u l=4.26u
xr2_14 r2m13 r2m14 vssa rppd w=2u l=4.26u
xr2_15 r2m14 r2m15 vssa rppd w=2u l=4.26u
xr2_16 r2m15 r2m16 vssa rppd w=2u l=4.26u
xr2_17 r2m16 r2m17 vssa rppd w=2u l=4.26u
xr2_18 r2m17 r2m18 vssa rppd w=2u l=4.26u
xr2_19 r2m18 r2m19 vssa rppd w=2u l=4.26u
xr2_20 r2m19 r2m20 vssa rppd w=2u l=4.26u
xr2_21 r2m20 r2m21 vssa rppd w=2u l=4.26u
xr2_22 r2m21 r2m22 vssa rppd w=2u l=4.26u
xr2_23 r2m22 r2m23 vssa rppd w=2u l=4.26u
xr2_24 r2m23 r2m24 vssa rppd w=2u l=4.26u
xr2_25 r2m24 r2m25 vssa rppd w=2u l=4.26u
xr2_26 r2m25 r2m26 vssa rppd w=2u l=4.26u
xr2_27 r2m26 r2m27 vssa rppd w=2u l=4.26u
xr2_28 r2m27 r2m28 vssa rppd w=2u l=4.26u
xr2_29 r2m28 r2m29 vssa rppd w=2u l=4.26u
xr2_30 r2m29 r2m30 vssa rppd w=2u l=4.26u
xr2_31 r2m30 r2m31 vssa rppd w=2u l=4.26u
xr2_32a r2m31 t4 vssa rppd w=2u l=4.26u
xr2_32b r2m31 t4 vssa rppd w=2u l=4.26u
xr2_32c r2m31 t4 vssa rppd w=2u l=4.26u
xr2_32d r2m31 t4 vssa rppd w=2u l=4.26u

* trim: bit k adds 2^k lsb (lsb = unit/8) while tbk is low
xr2_t4a t4 t4m vssa rppd w=2u l=4.26u
xr2_t4b t4m t3 vssa rppd w=2u l=4.26u
xr2_t3 t3 t2 vssa rppd w=2u l=4.26u
xr2_t2a t2 t1 vssa rppd w=2u l=4.26u
xr2_t2b t2 t1 vssa rppd w=2u l=4.26u
xr2_t1a t1 t0 vssa rppd w=2u l=4.26u
xr2_t1b t1 t0 vssa rppd w=2u l=4.26u
xr2_t1c t1 t0 vssa rppd w=2u l=4.26u
xr2_t1d t1 t0 vssa rppd w=2u l=4.26u
xr2_t0a t0 vssa vssa rppd w=2u l=4.26u
xr2_t0b t0 vssa vssa rppd w=2u l=4.26u
xr2_t0c t0 vssa vssa rppd w=2u l=4.26u
xr2_t0d t0 vssa vssa rppd w=2u l=4.26u
xr2_t0e t0 vssa vssa rppd w=2u l=4.26u
xr2_t0f t0 vssa vssa rppd w=2u l=4.26u
xr2_t0g t0 vssa vssa rppd w=2u l=4.26u
xr2_t0h t0 vssa vssa rppd w=2u l=4.26u
* switches: about 3 ohm each at 3.3 v drive, source near vssa; four closed at
* code 16 hold near 0.1% of r2's voltage (12 ohm gave 0.35%)
xs4 t4 tb4 t3 vssa sg13_hv_nmos w=400u l=0.45u ng=40 as=136e-12 ad=136e-12 ps=480u pd=480u
xs3 t3 tb3 t2 vssa sg13_hv_nmos w=400u l=0.45u ng=40 as=136e-12 ad=136e-12 ps=480u pd=480u
xs2 t2 tb2 t1 vssa sg13_hv_nmos w=400u l=0.45u ng=40 as=136e-12 ad=136e-12 ps=480u pd=480u
xs1 t1 tb1 t0 vssa sg13_hv_nmos w=400u l=0.45u ng=40 as=136e-12 ad=136e-12 ps=480u pd=480u
xs0 t0 tb0 vssa vssa sg13_hv_nmos w=400u l=0.45u ng=40 as=136e-12 ad=136e-12 ps=480u pd=480u

* cascodes: weak inversion at 10 ua, vds_sat near 0.1 v; xmc2 also carries
* the miller current from c2 into out1, and w 40u gives it the gm (about
* 0.25 mS) that keeps c2's pole above the second stage's local resonance
* (w 10u: 9 dB of gain margin with fast bias and cc_lp in, 12 dB at w 40u)
xmc1 d1 vcas c1 vssa sg13_hv_nmos w=40u l=0.5u ng=8 as=8.5e-12 ad=6.8e-12 ps=56u pd=50u
xmc2 out1 vcas c2 vssa sg13_hv_nmos w=40u l=0.5u ng=8 as=8.5e-12 ad=6.8e-12 ps=56u pd=50u
xmc3 pbias vcas c3 vssa sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.7u pd=10.7u

* cascode gate: biased outside the core from vssa (trabrok_cbias), so that it
* stays still while vref moves; this trickle feeds that bias with the core off
xmtc vcas enb vdda vdda sg13_hv_pmos w=0.3u l=50u ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3u pd=1.3u

* mirror: 0.28 v of degeneration sets the match; w 32u l 2u, at the vsg of
* w 16u l 1u, for output resistance: with out1 moving 0.39 v between modes at
* ff, 110 c, l 1u gave a 1.46 mv mode offset and l 2u gives 0.75 mv, and a
* quarter of the vth mismatch's variance. Its gate load no longer slows the
* loop: the miller current enters at c2, not at out1
* bulks on their sources: own wells, no body effect in the headroom
xmm1 d1 d1 s1 s1 sg13_hv_pmos w=32u l=2u ng=2 as=5.44e-12 ad=5.44e-12 ps=35.4u pd=35.4u
xmm2 out1 d1 s2 s2 sg13_hv_pmos w=32u l=2u ng=2 as=5.44e-12 ad=5.44e-12 ps=35.4u pd=35.4u
* degeneration w 2u l 208u: 0.28 v at 10.6 ua on four times the area of
* w 1u l 110u (0.85 to 0.43 mv sigma at vref)
xrd1 vdda s1 vssa rppd w=2u l=208u
xrd2 vdda s2 vssa rppd w=2u l=208u

* ptat leg for copies: about 4.6 ua at tt (0.385 v on e3, trim bench); its 8
* units run at about twice q1's current density since q1 doubled to 32 units
xr3 e3 vssa vssa rppd w=0.5u l=160u
xmp3 pbias pbias s3 s3 sg13_hv_pmos w=2u l=1u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xrd3a vdda s3m vssa rppd w=1u l=110u
xrd3b s3m s3 vssa rppd w=1u l=110u
xmp4 nbias pbias s4 s4 sg13_hv_pmos w=2u l=1u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xrd4a vdda s4m vssa rppd w=1u l=110u
xrd4b s4m s4 vssa rppd w=1u l=110u
xmnb nbias nbias vssa vssa sg13_hv_nmos w=2u l=2u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u

* divider: 25 and 3.75 units of 2.1 kohm, about 20 ua; 1 + ra/rb = 1.150 lifts
* the flattest base voltage, 1.044 v at tt, to 1.200 v; units w 2u l 16u, the
* ohms of w 1u l 8u on four times the area (0.55 to 0.25 mv sigma at vref)
xrb1 vb rbm1 vssa rppd w=2u l=16u
xrb2 rbm1 rbm2 vssa rppd w=2u l=16u
xrb3 rbm2 rbm3 vssa rppd w=2u l=16u
xrb4 rbm3 rbm4 vssa rppd w=2u l=16u
xrb5 rbm4 rbm5 vssa rppd w=2u l=16u
xrb6 rbm5 rbm6 vssa rppd w=2u l=16u
xrb7 rbm6 rbm7 vssa rppd w=2u l=16u
xrb8 rbm7 rbm8 vssa rppd w=2u l=16u
xrb9 rbm8 rbm9 vssa rppd w=2u l=16u
xrb10 rbm9 rbm10 vssa rppd w=2u l=16u
xrb11 rbm10 rbm11 vssa rppd w=2u l=16u
xrb12 rbm11 rbm12 vssa rppd w=2u l=16u
xrb13 rbm12 rbm13 vssa rppd w=2u l=16u
xrb14 rbm13 rbm14 vssa rppd w=2u l=16u
xrb15 rbm14 rbm15 vssa rppd w=2u l=16u
xrb16 rbm15 rbm16 vssa rppd w=2u l=16u
xrb17 rbm16 rbm17 vssa rppd w=2u l=16u
xrb18 rbm17 rbm18 vssa rppd w=2u l=16u
xrb19 rbm18 rbm19 vssa rppd w=2u l=16u
xrb20 rbm19 rbm20 vssa rppd w=2u l=16u
xrb21 rbm20 rbm21 vssa rppd w=2u l=16u
xrb22 rbm21 rbm22 vssa rppd w=2u l=16u
xrb23 rbm22 rbm23 vssa rppd w=2u l=16u
xrb24 rbm23 rbm24 vssa rppd w=2u l=16u
xrb25 rbm24 vssa vssa rppd w=2u l=16u
xra1 vfb ram1 vssa rppd w=2u l=16u
xra2 ram1 ram2 vssa rppd w=2u l=16u
xra3 ram2 ram3 vssa rppd w=2u l=16u
xra4 ram3 vb vssa rppd w=2u l=16u
xra5 ram3 ram4 vssa rppd w=2u l=16u
xra6 ram4 ram5 vssa rppd w=2u l=16u
xra7 ram5 vb vssa rppd w=2u l=16u

* power-down
xpd1 vfb enb vssa vssa sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xpd2 out1 en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xpd3 d1 en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xpd4 pbias en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xpd5 nbias enb vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xpd6 vcas enb vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

* no estimated wire loads: the drawn core (layout/core.py) is what the
* benches simulate, with its extracted capacitance
.ends trabrok_core
