* trabrok_core_wires
.subckt trabrok_core_wires vfb vb out1 d1 c1 c2 e1 e2 vcas nbias vssa
* estimated metal loads: 2 ff a node plus 0.15 ff/um of route
cw_vfb vfb vssa 12f
cw_vb vb vssa 35f
cw_out1 out1 vssa 10f
cw_d1 d1 vssa 6f
cw_c1 c1 vssa 20f
cw_c2 c2 vssa 30f
cw_e1 e1 vssa 25f
cw_e2 e2 vssa 30f
cw_vcas vcas vssa 8f
cw_nbias nbias vssa 8f
.ends trabrok_core_wires
