* trabrok_stage2
.subckt trabrok_stage2 out1 c2 vcas vref nbias bf bfb ccs run vdda vssa

* common source: l 1u for vsg, so that in low power at 110 c, ff, the mirror
* output keeps 0.2 v of vds above vdsat (l 0.5u left 86 mv and a 2.7 mv mode
* offset); its gate's 0.35 pf also slows the local resonance of the c2 loop
xmcs vref out1 vdda vdda sg13_hv_pmos w=70u l=1u ng=7 as=11.9e-12 ad=11.9e-12 ps=84u pd=84u

* sink: 13 fingers of the 5 ua diode in low power, 50 more in fast
* 65 ua in low power: mode offset 0.52 mv at tt, 0.57 mv with 50 ua
* 7 of the 13 wait for run: with all from the start, vref hung near 0.6 v
* after the release at ss_cold
xmslp vref nbias vssa vssa sg13_hv_nmos w=12u l=2u ng=6 as=2.04e-12 ad=2.04e-12 ps=16.8u pd=16.8u
xmslg nl nbias vssa vssa sg13_hv_nmos w=14u l=2u ng=7 as=2.38e-12 ad=2.38e-12 ps=19.6u pd=19.6u
xmslr vref run nl vssa sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7u pd=8.7u
xmsf nf nbias vssa vssa sg13_hv_nmos w=100u l=2u ng=50 as=17e-12 ad=17e-12 ps=140u pd=140u
* fast fingers wait for the start-up's delayed release
xmsw vref bf nsw vssa sg13_hv_nmos w=20u l=0.45u ng=4 as=3.4e-12 ad=3.4e-12 ps=28u pd=28u
xmsr nsw run nf vssa sg13_hv_nmos w=20u l=0.45u ng=4 as=3.4e-12 ad=3.4e-12 ps=28u pd=28u

* small cc only with fast bias running, whatever the logic asks
xgn1 csb ccs ng vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.5e-12 ad=0.5e-12 ps=3.2u pd=3.2u
xgn2 ng bf ng2 vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.5e-12 ad=0.5e-12 ps=3.2u pd=3.2u
xgn3 ng2 run vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.5e-12 ad=0.5e-12 ps=3.2u pd=3.2u
xgp1 csb ccs vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xgp2 csb bf vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xgp3 csb run vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xgin cs csb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xgip cs csb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u

* miller capacitor into q2's collector: its current reaches out1 through the
* cascode, so out1 is not tied to vref above the loop's bandwidth and the
* supply no longer drives the common source through it. 0.45 pf: the fast
* kick's ring after its first overshoot is least there (0.5 to 1 mv near
* 110 ns); 0.35 pf left 1.35 mv at 90 ns at tt, 0.25 pf more, and 0.5 pf
* and up a bump of 1 to 1.5 mv near 100 ns
xcc vref c2 cap_cmim w=17.3u l=17.3u

* low-power capacitor, switched on its c2 side; in whenever cs is low. 1.5 pf
* puts the low-power fu near 1.1 mhz; 3.5 pf gave 7 dB of gain margin with
* fast bias and cc_lp in (c2's pole, with cc_lp on it, falls to the second
* stage's local resonance near 30 mhz)
xcclp vref ncl cap_cmim w=31.6u l=31.6u
xslp ncl csb c2 vssa sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7u pd=8.7u
* while out, its plate is held at vhold, a copy of c2 in either mode: a
* follower from vcas at the cascodes' current density, so that vref's swing
* on the free plate never reaches the cascode gates; w 6u and not 8.8u, since
* its 2 v of vds lowers its vgs by about 15 mv against xmc2's
xshd ncl cs vhold vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xmrep vdda vcas vhold vssa sg13_hv_nmos w=6u l=0.5u ng=2 as=2.04e-12 ad=1.02e-12 ps=9.4u pd=4.7u
* 2.3 ua, half the nbias diode
xmrs vhold nbias vssa vssa sg13_hv_nmos w=1u l=2u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

xw out1 c2 vref ncl nf nl vssa trabrok_stage2_wires
.ends trabrok_stage2
