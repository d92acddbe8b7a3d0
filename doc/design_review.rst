Design review
=============

The plan was reviewed a second time by reading it against the trabrok
specification; nothing was simulated in that review. Each case below held for
the plan and was then run on the schematic at tt, one block or bench at a time.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A reference that never starts passes the start-up, kick and
       whole-circuit rows: each times VREF to a band around its own value,
       so VREF stuck at 0 V or near VDDA recovers at once.
     - high
     - The settle measurement takes an expected range; the startup, kick_fast,
       kick_lp, top, mode and seq benches require VREF within 1.160 to
       1.240 V (the untrimmed range) before the edge and at the end. The idd
       and psrr benches replace their figure by a failing value when VREF is
       outside that range. The startup bench includes enable edges in both
       modes.
     - tests/test_settle.py (stuck low, stuck high, ends elsewhere);
       benches startup, top, kick_fast, kick_lp
   * - Drift, kick recovery and phase margin are judged only on the
       schematic, while the specification asks for them on the extracted
       core.
     - high
     - Not built: the core is not drawn yet. signoff/core.toml will run the
       drift, kick_fast, kick_lp and loop benches on the extracted core with
       the schematic second stage, at the locked limits, corners and loads.
     - signoff/pending (extracted-core rows)
   * - Cc_lp switched on its VREF side stays on out1 as a shunt capacitor in
       fast mode and pulls the output pole to 0.8 fu.
     - high
     - Cc_lp is switched on its out1 side; its other plate stays on VREF, and
       while it is out its free plate is held at a replica of out1's
       low-power voltage.
     - kick_fast (schematic: 101 ns at 5 pF at tt, 127.5 ns at ff_hot), mode
   * - Releasing reset with EN = 1 switches the reference off for two clocks,
       because the EN synchroniser resets to 0.
     - high
     - Both EN synchroniser flops reset to 1.
     - the logic bench checks that core_on never falls at reset release with
       EN = 1
