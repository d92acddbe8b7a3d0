# Crossings

The three corners of the specification pair slow devices with the cold end
and the low supply, and fast devices with the hot end and the high supply.
These runs cross them once, outside CI, with each block's shortest bench:

| crossing | MOS | temperature | VDDA / VDDL | rppd, cap_cmim | npn |
|---|---|---|---|---|---|
| ss_hot | ss | 110 C | 3.0 / 1.08 V | wcs | wcs |
| ff_cold | ff | 0 C | 3.6 / 1.32 V | bcs | bcs |
| ff_hot_3v0 | ff | 110 C | 3.0 / 1.08 V | bcs | bcs |
| ff_rwcs | ff | 27 C | 3.3 / 1.2 V | wcs | bcs |
| ss_rbcs | ss | 27 C | 3.3 / 1.2 V | bcs | wcs |

Slow and cold at 3.0 V is the ss_cold corner that CI runs. The crossings are
defined in corners/crossings.toml, which includes signoff/trabrok.toml, and
each was run as `signoff sim corners/crossings.toml BENCH --corner NAME`.
None of them gates CI; a block that stops working at a crossing is mended and
its case becomes a row of the project's own, or is listed here as open.

## Level shifter, VDDL detector and control logic

Run on the schematic of trabrok_lvl and trabrok_lvok and on trabrok_ctrl's
gate netlist (kit stdcells), which are unchanged since these runs (taken
before the drawn core landed). Benches lvl, lvok and ctrl:

| crossing | lvl rise / fall / forced (ns) | lvl flip margin (V) | lvok on / off (V), hysteresis (mV) | lvok up / down (us) | ctrl make-before-break gaps (ns) | ctrl core_on low point (of VDDL) |
|---|---|---|---|---|---|---|
| ss_hot | 1.00 / 3.20 / 3.39 | 0.33 | 0.777 / 0.685, 92 | 0.57 / 0.45 | 1600 / 1600 | 0.995 |
| ff_cold | 0.49 / 1.52 / 1.87 | 0.61 | 0.855 / 0.785, 71 | 0.37 / 0.18 | 1600 / 1600 | 0.994 |
| ff_hot_3v0 | 0.69 / 2.55 / 2.95 | 0.47 | 0.691 / 0.612, 79 | 0.45 / 0.37 | 1600 / 1600 | 0.994 |
| ff_rwcs | 0.57 / 1.83 / 2.15 | 0.52 | 0.807 / 0.731, 76 | 0.43 / 0.25 | 1600 / 1600 | 0.994 |
| ss_rbcs | 0.77 / 2.28 / 2.49 | 0.38 | 0.892 / 0.814, 78 | 0.50 / 0.18 | 1600 / 1600 | 0.994 |

Every block works at every crossing: the shifter's outputs switch and take
their forced states, the detector switches with 71 to 92 mV of hysteresis,
and the logic keeps its 1.6 us make-before-break order in both directions
with READY and core_on at their rails. The shifter's largest static current
is 8.0 nA from VDDL at ff_hot_3v0. Times of a run: lvl 15 s, lvok 3 s, ctrl
3.6 to 4.3 minutes.

## Core, second stage, start-up and decap

Run on the drawn core's extraction (with the schematic's selft=0, `make
extract`) and the schematic of the other analog blocks, commit 24e9d4c;
benches loop (0 and 5 pF), startup (four cases, 5 pF) and kick_fast (5 pF).

| crossing | pm fast / low power, 5 pF (deg) | fu fast (MHz) | start-up, worst case (us) | start-up peak of VREF (V) | fast kick, 5 pF (ns) |
|---|---|---|---|---|---|
| ss_hot | no figure (below) | - | 3.50 | 1.218 | 196.9 |
| ff_cold | 64.6 / 83.5 | 3.57 | 1.91 | 1.340 | 120.9 |
| ff_hot_3v0 | 69.6 / 84.0 | 3.25 | 2.17 | 1.234 | 137.7 |
| ff_rwcs | 71.2 / 85.1 | 2.41 | 2.75 | 1.254 | 168.0 |
| ss_rbcs | 65.5 / 83.3 | 3.37 | 2.73 | 1.219 | 133.0 |

Limits for comparison: phase margins at least 45 deg, start-up at most 50 us,
fast kick at most 200 ns. Every run that gave a figure meets them. Open:

- ss_hot, loop bench: the plain `op` after the settled transient fails at
  once (every node nan in the first solve, then gmin and source stepping
  fail), at 0 and 5 pF, so the bench gives no phase margin there. The
  transient benches at ss_hot run (start-up and kick above), and the kick
  settles, but 196.9 ns leaves 3 ns to the limit. Listed, not mended.
- ff_cold, start-up: VREF peaks at 1.340 V on the way up (1.218 to 1.254 V at
  the other crossings). No row bounds the start-up overshoot; listed. Mended
  since: see "Start-up with a defined injector" below.

Times of a run: loop 22 to 28 s, startup 2.4 to 3.2 minutes, kick_fast at
one load 2.8 to 3.7 minutes. The first start-up run at ff_cold was stopped
by the runner's 30-minute time-out while the run was held paused beside a CI
run; its rerun gave the figure above.

## Supply steps and the fast kick at ss_hot with no load

Runs of commit a798853's circuit (the one in the design now), extracted
core, fast mode, code 16, 5 pF: `signoff sim corners/crossings.toml
supply_step --corner tt` and `--corner ss_cold` (benches/supply_step.sp:
VDDA up by 0.2 V in 10 ns at 20 us, back at 25 us, then up to 3.6 V in
10 ns at 30 us), and kick_fast at ss_hot.

| run | VREF after +0.2 V (mV) | back within 1.2 mV (us) | VREF after -0.2 V (mV) | VREF after the step to 3.6 V (mV) | back within 1.2 mV (us) |
|---|---|---|---|---|---|
| tt | +147, -0.5 | 0.15 | -150, +0.1 | +219, -0.8 | 0.15 |
| ss_cold | +146, -0.1 | 0.22 | -149, +0.1 | +431, -0.4 | 0.28 |

The first peak is the Miller capacitor's coupling of the edge; VREF then
returns with the loop. The bench now runs in CI (signoff/trabrok.toml),
with the steps at 10, 15 and 20 us since VREF holds within 1 uV from 8 us.
At ff_hot, whose supply is already 3.6 V, the last step goes down to 3.0 V:
VREF dips by 446 mV and is back within 1.2 mV after 0.33 us. The bench
prints the first peak after the step up as peak_up_mv; its stretch row,
supply_step_stretch, holds it to 30 mV and is missed (147.0 mV at tt,
146.2 mV at ss_cold, 142.8 mV at ss_hot, 144.5 mV at ff_hot).

kick_fast at ss_hot: 191.9 ns with no load and 196.9 ns with 5 pF, within
the 200 ns of the row.

## Start-up with a defined injector

Runs of commit 086649f (injector set by 120 squares of rppd in its source,
release kick, arming), on the drawn core's extraction (with the schematic's
selft=0, `make extract`) and the schematic of the second stage, start-up and
decap; bench startup (four cases, 5 pF), run as `signoff sim
signoff/trabrok.toml startup --corner NAME` at the CI corners and `signoff
sim corners/crossings.toml startup --corner NAME` at the crossings. The
injector's current is from a DC deck of the injector alone (enable switch,
resistor and PMOS, gate and enable at VSSA, drain held at 0.6 V and 1.2 V) and
from the bench's case c with a 0 V source in series with the injector's drain
(largest current over the case).

| corner | start-up a / b / c / d (us) | start-up peak of VREF (V) | injector at 0.6 / 1.2 V, DC (uA) | injector, largest in case c (uA) |
|---|---|---|---|---|
| tt | 1.54 / 0.41 / 2.20 / 1.44 | 1.208 | 51.1 / 49.1 | 51.2 |
| ss_cold | 2.22 / 0.52 / 3.01 / 1.95 | 1.214 | 39.5 / 38.0 | 39.5 |
| ss_hot | 2.21 / 0.54 / 3.01 / 1.91 | 1.218 | 37.4 / 35.5 | 37.5 |
| ff_hot | 1.23 / 0.33 / 1.72 / 1.12 | 1.203 | 62.5 / 60.0 | 62.8 |
| ff_cold | 0.97 / 0.31 / 1.56 / 1.10 | 1.203 | 66.7 / 64.4 | 67.0 |
| ff_hot_3v0 | 1.41 / 0.30 / 1.95 / 1.30 | 1.204 | 47.5 / 44.3 | 47.7 |
| ss_rbcs | 1.32 / 0.30 / 1.95 / 1.33 | 1.219 | 52.0 / 50.5 | 52.0 |
| ff_rwcs | 1.77 / 0.55 / 2.48 / 1.58 | 1.199 | 49.8 / 47.3 | 50.1 |

Limits for comparison: start-up at most 50 us, start-up peak at most 1.26 V.
The injector's current spreads from 37.4 to 66.7 uA at 0.6 V (+-28%); the
bare PMOS before gave 43 to 106 uA. Its largest current is at ff_cold itself
(ff, 0 C, 3.6 V, bcs rppd): 66.7 uA in the DC deck and 67.0 uA in the bench,
above ff_hot's 62.5 and 62.8 uA, so the ff_cold run is the case with the high
end of the injector's spread, and its peak, 1.203 V (case a 1.201 V, case c
1.196 V), is the start-up peak there. The worst start is 3.01 us at ss_cold
and ss_hot (4.8 and 3.5 us with the bare PMOS).

The same commit, extracted core, 5 pF: top at ss_cold 180.6 ns and at ss_hot
199.9 ns (179.6 and 199.5 ns before), kick_fast at ss_hot 192.3 ns with no
load and 197.3 ns with 5 pF (191.9 and 196.9 ns before); idd at tt 117.8 uA in
low power and 360.7 uA fast, unchanged. The start-up's new devices load out1
and VREF: the fast kick is 0.3 to 1 ns slower, and at ss_hot the top row keeps
0.1 ns of its 200 ns.
