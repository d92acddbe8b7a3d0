* trabrok_stage2
.subckt trabrok_stage2 out1 vref nbias bf bfb ccs run vdda vssa

* common source: narrow enough that its vsg in low power leaves the mirror
* output 0.3 v of vds at 110 c, ff; wider, the mirror ratio falls when hot
xmcs vref out1 vdda vdda sg13_hv_pmos w=70u l=0.5u ng=7 as=11.9e-12 ad=11.9e-12 ps=84u pd=84u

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

* miller capacitor, always in; 1.09 pf keeps the fast kick from ringing with
* the drawn core's array load on vb, c2 and e2 (0.73 pf: 207 ns at tt and
* 232 ns at ss_cold, 5 pf, on the extracted core; 1.09 pf: 150 and 179 ns)
xcc out1 vref cap_cmim w=27u l=27u

* low-power capacitor, switched on its out1 side; in whenever cs or bf is low
xcclp vref ncl cap_cmim w=48u l=48u
xslp1 ncl cs out1 vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7u pd=8.7u
xslp2 ncl bf out1 vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7u pd=8.7u

* while out, its plate is held at a replica of out1 in low power
xshd1 ncl csb nhm vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xshd2 nhm bfb vhold vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
* replica: a quarter cs finger at the low-power density, 2.5 ua
xmrep vhold vhold vdda vdda sg13_hv_pmos w=2.5u l=0.5u ng=1 as=0.85e-12 ad=0.85e-12 ps=5.7u pd=5.7u
xmrs vhold nbias vssa vssa sg13_hv_nmos w=1u l=2u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

xw out1 vref ncl nf nl vssa trabrok_stage2_wires
.ends trabrok_stage2
