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

Figures from the CI run of commit 586faf6 (`.ci/run` on a clean clone, empty
HOME): `signoff run signoff/trabrok.toml` at tt (3.3 V, 27 C), ss_cold
(3.0 V, 0 C) and ff_hot (3.6 V, 110 C). The view is the drawn core's
extraction (Magic, capacitance only, with the schematic's selft=0 on the npn
array) together with the schematic of the second stage, start-up, decap,
level shifters and the logic's gate netlist; signoff prints these rows as met
"on the schematic" since those blocks are not drawn. The value is the worst
over corners, supplies, loads and mismatch samples; the corner column says
where it fell.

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
| stretch: box drift (drift.ppm_per_c) | <= 30 ppm/C | 17.7 ppm/C | ff_hot, 3.6 V | extracted core | drift |
| stretch: supply rejection at 100 kHz, fast (psrr.fast_100k_db) | >= 40 dB | 27.3 dB, missed | ss_cold | extracted core | psrr |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | tt | RTL and gates | logic |
| core alone: PTAT current at 25 C (core_ptat.i_ptat_ua, signoff/core.toml) | 8 to 12 uA | 9.48 to 11.45 uA | ss_cold / ff_hot | extracted core | core_ptat |
| core: DRC, LVS (signoff/core.toml) | 0 errors, match | 0, 492 devices match | - | drawn core | drc, lvs |
| logic through the stock OpenROAD flow: setup / hold slack, slow and fast, 5% derate | >= 0 / >= 0 ns | 10.03 / 0.19 ns | slow / fast | routed gates | flow |
| logic through the stock OpenROAD flow: routing and DRC violations | 0 | 0 | - | routed gates | flow |

Figures of the flow from the CI run of commit 24e9d4c, whose other figures
equal those above. Not built yet, and listed in signoff/pending: the model
and its agreement row, and the circuit fault on the model.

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
mode bench gives the SPEED glitch (238 mV worst, ff_hot, on the return to low
power with Cc_lp's plate dragged to VSSA), settled within 1.7 us into fast
mode and 2.9 us back. The power-sequencing bench (seq) brings VREF up in low
power at code 16 with VDDL at 0 V within 4.4 us of the supply ramp
(ss_cold). The drawn core is 1.70e5 um2 (signoff/core.toml, area of the
drawn cell). Crossings of process, temperature, supply and passives, run once
outside CI, are in doc/corners.md.

## Running

The project needs the sign-off command `signoff` on the PATH, ngspice, Yosys
(with read_slang), Icarus Verilog, Magic, Netgen, KLayout with its Python
module, Python 3 with numpy, spicelib, klayout and pytest, and the IHP SG13G2
kit under PDK_ROOT. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every item still failing
is listed in signoff/pending.

From a fresh clone, the whole circuit at the typical corner:

    make main

The tests (pytest, the logic benches, the layout rules LU.b and wide-metal
spacing on the drawn core, then `signoff run signoff/core.toml` and
`signoff run signoff/trabrok.toml`):

    make test

`make layout` draws the core (build/layout/trabrok_core.gds) and `make
extract` writes the netlist that the benches simulate. One bench at one
corner while designing: `make bench-kick_fast CORNER=ss_cold`. `.ci/run`
installs what CI needs and runs `make test`. On 8 cores the whole run took
22 minutes 8 seconds on commit 586faf6, of which the rows of `signoff run
signoff/trabrok.toml` took 1211 seconds and the faults 78 seconds; on commit
24e9d4c, which adds the flow bench (40 seconds alone), it took 31 minutes
5 seconds (rows 1724 seconds, faults 98 seconds), with single benches about
1.5 times slower than in the first run, over the 30 minutes aimed at.
signoff/core.toml takes about 30 seconds. Times of single runs at one corner in that CI run, beside the
other benches: top 7.4 to 10 minutes (more than the 5 minutes planned: the
drawn core's doubled array and its parasitics), kick_lp 5.4 minutes,
kick_fast 4.1 minutes, startup 3.2 to 3.7 minutes, seq 2.2 minutes, mode 1 to
2 minutes, idd and psrr under a minute, one trim sample about 30 seconds,
drift and loop under 40 seconds.

## Layout of the project

| path | contents |
|---|---|
| ip/ | one subcircuit a block; ip/wires/ holds the estimated wire loads of the blocks not drawn; trabrok.sp is the top cell, trabrok_analog.sp its VDDA side |
| ip/trabrok_core_array.sp | the npn array, generated by scripts/core_array.py |
| rtl/ | trabrok_ctrl.sv and its Yosys script; `make ctrl` writes build/ctrl/trabrok_ctrl.sp on the kit's stdcells |
| flow/ | trabrok_ctrl's configuration of the stock OpenROAD flow and run.py, its command bench (`make flow`) |
| benches/ | ngspice decks, one per figure group, and benches/kicker.sp; trim.py, drift.py and loop.py drive plain operating points through benches/oppoint.py |
| meas/ | recovery time, box drift and phase margin from ngspice raw files |
| tests/ | pytest cases for meas/ and layout/rules.py, logic testbenches, planted faults (tests/faults/) |
| layout/ | core.py and draw.py draw trabrok_core with the kit's PCells; selft.py writes the simulated netlist from Magic's extraction; rules.py measures LU.b and the wide-metal spacing; png.py renders the layout plot |
| signoff/ | trabrok.toml (every row of the IP), core.toml (the drawn core alone), the locked limits and the pending list |
| corners/ | crossings.toml: corners crossed for runs outside CI (doc/corners.md) |
| doc/ | design review with the review table (design_review.rst), design failures, crossings (corners.md) |
