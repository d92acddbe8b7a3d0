* trabrok_lvl
.subckt trabrok_lvl a y yb f0 f1 vddl vdda vssa

* input inverter, vddl domain
xin ab a vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip ab a vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull-down legs, opened while forced
* wide: 1.08 v gate drive at ss_cold must beat the cross pair
xm1 xb a n1 vssa sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 n1 run vssa vssa sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 x ab n2 vssa sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 n2 run vssa vssa sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled pair, long to stay weak
xp1 xb x vdda vdda sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2 x xb vdda vdda sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* force pull-downs
xf0 x f0 vssa vssa sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xf1 xb f1 vssa vssa sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* run = nor(f0, f1)
xrp0 r1 f0 vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp1 run f1 r1 vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn0 run f0 vssa vssa sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrn1 run f1 vssa vssa sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverters
xyn y xb vssa vssa sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xyp y xb vdda vdda sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xybn yb x vssa vssa sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xybp yb x vdda vdda sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u

xw ab x xb run y yb vssa trabrok_lvl_wires
.ends trabrok_lvl

.subckt trabrok_lvl_wires ab x xb run y yb vssa
cab ab vssa 2.5f
cx x vssa 3f
cxb xb vssa 3f
crun run vssa 3f
cy y vssa 4f
cyb yb vssa 4f
.ends trabrok_lvl_wires
