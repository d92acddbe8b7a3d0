# Design failures

Each entry is a failure met in simulation on the schematic at tt, its cause and its fix.

## VREF latched near VDDA during a 1 us supply ramp

While the supply rose, out1 was left to its own devices and the Miller
capacitors pulled it low with VDDA, so the output stage drove VREF toward the
supply. Q1 and Q2 saturated once VB passed their collectors, which inverts the
first stage's sense, and the loop held VREF at about 3.3 V.
Fix: a wide PMOS in trabrok_startup holds out1 at VDDA until the core conducts,
and a small injector lifts VREF meanwhile.

## Start-up sense released during the ramp

The release node was pulled up by an undegenerated copy of the PTAT leg while
VDDA was still low, so the release came before the core conducted.
Fix: a 0.3 pF capacitor holds the sense node low through fast ramps, and two
inverters square the release.

## Injector stalled against the sinks

The injector could not outrun the stage-2 sink, whose fast fingers scale with
the PTAT current and draw 300 uA once the core partly conducts.
Fix: the fast fingers stay open until the start-up has released (gate `run`).

## Early release left the core at 2% of its current

With fast bias asked for from the enable edge, an operating point from a
transient from zero settled with VREF at 0.63 V and the core at about 2% of its
working current. The release sense compared an undegenerated PMOS (W 0.5 um,
L 2 um, gate on the PTAT leg's diode) against a trickle of two long NMOS in
series; the copy's current at that point was already equal to the trickle,
and the sense node rested half-way, so `run` was high but the core was not.
Fix: the sense copy is the PTAT leg's own device with its own degeneration
(5 uA when running), the trickle is one W 0.3 um, L 100 um NMOS (about
0.9 uA), and a small PMOS fed back from the first inverter snaps the node high
once it crosses.

## DC operating points landed on the saturated state

Every `op` (gmin and source stepping, nodesets from a settled transient
included) converged on the second stable state of the Brokaw loop, VREF at
3.26 V with Q1 and Q2 saturated (VB 2.43 V above collectors at 1.6 V), where
the start-up sees plenty of current and stays released.
Fix: a saturation detector in trabrok_startup (a PMOS from VB with its gate on
Q1's collector) pulls the release node low whenever VB rises more than a
threshold above the collector, so that state restarts the core and is no longer
an equilibrium. The DC and AC benches then took their operating point from a
transient from zero (`optran`); they now take a plain `op` (entries below).

## Mode offset of 3.2 mV

VREF moved 3.2 mV between the modes at one code, six times the budget. With a
W 4 um mirror, its output (out1) sat 0.36 V below the mirror's source in low
power, near the edge of saturation, so the mirror's output resistance and the
first stage's gain fell when out1 rose between modes.
Fix: mirror W 16 um (VSG 0.83 V instead of 1.04 V) and the low-power sink
raised from 25 to 50 uA, which shrinks out1's move from 170 to 141 mV. The
mode offset is now 0.53 mV at tt.

## Low-power mode lost regulation at ff_hot

Before the fix above, VREF in low power at ff_hot stood between 1.5 and 2.1 V
and swung by 0.6 V within 1 us in the kick_lp and loop benches. With the wider
mirror and the 50 uA sink, kick_lp at ff_hot recovers in 299 ns. The mechanism
of the failure was not isolated.

## Stdcell netlist stalled the transient

The control logic on the kit's stdcell transistors stopped with "timestep too
small" at clock and data edges (ngspice names node clk), with gear and
reltol 1e-4. It was reproduced with 20 bare sg13g2_dfrbpq_1 flops.
Fix: benches that simulate the stdcell netlist cap the step at 0.2 ns; caps of
0.5 ns and 1 ns still failed. At ff_hot the whole-circuit run stalled even so,
at 3.95 us; a shunt of 1 fF on every node (ngspice's cshunt) added to the cap
let the logic bench run at ff_hot. The fix is empirical.
The cap and the shunt were later dropped (next entry).

## Kit gate on an ideal ramp stalled the transient

With the logic pins driven by kit buffers straight from 1 ns sources, ngspice
stopped with "timestep too small" at the first stage of the clock buffer,
always at a rising clock edge, at step limits of 10, 5 and 2 ns and once at
1 ns. It moved with the step history and survived itl4=100, the KLU solver and
a node shunt. Only a node tolerance of 1 mV let the step through: the iterates
at the stage that the ramp drives kept moving 0.2 to 1 mV at every step size.
A buffer in front moved the failure to the first buffer.
Fix: each source reaches its buffer through 1 kohm and 100 fF. The whole
circuit then runs at every corner with steps up to 4 ns. At 10 ns the 1 mV
ringing of the recovery is lost (t_rec 147 instead of 101 ns at tt), and
ss_cold stalled once in a dummy npn.

## AC return ratio disagrees with the transient

The loop bench's double injection at VREF gives plausible margins at some loads
and corners, but at others its return ratio starts at 180 deg, which would be a
latch, while the kick benches at the same points recover cleanly. Supply
rejection from .ac at 10 Hz came out 60 dB worse than a transient supply step.
Cause, found by reducing the case: the whole circuit's operating point only
converges through ngspice's transient operating point (`optran`), and after it
the AC stamps of npn13G2 are wrong. One npn13G2 biased at 3.7 uA gives an AC
output conductance of 27 nS after `op` (43 nS from the DC slope) but 424 nS
after `optran`, with self-heating on or off; the core alone, driven at its
input with out1 held, gives 20.8 uS after `op`, matching its DC slope, and
-1.6 uS after `optran`. The PSP and rppd devices give the same AC response
either way. A plain `op` of the whole circuit fails in gmin and source
stepping, with nodesets, a shunt of 1e14 ohm and a dead-band guide current on
VREF. Supply rejection is therefore measured by transient.
Fix: the dummies are biased (next entry) and the loop bench takes a plain
`op` with nodesets; it now gives 59.3 deg at 4.9 MHz (fast) and 84.8 deg at
0.79 MHz (low power) at tt with 5 pF, as the design review measured.

## Enable edge in fast mode at ss_cold

With the supply up and EN rising later, the start-up took 26 to 32 us at
ss_cold: while disabled, a PMOS held the release node at VDDA, so the start-up
came out of power-down already released and the hysteresis device kept it so.
Once the node was held low instead, the core started but collapsed again and
again: the fast sink fingers opened with the release and 300 uA pulled VREF
down before the second stage took over, and VREF hung near 0.3 V.
Fix: the release node is held low while disabled (the injector has its own
enable switch, so VREF still goes to VSSA), and the fast fingers and the small
Cc wait for `run`, a copy of the release delayed by a few microseconds on a
0.3 pF node. The startup row at ss_cold went from 31.8 us to 5.5 us.

## No plain operating point with the dummies at zero bias

Every `op` of the analog top failed, whatever the nodesets, gmin, shunt or
solver: the 54 dummy npn13G2 had every terminal on VSSA, and a cut-off
npn13G2 leaves the first Newton solve near-singular, after which gmin and
source stepping lose the bandgap's working state.
Fix: each dummy is diode-connected to node `dum`, fed by a W 0.3 um, L 100 um
PMOS from VDDA (about 0.5 uA in all, off while disabled). With nodesets from a
settled transient a plain `op` of the top converges in under a second at tt.

## Hot operating points stalled

At ff_hot the `op` still failed from nodesets taken from a settled transient
at the same conditions. Two causes, found by removing one at a time: the
npn13G2 self-heating network printed "The temperature limiting function
received NaN" in the first Newton steps, and a nodeset on `dum` kept ngspice in
its nodeset phase, since the diode bank on a current source never settles
while the node is clamped. Without a nodeset on `dum`, a dc sweep of
temperature still failed near 102 C at tt with `dum` swinging to -0.6 V
between iterations.
Fix: the array's units run with self-heating off (`selft=0`; a unit dissipates
under 1 uW, about 10 mK); `dum` gets no nodeset; temperature is reached by a dc
sweep from a solved point at 25 C, which converges at every corner.

## Operating points from another mode or supply failed

A low-power `op` from fast-mode nodesets failed, and so did a 3.0 V `op` from
3.3 V nodesets. Stage 2's switch nets flip between the rails with the mode,
and the mirror sources, out1 and the start-up nets follow VDDA, so nodesets
from the other state clamp them at the wrong side.
Fix: switch nets get no nodeset, and nodesets of nets that follow VDDA move
with the supply. A dc sweep of a steering source through behavioural pin
sources was tried first; its first point failed where a plain `op` of the same
deck converged, so such walks were replaced by chains of plain ops.

## Code 16 was 18 mV low and did not null the slope

Code 16 gave 1.1822 V at tt, and 11 of 30 mismatch samples ran out of trim
codes. The drift bench over codes at tt showed the flattest base voltage over
0 to 110 C (box 0.46 mV) at code 20, VB = 1.0423 V, while code 16 gave
1.0368 V.
Fix: R2's fixed part grew by half a unit (four codes) and the divider ratio
became 1 + 3.8/25 = 1.152. Code 16 now gives 1.2013 V at tt, trimmed drift in
fast mode fell from 35 to 5.3 ppm/C, and all 30 samples trim to within
1.94 mV at every corner (1.66 mV with the stage-2 change of the next entry).

## Low-power drift at ff_hot

Box drift in low-power mode was 75 ppm/C at tt and 128 to 159 ppm/C at
ff_hot, against 35 to 39 ppm/C in fast mode. The CS device (W 200 um) was
weakly inverted at the 50 uA low-power sink, so out1 sat high and left the
mirror's output device 0.18 V of drain-source voltage at 110 C; the mirror
ratio moved 2.6% over temperature and the PTAT current with it.
Fix: CS W 70 um, low-power sink 65 uA (the mode offset stays at 0.52 mV), and
the Miller capacitor from 0.6 to 0.73 pF, since the CS's lower gm made the fast
kick ring (154 ns at tt with 0.6 pF). The mirror output now keeps 0.32 V; drift
is at most 10.8 ppm/C in low power and 7.0 ppm/C in fast mode at every corner
and supply. A CS of W 200 um, L 1 um gave a similar drift, but its gate area
slowed the fast kick to 176 ns at tt.

## Low-power start hung at ss_cold

With the CS at W 70 um and all 65 uA of the low-power sink on from the start,
start-up at ss_cold took 25.8 us and VREF hung near 0.6 V after the release:
the sink exceeded the injector's 50 uA design point and the narrow CS gave
little current with out1 near 2.3 V.
Fix: 7 of the 13 low-power fingers wait for `run`, as the fast fingers do.
Start-up at ss_cold is 4.8 us; with all 13 waiting, VREF overshot to 1.30 V
on the 1 us ramp at ff_hot.

## Trim range short of the corner shift plus 4 sigma (marginal)

The codes must reach the corner's mean untrimmed VREF plus and minus 4 sigma
at every corner. With Q1 = 16, Q2 = 128 the sigma was 7.75 mV: the npn pair
6.4 mV (the kit draws one area mismatch per unit instance), R1/R2's ratio
2.2, the mirror's threshold 2.3, its degeneration 0.85, the divider 0.55.
The means spread 10.6 mV between ss_cold and ff_hot, so in the 53.8 mV that
the codes reach the rule needs sigma below about 4.7 mV.

- Pair doubled to Q1 = 32, Q2 = 256 (one Q1 unit in nine, point-symmetric
  lattice), R1 9 units, R2's fixed part 31.25, 1 + Ra/Rb = 1.150 (VB0
  1.0432 V): sigma 5.86 mV, means +0.7, +7.4, -3.6 mV, codes reach -27.9 and
  +26.0 mV. Fails at ss_cold by 4.9 mV. Over these 30 seeds the pair alone
  gives 5.2 mV; over 120 other seeds 4.3 mV.
- Also R1, R2 and trim units W 2 um L 4.26 um, degeneration W 2 um L 208 um,
  divider W 2 um L 16 um (each the same ohms on four times the area) and the
  mirror W 32 um L 2 um: the rest fell from 4.4 to 1.6 mV, sigma 5.34 mV,
  fails at ss_cold by 2.3 mV; the mirror's gate load with the larger array
  slowed the fast kick to 219 ns at ss_cold, 5 pF (W 24 um L 1.5 um: 203 ns).
- Q1 = 48, Q2 = 384 with those resistors: sigma 4.61 mV, means +0.1, +6.7,
  -4.0 mV; the rule holds (margins 8.1, 1.6, 6.3 mV), but the array's base
  and collector load cut the fast phase margin to 47 deg and slowed the fast
  kick to 246 ns at ss_cold, 5 pF (225 ns with the W 16 um mirror).

Kept: the second design with the W 16 um L 1 um mirror. Sigma 5.36 mV, means
+0.7 (tt), +7.2 (ss_cold), -3.4 mV (ff_hot), codes reach -27.9 and +25.9 mV:
the rule holds at tt (3.8 mV to spare) and ff_hot (3.0) and fails at ss_cold
by 2.7 mV. Every sample trims to within 1.50 mV; drift at most 17.7 ppm/C,
fast kick 142 ns, fast phase margin 60 deg. Closing the rule needs the
48/384 pair and a fast loop that carries its load.
One tt sample (3) stops in the settling transient's first operating point,
with every supply at exactly 0 V; from 1 uV it solves, with the figures above.
With the drawn core, the CI run of the same 30 seeds a corner gave a sigma of
3.96 mV and means -0.6, +5.9 and -4.7 mV: the rule holds at every corner,
with 4.1 mV to spare at ss_cold. The two runs draw the same seeds in another
device order; the rule is marginal rather than met with room.

## Drawn npn array: collectors turned p+

A pSD box filled over the npn units to meet the substrate ties made their
collectors p+; Magic found no npn and c1 was shorted to vssa.
Fix: the unit's pSD is a ring, so only the tie strips' implant is widened to
meet it.

## Drawn core: long risers slowed the fast kick

Small devices' nets climbed about 150 um to the channel at 0.7 um pitch, which
put 153 fF on d1, and the fast kick on the extracted core took 181 ns at tt
(0 pF) against 105 ns on the schematic.
Fix: every block hangs from the channel, so risers are short and 1.0 um
apart (d1 28 fF, out1 23 fF, vcas 59 fF).

## Drawn core: nodes inside resistor chains vanished

The loop bench probes s3m and s4m, which the first extraction had renamed.
Fix: every net of the core is labelled in the layout.

## Drawn core: the npn array's wiring loads the loop

With the pair doubled to 32/256 units and full-length Metal2 rows, the
extraction gave vb 600 fF, c2 515 fF and e2 510 fF. Added to the schematic one
net at a time, c2, the dummies' node, e2 and vb each cost 2.5 to 5 deg of fast
phase margin; a load on c1 alone to match c2's gave some back, since the loop
sees their difference. Metal3 straps over the units in mirror-image columns
for Q1 and Q2, short Metal2 tracks per row and the dummies wired to the ring
cut them to vb 349, c2 300, e2 329 fF. The fast kick at 5 pF was still
207 ns at tt and 232 ns at ss_cold: VREF rang at about 6 MHz (fast phase
margin 52 deg at tt, 5 pF).
Fix: the Miller capacitor from 0.73 to 1.09 pF: 150 ns at tt and 179 ns at
ss_cold, 5 pF, fast phase margin 68 deg at tt (`signoff sim` runs of
kick_fast and loop on the extracted core). A 0.5 or 0.9 pF capacitor from
VREF to vb, across the divider's upper leg, did not help (208 ns at tt).

## Extracted core: no operating point at ff_hot

With the drawn core, the loop bench's plain `op` at ff_hot failed with every
node at nan in its first solve. Magic's netlist has no selft=0 on the npn
units (a layout cannot carry a simulation parameter), so the kit's default
self-heating came back, whose thermal node turns nan in hot ops.
Fix: layout/selft.py writes the simulated netlist from Magic's extraction with
selft=0 on every npn13G2, as the schematic has it (`make extract`), and
signoff/trabrok.toml names it as the core's extracted netlist.

## Start-up bench too long on the extracted core

The start-up deck ran its four cases as four copies of the analog top in one
160 us transient; with the drawn core it ran more than 20 minutes a corner.
Fix: benches/startup.py runs each case as its own deck and ngspice process,
for 30 us, or 160 us for the 100 us ramp: 3 minutes at tt.

## Whole-circuit bench over 5 minutes a corner

The top bench took 432 s at tt, 588 s at ss_cold and 423 s at ff_hot, run
side by side on a loaded machine, against the 5 minutes of design review
DR14. Three quarters of its 6,600 to 6,900 time points fell on the clock's
edges, about 60 steps of 10 to 20 ps at each: the stdcells' nodes hold less
charge than chgtol (1e-14 C by default), so with reltol 1e-4 their
truncation error was held to 1e-18 C. Over the first 2.6 us, device
evaluation took 60% of the time and Sparse's factorisation 28%.
Fix: the KLU solver (factorisation from 22 to 3 s over those 2.6 us) and
chgtol 1e-13: 4,150 to 4,380 points and 219 to 224 s a corner, with
t_rec_fast within 0.1 ns and the step within 0.09 mV of before.
chgtol 1e-12 stopped with "timestep too small" at fclk at 2.75 us (tt).
trtol 14 cut the points by a further 12 to 16% but raised the Newton
iterations per point and saved no time. A kick at 5.4 us, with VREF within
0.03 mV of its final value, recovered in 183.7 ns instead of 179.6 ns at
ss_cold, so the kick stays at 5.6 us.

## Supply rejection at 100 kHz held by the Miller capacitor

The psrr bench gave 28.9 dB at tt and 27.3 dB at ss_cold against the
specification's stretch goal of 40 dB. With a 20 mV sine at 100 kHz on VDDA
(a copy of the psrr deck, whose own sine is 100 mV; Fourier of the last
period, tt), VREF carried 0.72 mV at
88 deg ahead of the supply, while out1 followed VDDA to within 0.27 mV. The
ripple enters through Cc. The common source keeps its VSG only while out1
follows VDDA, so Cc must carry s Cc VDDA, and the first stage supplies that
current only with a VREF error of the current over gm1 (VB/VREF), about
20 uS. Their ratio w Cc / (gm1 VB/VREF) is 0.036 (-29 dB), the figure
measured. The in-phase part, where the mirror, the cascode gate, the
start-up leg and the divider show, is 0.03 mV (-57 dB). A smaller Cc gains
only its own ratio, and 0.73 pF already rang (entry above), so each attempt
returns the charge that Cc needs from VDDA itself. All three change
trabrok_stage2 only. Figures are `signoff sim` runs on the extracted core
with 5 pF. The same runs before any change gave kick_fast 149.6 ns (tt) and
178.9 ns (ss_cold), pm_fast 68.4, 70.9 and 66.3 deg (tt, ss_cold, ff_hot),
idd 360.7 uA (fast) and 117.8 uA (low power), start-up 4.8 us at ss_cold.

- Common-gate feedforward. A cap_cmim Cx from VDDA into the source of an
  NMOS common gate whose drain is out1 hands out1 the charge that Cc draws.
  Its 1.2 uA comes from the PTAT copy (nbias) and goes back into out1
  through a degenerated PMOS copy, balanced by a replica of the sink. Cx of
  27, 28 and 29 um squares gave 50, 59 and 52 dB at tt, so Cx is Cc plus
  out1's own 80 fF. psrr 59.2 dB (tt) and 55.9 dB (ss_cold), kick_fast
  140.6 ns at tt. At ss_cold VREF still stood at 0.56 V at the end of the
  loop bench's 12 us settling run, so kick_fast and the loop bench gave no
  value there. The ramp had charged the common gate's source through Cx,
  the common gate stayed off, and the PMOS copy pushed its current into
  out1 unopposed.
  Dropped.
- The same, with the common gate's source held at its replica node until
  `run`. The reference follows nbias, which carries part of the loop
  signal, and the common gate passes it to out1 against the first stage, so
  fu fell from 2.84 to 2.43 MHz (tt) and from 2.37 to 1.88 MHz (ss_cold)
  and the fast phase margin rose. A 2 pF filter on the reference diode kept
  the loop as it was (68.8 and 71.6 deg), but the reference then settled
  after `run` and the common gate charged Cx from out1: start-up took
  8.7 us at ss_cold (5.4 us with 0.5 pF). The filter was left out. With
  PMOS copies of W 2 um, L 8 um, the copy into out1 left saturation in low
  power at ff_hot (VSG 1.42 V, VSD 0.48 V), the low-power DC loop gain there
  fell from 61.6 to 55.8 dB, and low-power drift at 3.6 V rose from 17.7 to
  32.0 ppm/C. W 8 um, L 4 um gives 61.5 dB and 18.2 ppm/C. The
  operating-point benches need nodesets on the new bias nets, since without
  them the loop bench's `op` failed at ss_cold. psrr 58.6 dB (tt),
  55.3 dB (ss_cold) and 61.2 dB (ff_hot), kick_fast 141.1 and 168.5 ns
  (158.7 ns at ss_cold with no load, 171.7 ns before), pm_fast 82.3, 83.9
  and 79.1 deg, idd 364.3 and 121.4 uA, start-up 4.3 us at ss_cold. Every
  row held in CI (commit 2073a93, 18 minutes 10 seconds), but three runs
  outside the rows went against it, and it was taken out (commit 2073a93 is
  its last state): the fast kick at the ss_hot crossing took 203.2 ns with
  no load and 199.0 ns with 5 pF (191.9 and 196.9 ns without it); a VDDA
  step of +0.2 V in 10 ns in fast mode left VREF 50 mV low for about a
  microsecond, back within 1.2 mV after 0.75 us at tt and 0.89 us at
  ss_cold (0.15 and 0.22 us without it), because the edge cuts the common
  gate off and the PMOS copy's 1.2 uA then flows into out1 unopposed; and
  the whole circuit's start at ss_cold was slower, so the top bench had to
  kick at 6.6 us instead of 5.6 us, where VREF still stood 2.6 mV off its
  final value. The stretch row stays missed at 27.3 dB.
- Sink feedforward, with no DC path into out1. The gates of all the sink
  fingers are fed from nbias through 2 Mohm of rppd, with 5.2 pF (cap_cmim
  59 um square) from VDDA, and held at nbias until `run`, so the sink
  current follows the common source's. psrr 50.9 dB (tt) and 48.5 dB
  (ss_cold), but the sinks' gate became a capacitive node that VREF reaches
  through their gate-drain capacitance. pm_fast fell to 51.1 deg at tt
  (49.8 deg at ff_hot), kick_fast took 293.6 ns at tt, and at ss_cold VREF
  stood at 0.49 V at the end of the same settling run. Dropped.

The second attempt added 3.6 uA in each mode and a current pair at out1, where
1 uA of imbalance moves VREF by about 50 mV. The pair matches by replica, so
VREF moved by at most 0.13 mV at any corner. Its mismatch adds to the
untrimmed spread: over three tt samples VREF moved by -0.04, -0.40 and
-0.62 mV, and every sample trimmed to within 1.24 mV. Start-up in fast mode
from the enable edge overshoots to 1.29 V at ss_cold and 1.27 V at ff_hot
(1.21 V before), below the 1.5 V of the start-up budget. The mode bench at
ff_hot is unchanged (glitch 238 mV, mode offset 2.77 mV against 2.71 mV). A review of the
change by reading and hand analysis predicted the dip after a fast supply
step and found no fault in headroom, matching, power-down or the ramps; the
start-up overshoot at the ff_cold crossing stayed at 1.343 V (1.340 V
before).

## Supply rejection: compensation through the cascode

The fourth attempt on the supply-rejection stretch row moves Cc and Cc_lp
from out1 to Q2's collector c2, so their current reaches out1 through the
cascode xmc2, and biases the cascode gate vcas from VSSA (trabrok_cbias: a
copy of the PTAT leg into two NMOS diodes, 2 pF of bypass). out1 then follows
VDDA through the common source's gate capacitance instead of holding on
VREF. It meets the row at every corner (psrr bench, .ac on a plain operating
point, CI run of c34412a: 51.6 dB at tt, 44.3 dB at ss_hot in fast mode) and
takes the first peak of a 0.2 V, 10 ns supply step from 147 to 13.9 mV at
tt. The failures
met on the way are the entries below. Figures are `signoff sim` runs and
scratch runs of the same benches, extracted core with the other blocks on
their schematics, 5 pF unless stated.

## Cc_lp's plate held on the cascode bias

In the first cut, Cc_lp's free plate was held, while Cc_lp was out, at the
node between cbias's two diodes, which sits at c2's voltage. In fast mode
Cc_lp (3.46 pF) then joined VREF to that node and through the upper diode
to vcas: the fast loop's phase rose by 270 deg between 100 kHz and 4 MHz
with |T| near 20 dB, and its gain margin was 7.9 dB (tt).
Fix: the plate is held by a follower of vcas at the cascodes' current
density (xmrep, with a 2.3 uA sink from nbias), whose source VREF cannot
drive back into vcas. W 6 um and not 8.8 um: its 2 V of drain-source voltage
lowered its VGS about 15 mV against xmc2's.

## Gain margin with fast bias and Cc_lp in

With Cc 0.5 pF and Cc_lp 3.46 pF into c2, cascodes W 10 um and the common
source L 0.5 um, the gain margins at tt were 7.9 dB fast, 7.4 dB low power
and 5.0 dB in the transition state (fast bias with Cc_lp in). Above c2's
pole (the cascode's gm over Cc, Cc_lp, the 256 collectors and wiring) the
Miller current reaches out1 as a conductance from VREF, and with the common
source it makes an undamped local resonance near 30 MHz; c2's pole falls
furthest below it with fast bias and Cc_lp in. Tried, gain margins fast /
low power / transition at tt:
- common source L 1 um (0.35 pF more at out1): 10.7 / 10.7 / 6.5 dB;
- and cascodes W 20 um (more gm at c2): 12.9 / 13.2 / 9.2 dB;
- cascodes W 40 um and Cc_lp 2 pF: 14.3 / 15.6 / 12.3 dB (0 pF: 13.3 /
  14.3 / 11.0 dB), Cc_lp 1.5 pF: 11.8 dB in the transition state at 0 pF;
- a capacitor from out1 to VDDA raised the transition state's margin to
  11.8 to 12.7 dB (0.25 to 2 pF) but slowed the fast kick: 1 pF gave 133 and
  157 ns at tt and ss_hot against 103 and 120 ns without it, and 0.25 pF
  154 ns at ss_hot with no load (108 ns without);
- an RC of 20 kohm and 1 pF from out1 to VDDA gave 20 to 26 dB but fast
  kicks of 192 and 232 ns (tt, ss_hot);
- 5 or 10 kohm in series with Cc_lp: no gain (12.2 and 11.8 dB);
- a fast sink of 35 fingers instead of 50: no gain (11.8 dB).
Fix: cascodes W 40 um, common source L 1 um, Cc_lp 1.5 pF, and (entry
below) the mirror W 32 um L 2 um, whose output resistance lowers out1's
pole: 13.2 to 15.2 dB in the transition state over the four corners and
both loads (CI run of c34412a, with Cc 0.45 pF and 4 pF on vcas).

## Start-up with the cascode gate on its own bias

With vcas biased from VSSA, its 2 pF bypass charged only from the core's
0.7 uA trickle, about 0.35 V/us, so the cascodes held Q1's and Q2's
collectors near 1 V for 6 us while the injector lifted VREF to 1.88 V. Q1
and Q2 saturated, and the core came up only when the PTAT copy finally
lifted vcas: at ss_cold the start-up took 6.9 us and peaked at 1.78 V, and
the whole-circuit bench at tt still had VREF at 1.63 V at its kick. That
bench's first run stopped with "timestep too small" in the kit buffer on
RST_N at 1.95 us, while the core was in that state; with the start-up
mended it runs.
Fix: trabrok_startup charges vcas (xmvc, about 10 V/us) until the release.
The core now settles within 2.6 us of the ramp at every corner (low power,
1 us ramp).

## Mode offset grew with temperature

With the common source at L 1 um, the mirror's output device kept 0.48 V of
drain-source voltage in low power at ff, 110 C, 3.6 V, but VREF still
differed by 1.46 mV between the modes there (0.56 mV at 0 C): out1 moves
0.39 V between the modes, and the first stage's gain from VB to out1 fell to
267 at 110 C, set by the mirror's output resistance (W 16 um, L 1 um).
Removing the start-up's pull-up or the core's power-down switch from out1
changed nothing, so it was not leakage.
Fix: the mirror at W 32 um, L 2 um, the same VSG: 0.75 mV at 110 C and
0.29 mV at 0 C.

## Model fault too weak for the new loop

The Miller capacitor at a quarter of its area (0.125 pF), the model fault of
the earlier design, no longer fails the model's fast recovery: 166.7 ns
predicted and 173.5 ns on transistors at tt, against the 200 ns row. Cc
landed on out1 instead of c2 gave 120.9 ns.
Fix: the fault is now a decimal slip in Cc's width (1.83 um instead of
18.3 um, 0.05 pF): 228.7 ns predicted, 235.2 ns on transistors at tt.

## A 1 mV bump about 100 ns after the fast kick

With Cc 0.5 pF into c2, the fast kick's recovery hung on a bump of 1.0 to
1.4 mV near 100 ns, just at the 1.2 mV band: kick_fast took 111 ns at ss_hot
with no load and 72 ns with 5 pF, and the model, whose fitted response put
the same bump a little higher, predicted 118 ns at ss_cold against 65 ns on
transistors (model_agreement 81%, a clean-clone CI run that ended SIGNOFF
FAIL on that row alone). Scratch kicks at ss_cold and ss_hot with no load,
saving the bias nets, found three parts:
- vcas: the kick swings c2 and, through the W 40 um cascodes' gate
  capacitance, dipped vcas by 1.3 mV, which recovered over the stack's
  100 ns (an ideal source on vcas: 69 ns instead of 105 ns at ss_cold);
  4 pF of bypass instead of 2 pF: 55 ns;
- Cc itself: at ss_cold with no load, 0.75 pF left a 1.5 mV bump, 0.5 pF
  1.0 mV and 0.35 pF 0.25 mV (69 ns); but at tt with 5 pF, 0.35 pF left a
  ring of -1.35 mV at 90 ns (95 ns), and the model, which put that ring a
  little lower, predicted 71 ns (model_agreement 25.9% at tt, a second
  clean-clone CI run); 0.25 pF took 112 to 119 ns;
- the PTAT leg: q3's base is VB, so the kick moved pbias by 20 mV and the
  sinks' bias nbias by 1.8 mV. 1 to 4 pF from pbias to VDDA took them to
  1 and 0.2 mV and the kick at ss_hot from 89 to 76 ns, but delayed the
  start-up's release, which copies pbias, and VREF overshot to 1.44 V at
  ff_cold and 1.48 V at ss_cold with 1 pF (1.76 V with 4 pF, 1.22 V
  without). Dropped. Filtering only the cascode bias copy's gate
  (500 kohm, 2 pF) let vcas sag after the release, c2 fell below VB at
  ss_cold, and the kick took 92 ns; 4.6 pF on nbias alone changed nothing
  (85 ns).
Fix: vcas bypass 4 pF and Cc 0.45 pF: 66.9 ns at tt and 69.3 ns at
ss_cold with 5 pF, 65.0 ns at ss_hot with no load (scratch kicks), with the
ring after the first overshoot at 0.5 to 1 mV near 110 ns.

## Start-up overshoot with a defined injector

With the injector's current set by 120 squares of rppd in its source
(37 to 67 uA over the corners), the start-up from a 1 us ramp peaked at
1.212 V at tt, 1.213 V at ss_cold and 1.224 V at ff_cold (scratch runs of
the startup bench's case a). 160 squares raised the ff_cold peak to 1.323 V
(the release came later against the weaker injector).

## A defined injector slowed the start at ss_cold

The start-up's injector, a bare PMOS, gave 43 to 106 uA over the corners and
lifted VREF to 1.340 V at the ff_cold crossing (design review, "Start-up
overshoot of 1.340 V at ff_cold"). Set by
rppd in its source (PMOS W 4 um, L 1 um), 100 squares gave 45 uA at ss_cold
and 74 uA at ff_cold: the peak at ff_cold fell to 1.239 V, but the slowest
case at ss_cold took 9.3 us (4.8 us before), 150 squares (34 uA) did not
settle within 30 us, and the top bench at ss_cold still had VREF at 0.58 V
when its kick came at 5.6 us. Cause: the pull-up leaves out1 at VDDA, and
after the release the core alone slews it through the Miller capacitors at
about 0.6 V/us in low power while divider and sink drain VREF at about
1 V/us; released below about 1.1 V, VREF falls to 0.5 to 0.6 V, where the
core carries nanoamperes. The bare PMOS's 55 uA had carried VREF to 1.135 V
by the release. A peak within 1.26 V at ff_cold needs at most about 77 uA
there and a start within 5 us at ss_cold about 55 uA, a ratio of 1.4 against
the 1.7 of the resistor's spread. A smaller capacitor on the sense node, a
skewed first inverter and a doubled trickle each moved the release point at
both ends alike.
Fix: a release kick pulls out1 down from the release until run, until a
replica of the common source conducts: 3.0 us at ss_cold and a peak of
1.203 V at ff_cold with 120 squares (Crossings, "Start-up with a defined
injector").

## The injector's return repeated the collapse

With the hysteresis at a third of the trickle, the injector returned after
the collapse above, and the pull-up with it: out1 went back to VDDA each time
and VREF cycled between 0.54 and 0.98 V every 1.25 us at ss_cold. A latch
that kept the pull-up off after the first release started ss_cold in 4.8 us
with 120 squares, but on the 100 us supply ramp releases at VDDA 1.4 to 1.8 V
then left out1 free, and VREF ran to 1.81 V at ss_hot and 1.64 V at ff_hot.
Holding the latch only while the injector conducted cured that, but at tt the
same ramp cycled between release and injection from VDDA 1.55 to 2.4 V, and
ngspice stopped there with "timestep too small" in an npn13G2.
Fix: the hysteresis stays as it was, and the release kick above replaces the
return.

## A release below the loop's supply ran VREF towards VDDA

On the 100 us supply ramp the injector set by rppd, alone or with the kick,
was released at VDDA 1.4 to 1.6 V, below what the loop needs to hold 1.2 V;
when the core came alive, VREF ran to 1.85 V at ss_hot and 1.63 V at ff_hot
before the saturation detector restarted the core. The bare PMOS had passed
the same ramp (1.218 V at ss_hot, 1.215 V at ff_hot) by the path its larger
current took; no row bounded the peak then.
Fix: arming: ns is held low until the injector's resistor drops more than a
threshold, which needs 2.0 to 2.6 V of VDDA over the corners: 1.218 V at
ss_hot and 1.203 V at ff_hot on that ramp.

## Release kick too strong or too slow

A replica of W 2 um against the trickle's device stopped the kick at 18 to
46 uA of common-source current, and VREF reached 1.247 V at ff_cold. The
same replica against half a trickle (L 200 um) with a W 0.5 um stop device,
to load out1 less, reached 1.280 V at ff_cold, and ngspice stopped with
"timestep too small" shortly after the release at ss_rbcs and ff_rwcs.
Fix: a replica of W 4 um against the trickle's device, stopping at 10 to
25 uA: 1.203 V at ff_cold.

## No operating point at ss_hot

The loop bench gave no figure at ss_hot: the plain op after the settled
transient failed with every node at nan, and gmin and source stepping
started from there. The cause is the kit's npn13G2 in ngspice: with
hbt_wcs, between about 106 and 125 C, Newton never converges from the
junction voltages that ngspice's VBIC takes at the start of an op, even for
one device with every terminal on a source; the collector current flips
between +0.33 uA and -405 uA on alternate iterations, in the model's
quasi-saturation branch (the cycle goes with rci=0, vo=0 or hrcf=1 in a copy
of the card). With the nodesets the node voltages are already right, but the
solve never counts as converged. Tolerances, gmin, gshunt and bypass did
not change it; `optran 0` got through in fast mode but not in low power.
Fix: every npn13G2 starts the op off (`alter @q...[off]=1`, a starting guess
that leaves the solution as it is), each mode settles in a transient of its
own, and nodesets go only on nets that the mode drives (in low power a node
between the switches of Cc_lp's gate logic floats). The loop bench now gives figures at every corner.

## Start-up drove the npn devices past 1.5 V of VCE

From a 1 us supply ramp and on every enable edge with VDDA at 3.6 V, the
collectors of Q1, Q2 and the PTAT leg's Q3 rose to about 2 V while their
emitters sat at 0.04 to 0.4 V. The start-up bench's vce_max_v was 1.813 V
at tt, 1.834 V at ss_cold, 1.639 V at ss_hot and 1.675 V at ff_hot, and a
scratch run of an enable pulse gave 1.91 V at the ff_cold crossing. The
100 us ramp stayed below 1.2 V. Cause: until the release, xmvc charged
vcas's 4 pF at about 10 V/us into trabrok_cbias's diode stack, which is
sized for 4.6 uA, so vcas ran to 2.9 to 3.0 V and the cascodes' sources
followed it; nothing referred that charge to VB or to the emitters.
Fix: while the core is off, a PMOS with its gate on VB (xmvl) takes the
charger's current, so vcas stops one VSG above VB. A second inverter on
the release sense turns that clamp off 90 to 220 ns before the release, and
the charge then runs on into a copy of trabrok_cbias's stack until the
release, so that vcas is at its working value when out1 is freed.
Scratch runs of the bench's cases and of an enable pulse in both modes
(extracted core, startup bench decks): VCE at most 1.328 V at 3.6 V over
the four corners and ff_cold, and a start-up peak of at most 1.225 V. The
clamp was first drawn at W 6 um, L 2 um; its gate on VB then took 1.4 deg
of the fast loop's phase margin (61.3 deg at ff_hot, 5 pF), and at
W 1.5 um, L 0.5 um it takes 0.1 deg.

The attempts before it, each in the same scratch runs:
- The VB clamp alone (W 6 um, L 2 um). VCE stayed at 1.36 V, but at 110 C
  and on the 100 us ramp vcas sat 0.3 to 0.5 V below its working value at
  the release. Its rise afterwards, driven by the bias stack's 4.6 uA, drew
  c2's 3 pF (Cc, Cc_lp and the collectors) out of out1 through the cascode,
  and VREF peaked at 1.247 V at ss, 110 C, 3.0 V (1.257 V with the clamp at
  W 8 um, 1.269 V at W 10 um, L 1 um). A narrower clamp lifts VCE instead:
  1.43 V at W 3 um at ss, 0 C.
- A copy of the stack at ten times its size as the only bound: vcas sat
  0.35 V low at the release, since the charger's current is not ten times
  the stack's, and VREF peaked at up to 1.260 V.
- A bound referred to Q1's emitter (an NMOS diode and a PMOS with its gate
  on e1, through a new port of the core): VCE 1.5 to 1.7 V at 0 C.
- The charger left on until run, at full or at a few microamperes: vcas
  reached its working value only after out1 was freed, and VREF peaked at
  up to 1.34 V.
- A 2.7 pF capacitor switched onto Q1's collector until run, to balance
  c2's charge through the mirror: 1.234 V, as vcas kept rising after run.
- A release at twice the sense current: 1.245 V.
- vcas held at its working value from the start (an ideal source, in a
  scratch deck only): with no current the collectors float near 1.5 V and
  VREF's rise lifts them through the Miller and base-collector capacitances,
  VCE 1.65 to 2.0 V. The charge has to follow VB until the core conducts.

Left as it was: on the 100 us ramp at 110 C, after the release, the PTAT
leg's collector dips up to 0.35 V below VB and Q1's up to 0.12 V while the
cascode bias settles (ff, 3.0 and 3.6 V; 0.33 and 0.10 V before this
change). Before the release every collector stays 0.06 V or more above VB.

## Whole-circuit run stalled at the clock buffer's input

With the start-up's new timing, the top bench at ff_hot stopped with
"timestep too small" at fclk, the RC node between the clock source and its
kit buffer, on the clock edge at 3.15 us (CI run of db9fb65), where the
other corners ran. chgtol had moved this stall aside before, and at
chgtol 5e-14 or 2e-13 the run went through, so the failure sits on a knife
edge of the step control rather than in the circuit.
Fix: abstol 1e-11 in the top bench. Every corner runs, and the kick's
recovery is within 0.004 ns of the runs with the default abstol at tt,
ss_cold and ss_hot.

## The model's built-in set was an older circuit's

model/trabrok.sv without a parameter file, as it ships, recovered from the
fast kick in 147.2 ns and from the low-power kick in 440.9 ns at tt, where
the transistors take 67.0 and 96.7 ns: 355.9% off (model bench on its
built-in set, `signoff sim signoff/trabrok.toml model --corner tt` on
c2c3a17; extracted core with the schematic second stage).
Cause: the built-in poles were the fit of commit 5072742, and start-up and
glitch constants came from the startup and mode benches of commit 9f17221.
The compensation changed after that (the Miller capacitors into c2, Cc
0.45 pF, the vcas bypass), and the set was never typed again. The model
bench always passes its fresh parameter file, so no CI run used the set.
Fix: the model bench fits start-up and glitch at its corner too, into its
parameter file; benches/model_builtin.py types the file of the run at tt
into the model; and the model bench runs the model once on its built-in set
against the same transistor kicks, held to 25% at tt by the row
model_builtin.
