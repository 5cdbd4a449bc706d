Design review
=============

The plan was reviewed twice before circuit work, by reading it against the specification and the
locked limits and by working concrete cases. Neither review simulated a circuit. The first review's
findings are R1 to R9, the second review's cases are S1 to S4. A third review read the
transistor-level filter at commit 9325a00 and reran some of its testbenches outside the project;
its findings are L1 to L4. Work on the behavioural model, which fits block testbenches at every
corner, found M1 to M3 in the circuit and its testbenches. A fourth review ran the filter with the
first drawn integrator (commit 96a4b99) whole on a clean clone, read its netlists, extraction and
layout, and ran copies of the extraction with chosen wiring capacitors edited through the hd3
testbench at ss_cold; its findings are N1 to N7. A fifth review read the plan for drawing the
second integrator, the bias and the clock generator against the kit's generators, the CI budget and
the crossings record; its findings are P1 to P7. A run of the whole filter from zero supply with
the clock running found Q1. Each row gives the failing case, its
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
     - offset row, 30 mismatch samples (the pair became 200/0.35 um, 70 um2, for tail headroom, and
       300/0.35 um when the OTA was widened for noise)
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
     - Phase 1 is while clk is high. The sampler connects from 1 ns after the clk rising edge
       until its falling edge. p2e falls 1.24 ns after that edge at ss_cold (t_rise_p2off_ns), so
       there it connects during the transfer, as in every filter bench.
     - clocks bench (t_rise_p2off_ns), filter benches' sampler timing
   * - L1
     - The noise estimate took the integrated .noise of each held OTA's output as a white sample.
       Most of that noise lies above 100 MHz and never reaches a capacitor behind its switch, and in
       the transfer phase only the charge left on the switched capacitors stays on CA or CB. The
       estimate read 422 uV at tt. Counted correctly the landed circuit was at 120 uV at tt but
       141 uV at ff_hot, over the 140 uV that the stretch dynamic range needs, with the OTAs'
       folding sinks the largest source (excess-noise factor about 5).
     - high
     - The noise testbench takes .noise of the differential voltage across each sampling capacitor
       and the output sampler at the end of phase 1, and of each integrator's switched-capacitor
       charge at the end of phase 2, with the covariance of the three readers of int2's output.
       Flicker noise enters in band through each OTA's own gain. The OTA is 1.5 times wider at the
       same bias, with 0.5 pF across its outputs.
     - noise testbench at every corner (row noise), tests/noise.test (path gains against an
       independent sum, kT/C, correlated output, flicker gains, malformed input)
   * - L2
     - HD3 at ss_cold was -60.08 dBc against -60 dBc. The top-plate transmission gates of C1, C3,
       C4 and C6 had a dead zone just above vcm at 1.62 V and -40 C (0.15 to 1.0 kohm over the
       signal), so the common-mode current and the wide switch's charge at the end of phase 1 left
       signal-dependent errors on the two sides.
     - high
     - The lvt pmos of every top-plate gate is six times its nmos, which keeps the gate between 0.18
       and 0.47 kohm from 0.55 V to 1.0 V at ss_cold.
     - hd3 testbench at every corner (row hd3), with the first integrator extracted; the
       experiments are in the failure note on HD3 at ss_cold
   * - L3
     - Phase 2 at ss_cold with code 11 kept 26.047 ns against 26 ns, and drawing adds wire to every
       phase line.
     - medium
     - p2 rises straight from the phase-2 start, the non-overlap chain starts from p2b, the
       phase-1 early path is faster and the gap units are smaller (code 11 is 1.32 ns at tt).
       Phase 2 is now 26.72 ns at ss_cold.
     - clocks testbench at every corner (rows clk_phase2, clk_nonoverlap, clk_p1_lag, clk_p2_lag,
       clk_gap_order); the clocks testbench's line loads against the extracted first integrator
   * - L4
     - The hd3 figure at tt moved with the time step (-75.9, -92.4 and -97.2 dBc at 1, 0.5 and
       0.25 ns), so it was a numerical floor, and the model's agreement needs a converged
       transistor figure.
     - medium
     - The cause was the sampling instant, not the step. The testbench read the output in the
       middle of the clk falling edge, where the ADC sampler opens and the output carries its
       glitch. It now samples 0.2 ns before that edge, while the output is held. The time-step
       study at every corner is recorded in the README and in the failure note on HD3 at ss_cold,
       and the README says which figures are floors.
     - hd3 runs at 1, 0.5 and 0.25 ns outside CI, recorded in the README
   * - M1
     - The bias's Vgs/R loop, which sets vbclk, held still with its start-up device on at ss_cold
       and -40 C: 78 uA in the clock reference in place of 9.6 uA after a 100 us ramp, and gaps
       of 0.3 to 0.6 ns. The startup testbench judged only the beta multiplier's current.
     - high
     - The start-up kick MS6 is 0.42/8 um, weaker than the loop's own current. The startup
       testbench writes both currents' operating points and judges both.
     - startup testbench at every corner and both temperature ends (row startup); the switch fit
       stops when the gap does not follow the code (doc/failures/bias_second_state.md)
   * - M2
     - The clocks testbench drove its four generators from one 100 ohm clock resistor and one
       vbclk, which read the code-11 gap at tt as 1.33 ns against 1.69 ns with one generator as in
       the filter, and hid a p1 lag of 0.494 ns at ff, 85 C, 1.98 V with high passives.
     - medium
     - Each generator has its own clock resistor and bias cell, and the p1-lag stage d2 of
       bq_clkgen is 0.55 um long in place of 0.5 um.
     - clocks testbench at every corner (rows clk_*), make crossings
   * - M3
     - At tt the third harmonic (-90.6 dBc) is made by the ADC sampler opening with the clk falling
       edge, about 2.3 ns before the bottom-plate switches of C4 and C6 open, and not by the split
       switches: -101.5 dBc without the sampler and -102.2 dBc with it opening 3 ns earlier.
     - low
     - None in the circuit, since the row holds by 30 dB at tt; the sampler's timing is the
       interface's. The model takes the errors of C3, C4 and C6 from the held integrators with the
       sampler, and the datasheet and README state the cause.
     - model testbench (rows model_hd3, sndr); doc/failures/model_hd3_tt.md
   * - N1
     - At ff, 85 C, 1.62 V with low resistors and capacitors the OTA's output stack left saturation
       over vcm +/- 0.25 V (PMOS cascode -119 mV, NMOS cascode -31 mV) and the second integrator
       settled to 0.262%. The two PMOS devices' margins summed to 32 mV there, so no cascode bias
       or vcm alone could pass every corner.
     - high
     - PMOS sources and cascodes at half the current density (600/2 and 960/1.5 um), vbpc from an
       lvt replica at the cascode's density above a res_high_po that carries the beta multiplier's
       current, so the sources' drain-source voltage tracks their saturation voltage, and vbnc from
       a replica on a vdda divider, which makes the low-side margins equal.
     - ota_window testbench at every corner at 1.62 and 1.98 V (row ota_saturation, at least
       30 mV); make crossings (doc/runs/crossings.csv); planted fault ota_cascode_bias
   * - N2
     - The drawn first integrator was a strip whose script shared track rows among nets by their
       spans. Its summing nodes carried 0.43 pF, its outputs 0.7 pF, its p/n pairs differed by up to
       36%, and 228 fF between the clock lines and other nets cost 7 dB of HD3 at ss_cold.
     - high
     - Redrawn as mirror images about one axis: the array in the middle with a dummy ring, the OTA
       and its common-mode loop one cell (layout/bq_ota.tcl) above it with the input pair a
       cross-coupled quad on the axis, the switches at the array's edge, the clock lines on their
       own side with supply lines between them and the plates and bias lines. Every wire is placed
       by the scripts. The outputs, C1's bottom plates' clock coupling and p1 against p1b stay over
       their budgets by what the devices themselves bring (layout/README.md).
     - make wiring (tests/wiring.test); hd3 testbench at every corner with the first integrator
       extracted, and at ss_cold as schematic (README); lvs with the planted fault
       crossed_c1_switches
   * - N3
     - With the first integrator's extracted clock wiring counted again for a drawn second
       integrator, phase 2 at ss_cold with code 11 was 25.956 ns against 26 ns.
     - high
     - The clocks testbench loads every line with the first integrator's extracted wiring twice.
       bq_clkgen's gates that start phase 2, and those that end phase 1 at its input, are skewed
       toward those edges, and the redrawn integrator halves the wiring; phase 2 is 26.54 ns at
       ss_cold.
     - clocks testbench at every corner (rows clk_phase2, clk_nonoverlap, clk_p1_lag), make
       crossings (doc/failures/bq_clkgen_phase2_margin.md)
   * - N4
     - The integrators' settle rows run a testbench that also runs bq_bias and bq_clkgen, so in
       kind analog they cannot be signed off until those are drawn.
     - high
     - Not fixed yet. bq_bias and bq_clkgen are to be drawn by short scripts of their own, with
       configurations of their own.
     - signoff/pending (bq_int1:spec:settle_int1, with its figures)
   * - N5
     - The held loop and noise testbenches break the loop and hold nodes inside the integrators,
       which the extracted cell does not offer.
     - high
     - They keep the leaf schematics with the drawn integrator's extracted capacitance lumped on
       the nets that it reaches, recomputed from the redrawn integrator (242 fF across CA, 82 fF on
       each summing node, 326 and 328 fF on the outputs, 108 fF on cmc), as is the model's held
       fixture.
     - loop and noise testbenches (rows loop_hold, loop_saturation, noise_hold, noise_saturation)
   * - N6
     - Running the block configuration after bluquad.toml would take CI past 30 minutes.
     - medium
     - make test runs signoff/bq_int1.toml beside signoff/bluquad.toml and prints its log after.
       The block's settle testbench (benches/settle_int1.sp) leaves out the second integrator's
       stretched run, and the model testbench runs the transistors' hd3 beside its fits.
     - CI wall and CPU time, recorded in the README (24.2 minutes and 134.9 CPU-minutes on
       8 cores, clean-clone run of commit 1c11ccf)
   * - N7
     - The model missed its agreement at tt by 3.65 dB after three attempts and was 13.7 dB off at
       ss_cold.
     - medium
     - The gain curves and what the running filter does to every capacitor's error come from the
       filter with the drawn integrator over a slow full-scale cycle (model/ramp.sp), and every
       error is a table in the signal.
     - model testbench (row model_hd3), make model (doc/runs/model.csv,
       doc/failures/model_hd3_tt.md)
   * - P1
     - The startup testbench read its currents from device vectors that extraction renumbers, and
       loaded the bias lines with OTA schematics that the bias's own configuration does not list.
     - high
     - The testbench reads its currents through copies of RB and RV driven from the nets rb and vg,
       which keep their names, and loads each bias line with both integrators' extracted wiring
       (build/extracted/bias_loads.spice, written by make extracted). The configurations follow
       the plan's Sign-off table, and the clocks testbench and the clk rows moved to
       bq_clkgen.toml.
     - startup testbench in signoff/bq_bias.toml (row startup_bias at three corners, extracted
       bias); clocks testbench in signoff/bq_clkgen.toml (clk rows and clk_phase2_cold)
   * - P2
     - Four drawn blocks and four block configurations break the CI budget.
     - high
     - make test runs bluquad.toml in one job and the four block configurations one after another
       in a second. The settle fixture's time before the step was measured against the common
       modes with every block drawn: the outputs' common modes come within 1.5 mV of their value
       at 3.6 us at tt and ss_cold, and within 6.1 mV at ff_hot, only at 3.0 us, 2 us after reset
       ends, because the common-mode loops follow vcm as it settles; 250 ns earlier they are still
       5 to 7 mV off at ss_cold and ff_hot. The 3.05 us stays.
     - CI wall and CPU time and each testbench's CPU time, recorded in the README from the
       clean-clone run
   * - P3
     - The clock generator's gap capacitors were smaller than the kit's MIM generator draws, and
       drawing them would take phase 2's margin.
     - high
     - The four gap capacitors are equal 2 by 2 um units, and the code 11 gap is taken back with
       starving current. Drawing showed wiring 4 to 20 times the estimates, so the lag and
       non-overlap chains were shortened once drawn (doc/failures/bq_clkgen_drawn_wiring.md).
     - clocks testbench in signoff/bq_clkgen.toml with the generator extracted (clk_phase2_cold
       at ss_cold, clk_nonoverlap, clk_p1_lag and clk_p2_lag at ff_hot)
   * - P4
     - Drawn divider segments would move vcm and vcmi by several mV, which LVS cannot see.
     - medium
     - Every divider arm is a count of identical res_high_po units (vcm's 1.41 by 0.84 um, 11 and
       10; vcmi's 0.35 by 4.22 um, 35 and 2), RB is one segment, and exactly those units are
       drawn, so the model's head resistance cancels in each ratio.
     - startup testbench prints vcm_mv and vcmi_mv; drawn against schematic in layout/README.md
       (equal to the printed digits at three corners)
   * - P5
     - The bias's decoupling capacitors were larger than the kit's MIM generator draws.
     - medium
     - Six 30 by 30 um MIM units on each of vcm and vcmi, 10.94 pF at tt.
     - lvs of bq_bias (signoff/bq_bias.toml)
   * - P6
     - HD3 at the crossing ss, -40 C, 1.62 V with low resistors and capacitors had 6 dB of margin
       and fell little with level.
     - high
     - Measured capacitor by capacitor: the wide bottom-plate switch's channel charge partly leaves
       through the top-plate gate, whose resistance follows the signal at low supply and cold.
       Both devices of the split switch are halved, to 2 and 0.75 um
       (doc/failures/hd3_low_supply_cold.md).
     - make crossings (hd3 at the four crossings, doc/runs/crossings.csv); hd3 row at three
       corners
   * - P7
     - make model stopped at ff_hot, where the first integrator's fitted time constant was 0.45 of
       its estimate.
     - medium
     - The first integrator's phase-2 loop overshoots at ff_hot (0.85%), and the single-exponential
       fit read the fall into the zero crossing. The fit's band now ends at five times the
       overshoot (doc/failures/ota_fit_time_constant.md); the check's band stays at 0.5 to 2.
     - make model at tt, ss_cold and ff_hot (doc/runs/model.csv); tests/otafit.test
   * - Q1
     - Released 1 us after the supply ramp, rst_n left the filter latched at ss_cold: the OTAs'
       bias lines settle 7 us after the bias current.
     - high
     - rst_n held low 10 us after power-up.
     - powerup testbench, row powerup_passband
