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
