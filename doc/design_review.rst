Design review
=============

The plan was reviewed twice before circuit work, by reading it against the specification and the
locked limits and by working concrete cases. Neither review simulated a circuit. The first review's
findings are R1 to R9, the second review's cases are S1 to S4. Each row gives the failing case, its
severity, the fix, and the bench, row or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - vcm at vdda/2 is 0.81 V at ss_cold, so a full-scale swing with overshoot leaves the OTA's
       output window and the gain collapses on negative peaks.
     - high
     - vcm is placed at the centre of the output window at every corner, and each output must swing
       vcm +/- 0.25 V at ss_cold with every output device saturated.
     - ota_window testbench at every corner, project row ota_saturation (sat_margin_mv at least 0)
   * - R2
     - The hd3 bench drove exactly 0.8 Vppd, and the passband gain is slightly below unity, so the
       level condition hd3_level could never hold.
     - high
     - The hd3 bench drives 0.824 Vppd, full scale plus 0.25 dB.
     - hd3 bench, row hd3_level
   * - R3
     - The CMFB refreshed against vbn while cmc drove a PMOS tail near 1.0 V, so the outputs would
       settle near 1.25 V.
     - high
     - cmc drives a split of the NMOS folding sinks, whose nominal gate voltage is vbn, and reset
       ties cmc to vbn.
     - settle testbench prints outcm1_mv, outcm2_mv, cmc1_mv and cmc2_mv at every corner
   * - R4
     - Code 11's gap grows about 1.5 times at ss_cold with a beta-multiplier bias, the transfer phase
       shrinks to about 23.5 ns and the settling error reaches 0.19%.
     - high
     - The gap and phase overhead are bounded, vbclk comes from a current that does not fall when
       cold, and the phase length is measured.
     - clocks testbench (gap for each code, ph1_ns, ph2_ns) at every corner, project rows clk_*;
       settle testbench at code 11
   * - R5
     - With the clock held, the virtual grounds, cmc and the shorted plates have no DC path, so an
       .op before .ac or .noise can rail the OTA and pass falsely.
     - high
     - Bench-only paths of at least 1 GOhm hold those nodes at the clocked transient's level, and
       the bench fails if an OTA device is out of saturation or a held node is more than 20 mV
       from that level.
     - loop and noise testbenches, project rows loop_hold, loop_saturation, noise_hold and
       noise_saturation
   * - R6
     - An lvt input pair needs 121 um2 a device for the offset budget, which loads the summing node
       and slows settling.
     - high
     - pfet_01v8 input pair of about 35 um2 a device, sized from the offset budget first.
     - offset row, 30 mismatch samples (the pair became 200/0.35 um, 70 um2, for tail headroom)
   * - R7
     - A bias that is within 5% before the slow ramp ends gives a negative start-up time, which
       signoff fails as a lone maximum met only by being negative.
     - medium
     - The figure is the time from the end of the ramp to the last instant outside 5%, and zero if
       there is none.
     - tests/startup.test: currents settling before, at and after the end of the ramp
   * - R8
     - The kT/C budget left out C3, C6 and the hot corner.
     - medium
     - All four sampling capacitors are counted at ff_hot, OTA and reference noise get 100 uV there.
     - noise testbench at ff_hot (the estimate misses there and is listed in signoff/pending)
   * - R9
     - The CI budget counted one run, not the sum over corners, samples and faults.
     - medium
     - The summed CI simulation time is budgeted at 150 CPU-minutes and recorded.
     - CPU time of `signoff run`, recorded in the README
   * - S1
     - A bias stuck at its zero-current state gives a constant leakage, which is its own final
       value, so the start-up time reads zero.
     - high
     - The start-up measurement takes the conducting operating point's current as the reference
       and fails unless the final current is within 5% of it.
     - tests/startup.test: stuck bias and late start must fail; the startup testbench also fails if
       its reference operating point carries under 1 uA
   * - S2
     - No bench fixed the gap code or checked the phases, so code 11 could miss settling and
       swapped gap bits would go unnoticed.
     - high
     - The filter benches run at code 11, and the clocks bench checks every code at every corner
       for gap, order, non-overlap and phase length.
     - clocks bench, project rows clk_*; settle bench at code 11
   * - S3
     - Signed settling and model errors pass a limit that has only a maximum.
     - high
     - err1_pct, err2_pct and hd3_err_db are absolute values.
     - tests/settle.test with errors of either sign; hd3_err_db waits for the model testbench
   * - S4
     - The ADC has only clk and no phase; if its sampler connects before p2e falls, a discharged
       1 pF disturbs the second integrator's transfer.
     - medium
     - Phase 1 is while clk is high. The sampler may connect no earlier than 1 ns after the clk
       rising edge, later than the clocks bench's t_rise_p2off_ns at every corner (0.56 ns at
       ss_cold), and must open by the clk falling edge. The benches drive their sampler at exactly
       those limits.
     - clocks bench (t_rise_p2off_ns), filter benches' sampler timing
