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
                                      | Q1 16 / Q2 128 npn13G2 units, R1, R2+trim |
                                      | degenerated PMOS mirror, NMOS cascodes,   |
                                      | PTAT leg, divider VREF -> VB              |
                                      +------------- out1 ------------------------+
                                                      |
                                      trabrok_stage2: PMOS common source, Miller Cc,
                                      switched Cc_lp, sink 50 uA (LP) / 300 uA (fast) --> VREF
                                      trabrok_startup: release sense, saturation restart
                                      trabrok_decap: 20 pF cap_cmim on VREF
```

## Results

Figures from `signoff run signoff/trabrok.toml` on the schematic with
estimated wire loads, at tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C) and ff_hot
(3.6 V, 110 C); the value is the worst over corners and loads, and the corner
column says where it fell. No mismatch sample and no extracted core has been
run yet; those rows are open in signoff/pending.

| figure | limit | value | corner | view | run |
|---|---|---|---|---|---|
| main: whole-circuit fast kick recovery (top.t_rec_fast_ns) | <= 200 ns | 127.2 ns (tt 100.8 ns) | ff_hot | schematic | top |
| fast kick recovery, 0 to 5 pF (kick_fast.t_rec_ns) | <= 200 ns | 127.5 ns | ff_hot, 5 pF | schematic | kick_fast |
| low-power kick recovery, 0 to 5 pF (kick_lp.t_rec_ns) | <= 2000 ns | 414 ns | ss_cold, 5 pF | schematic | kick_lp |
| phase margin, fast (loop.pm_fast_deg) | >= 45 deg | open: no trustworthy figure (see below) | tt | schematic | loop |
| phase margin, low power (loop.pm_lp_deg) | >= 45 deg | open: no trustworthy figure (see below) | tt | schematic | loop |
| supply current, fast (idd.fast_ua) | <= 700 uA | 339.8 uA | tt | schematic | idd |
| supply current, low power (idd.lp_ua) | <= 150 uA | 100.6 uA | tt | schematic | idd |
| start-up, worst of four cases (startup.t_start_us) | <= 50 us | 5.5 us | ss_cold | schematic | startup |
| accuracy after trim (trim.err_mv) | <= 2.5 mV | open: trim bench unfinished | | | trim |
| box drift (drift.ppm_per_c) | <= 50 ppm/C | open: drift bench unfinished | | | drift |
| supply rejection at 100 kHz, fast (psrr.fast_100k_db), stretch | >= 40 dB | 32.3 dB | ss_cold | schematic | psrr |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | tt | RTL and gates | logic |

The mode bench gives the SPEED glitch (about 200 mV into fast mode and 135 mV
back to low power, settled within 1.7 and 2.5 us) and a mode offset of 0.53 mV.
The phase-margin rows have no figure: the whole circuit's operating point only
converges through ngspice's transient operating point, after which npn13G2's
AC response is wrong, so the AC return ratio cannot be trusted (doc/failures.md
has the measurements). The kick benches recover within their limits at every load
and corner run so far. The power
sequencing bench (seq) brings VREF up in low power at code 16 with VDDL at
0 V, within 5.0 us of the supply ramp (ss_cold). The trim and drift benches
(benches/trim.sp, benches/drift.sp) are unfinished: one trim search at tt did
not end within 15 minutes, so neither is a bench of the configuration yet.

## Running

The project needs the sign-off command `signoff` on the PATH, ngspice, Yosys
(with read_slang), Icarus Verilog, Python 3 with numpy, spicelib and pytest,
and the IHP SG13G2 kit under PDK_ROOT. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
item still failing is listed in signoff/pending.

From a fresh clone, the whole circuit at the typical corner:

    make main

The tests (pytest, the logic benches, then `signoff run signoff/trabrok.toml`):

    make test

One bench at one corner while designing: `make bench-kick_fast CORNER=ss_cold`.
`.ci/run` installs what CI needs and runs `make test`. On 8 cores a whole run
took 28 minutes; the whole-circuit bench takes about 20 minutes a corner,
because the stdcell netlist needs steps under 0.2 ns.

## Layout of the project

| path | contents |
|---|---|
| ip/ | one subcircuit a block; ip/wires/ holds each block's estimated wire loads; trabrok.sp is the top cell, trabrok_analog.sp its VDDA side |
| ip/trabrok_core_array.sp | the npn array, generated by scripts/core_array.py |
| rtl/ | trabrok_ctrl.sv and its Yosys script; `make ctrl` writes build/ctrl/trabrok_ctrl.sp on the kit's stdcells |
| benches/ | ngspice decks, one per figure group, and benches/kicker.sp |
| meas/ | recovery time, box drift and phase margin from ngspice raw files |
| tests/ | pytest cases for meas/, logic testbenches |
| signoff/ | trabrok.toml, the locked limits and the pending list |
| doc/ | review table, design review, design failures |
