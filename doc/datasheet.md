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
  bench: VREF settled 4.4 us after the VDDA ramp, ss_cold, CI run of
  da04669, extracted core).
- EN = 0 powers the IP down: VREF is pulled to VSSA, only leakage flows.
- SPEED switches in a make-before-break order of the logic (1.6 us between
  steps): on the way to fast mode the fast sink comes on before the small
  Miller capacitor takes over; on the way back the low-power capacitor's free
  plate, held at a replica of the first stage's output while it is out, is
  switched in before the fast sink goes off. VREF dips by 188 to 282 mV on
  the way into fast mode and rises by 157 to 238 mV on the way back, after
  the plate was dragged to VSSA (213 and 179 mV at tt, the largest at
  ff_hot); it is back within 1.2 mV in 1.72 to 1.73 us into fast mode and
  2.57 to 2.86 us back (mode bench, CI run of 5072742, extracted core). A
  load that samples VREF should wait that long after a change of SPEED.
- READY rises 512 clocks after the core is switched on (51 us at 10 MHz).

## Typical application

VREF drives high-impedance inputs only: the LDOs' error amplifiers, the droop
comparators' reference ladders and the thermal-sensor ADC's reference
buffer. The ADC's sampling capacitor is the 1.2 pC kick of the fast-mode
figure: select fast mode (SPEED = 1) while the ADC and the comparators are
busy, low power while the die idles.

## Results

CI run of commit da04669 (`signoff run signoff/trabrok.toml`; the figures
that earlier runs share with it are the same), worst over tt (3.3 V, 27 C),
ss_cold (3.0 V, 0 C) and ff_hot (3.6 V, 110 C), the row's supplies and
loads, and 30 mismatch samples where the row has them. Every row is met
except the stretch row on supply rejection.

| figure | limit | value | corner | view | run |
|---|---|---|---|---|---|
| whole-circuit fast kick recovery | <= 200 ns | 179.6 ns (tt 150.1 ns) | ss_cold | extracted core | top |
| accuracy after trim, both modes, 3.0 to 3.6 V | <= 2.5 mV | 1.47 mV | ff_hot, sample 2 | extracted core | trim |
| box drift, 0 to 110 C, both modes | <= 50 ppm/C | 17.7 ppm/C | ff_hot, 3.6 V | extracted core | drift |
| fast kick recovery, 0 to 5 pF | <= 200 ns | 178.9 ns | ss_cold, 5 pF | extracted core | kick_fast |
| low-power kick recovery, 0 to 5 pF | <= 2000 ns | 510.8 ns | ss_cold, 5 pF | extracted core | kick_lp |
| phase margin, fast | >= 45 deg | 66.3 deg | ff_hot, 5 pF | extracted core | loop |
| phase margin, low power | >= 45 deg | 83.7 deg | ff_hot, 5 pF | extracted core | loop |
| supply current, fast | <= 700 uA | 360.7 uA | tt | extracted core | idd |
| supply current, low power | <= 150 uA | 117.8 uA | tt | extracted core | idd |
| start-up, four cases | <= 50 us | 4.8 us | ss_cold | extracted core | startup |
| supply rejection at 100 kHz, fast (stretch) | >= 40 dB | 27.3 dB, missed | ss_cold | extracted core | psrr |
| drift (stretch) | <= 30 ppm/C | 17.7 ppm/C | ff_hot, 3.6 V | extracted core | drift |
| logic setup / hold slack, slow and fast, 5% derate | >= 0 ns | 10.03 / 0.19 ns | slow / fast | routed gates | flow |
| routing and DRC violations of the logic | 0 | 0 | - | routed gates | flow |
| model against transistors, kick recovery, both modes | <= 25% | 3.0% | ss_cold, fast | model and extracted core | model |
| fast kick recovery predicted by the model | <= 200 ns | 173.4 ns (tt 147.2 ns) | ss_cold, 5 pF | model | model |

![kick recovery](kick.png)

VREF after the 1.2 pC kick with 5 pF of load, at tt and ss_cold (kick_fast
and kick_lp runs of the CI run of 5072742, extracted core; plotted by
doc/plots/kick.py from the runs' raw files). The grey band is the 1.2 mV of
the recovery rows.

Kicks that come close together add up. In the model fitted at tt, a train
of 1,000 kicks still recovers before each next kick at one kick every
150 ns in fast mode and every 470 ns in low power (`make model-train`,
doc/model.md); shorter periods leave VREF outside the band.

## Trim

Trim once, at 25 C, in fast mode at 3.3 V: step the code to the one whose
VREF lies nearest 1.200 V (the trim bench bisects over codes 0 to 31). Each
code moves R2 by 1/8 of a unit, 1.73 mV at VREF; the codes reach -27.8 and
+25.8 mV from code 16. The trim scales the PTAT gain, so the one code that
sets 1.200 V at 25 C also nulls the slope: R2's fixed part and the divider
ratio 1 + Ra/Rb = 1.150 were set from the base voltage of zero temperature
coefficient at tt (1.0439 V, drift bench over codes on the schematic, before
the core was drawn), where code 16 gives 1.1996 V without mismatch (model
bench at tt, CI run of da04669, extracted core). The same code
then serves both modes (mode offset 0.48 to 0.68 mV) and the whole supply
range (trim bench, CI run of da04669, extracted core).

What one trim fixes: the value at 25 C to within half a code (0.87 mV), and
with it the slope, because a code away from the right one leaves a slope of
about 6 uV/C a code. In the model fitted at tt, code 16 drifts by 5.5 ppm/C
over 0 to 110 C, codes 9 and 24 (the ends of the range that the trim bench
chose over 90 samples) by 38.8 and 38.0 ppm/C, and codes 0 and 31 by 86.0
and 72.1 ppm/C (`make model-sweep`). The curvature that remains at the right
code, about -0.19 uV/C^2, is the Brokaw cell's own; its correction is not
part of this IP.

![VREF over temperature](vref_temp.png)

VREF of the model fitted at tt over 0 to 110 C at five codes, fast mode,
3.3 V (`make model-sweep`, plotted by doc/plots/vref_temp.py). On the
transistors, the drift bench measures the trimmed code of each corner at
9.1 to 17.7 ppm/C (CI run of 5072742, extracted core).

Untrimmed spread at code 16 (30 mismatch samples a corner, CI run of da04669, extracted
core): sigma 3.96 mV; mean -0.6 mV at tt, +5.9 mV at ss_cold and -4.7 mV at
ff_hot. The kit draws one area mismatch for each npn instance whatever its
size, so the pair (Q1 = 32 and Q2 = 256 unit instances in one common-centroid
array) sets most of it; R1, R2, the mirror's degeneration and the divider sit
on four times the area they first had. The same seeds on the schematic gave
5.36 mV, so the rule that the codes cover each corner's mean plus 4 sigma
(design review DR11) holds with 4.1 mV to spare in the CI run but is
marginal (design failures).

## Supply current, start-up, supply rejection, stability

- Supply current from VDDA: 360.7 uA in fast mode and 117.8 uA in low power
  (idd bench, tt, CI run of da04669, extracted core).
- Start-up from all-zero: at most 4.8 us to within 1.2 mV of the final value
  (startup bench: 1 us and 100 us ramps, enable edges in both modes; ss_cold,
  CI run of da04669, extracted core).
- Supply rejection at 100 kHz in fast mode: 27.3 to 30.6 dB (psrr bench, CI run
  of da04669, extracted core);
  the stretch goal of 40 dB is missed. Three attempts are recorded in the
  design failures; a supply feedforward into the first stage's output met
  it (55 to 61 dB) but slowed the fast kick at ss_hot past 200 ns and the
  recovery from fast supply steps, and was taken out.
- Fast supply steps in fast mode: a VDDA step of +0.2 V in 10 ns lifts VREF
  by 147 mV through the Miller capacitor, and VREF is back within 1.2 mV
  after 0.15 us at tt and 0.22 us at ss_cold; a step of -0.2 V pulls it down
  by 150 mV (supply_step runs, doc/corners.md, extracted core). The stretch
  goal of 30 mV on that first peak is missed (143 to 147 mV at the four
  corners).
- Phase margins with 0 to 5 pF: fast 66.3 to 73.5 deg (unity gain
  2.4 to 3.4 MHz), low power 83.7 to 86.5 deg (loop bench, double injection
  on a plain operating point; CI run of da04669, extracted core).

![loop gain](loop.png)

Loop gain in both modes with 5 pF at tt and ss_cold (loop runs of the CI run
of 5072742, extracted core; plotted by doc/plots/loop.py). The break is
between VREF and the core's divider.

## Area

The drawn core, trabrok_core, is 1.70e5 um2 (signoff/core.toml, drawn
layout; its DRC is clean and its LVS matches 492 devices). The rest is not
drawn. An estimate from the schematic's device areas: the 20 pF decap about
1.35e4 um2 of MIM (four 58 um squares), the Miller capacitors about 3.0e3
um2, the second stage, start-up, level shifters and detector a few thousand
um2, and the logic (85 cells in the stock flow) a die of 110 um by 110 um (flow bench, CI run of da04669).

![layout of trabrok_core](layout.png)

The layout plot is made by layout/png.py from the GDS that layout/core.py
draws (`make layout-png`).

## Model

model/trabrok.sv is a real-number model for system benches in Icarus
Verilog, with inputs EN, SPEED, TRIM[4:0] and temperature and a real VREF.
It gives VREF(code, T) as a quadratic about 25 C for each code, a kick's
recovery from VREF's output impedance fitted in each mode, and the start-up
and SPEED glitch as constants. Its kick recovery agrees with the transistors
within 3.0% at tt and ss_cold (CI run of da04669). doc/model.md gives its
equations, parameters and limits.
