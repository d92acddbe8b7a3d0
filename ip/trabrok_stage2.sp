* trabrok_stage2
.subckt trabrok_stage2 out1 vref nbias bf bfb ccs run vdda vssa

* common source: weak inversion keeps out1 within 0.2 v between modes
xmcs vref out1 vdda vdda sg13_hv_pmos w=200u l=0.5u ng=20 as=34e-12 ad=34e-12 ps=240u pd=240u

* sink: 10 fingers of the 5 ua diode in low power, 50 more in fast
* 50 ua in low power: out1 moves 141 mv between modes, 170 mv with 25 ua
xmslp vref nbias vssa vssa sg13_hv_nmos w=20u l=2u ng=10 as=3.4e-12 ad=3.4e-12 ps=28u pd=28u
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

* miller capacitor, always in
xcc out1 vref cap_cmim w=20u l=20u

* low-power capacitor, switched on its out1 side; in whenever cs or bf is low
xcclp vref ncl cap_cmim w=48u l=48u
xslp1 ncl cs out1 vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7u pd=8.7u
xslp2 ncl bf out1 vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7u pd=8.7u

* while out, its plate is held at a replica of out1 in low power
xshd1 ncl csb nhm vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xshd2 nhm bfb vhold vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
* replica: one cs finger at the low-power density, 2.5 ua
xmrep vhold vhold vdda vdda sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7u pd=20.7u
xmrs vhold nbias vssa vssa sg13_hv_nmos w=1u l=2u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

xw out1 vref ncl nf vssa trabrok_stage2_wires
.ends trabrok_stage2
