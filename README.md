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
                                      +---- out1 ------- c2 ------- vcas ---------+
                                             |           |           |
                                             |           |   trabrok_cbias: PTAT copy into two
                                             |           |   NMOS diodes, 4 pF bypass (VSSA-referred)
                                             |           |
                                      trabrok_stage2: PMOS common source, Miller Cc and
                                      switched Cc_lp from VREF into c2 (through the cascode),
                                      sink 65 uA (LP) / 315 uA (fast) --> VREF
                                      trabrok_startup: release sense, defined injector,
                                      release kick, arming, saturation restart, vcas charge
                                      held one VSG above VB
                                      trabrok_decap: 20 pF cap_cmim on VREF
```

## Results

Figures from the CI run of commit dd9f511 (`.ci/run` on a clean clone, empty
HOME): `signoff run signoff/trabrok.toml` at tt (3.3 V, 27 C), ss_cold
(3.0 V, 0 C), ss_hot (3.0 V, 110 C) and ff_hot (3.6 V, 110 C); drift and
mode offset at tt, ss_cold and ff_hot, whose bench sweeps 0 to 110 C and both
supplies itself. The view is the drawn core's extraction (Magic,
capacitance only, with the schematic's selft=0 on the npn array) together
with the schematic of the cascode bias, second stage, start-up, decap, level
shifters and the logic's gate netlist; signoff prints these rows as met "on
the schematic" since those blocks are not drawn. The value is the worst over
corners, supplies, loads and mismatch samples; the corner column says where
it fell. Both configurations end in SIGNOFF PASS, and signoff/pending is
empty.

| figure | limit | value | corner | view | run |
|---|---|---|---|---|---|
| main: whole-circuit fast kick recovery (top.t_rec_fast_ns) | <= 200 ns | 75.2 ns (tt 66.7 ns) | ss_hot | extracted core | top |
| accuracy after trim, 30 mismatch samples a corner (trim.err_mv) | <= 2.5 mV | 1.35 mV | ss_cold, sample 4 | extracted core | trim |
| box drift, 0 to 110 C, both modes, 3.0 and 3.6 V (drift.ppm_per_c) | <= 50 ppm/C | 6.75 ppm/C | tt, 3.6 V | extracted core | drift |
| fast kick recovery, 0 to 5 pF (kick_fast.t_rec_ns) | <= 200 ns | 75.4 ns | ss_hot, 5 pF | extracted core | kick_fast |
| low-power kick recovery, 0 to 5 pF (kick_lp.t_rec_ns) | <= 2000 ns | 117.6 ns | ss_hot, 5 pF | extracted core | kick_lp |
| phase margin, fast, 0 to 5 pF (loop.pm_fast_deg) | >= 45 deg | 62.7 deg | ff_hot, 5 pF | extracted core | loop |
| phase margin, low power, 0 to 5 pF (loop.pm_lp_deg) | >= 45 deg | 92.1 deg | ff_hot, 5 pF | extracted core | loop |
| supply current, fast (idd.fast_ua) | <= 700 uA | 365.6 uA | tt | extracted core | idd |
| supply current, low power (idd.lp_ua) | <= 150 uA | 122.9 uA | tt | extracted core | idd |
| start-up, worst of four cases (startup.t_start_us) | <= 50 us | 2.51 us | ss_hot | extracted core | startup |
| model against transistors, kick recovery, both modes (model.rec_err_pct) | <= 25% | 13.6% | tt, low power | model and extracted core | model |
| the model's own fast kick recovery (model.t_rec_fast_ns) | <= 200 ns | 70.5 ns (tt 67.9 ns) | ss_cold | model | model |
| the model as it ships, on its built-in set, against transistors, kick recovery, both modes (model.builtin_err_pct) | <= 25% | 13.6% | tt, low power | model and extracted core | model |
| stretch: box drift (drift.ppm_per_c) | <= 30 ppm/C | 6.75 ppm/C | tt, 3.6 V | extracted core | drift |
| stretch: supply rejection at 100 kHz, fast (psrr.fast_100k_db) | >= 40 dB | 44.3 dB | ss_hot | extracted core | psrr |
| phase margin with fast bias and Cc_lp in (loop.pm_tr_deg) | >= 45 deg | 99.0 deg | tt, 5 pF | extracted core | loop |
| gain margin: fast / low power / fast bias with Cc_lp in (loop.gm_*_db) | >= 10 dB | 15.3 / 16.1 / 13.3 dB | ss_cold, 0 pF | extracted core | loop |
| mode offset, 0 to 110 C, 3.0 and 3.6 V (drift.mode_offset_mv) | <= 1 mV | 0.76 mV | ff_hot, 3.6 V | extracted core | drift |
| start-up peak of VREF, four cases (startup.peak_v) | <= 1.26 V | 1.225 V | ss_hot | extracted core | startup |
| highest VCE of Q1, Q2 and Q3 during the four start-up cases, VDDA 3.6 V (startup.vce_max_v) | <= 1.5 V | 1.316 V | ss_cold, 3.6 V | extracted core | startup |
| stretch: first peak after a 0.2 V, 10 ns VDDA step, fast (supply_step.peak_up_mv) | <= 30 mV | 14.4 mV | ff_hot | extracted core | supply_step |
| stretch: least supply rejection to 10 MHz, fast / low power (psrr.*_min_10m_db) | >= 20 dB | 19.6 dB, missed / 25.8 dB | ff_hot / ss_hot | extracted core | psrr |
| SPEED glitch on the return to low power (mode.glitch_lp_mv) | <= 400 mV | 128 mV | ff_hot | extracted core | mode |
| VREF settled after SPEED to fast / to low power (mode.t_to_fast_us, t_to_lp_us) | <= 10 us | 1.67 / 2.33 us | ss_hot / ff_hot | extracted core | mode |
| VREF with VDDL absent: settled, code 16, low power (seq) | <= 50 us | 2.18 us | ss_hot | extracted core | seq |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | tt | RTL and gates, with the model | logic |
| core alone: PTAT current at 25 C, loop closed by the second stage (core_ptat.i_ptat_ua, signoff/core.toml) | 8 to 12 uA | 9.48 to 11.45 uA | ss_cold / ff_hot | extracted core | core_ptat |
| core: DRC, LVS (signoff/core.toml) | 0 errors, match | 0, 491 devices and 17 ports match | - | drawn core | drc, lvs |
| logic through the stock OpenROAD flow: setup / hold slack, slow and fast, 5% derate | >= 0 / >= 0 ns | 10.03 / 0.19 ns | slow / fast | routed gates | flow |
| logic through the stock OpenROAD flow: routing and DRC violations | 0 | 0 | - | routed gates | flow |
| planted faults caught (signoff faults) | 4 of 4 | 4 of 4 | as aimed | as aimed | faults |

The rows on the transition state, gain margin, mode offset, start-up peak,
supply step and supply-rejection band are the project's own, at the corners
of the specification; so is the row on the npn devices' VCE during start-up,
which holds the specification's 1.5 V at its 3.6 V supply at every corner;
and so is model_builtin, which runs the model as it ships, on its built-in
set, against the transistors at tt. The faults are plate_holder_never_on
(fails mode_glitch_lp), miller_cap_width_slip (a decimal slip in the fast
Miller capacitor's width: the model refitted on the faulted circuit predicts
279 ns at tt, so model_fast fails), en_sync_resets_low (fails the logic
bench) and trim_riser_on_next_track (a layout slip that LVS catches, in
signoff/core.toml). The supply-rejection stretch row is met since the Miller
capacitors feed Q2's collector through the cascode (doc/failures.md, "Supply
rejection: compensation through the cascode"); the stretch row on the least
rejection up to 10 MHz in fast mode is missed by 0.4 dB at ff_hot, at the
band's top. The model, its fit and its long runs are described in
doc/model.md, the IP for its users in doc/datasheet.md.

The trim bench trims each sample by bisection at 25 C in fast mode and
3.3 V, then reads that code at 3.0, 3.3 and 3.6 V in both modes. In the CI
run the untrimmed VREF at code 16 has a sigma of 5.23 mV over the 30 samples
of each corner and a mean of -0.34 mV at tt, +6.23 mV at ss_cold and
-4.47 mV at ff_hot; the chosen codes span 6 to 26, one code is 1.73 mV, the
codes reach -27.2 to -28.4 and +25.4 to +26.5 mV from code 16 over the
samples, and the mode offset at 25 C is 0.28 to 0.37 mV. The mean plus 4
sigma (+27.17 mV at ss_cold, -25.37 mV at ff_hot) lies within every sample's
reach, by 0.07 mV. The same seeds on the schematic (`signoff sim
signoff/trabrok.toml trim --schematic`, outside CI) give a sigma of 5.68 mV,
where the rule is missed by up to 1.8 mV (design review DR27, doc/corners.md).
The drift bench prints the closed trim switches' share of R2's voltage: at
most 0.095%. The loop bench gives the fast loop's unity-gain frequency: 6.6
to 8.9 MHz over the corners and loads. The drawn core is 1.72e5 um2
(signoff/core.toml, area of the drawn cell). Crossings of process,
temperature, supply and passives, run once outside CI, are in
doc/corners.md.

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
(doc/model.md); after a change to the circuit, `make model-builtin
MODEL_RUN="..."` types the fit at tt into the model's built-in set, the one
it runs on without a parameter file. `.ci/run` installs what CI needs and
runs `make test`.

On 8 cores the whole `.ci/run` took 59 minutes 9 seconds on commit dd9f511
at four corners (rows of `signoff run signoff/trabrok.toml` 2890 seconds,
its three faults' runs 494 seconds, signoff/core.toml about 60 seconds),
with nothing else started on the machine, which is over the 30-minute aim.
The CI run of 9fbe0f2, on the same circuit, took 43 minutes 5 seconds; in
this one every bench's single runs took 1.1 to 1.9 times as long, and the
model bench also runs its start-up and SPEED transients (68 seconds at tt
in a run of its own). Times of single runs in the CI run of dd9f511, from
the first to the last file each run wrote:

| bench | runs | each run | all runs |
|---|---|---|---|
| trim | 90 (30 samples at three corners) | 87 to 135 s | 154.9 min |
| startup | 8 (four corners, the corner's supply and 3.6 V; four cases in parallel) | 236 to 292 s | 36.3 min |
| top | 4 | 441 to 475 s | 30.6 min |
| kick_lp | 8 (four corners, 0 and 5 pF) | 199 to 211 s | 27.4 min |
| kick_fast | 8 | 168 to 185 s | 23.5 min |
| model | 2 (tt, ss_cold) | 640 to 651 s | 21.5 min |
| loop | 8 | 116 to 184 s | 19.6 min |
| seq | 4 | 234 to 252 s | 16.1 min |
| drift | 6 (three corners, 3.0 and 3.6 V) | 131 to 163 s | 14.6 min |
| supply_step | 4 | 158 to 174 s | 11.0 min |
| mode | 4 | 99 to 134 s | 7.8 min |
| psrr | 4 | 67 to 109 s | 5.7 min |
| idd | 1 (tt) | 251 s | 4.2 min |
| logic | 1 | 94 s | 1.6 min |
| flow | 1 | 91 s | 1.5 min |

## Layout of the project

| path | contents |
|---|---|
| ip/ | one subcircuit a block (trabrok_cbias is the cascode gate's bias); ip/wires/ holds the estimated wire loads of the blocks not drawn; trabrok.sp is the top cell, trabrok_analog.sp its VDDA side |
| ip/trabrok_core_array.sp | the npn array, generated by scripts/core_array.py |
| rtl/ | trabrok_ctrl.sv and its Yosys script; `make ctrl` writes build/ctrl/trabrok_ctrl.sp on the kit's stdcells |
| flow/ | trabrok_ctrl's configuration of the stock OpenROAD flow and run.py, its command bench (`make flow`) |
| benches/ | ngspice decks, one per figure group, benches/kicker.sp and benches/pins.sp (the supply and control pins of the analog top); trim.py, drift.py, loop.py, psrr.py and model.py drive plain operating points through benches/oppoint.py; model_*.sv are the model's Icarus benches and model_runs.py its long runs |
| meas/ | recovery time, box drift, phase and gain margin, supply rejection and the rational fit of the model's impedance, from ngspice raw files |
| model/ | trabrok.sv, the real-number model (doc/model.md) |
| tests/ | pytest cases for meas/ and layout/rules.py, logic testbenches, planted faults (tests/faults/) |
| layout/ | core.py and draw.py draw trabrok_core with the kit's PCells; selft.py writes the simulated netlist from Magic's extraction; rules.py measures LU.b and the wide-metal spacing; png.py renders the layout plot |
| signoff/ | trabrok.toml (every row of the IP), core.toml (the drawn core alone), the locked limits and the pending list |
| corners/ | crossings.toml: corners crossed for runs outside CI (doc/corners.md) |
| doc/ | datasheet, model, design review with the review table (design_review.rst), design failures, crossings (corners.md), plots and their scripts (doc/plots/) |
