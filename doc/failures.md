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
an equilibrium. DC and AC benches take their operating point from a transient
from zero (`optran`) and check that VREF lies within 40 mV of 1.200 V.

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

## AC return ratio disagrees with the transient (open)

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
VREF. Supply rejection is therefore measured by transient; the phase-margin
rows stay open until the bench has an operating point that is not a transient
one.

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
