# trabrok: 1.200 V bandgap reference, IHP SG13G2, 3.3 V domain

trabrok is a Brokaw bandgap reference for the 3.3 V analog domain of an AI
accelerator. It feeds the on-die LDOs, the droop comparators and the
thermal-sensor ADC. In fast mode VREF returns within 1.2 mV of its value
200 ns after a 1.2 pC sampling kick; a low-power mode serves while the die
idles. A 5-bit trim at 25 C sets both the value and the temperature
coefficient.

Every figure below names its run and view. "Extracted core" means the drawn
trabrok_core as Magic extracts it (capacitance only) with the schematic of
the second stage, start-up, decap, level shifters and the logic's gate
netlist; signoff prints such rows as met "on the schematic", since those
blocks are not drawn. "Model" means the real-number model of doc/model.md,
fitted by the model bench at the corner named.

## Pins

| pin | domain | meaning |
|---|---|---|
| VDDA, VSSA | 3.0 to 3.6 V | analog supply and ground (also substrate) |
| VDDL | 1.08 to 1.32 V | logic supply (control logic, level-shifter inputs) |
| VREF | out | 1.200 V; 0 to 5 pF external load beside the 20 pF on-chip decap; high-impedance loads only |
| EN | in, VDDL | 1 = on, obeyed while the logic is powered and out of reset |
| SPEED | in, VDDL | 1 = fast mode, 0 = low-power mode |
| TRIM[4:0] | in, VDDL | static trim code, binary, 16 = nominal |
| CLK, RST_N | in, VDDL | always-on clock (10 MHz nominal, timing closed at 50 MHz); active-low reset |
| READY | out, VDDL | 1 once the core has been on for 512 clocks |

## Modes and sequencing

- Power-on: with VDDL absent or RST_N low, the VDDA side runs on its own in
  low-power mode at code 16, so VREF can serve the LDO that makes VDDL (seq
  bench: VREF settled 2.18 us after the VDDA ramp, ss_hot, CI run of
  9fbe0f2, extracted core). On a slow supply ramp the core is not released
  below about 2.0 to 2.6 V of VDDA, where its loop cannot yet hold VREF.
- EN = 0 powers the IP down: VREF is pulled to VSSA, only leakage flows.
- SPEED switches in a make-before-break order of the logic (1.6 us between
  steps): on the way to fast mode the fast sink comes on before the small
  Miller capacitor takes over; on the way back the low-power capacitor's
  free plate, held at a copy of Q2's collector voltage while it is out, is
  switched in before the fast sink goes off. VREF moves by 96 to 155 mV on
  the way into fast mode and by 75 to 128 mV on the way back, after the
  plate was dragged to VSSA (112 and 90 mV at tt, the largest at ff_hot); it
  is back within 1.2 mV 1.66 to 1.67 us after the logic's first step into
  fast mode and 1.99 to 2.33 us after its first step back (mode bench, which
  drives trabrok_analog's mode inputs, the level-shifted bias_fast and
  cc_small, directly; CI run of 9fbe0f2, extracted core). That first step
  (bias_fast rising into fast mode, cc_small falling on the way back)
  follows a change of SPEED by two to three CLK cycles, through the two-flop
  synchroniser and the state register (up to 0.3 us at 10 MHz). A load that
  samples VREF should wait those times plus three CLK cycles after the SPEED
  pin changes.
- READY rises 512 clocks after the core is switched on (51 us at 10 MHz).

## Typical application

VREF drives high-impedance inputs only: the LDOs' error amplifiers, the droop
comparators' reference ladders and the thermal-sensor ADC's reference
buffer. The ADC's sampling capacitor is the 1.2 pC kick of the fast-mode
figure: select fast mode (SPEED = 1) while the ADC and the comparators are
busy, low power while the die idles.

## Results

CI run of commit 9fbe0f2 (`signoff run signoff/trabrok.toml`), worst over tt
(3.3 V, 27 C), ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 110 C) and ff_hot
(3.6 V, 110 C), the row's supplies and loads, and 30 mismatch samples where
the row has them; drift and mode offset at tt, ss_cold and ff_hot, since
their bench sweeps 0 to 110 C and both supplies itself. Every row is met
except the stretch row on the least supply rejection up to 10 MHz in fast
mode.

| figure | limit | value | corner | view | run |
|---|---|---|---|---|---|
| whole-circuit fast kick recovery | <= 200 ns | 75.2 ns (tt 66.7 ns) | ss_hot | extracted core | top |
| accuracy after trim, both modes, 3.0 to 3.6 V | <= 2.5 mV | 1.35 mV | ss_cold, sample 4 | extracted core | trim |
| box drift, 0 to 110 C, both modes | <= 50 ppm/C | 6.75 ppm/C | tt, 3.6 V | extracted core | drift |
| fast kick recovery, 0 to 5 pF | <= 200 ns | 75.4 ns | ss_hot, 5 pF | extracted core | kick_fast |
| low-power kick recovery, 0 to 5 pF | <= 2000 ns | 117.6 ns | ss_hot, 5 pF | extracted core | kick_lp |
| phase margin, fast | >= 45 deg | 62.7 deg | ff_hot, 5 pF | extracted core | loop |
| phase margin, low power | >= 45 deg | 92.1 deg | ff_hot, 5 pF | extracted core | loop |
| phase margin, fast bias with Cc_lp in (the mode change) | >= 45 deg | 99.0 deg | tt, 5 pF | extracted core | loop |
| gain margin, fast / low power / fast bias with Cc_lp in | >= 10 dB | 15.3 / 16.1 / 13.3 dB | ss_cold, 0 pF | extracted core | loop |
| supply current, fast | <= 700 uA | 365.6 uA | tt | extracted core | idd |
| supply current, low power | <= 150 uA | 122.9 uA | tt | extracted core | idd |
| start-up, four cases | <= 50 us | 2.51 us | ss_hot | extracted core | startup |
| start-up peak of VREF | <= 1.26 V | 1.225 V | ss_hot | extracted core | startup |
| highest VCE of the npn devices during start-up, VDDA 3.6 V | <= 1.5 V | 1.316 V | ss_cold, 3.6 V | extracted core | startup |
| mode offset, 0 to 110 C, 3.0 and 3.6 V | <= 1 mV | 0.76 mV | ff_hot, 3.6 V | extracted core | drift |
| supply rejection at 100 kHz, fast (stretch) | >= 40 dB | 44.3 dB | ss_hot | extracted core | psrr |
| least supply rejection up to 10 MHz, fast / low power (stretch) | >= 20 dB | 19.6 dB, missed / 25.8 dB | ff_hot / ss_hot | extracted core | psrr |
| first peak after a 0.2 V, 10 ns VDDA step, fast (stretch) | <= 30 mV | 14.4 mV | ff_hot | extracted core | supply_step |
| drift (stretch) | <= 30 ppm/C | 6.75 ppm/C | tt, 3.6 V | extracted core | drift |
| logic setup / hold slack, slow and fast, 5% derate | >= 0 ns | 10.03 / 0.19 ns | slow / fast | routed gates | flow |
| routing and DRC violations of the logic | 0 | 0 | - | routed gates | flow |
| model against transistors, kick recovery, both modes | <= 25% | 13.6% | tt, low power | model and extracted core | model |
| fast kick recovery predicted by the model | <= 200 ns | 70.5 ns (tt 67.9 ns) | ss_cold, 5 pF | model | model |

![kick recovery](kick.png)

VREF after the 1.2 pC kick with 5 pF of load, at tt and ss_hot (kick_fast
and kick_lp runs of the CI run of c34412a, extracted core; plotted by
doc/plots/kick.py from the runs' raw files). The grey band is the 1.2 mV of
the recovery rows. After its first overshoot (about 13 to 17 mV, 30 to
40 ns after the kick) VREF rings by 0.5 to 1 mV near 110 ns, inside the
band.

Kicks that come close together add up. In the model fitted at tt (CI run
of c34412a), a train of 1,000 kicks still recovers before each next kick at
one kick every 75 ns in fast mode and every 165 ns in low power (`make
model-train`, doc/model.md); shorter periods leave VREF outside the band.
These periods are the model's alone: no train has been run on the
transistors yet (design review DR21).

## Trim

Trim once, at 25 C, in fast mode at 3.3 V: step the code to the one whose
VREF lies nearest 1.200 V (the trim bench bisects over codes 0 to 31). Each
code moves R2 by 1/8 of a unit, 1.73 mV at VREF; the codes reach -27.2 to
-28.4 and +25.4 to +26.5 mV from code 16 over the mismatch samples. The trim scales the PTAT gain, so the one code that
sets 1.200 V at 25 C also nulls the slope: R2's fixed part and the divider
ratio 1 + Ra/Rb = 1.150 were set from the base voltage of zero temperature
coefficient at tt (1.0439 V, drift bench over codes on the schematic, before
the core was drawn), where code 16 gives 1.1996 V without mismatch (model
bench at tt, CI run of c34412a, extracted core, 1.19926 V in the model
fitted there). The same code then serves both modes (mode offset 0.28 to
0.37 mV at 25 C, at most 0.76 mV over 0 to 110 C) and the whole supply range
(trim and drift benches, CI run of 9fbe0f2, extracted core).

What one trim fixes: the value at 25 C to within half a code (0.87 mV), and
with it the slope, because a code away from the right one leaves a slope of
about 6 uV/C a code. In the model fitted at tt (CI run of c34412a), code 16
drifts by 7.5 ppm/C over 0 to 110 C and code 17 by 4.7 ppm/C; codes 6 and 26
(the ends of the range that the trim bench chose over 90 samples) by 57.5
and 45.0 ppm/C, and codes 0 and 31 by 89.0 and 69.3 ppm/C (`make
model-sweep`). These are codes away from the nominal device's own; a sample
that needs code 6 carries the mismatch that the code corrects, and its slope
is not that of the nominal device at code 6. The curvature that remains at the right
code, about -0.19 uV/C^2, is the Brokaw cell's own; its correction is not
part of this IP.

![VREF over temperature](vref_temp.png)

VREF of the model fitted at tt over 0 to 110 C at five codes, fast mode,
3.3 V (`make model-sweep`, plotted by doc/plots/vref_temp.py). On the
transistors, the drift bench measures the trimmed code of each corner at
5.6 to 6.8 ppm/C in both modes (CI run of 9fbe0f2, extracted core).

Untrimmed spread at code 16 (30 mismatch samples a corner, CI run of
9fbe0f2, extracted core): sigma 5.23 mV; mean -0.34 mV at tt, +6.23 mV at
ss_cold and -4.47 mV at ff_hot. The kit draws one area mismatch for each npn
instance whatever its size, so the pair (Q1 = 32 and Q2 = 256 unit instances
in one common-centroid array) sets most of it; R1, R2, the mirror's
degeneration and the divider sit on four times the area they first had, and
the mirror is W 32 um, L 2 um. The mean plus 4 sigma lies within every
sample's reach by 0.07 mV on the extracted core; the same seeds on the
schematic give 5.68 mV, where it is missed by up to 1.8 mV (doc/corners.md,
design review DR27). Every sample of both runs trims to within 1.35 mV.

## Supply current, start-up, supply rejection, stability

- Supply current from VDDA: 365.6 uA in fast mode and 122.9 uA in low power
  (idd bench, tt, CI run of 9fbe0f2, extracted core). The cascode gate's bias
  (trabrok_cbias) takes about 4.6 uA of it.
- Start-up from all-zero: at most 2.51 us to within 1.2 mV of the final
  value, and VREF never above 1.225 V on the way (startup bench: 1 us and
  100 us ramps, enable edges in both modes; ss_hot, CI run of 9fbe0f2,
  extracted core). The injector's current is set by an rppd in its source,
  37 to 67 uA over the corners. Until the core conducts, the cascode gate
  is charged only to one VSG above VB, and then to its working value before
  the release, so the collectors stay above VB without running ahead of the
  emitters: with VDDA at 3.6 V, no npn device's VCE exceeds 1.316 V during
  those cases (ss_cold; 1.228 to 1.316 V over the four corners, startup
  bench at 3.6 V, CI run of 9fbe0f2, extracted core), against 1.5 V.
- Supply rejection: VREF's response to VDDA from .ac on a plain operating
  point (psrr bench, 5 pF, CI run of 9fbe0f2, extracted core). At 100 kHz,
  44.3 to 53.3 dB in fast mode (44.3 dB at ss_hot) and 38.1 to 48.6 dB in
  low power. The least rejection up to 10 MHz, at the top of that band, is
  19.6 to 20.6 dB in fast mode and 25.8 to 26.7 dB in low power.
- Fast supply steps in fast mode: a VDDA step of +0.2 V in 10 ns lifts VREF
  by 13.5 to 14.4 mV at its first peak, and VREF is back within 1.2 mV after
  0.11 to 0.26 us (supply_step bench, CI run of 9fbe0f2, extracted core).
- Phase margins with 0 to 5 pF: fast 62.7 to 75.5 deg (unity gain 6.6 to
  8.9 MHz), low power 92.1 to 95.6 deg (1.1 to 1.6 MHz), fast bias with
  Cc_lp still in (the state between the steps of a SPEED change) 99.0 to
  101.0 deg; gain margins 15.3 to 18.1 dB fast, 16.1 to 18.7 dB low power and
  13.3 to 15.2 dB in that state (loop bench, double injection on a plain
  operating point; CI run of 9fbe0f2, extracted core).

![supply rejection and supply step](psrr.png)

Supply rejection in both modes and VREF after a 0.2 V, 10 ns VDDA step in
fast mode, 5 pF, at tt and ss_hot (psrr and supply_step runs of the CI run
of c34412a, extracted core; plotted by doc/plots/psrr.py).

![loop gain](loop.png)

Loop gain in fast mode, low power and with fast bias and Cc_lp in, 5 pF, at
tt and ss_hot (loop runs of the CI run of c34412a, extracted core; plotted
by doc/plots/loop.py). The break is between VREF and the core's divider.

## Area

The drawn core, trabrok_core, is 1.72e5 um2 (signoff/core.toml, drawn
layout, CI run of 9fbe0f2; its DRC is clean and its LVS matches 491 devices
and 17 ports). The rest is not drawn. An estimate from the schematic's
device areas: the 20 pF decap about 1.35e4 um2 of MIM (four 58 um squares),
the cascode bias's 4 pF bypass 2.7e3 um2, the Miller capacitors about
1.3e3 um2, the second stage, start-up, level shifters and detector a few
thousand um2, and the logic (85 cells in the stock flow) a die of 110 um by
110 um (flow bench).

![layout of trabrok_core](layout.png)

The layout plot is made by layout/png.py from the GDS that layout/core.py
draws (`make layout-png`).

## Model

model/trabrok.sv is a real-number model for system benches in Icarus
Verilog, with inputs EN, SPEED, TRIM[4:0] and temperature and a real VREF.
It gives VREF(code, T) as a quadratic about 25 C for each code, a kick's
recovery from VREF's output impedance fitted in each mode, and the start-up
and SPEED glitch as constants fitted at the same corner. Its kick recovery
agrees with the transistors within 13.6% at tt and ss_cold (CI run of
9fbe0f2; 1.6% in fast mode). As it ships, with no parameter file, it runs on
its built-in set, the model bench's fit at tt (`signoff sim` of bench model
at tt on commit 685d9dd, extracted core with the schematic second stage),
whose kick recovery is within 13.6% of the transistors' at tt (CI run of
dd9f511); figures at another corner need the model bench's parameter file
for that corner, given as +trabrok_params=FILE. doc/model.md gives its equations,
parameters and limits.
