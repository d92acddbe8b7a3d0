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
                                      switched Cc_lp, sink 65 uA (LP) / 315 uA (fast) --> VREF
                                      trabrok_startup: release sense, saturation restart
                                      trabrok_decap: 20 pF cap_cmim on VREF
```

## Results

Figures from `signoff run signoff/trabrok.toml` in CI (.ci/run on a clean
clone), on the schematic with estimated wire loads, at tt (3.3 V, 27 C),
ss_cold (3.0 V, 0 C) and ff_hot (3.6 V, 110 C); the value is the worst over
corners, supplies, loads and mismatch samples, and the corner column says where
it fell. No extracted core has been run yet; that is open in signoff/pending.

| figure | limit | value | corner | view | run |
|---|---|---|---|---|---|
| main: whole-circuit fast kick recovery (top.t_rec_fast_ns) | <= 200 ns | 134.5 ns (tt 114.0 ns) | ss_cold | schematic | top |
| accuracy after trim, 30 mismatch samples a corner (trim.err_mv) | <= 2.5 mV | 1.66 mV | ff_hot, sample 24 | schematic | trim |
| box drift, 0 to 110 C, both modes, 3.0 and 3.6 V (drift.ppm_per_c) | <= 50 ppm/C | 10.8 ppm/C | ff_hot, 3.0 V | schematic | drift |
| fast kick recovery, 0 to 5 pF (kick_fast.t_rec_ns) | <= 200 ns | 134.3 ns | ss_cold, 5 pF | schematic | kick_fast |
| low-power kick recovery, 0 to 5 pF (kick_lp.t_rec_ns) | <= 2000 ns | 484.5 ns | ss_cold, 5 pF | schematic | kick_lp |
| phase margin, fast, 0 to 5 pF (loop.pm_fast_deg) | >= 45 deg | 60.9 deg | ff_hot, 5 pF | schematic | loop |
| phase margin, low power, 0 to 5 pF (loop.pm_lp_deg) | >= 45 deg | 86.4 deg | ff_hot, 5 pF | schematic | loop |
| supply current, fast (idd.fast_ua) | <= 700 uA | 358.9 uA | tt | schematic | idd |
| supply current, low power (idd.lp_ua) | <= 150 uA | 116.4 uA | tt | schematic | idd |
| start-up, worst of four cases (startup.t_start_us) | <= 50 us | 4.8 us | ss_cold | schematic | startup |
| stretch: box drift (drift.ppm_per_c) | <= 30 ppm/C | 10.8 ppm/C | ff_hot, 3.0 V | schematic | drift |
| stretch: supply rejection at 100 kHz, fast (psrr.fast_100k_db) | >= 40 dB | 30.8 dB, missed | ss_cold | schematic | psrr |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | tt | RTL and gates | logic |

The trim bench trims each sample by bisection at 25 C in fast mode and
3.3 V, then reads that code at 3.0, 3.3 and 3.6 V in both modes. Over its
30 samples a corner the untrimmed VREF at code 16 has a sigma of 7.8 mV and a
mean of -3.0 mV at tt, +3.8 mV at ss_cold and -7.3 mV at ff_hot; the chosen
codes span 4 to 29 of 0 to 31, one code is 1.6 mV, the codes reach -25.3 and
+22.7 mV from code 16, and the mode offset is 0.52 to 0.55 mV at tt. The drift
bench prints the closed trim switches' share of R2's voltage: 0.35% at tt,
code 16, against 0.1% in the plan. The loop bench gives the fast loop's
unity-gain frequency: 3.6 MHz at ss_cold and 5.1 MHz at ff_hot, 5 pF. The
mode bench gives the SPEED glitch (233 mV worst, ff_hot, on the return to low
power with Cc_lp's plate dragged to VSSA), settled within 1.7 us into fast
mode and 2.8 us back. The power-sequencing
bench (seq) brings VREF up in low power at code 16 with VDDL at 0 V within
4.2 us of the supply ramp (ss_cold).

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
`.ci/run` installs what CI needs and runs `make test`. On 8 cores the whole run
took 9 minutes 20 seconds, of which the rows of `signoff run` took 529 seconds
at three corners, with 30 mismatch samples of the trim bench at each. Times of single benches at one
corner, from `signoff sim` runs on the same machine: top 4 to 5 minutes (logic
pins from kit buffers, steps up to 4 ns, the kick 5.6 us after power-up), trim
about 1 minute for 30 samples, drift and loop 10 to 20 seconds.

## Layout of the project

| path | contents |
|---|---|
| ip/ | one subcircuit a block; ip/wires/ holds each block's estimated wire loads; trabrok.sp is the top cell, trabrok_analog.sp its VDDA side |
| ip/trabrok_core_array.sp | the npn array, generated by scripts/core_array.py |
| rtl/ | trabrok_ctrl.sv and its Yosys script; `make ctrl` writes build/ctrl/trabrok_ctrl.sp on the kit's stdcells |
| benches/ | ngspice decks, one per figure group, and benches/kicker.sp; trim.py, drift.py and loop.py drive plain operating points through benches/oppoint.py |
| meas/ | recovery time, box drift and phase margin from ngspice raw files |
| tests/ | pytest cases for meas/, logic testbenches |
| signoff/ | trabrok.toml, the locked limits and the pending list |
| doc/ | design review with the review table (design_review.rst), design failures |
