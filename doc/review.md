# Review table

Each finding of the architecture's design review, the bench or test that
guards it, and its state. Figures are from the schematic at tt unless stated.

| finding | guarded by | state |
|---|---|---|
| DR1 npn pair mismatch beyond the trim range | accuracy row (benches/trim.sp, 30 mismatch samples at three corners); the trim bench prints the untrimmed error and the chosen code | Q1 = 16 and Q2 = 128 unit instances in one common-centroid array with 54 dummies; open: the trim bench is unfinished, so no sample has been run |
| DR2 right-half-plane zero of the Brokaw first stage | pm_fast and pm_lp rows (benches/loop.sp, double injection at VREF); the loop bench prints the loop's first pole | mirror W 16 um L 1 um with 0.28 V degeneration, no copy on its gate; open: the AC after ngspice's transient operating point is wrong for npn13G2, so no margin is trusted |
| DR3 output pole and second-order settling | kick_fast row at 0 and 5 pF | met at three corners, worst 127.5 ns (ff_hot, 5 pF) |
| DR4 mode offset | accuracy row (both modes at one code); the mode bench prints the offset | 0.53 mV at tt after the mirror was widened and the low-power sink raised to 50 uA (3.2 mV before) |
| DR5 start-up lock near VDDA | startup row from all-zero (1 us and 100 us ramps, enable edges in both modes), overshoot printed | met at three corners (worst 5.5 us at ss_cold); a saturation detector restarts the core from the high state |
| DR6 Cc_lp's floating plate on the return to low power | rows mode_to_lp and mode_glitch_lp (mode bench, plate dragged to VSSA in fast mode); fault plate_holder_never_on | the holder restores the plate before the return; 135 mV glitch and 2.5 us recovery at tt; with the holder never closing (fault) the glitch is 1646 mV |
| DR7 CI time of the whole-circuit run | top bench run time | open: the top bench stops 0.8 us after the kick and does not wait for READY, but the 0.2 ns step cap that the stdcell netlist needs makes it about 20 minutes a corner, against 5 |
