* trabrok
.include wires/trabrok_wires.sp

.subckt trabrok vdda vssa vddl vref en speed trim4 trim3 trim2 trim1 trim0 clk rst_n ready

* vddl domain
xctrl clk rst_n en speed trim4 trim3 trim2 trim1 trim0 core_on bias_fast cc_small ready
+ t4 t3 t2 t1 t0 vddl vssa trabrok_ctrl

* level shifters, forced to the power-on default while vddl is absent
xok vddl ok okb vdda vssa trabrok_lvok
xl_on core_on on onb vssa okb vddl vdda vssa trabrok_lvl
xl_bf bias_fast bf bfb okb vssa vddl vdda vssa trabrok_lvl
xl_cs cc_small ccs ccsb okb vssa vddl vdda vssa trabrok_lvl
xl_t4 t4 y4 tb4 vssa okb vddl vdda vssa trabrok_lvl
xl_t3 t3 y3 tb3 okb vssa vddl vdda vssa trabrok_lvl
xl_t2 t2 y2 tb2 okb vssa vddl vdda vssa trabrok_lvl
xl_t1 t1 y1 tb1 okb vssa vddl vdda vssa trabrok_lvl
xl_t0 t0 y0 tb0 okb vssa vddl vdda vssa trabrok_lvl

* vdda domain; a trim switch closes while its bit is low
xana vref on onb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vdda vssa trabrok_analog

xw clk rst_n en speed trim4 trim3 trim2 trim1 trim0
+ core_on bias_fast cc_small ready t4 t3 t2 t1 t0 vssa trabrok_wires
.ends trabrok
