* trabrok_stage2_wires
.subckt trabrok_stage2_wires out1 vref ncl nf nl nx vgc nm np vssa
* estimated metal loads
cw_out1 out1 vssa 15f
cw_vref vref vssa 40f
cw_ncl ncl vssa 5f
cw_nf nf vssa 10f
cw_nl nl vssa 3f
cw_nx nx vssa 5f
cw_vgc vgc vssa 3f
cw_nm nm vssa 3f
cw_np np vssa 3f
.ends trabrok_stage2_wires
