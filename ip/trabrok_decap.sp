* trabrok_decap
.subckt trabrok_decap vref vssa
* four 58 um squares give 20.2 pF at 1.5 fF/um2
xc1 vref vssa cap_cmim w=58u l=58u
xc2 vref vssa cap_cmim w=58u l=58u
xc3 vref vssa cap_cmim w=58u l=58u
xc4 vref vssa cap_cmim w=58u l=58u
.ends trabrok_decap
