* trabrok_stage2_wires
.subckt trabrok_stage2_wires out1 c2 vref ncl nf nl vssa
* estimated metal loads
cw_out1 out1 vssa 15f
* c2 from the core's edge to the capacitors
cw_c2 c2 vssa 15f
cw_vref vref vssa 40f
cw_ncl ncl vssa 5f
cw_nf nf vssa 10f
cw_nl nl vssa 3f
.ends trabrok_stage2_wires
