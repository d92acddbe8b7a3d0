* trabrok_lvok
.subckt trabrok_lvok vddl ok okb vdda vssa

* sense device, vddl sees gates only
* long: high current density holds the trip near 0.8 v at every corner
xn d vddl vssa vssa sg13_hv_nmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hysteresis sense, joins while ok is high
xnh d vddl h vssa sg13_hv_nmos w=0.5u l=13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xns h ok vssa vssa sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* load, about 0.3 ua from vdda
xpl d vssa vdda vdda sg13_hv_pmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* holds d at vdda while vdda ramps faster than the load can follow
xc d vdda cap_cmim w=6u l=6u

* output inverters
xon ok d vssa vssa sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xop ok d vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbn okb ok vssa vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp okb ok vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xw d h ok okb vssa trabrok_lvok_wires
.ends trabrok_lvok

.subckt trabrok_lvok_wires d h ok okb vssa
cd d vssa 3f
ch h vssa 2.5f
cok ok vssa 3f
cokb okb vssa 6f
.ends trabrok_lvok_wires
