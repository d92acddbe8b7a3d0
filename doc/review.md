# Review table

Each finding of the architecture's design review, the bench or test that
guards it, and its state. Figures are from the schematic at tt unless stated.

| finding | guarded by | state |
|---|---|---|
| DR1 npn pair mismatch beyond the trim range | accuracy row (benches/trim.sp, 30 mismatch samples at three corners); the trim bench prints the untrimmed error and the chosen code | Q1 = 16 and Q2 = 128 unit instances in one common-centroid array with 54 dummies; see the results table for the accuracy row |
| DR2 right-half-plane zero of the Brokaw first stage | pm_fast and pm_lp rows (benches/loop.sp, double injection at VREF); the loop bench prints the loop's first pole | mirror W 16 um L 1 um with 0.28 V degeneration, no copy on its gate; pm_fast 69.9 deg at 5 pF; at 0 pF the AC return ratio starts at 180 deg and gives no margin (pending) |
| DR3 output pole and second-order settling | kick_fast row at 0 and 5 pF | 93 and 101 ns at tt; other corners not run yet |
| DR4 mode offset | accuracy row (both modes at one code); the mode bench prints the offset | 0.53 mV at tt after the mirror was widened and the low-power sink raised to 50 uA (3.2 mV before) |
| DR5 start-up lock near VDDA | startup row from all-zero (1 us and 100 us ramps, enable edges in both modes), overshoot printed | met at tt (worst 7.0 us, overshoot 1.28 V); a saturation detector restarts the core from the high state |
| DR6 Cc_lp's floating plate on the return to low power | mode bench, plate dragged to VSSA in fast mode | the holder restores the plate (2.66 V before the return); glitch 155 mV on the return, recovered in 2.5 us |
| DR7 CI time of the whole-circuit run | top bench run time | the top bench stops 1.5 us after the kick and does not wait for READY |
