* trabrok_startup_wires
.subckt trabrok_startup_wires ns nsb nh rn nd run vssa
* estimated metal loads
cw_ns ns vssa 5f
cw_nsb nsb vssa 3f
cw_nh nh vssa 3f
cw_rn rn vssa 8f
cw_nd nd vssa 3f
cw_run run vssa 8f
.ends trabrok_startup_wires
