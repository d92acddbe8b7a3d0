# Real-number model

model/trabrok.sv is a SystemVerilog model of the reference for Icarus
Verilog. Its inputs are EN, SPEED, TRIM[4:0] and the die temperature (a
real, in C); its output is VREF as a real. It is built for the integrator's
system benches, for the 32-code trim sweep over temperature and for long
kick trains, which the transistor benches cannot run in CI.

## Equations

With the core on and settled,

    VREF = V25[code] + S[code] (T - 25) + K[code] (T - 25)^2 + (SPEED ? 0 : offset_lp)

A charge Q drawn from VREF at once (task `kick(Q)`) adds -Q z(t), where z(t)
is the impulse response of VREF's closed-loop output impedance in the mode
of the kick:

    Z(s) = d + sum_i r_i / (s - p_i)

Each pole is one state that decays by exp(p_i STEP_NS) at every step of the
model, on a fixed grid of 1 ns; a complex pole stands for its conjugate
pair. A bench that samples VREF should do so off that grid, as the model's
own benches do, half a step from it. The direct term d acts only during the
charge transfer and is left out. While nothing moves
(every state below 1 nV, start-up and glitch done) the model waits for an
input or a kick instead of stepping.

Start-up is first order: after EN rises, VREF is within 1.2 mV of its final
value start_ns later. A change of SPEED adds a step of glitch_v[new mode]
that decays into 1.2 mV within glitch_ns[new mode]. EN low gives 0 V; an
unknown EN, SPEED or TRIM gives NaN.

## Parameters

The model bench (benches/model.py, bench `model` of signoff/trabrok.toml;
`make model-fit`) fits them at its corner and writes them to model.params in
its run folder, which the model reads with `+trabrok_params=FILE`:

| key | values | from |
|---|---|---|
| vref | code, V25 (V), S (V/C), K (V/C^2) | plain operating points at 3.3 V, fast mode: every code at 25 C, and dc temperature sweeps of codes 0 and 31 from 0 to 110 C |
| lp_offset | V | code 16 at 25 C in low-power mode |
| pole | mode (1 fast, 0 low power), Re p, Im p (1/s), Re r, Im r (ohm/s) | .ac of VREF's output impedance, 1 Hz to 1 GHz, with a current injected at VREF, code 16, at the corner's supply and temperature, 5 pF and the kicker's idle load |
| start | ns | two transients from zero at the corner's supply and temperature, code 16, 5 pF: VDDA up in 1 us and EN rising at 5 us, in low power and in fast mode; the slower time from EN's edge to VREF within 1.2 mV of its final value |
| glitch | mode, V, ns | the low-power transient goes on to fast mode at 15 us and back at 25 us, with bias_fast and cc_small in the logic's make-before-break order, 1.6 us apart; VREF's largest excursion from the new mode's value, with its sign, and the time from the logic's first step (bias_fast rising, cc_small falling) to VREF within 1.2 mV of that value |

The trim moves the PTAT gain, in which VREF is linear, so each code's S and
K are those of codes 0 and 31 weighted by the code's place between them at
25 C. A temperature sweep of code 16 checks this; its largest error
(static_err_mv) is 0.13 mV at tt and ss_cold (CI run of dd9f511, extracted
core with the schematic second stage). The impedance is fitted by vector
fitting (meas/fit.py), at the lowest even order from 4 up whose worst
relative error is within 2%; in the same run the worst relative error of the
fit is 0.10% in fast mode and 0.55 to 0.62% in low power at tt and
ss_cold.

The model starts a glitch at its SPEED input. On the transistors the glitch
starts at the logic's first step, two to three CLK cycles after the SPEED
pin; on the way back that step is cc_small falling, 1.6 us before bias_fast
falls.

Without a parameter file the model uses its built-in set, which
benches/model_builtin.py (`make model-builtin`) types into model/trabrok.sv
from the model bench's parameter file at tt. The set now built in is that of
`signoff sim signoff/trabrok.toml model --corner tt` on commit 685d9dd
(extracted core with the schematic second stage): start_ns 1602 (low power;
1345 ns in fast mode), glitch -111.3 mV settling in 1666 ns into fast mode
and +89.3 mV in 2272 ns back to low power. The model bench also runs the
model on its built-in set against the same transistor kicks, and the row
model_builtin holds the worst error to 25% at tt: 13.6% there, the same as
the fit of the run, in the CI run of dd9f511. The set is the fit at tt only:
at another corner the model needs the model bench's parameter file for that
corner (`make model-fit MODEL_CORNER=ss_cold`, then +trabrok_params=FILE).
At ss_cold the same CI run (same view) fitted start_ns 1976 (1655 ns in fast
mode) and glitches of -95.3 mV in 1669 ns and +75.3 mV in 1987 ns; the kick
recovery of the built-in set there happens to lie within 3.3% of the
transistors'.

## Agreement with the transistors

The bench compares the model's kick with a transistor kick at its corner:
the same analog top and kicker as the kick_fast and kick_lp benches, a 1 pF
cap_cmim at 0 V joined to VREF through the transmission gate, 5 pF load,
code 16, run as a transient from the same operating point as the .ac. That
transient is never a fit input. Both recoveries are read by meas.settle with
the kick rows' band (1.2 mV) and hold (200 ns fast, 1 us low power).

Figures from the CI run of commit dd9f511 (`.ci/run` on a clean clone,
bench `model`), extracted core with the schematic second stage, 5 pF:

| corner | mode | model | transistors | error |
|---|---|---|---|---|
| tt | fast | 67.9 ns | 67.0 ns | 1.4% |
| tt | low power | 109.9 ns | 96.7 ns | 13.6% |
| ss_cold | fast | 70.5 ns | 69.4 ns | 1.6% |
| ss_cold | low power | 115.5 ns | 106.4 ns | 8.5% |

The transistor figures lie within 1 ns of those of the kick_fast and
kick_lp rows at the same corner and load in that run (66.9 and 96.4 ns at
tt), which start from a power-up transient instead of an operating point and
open their discharge switch 10 ns before the transmission gate closes. The
low-power kick recovers through the second stage's local loop, faster than
the low-power loop's 1.1 MHz unity-gain frequency suggests, and ends on a
slow tail near the band that the model places a little later. The worst
error, 13.6%, is the model_agreement figure.

model_agreement holds the worst of both modes to 25% at tt and ss_cold;
model_fast holds the model's own fast recovery to 200 ns at the same
corners.

## Fault on the model

tests/faults/miller_cap_width_slip.patch draws the fast Miller capacitor xcc
with a decimal slip in its width (1.73 um instead of 17.3 um, 0.045 pF
instead of 0.45 pF). The fault's run refits the model on the faulted circuit,
and model_fast must fail. At a quarter of its area, the earlier form of this
fault, the loop with its Miller capacitors into c2 still recovers in 167 ns
at tt, within the row (design failures).

Figures from the fault's run in the CI run of commit dd9f511 (model bench on
the patched copy):

| corner | model fast | transistors fast | model low power | transistors low power | model_fast |
|---|---|---|---|---|---|
| tt, as drawn | 67.9 ns | 67.0 ns | 109.9 ns | 96.7 ns | met |
| tt, fault | 279.0 ns | 285.7 ns | 129.3 ns | 104.0 ns | fails |
| ss_cold, as drawn | 70.5 ns | 69.4 ns | 115.5 ns | 106.4 ns | met |
| ss_cold, fault | 291.1 ns | 300.9 ns | 129.7 ns | 111.6 ns | fails |

The refitted model still follows the faulted transistors in fast mode (2.4%
at tt and 3.3% at ss_cold), so the fault shows in the model's own figure and
not only as a disagreement.
The built-in set does not follow the fault, so in the fault's run of the CI
run of dd9f511 model_builtin misses too: 76.2% at tt.

## Long runs

`make model-fit` runs the model bench at MODEL_CORNER (tt by default);
`make model-sweep` and `make model-train` then run the model in Icarus from
that fit. These runs are outside CI. The figures below come from the model
with the parameters that the CI run of commit c34412a fitted at tt
(extracted core with the schematic second stage), run by
benches/model_runs.py.

Trim sweep, every code from 0 to 110 C in fast mode at 3.3 V
(benches/model_sweep.sv): one code moves VREF by 1.73 mV, from 1.17142 V at
code 0 to 1.22510 V at code 31 at 25 C. The box drift over 0 to 110 C falls
from 89.0 ppm/C at code 0 to 7.5 ppm/C at code 16 and 4.7 ppm/C at code 17,
and rises again to 69.3 ppm/C at code 31; codes 6 to 26, the range that the
trim bench chose over 90 mismatch samples, stay within 57.5 ppm/C. The
slope is nulled where the value is trimmed for the nominal device; a
mismatch sample that needs another code carries the error that the code
corrects, which this sweep does not model.

![VREF of the model over temperature](vref_temp.png)

Kick trains (benches/model_train.sv, 1,000 kicks of 1 pF times VREF at
code 16, 27 C; the period is found by bisection to 5 ns): a train recovers
when every kick is back within 1.2 mV of the static value before the next
one comes.

| mode | lone kick | shortest period that recovers | worst recovery in the train | VREF offset at the end | next period tried |
|---|---|---|---|---|---|
| fast | 67.0 ns | 75 ns | 70.0 ns | +0.50 mV | 70 ns: 998 late |
| low power | 109.0 ns | 165 ns | 162.0 ns | +1.11 mV | 160 ns: 4 late |

The lowest VREF over each train is 1.1536 V in fast mode and 1.1537 V in
low power. The model is linear, so it does not show the second stage's
slewing that a faster train would bring, and no train has been run on the
transistors yet (design review DR21).

## What the model leaves out

Supply dependence (tens of microvolts over 3.0 to 3.6 V in the trim bench),
noise, the make-before-break steps of SPEED inside the logic (the model
takes its SPEED from bias_fast), a second glitch that comes before the first
has decayed (it replaces the first), and a trim change while the core is on,
which the model applies at once. TRIM is a static pin of the IP.
