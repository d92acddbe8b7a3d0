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
