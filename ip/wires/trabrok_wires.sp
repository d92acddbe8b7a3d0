* trabrok_wires
.subckt trabrok_wires clk rst_n en speed trim4 trim3 trim2 trim1 trim0
+ core_on bias_fast cc_small ready t4 t3 t2 t1 t0 vssa
* estimated metal loads: 2 ff a node plus 0.15 ff/um of route
* clk and rst_n: 100 um from the pins plus 150 um across the flops
cw_clk clk vssa 40f
cw_rst_n rst_n vssa 40f
* other pins: 100 um to the logic
cw_en en vssa 17f
cw_speed speed vssa 17f
cw_trim4 trim4 vssa 17f
cw_trim3 trim3 vssa 17f
cw_trim2 trim2 vssa 17f
cw_trim1 trim1 vssa 17f
cw_trim0 trim0 vssa 17f
* logic to the level shifters, 60 um
cw_core_on core_on vssa 11f
cw_bias_fast bias_fast vssa 11f
cw_cc_small cc_small vssa 11f
cw_t4 t4 vssa 11f
cw_t3 t3 vssa 11f
cw_t2 t2 vssa 11f
cw_t1 t1 vssa 11f
cw_t0 t0 vssa 11f
* logic to the pin, 100 um
cw_ready ready vssa 17f
.ends trabrok_wires
