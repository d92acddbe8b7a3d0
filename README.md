# trabrok

trabrok is a 1.200 V Brokaw bandgap reference for the 3.3 V analog domain of an
AI accelerator on IHP SG13G2. It feeds on-die LDOs, droop comparators and a
thermal-sensor ADC. In fast mode it recovers to within 1.2 mV of its value
200 ns after a 1.2 pC sampling kick; a SPEED pin selects a low-power mode while
the die idles. A 5-bit trim sets the PTAT gain, and 1.2 V control logic
sequences enable, mode and reset through level shifters. Every block is a
hand-written ngspice subcircuit on the kit's devices; the control logic is
SystemVerilog synthesised to the kit's stdcells.

```
 VDDL domain (1.2 V)               |  VDDA domain (3.3 V)
                                   |
 EN, SPEED, CLK, RST_N --> trabrok_ctrl --core_on, bias_fast, cc_small--> 3 x trabrok_lvl --+
 TRIM[4:0] ----------------> (code 16 in reset) --trim--> 5 x trabrok_lvl ---------------+   |
 READY <------------------/                                                             |   |
                           VDDL present? --> trabrok_lvok (forces the defaults)         v   v
                                      +------------- trabrok_core ---------------+
                                      | Q1 32 / Q2 256 npn13G2 units, R1, R2+trim |
                                      | degenerated PMOS mirror, NMOS cascodes,   |
                                      | PTAT leg, divider VREF -> VB              |
                                      +------------- out1 ------------------------+
                                                      |
                                      trabrok_stage2: PMOS common source, Miller Cc,
                                      switched Cc_lp, sink 65 uA (LP) / 315 uA (fast) --> VREF
                                      trabrok_startup: release sense, saturation restart
                                      trabrok_decap: 20 pF cap_cmim on VREF
```

## Results

Figures from the CI run of commit da04669 (`.ci/run` on a clean clone, empty
HOME): `signoff run signoff/trabrok.toml` at tt (3.3 V, 27 C), ss_cold
(3.0 V, 0 C) and ff_hot (3.6 V, 110 C). The view is the drawn core's
extraction (Magic, capacitance only, with the schematic's selft=0 on the npn
array) together with the schematic of the second stage, start-up, decap,
level shifters and the logic's gate netlist; signoff prints these rows as met
"on the schematic" since those blocks are not drawn. The value is the worst
over corners, supplies, loads and mismatch samples; the corner column says
where it fell. Both configurations end in SIGNOFF PASS, and signoff/pending
is empty.

| figure | limit | value | corner | view | run |
|---|---|---|---|---|---|
| main: whole-circuit fast kick recovery (top.t_rec_fast_ns) | <= 200 ns | 179.6 ns (tt 150.1 ns) | ss_cold | extracted core | top |
| accuracy after trim, 30 mismatch samples a corner (trim.err_mv) | <= 2.5 mV | 1.47 mV | ff_hot, sample 2 | extracted core | trim |
| box drift, 0 to 110 C, both modes, 3.0 and 3.6 V (drift.ppm_per_c) | <= 50 ppm/C | 17.7 ppm/C | ff_hot, 3.6 V | extracted core | drift |
| fast kick recovery, 0 to 5 pF (kick_fast.t_rec_ns) | <= 200 ns | 178.9 ns | ss_cold, 5 pF | extracted core | kick_fast |
| low-power kick recovery, 0 to 5 pF (kick_lp.t_rec_ns) | <= 2000 ns | 510.8 ns | ss_cold, 5 pF | extracted core | kick_lp |
| phase margin, fast, 0 to 5 pF (loop.pm_fast_deg) | >= 45 deg | 66.3 deg | ff_hot, 5 pF | extracted core | loop |
| phase margin, low power, 0 to 5 pF (loop.pm_lp_deg) | >= 45 deg | 83.7 deg | ff_hot, 5 pF | extracted core | loop |
| supply current, fast (idd.fast_ua) | <= 700 uA | 360.7 uA | tt | extracted core | idd |
| supply current, low power (idd.lp_ua) | <= 150 uA | 117.8 uA | tt | extracted core | idd |
| start-up, worst of four cases (startup.t_start_us) | <= 50 us | 4.8 us | ss_cold | extracted core | startup |
| model against transistors, kick recovery, both modes (model.rec_err_pct) | <= 25% | 3.0% | ss_cold, fast | model and extracted core | model |
| the model's own fast kick recovery (model.t_rec_fast_ns) | <= 200 ns | 173.4 ns (tt 147.2 ns) | ss_cold | model | model |
| stretch: box drift (drift.ppm_per_c) | <= 30 ppm/C | 17.7 ppm/C | ff_hot, 3.6 V | extracted core | drift |
| stretch: supply rejection at 100 kHz, fast (psrr.fast_100k_db) | >= 40 dB | 27.3 dB, missed | ss_cold | extracted core | psrr |
| SPEED glitch on the return to low power (mode.glitch_lp_mv) | <= 400 mV | 238 mV | ff_hot | extracted core | mode |
| VREF settled after SPEED to fast / to low power (mode.t_to_fast_us, t_to_lp_us) | <= 10 us | 1.73 / 2.86 us | tt / ss_cold | extracted core | mode |
| VREF with VDDL absent: settled, code 16, low power (seq) | <= 50 us | 4.37 us | ss_cold | extracted core | seq |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | tt | RTL and gates, with the model | logic |
| core alone: PTAT current at 25 C (core_ptat.i_ptat_ua, signoff/core.toml) | 8 to 12 uA | 9.48 to 11.45 uA | ss_cold / ff_hot | extracted core | core_ptat |
| core: DRC, LVS (signoff/core.toml) | 0 errors, match | 0, 492 devices match | - | drawn core | drc, lvs |
| logic through the stock OpenROAD flow: setup / hold slack, slow and fast, 5% derate | >= 0 / >= 0 ns | 10.03 / 0.19 ns | slow / fast | routed gates | flow |
| logic through the stock OpenROAD flow: routing and DRC violations | 0 | 0 | - | routed gates | flow |
| planted faults caught (signoff faults) | 4 of 4 | 4 of 4 | as aimed | as aimed | faults |

The faults are plate_holder_never_on (fails mode_glitch_lp),
miller_cap_quarter (the model refitted on the faulted circuit predicts
1131 ns at tt, so model_fast fails), en_sync_resets_low (fails the logic
bench) and trim_riser_on_next_track (a layout slip that LVS catches, in
signoff/core.toml). The stretch row on supply rejection is missed; its
three attempts are in doc/failures.md (one met it, at 55 to 61 dB, but
slowed the fast kick at the ss_hot crossing to 203 ns and the recovery from
fast supply steps, and was taken out). The model, its fit and its long runs are described in
doc/model.md, the IP for its users in doc/datasheet.md.

The trim bench trims each sample by bisection at 25 C in fast mode and
3.3 V, then reads that code at 3.0, 3.3 and 3.6 V in both modes. In the CI
run the untrimmed VREF at code 16 has a sigma of 3.96 mV over the 30 samples
of each corner and a mean of -0.6 mV at tt, +5.9 mV at ss_cold and -4.7 mV
at ff_hot; the chosen codes span 9 to 24, one code is 1.73 mV, the codes
reach -27.8 and +25.8 mV from code 16, and the mode offset is 0.48 to
0.68 mV. The same seeds on the schematic gave a sigma of 5.36 mV (design
review DR11: the rule that the codes cover the mean plus 4 sigma holds in the
CI run and is marginal). The drift bench prints the closed trim switches'
share of R2's voltage: at most 0.095% (tt). The loop bench gives the fast
loop's unity-gain frequency: 2.4 MHz at ss_cold and 3.4 MHz at ff_hot. The
drawn core is 1.70e5 um2 (signoff/core.toml, area of the drawn cell).
Crossings of process, temperature, supply and passives, run once outside CI,
are in doc/corners.md.

## Running

The project needs the sign-off command `signoff` on the PATH, ngspice, Yosys
(with read_slang), Icarus Verilog, Magic, Netgen, KLayout with its Python
module, OpenROAD with the stock flow in FLOW_HOME, Python 3 with numpy,
spicelib, klayout and pytest, and the IHP SG13G2 kit under PDK_ROOT. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every item still failing is listed in
signoff/pending.

From a fresh clone, the whole circuit at the typical corner:

    make main

The tests (pytest, the logic benches, the layout rules LU.b and wide-metal
spacing on the drawn core, then `signoff run signoff/core.toml` and
`signoff run signoff/trabrok.toml`):

    make test

`make layout` draws the core (build/layout/trabrok_core.gds) and `make
extract` writes the netlist that the benches simulate. One bench at one
corner while designing: `make bench-kick_fast CORNER=ss_cold`. The model's
long runs, outside CI: `make model-fit` (the model bench at MODEL_CORNER,
tt by default), then `make model-sweep` and `make model-train`
(doc/model.md). `.ci/run` installs what CI needs and runs `make test`.

On 8 cores the whole `.ci/run` took 18 minutes 16 seconds on commit a04c171
(rows of `signoff run signoff/trabrok.toml` 878 seconds, its three faults'
runs 145 seconds, signoff/core.toml about 30 seconds), with the same figures
as the CI run of da04669 above. Earlier runs: 22 minutes 8 seconds on
586faf6 and 31 minutes 5 seconds on 24e9d4c, before the transient benches
moved to the KLU solver; 19 minutes 47 seconds on 5072742; 30 minutes 16
seconds on da04669, which ran beside three other ngspice runs. Times of
single runs in the CI run of a04c171, beside the other benches: top 228 to
237 seconds a corner, model 155 seconds a corner, kick_lp 150 to 197 seconds
and kick_fast 123 to 135 seconds a corner and load, startup 126 to 135
seconds, seq 85 to 89 seconds, idd 86 seconds, psrr 59 to 70 seconds, flow
48 seconds, logic 46 seconds, drift 41 to 45 seconds, mode 31 to 33 seconds,
loop 24 to 30 seconds, one trim sample 21 to 57 seconds.

## Layout of the project

| path | contents |
|---|---|
| ip/ | one subcircuit a block; ip/wires/ holds the estimated wire loads of the blocks not drawn; trabrok.sp is the top cell, trabrok_analog.sp its VDDA side |
| ip/trabrok_core_array.sp | the npn array, generated by scripts/core_array.py |
| rtl/ | trabrok_ctrl.sv and its Yosys script; `make ctrl` writes build/ctrl/trabrok_ctrl.sp on the kit's stdcells |
| flow/ | trabrok_ctrl's configuration of the stock OpenROAD flow and run.py, its command bench (`make flow`) |
| benches/ | ngspice decks, one per figure group, benches/kicker.sp and benches/pins.sp (the supply and control pins of the analog top); trim.py, drift.py, loop.py and model.py drive plain operating points through benches/oppoint.py; model_*.sv are the model's Icarus benches and model_runs.py its long runs |
| meas/ | recovery time, box drift, phase margin and the rational fit of the model's impedance, from ngspice raw files |
| model/ | trabrok.sv, the real-number model (doc/model.md) |
| tests/ | pytest cases for meas/ and layout/rules.py, logic testbenches, planted faults (tests/faults/) |
| layout/ | core.py and draw.py draw trabrok_core with the kit's PCells; selft.py writes the simulated netlist from Magic's extraction; rules.py measures LU.b and the wide-metal spacing; png.py renders the layout plot |
| signoff/ | trabrok.toml (every row of the IP), core.toml (the drawn core alone), the locked limits and the pending list |
| corners/ | crossings.toml: corners crossed for runs outside CI (doc/corners.md) |
| doc/ | datasheet, model, design review with the review table (design_review.rst), design failures, crossings (corners.md), plots and their scripts (doc/plots/) |
