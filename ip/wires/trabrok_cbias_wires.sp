* trabrok_cbias_wires
.subckt trabrok_cbias_wires vcas nd s5 vssa
* estimated metal loads
cw_vcas vcas vssa 15f
cw_nd nd vssa 10f
cw_s5 s5 vssa 3f
.ends trabrok_cbias_wires
