* trabrok_analog
.subckt trabrok_analog vref en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vdda vssa

* feedback divider senses vref at the core
xcore vref vb out1 c1 c2 vcas nbias pbias en enb tb0 tb1 tb2 tb3 tb4 vdda vssa trabrok_core
xcbias vcas pbias vdda vssa trabrok_cbias
xstage2 out1 c2 vcas vref nbias bf bfb ccs run vdda vssa trabrok_stage2
xstart out1 vref vb c1 vcas pbias run en vdda vssa trabrok_startup
xdecap vref vssa trabrok_decap
.ends trabrok_analog
