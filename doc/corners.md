# Crossings

The CI corners are tt, ss_cold, ss_hot (slow devices, hot, low supply, since
the earlier crossings showed it to be the slowest loop) and ff_hot. These runs
cross the rest once, outside CI, with each block's shortest bench:

| crossing | MOS | temperature | VDDA / VDDL | rppd, cap_cmim | npn |
|---|---|---|---|---|---|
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

## Core, cascode bias, second stage, start-up and decap

Runs on the drawn core's extraction (with the schematic's selft=0, `make
extract`) and the schematic of the other analog blocks, each run as
`signoff sim corners/crossings.toml BENCH --corner NAME`. Benches loop (0
and 5 pF) and kick_fast (0 and 5 pF) ran on commit c34412a (Miller
capacitors into Q2's collector, cascode bias from VSSA, the start-up with
its defined injector); the start-up has changed since only in how it
charges the cascode gate, which is off once the core runs.

| crossing | pm fast / low power / fast bias with Cc_lp in, 5 pF (deg) | least gain margin (dB) | fu fast, 5 pF (MHz) | fast kick, 0 / 5 pF (ns) |
|---|---|---|---|---|
| ff_cold | 63.6 / 91.7 / 98.5 | 14.4 (Cc_lp in, 0 pF) | 8.52 | 52.9 / 62.2 |
| ff_hot_3v0 | 62.3 / 92.6 / 99.8 | 14.4 (Cc_lp in, 0 pF) | 8.26 | 57.1 / 66.3 |
| ff_rwcs | 72.0 / 91.8 / 97.0 | 14.3 (Cc_lp in, 0 pF) | 6.31 | 64.9 / 75.4 |
| ss_rbcs | 63.2 / 94.4 / 101.5 | 13.3 (Cc_lp in, 0 pF) | 9.08 | 66.2 / 59.4 |

The startup bench (four cases, 5 pF) ran on commit 9fbe0f2, at the
crossing's own supply and, for the VCE of Q1, Q2 and the PTAT leg's Q3, at
3.6 V:

| crossing | start-up, worst case (us) | start-up peak of VREF (V) | highest VCE at 3.6 V (V) |
|---|---|---|---|
| ff_cold | 1.68 | 1.210 | 1.328 |
| ff_hot_3v0 | 1.70 | 1.204 | 1.247 |
| ff_rwcs | 2.25 | 1.194 | 1.335 |
| ss_rbcs | 1.54 | 1.216 | 1.276 |

The same commit's mode and supply_step benches at the four crossings show
that the start-up stays released through SPEED changes both ways and through
supply steps: back within 1.2 mV 1.66 to 1.68 us into fast mode and 1.98 to
2.32 us back, largest excursions 102 to 158 mV into fast mode and 81 to
129 mV back (ff_hot_3v0 the largest), and a first peak of 13.1 to 14.9 mV
after the 0.2 V supply step. A scratch deck of five kicks 150 ns apart in
fast mode, 5 pF, at tt, ss_hot and ff_cold gave the same VREF before each
kick with this start-up as with the one of c34412a, to within 2 uV, with the
release held throughout.

Limits for comparison: phase margins at least 45 deg, gain margins at least
10 dB (the project's own rows), start-up at most 50 us, start-up peak at most
1.26 V, VCE at most 1.5 V, fast kick at most 200 ns (the project's aim
150 ns). Every crossing meets them. ff_cold is the high end of the
injector's spread (ff, 0 C, 3.6 V, bcs rppd: 67 uA, against 37 uA at
ss_hot), and its start-up peak is 1.210 V. Times of a run: loop 50 to 75 s
and kick_fast at one load 65 to 85 s, two crossings at a time; startup 5.1
to 5.5 minutes, the eight runs of the four crossings at once.

The earlier design (Miller capacitor on out1, commit 24e9d4c) had two open
items here, both closed: at ss_hot the loop bench's op failed and the fast
kick took 196.9 ns (ss_hot is now a CI corner, 75.4 ns with 5 pF in the CI
run of 9fbe0f2), and at ff_cold VREF peaked at 1.340 V during start-up
(1.210 V above).

## Supply steps

benches/supply_step.sp runs in CI: VDDA steps up by 0.2 V in 10 ns at
10 us, back at 15 us, and at 20 us to whichever end of 3.0 to 3.6 V lies
farther from the corner's supply. In the CI run of c34412a the first peak
after the step up is 13.5 to 14.4 mV (147 mV in the earlier design, where
the Miller capacitor coupled the edge into out1), and VREF is back within
1.2 mV after 0.11 to 0.26 us.

## Untrimmed spread on the two views

The trim bench's untrimmed VREF at code 16, 30 samples of the same seeds a
corner, on the extracted core (CI run of c34412a) and on the schematic of
the core (`signoff sim signoff/trabrok.toml trim --schematic --corner
tt,ss_cold,ff_hot`, run once outside CI on the circuit of commit 8ac285c,
whose DC operating points are those of c34412a: the later changes are
capacitors and the start-up):

| view | sigma (mV) | mean tt / ss_cold / ff_hot (mV) | mean + 4 sigma at ss_cold (mV) | mean - 4 sigma at ff_hot (mV) | worst sample's reach, low / high (mV) |
|---|---|---|---|---|---|
| extracted core | 5.23 | -0.34 / +6.23 / -4.47 | +27.17 | -25.37 | -27.24 / +25.44 |
| schematic | 5.68 | -0.35 / +6.22 / -4.47 | +28.97 | -27.20 | -27.25 / +25.38 |

The codes cover each corner's mean plus 4 sigma on the extracted core, by
0.07 mV at both ends, and miss it on the schematic, by 1.7 mV at ss_cold and
1.8 mV at ff_hot; every sample of both runs trims (accuracy row, at most
1.35 and 1.23 mV). The means agree; the spreads differ because the two
netlists hold different device instances, and each instance draws its own
mismatch from the seed's sequence in netlist order: the layout draws the
mirror as two fingers for each side and the extraction splits and merges
resistor units and wires differently, so the same seed gives another set of
draws. A scratch run of the nominal point alone (code 16, fast mode, tt,
seeds 1 to 30) gave 5.27 mV on the extracted core and 5.72 mV on the
schematic; with only the npn mismatch, 4.62 mV on the extracted core; with
only the MOS mismatch, 0.90 mV. A 30-sample sigma moves by about 13% from
one draw to the next. The earlier design's CI run gave 3.96 mV on the
extracted core and 5.36 mV on the schematic; its netlists drew in another
order, so those are other samples too. The rule on the schematic stays open
(design review DR27); the pair's sigma, which dominates, falls only with
more npn units.

## Start-up with a defined injector, earlier second stage

Runs of commit 086649f, with the Miller capacitor still on out1 (injector set by 120 squares of rppd in its source,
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
