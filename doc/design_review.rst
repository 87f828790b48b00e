Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Each finding below was worked as a concrete case, and the plan carries its fix. A second
review of the plan added R1 and R2. The last column gives what the covering run printed at tt
(3.3 V, 27 C) on the schematic: the stage, start-up, loop, noise, comparator and offset figures
are from `signoff run` in .ci/run, the decode figures from its block testbench run by hand, and
the upper threshold at ff_hot from one `signoff sim` run with 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run
     - At tt
   * - O1
     - The residue switches opened on the edge that also makes the next stage's p1e, so a +1 V
       residue lost 65 to 90 mV of charge injection before it was sampled.
     - high
     - Early and late copies of both phases. The residue switches open on p2d, after p2e. The
       output reset closes at least 1.0 ns after p2d falls. The stage is loaded by a half-size
       next stage with its own phase buffers and read at that load's p1e.
     - stage, every corner
     - p2d falls 0.38 ns after the load's p1e, reset 1.79 ns after p2d, residue error 1.33 mV
   * - O2
     - At vcmi = 1.25 V the tail node sat 0.14 to 0.22 V high at ss_cold, against about 0.25 V
       needed.
     - medium
     - vcmi = 1.40 V, top-plate switch widened.
     - ota_ac, saturation margins
     - tail 0.39 V, input pair 0.20 V, nmos cascode 0.54 V of margin
   * - O3
     - In the amplify configuration the summing nodes and the CMFB node have no DC path, so the
       operating point of the loop benches is dead.
     - medium
     - Bench-only 1 Gohm paths to vcmi and vcmfb_ref, node voltages printed first.
     - ota_ac, noise
     - summing nodes 1.400 V, CMFB node equal to vcmfb_ref (0.787 V)
   * - L1
     - The SC-CMFB kept the other range's charge after a RANGE change and started up in about
       31 cycles against 32.
     - medium
     - Outputs reset to vcmo and the CMFB node to vcmfb_ref in p1, from a replica.
     - startup, every corner
     - 7 cycles after the ramp at 40 MS/s, 6 at 10 MS/s, 2 after RANGE 1 to 0, 1 after 0 to 1
   * - L2
     - An unresolved or powered-up comparator pair could hold the old code or close two
       references at once.
     - medium
     - Latches cleared to the D = 0 state while p1e is high, every other state decodes to 0,
       one-hot break-before-make enables.
     - stage (codes within 1 mV of both thresholds), startup (row one_reference), decode
       testbench
     - no reference overlap at tt (0 ns) in all three, held code errors 0. At ss_hot the
       start-up bench reads a 0.91 ns overlap at vdd = 1.2 V during the ramp (open).
   * - L3
     - The comparator is slowest at ss_hot, where decision and decode took 1.25 to 1.3 ns.
     - medium
     - Size at ss_hot, decision and decode within 1.0 ns at every corner.
     - comparator (decision at 1 mV), decode testbench
     - decision 0.48 ns (0.670 ns at ss_hot, above the 0.6 ns target), late decision to enable
       1.26 ns (open)
   * - L4
     - ff_hot runs 3.6 V across devices rated 3.3 V.
     - medium
     - The stage bench prints the largest VDS and VGS. Each device above 3.3 V is stacked or named
       in the datasheet.
     - stage at ff_hot
     - vds_max 3.70 V and vgs_max 3.67 V from edge overshoot on the comparator latch output
       (open)
   * - L5
     - The phases added up to 24 ns, not 25 ns.
     - low
     - 12.0 ns phases with 0.5 ns gaps at 50 %.
     - stage
     - 12.00 ns and 12.00 ns, gaps 0.50 ns
   * - B1
     - A 10 mV systematic plus 40 mV 3 sigma left the 30-sample estimate above 60 mV 7.7 % of the
       time.
     - medium
     - Design for a true 3 sigma of 30 mV and a systematic of 10 mV or less.
     - comparator, 30 samples, every corner
     - upper 59.1 mV (65.6 mV in one run at ff_hot), lower -51.7 mV. The kit's length mismatch was
       left out of the plan's figure (open).
   * - B2
     - The residue budget closed at 3.90 of 3.906 mV at ss_hot with the full load.
     - medium
     - 1.0 pF load budget at ss_hot, gm1 of 1.8 mS or more, residue judged at the stage's pins.
     - stage at ss_hot, both ranges
     - time constant 1.09 ns (1.59 ns at ss_hot), residue error 1.33 mV (1.72 mV at ss_hot)
   * - B3
     - About 30 whole-stage transients did not fit a 30-minute CI.
     - medium
     - Each whole-stage bench under 5 CPU minutes at tt, with a 16-code staircase.
     - CPU time in the README
     - stage 3.5 and 4.3 min, startup 4.8 and 4.5 min (40 and 10 MS/s)
   * - B4
     - Bias at 10 MS/s and the switch-driver buffers were not counted in power.
     - low
     - Power table recounted to 2.90 and 0.80 mW.
     - stage, power of each supply
     - 2.69 mW and 0.80 mW
   * - R1
     - The top plates sit at vcmi in p1, so the OTA offset is not stored and appears as Vos/beta
       in the residue. The stage bench ran without mismatch, and the budget had no line for offset
       or random Cs/Cf mismatch.
     - high
     - Offset storage in p1 (auto-zero) is not built. A short stage bench with 30 mismatch samples
       measures the residue error that offset and capacitor mismatch give.
     - offset, 30 samples at tt
     - 18 of 30 samples above 3.906 mV, worst 29.4 mV (open)
   * - R2
     - d1 d0 fell back to 01 in p1, when the comparators are cleared, while the interface promises
       them held until the next p2.
     - medium
     - A latch in the decode follows the code while p2e is high and closes before p1e clears the
       comparators. The correction logic captures d1 d0 on the rise of p1.
     - stage (row held_code, read in the middle of p1), decode testbench
     - held code errors 0 in both
