Design review
=============

The plan of umbrx was read against its specification before design work started, and each fault below was shown with a failing case. The table keeps the case, its severity, the fix now in the design and the bench or run that covers it. Runs named "signoff run" are ``signoff run signoff/umbrx.toml`` on the schematic netlists at all five corners. Findings R1 to R11 come from the first review of the plan, and C1 to C3 from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - critical
     - The LNA gain was budgeted as gm Rl. At match it is Rf/Rs - 1, so a 200 ohm Rf gives only 10 dB and the chain can miss 18 dB.
     - Rf is set from the 4.5 GHz match. The design uses 600 ohm with gm near 68 mS, about 21 dB from port to LNA output.
     - chain_if50.cg_db and chain_if250.cg_db in the signoff run; lna_match prints lna_gain_min_db (port to LNA output, 4.2 to 4.8 GHz) at every corner.
   * - R2
     - critical
     - The NF budget used a short form that needs gm Rs well above 1. At gm Rs = 2.25 the full expression gives 5.0 to 5.7 dB at 85 C and 4.8 GHz.
     - gm Rs near 3.4 (5.5 mA per side at tt) and Rf of 600 ohm, which lowers both the Rf and the M1 terms.
     - lna_noise.nf_max_db in the signoff run, whose log ranks each device's share of the output noise at the worst frequency (at ss_hot: M1 pair 68 %, M2 pair 12 %, Rf pair 11 %).
   * - R3
     - critical
     - With Rl in series with Ll the stage keeps its gain below the band while Cf opens the feedback, and mu falls below 1 from 10 MHz to about 600 MHz.
     - Rl in parallel with Ll and a 2 kohm bleed Rbl on the pad side of Cin.
     - lna_stability.mu_min, 20 points a decade from 10 MHz to 20 GHz, least over 1.08, 1.2 and 1.32 nH, in the signoff run.
   * - R4
     - critical
     - A 20 uA replica and a Miller-multiplied gate capacitance put LNA settling at 1.0 to 2.2 us after en_rf, after ready.
     - Parallel load, Rb of 3 kohm and a replica fed by a dedicated reference line.
     - wakeup.t_settle_ns with t_lna_p_ns and t_lna_n_ns in the signoff run. LNA settling after en_rf is 274 ns at tt but 390 ns at ss_cold, above the 350 ns at which the plan adds a switch across Rb. The wake-up row is met at every corner (697 ns at ss_cold), so the switch is not built yet and stands in signoff/pending.
   * - R5
     - major
     - Millimetre-wide PMOS folding sources with 20 uA into their gate line take 200 to 1000 ns after en_rf.
     - The folding sources take 100 uA lines, are built from unit copies of a Vds-matched replica and keep 0.35 V at ss_cold with the LO running.
     - wakeup prints t_mix_fold_p_ns, t_mix_fold_n_ns, t_mix_switch_p_ns, t_mix_switch_n_ns and t_mix_tail_ns at every corner.
   * - R6
     - major
     - The gain budget had no loss at the F nodes, where 0.3 to 0.75 pF passes only 52 to 65 % of the RF current to the quads.
     - A lumped 11 nH inductor with Q = 8 and a MIM in series between F+ and F- resonates the F-node capacitance.
     - ``make fnode`` (benches/mixer_fnode.spice) prints the switch-to-gm current ratio at 4.2, 4.5 and 4.8 GHz, averaged over six frozen LO phases: -2.2, -2.3 and -2.4 dB at tt. chain_if50 at ss_hot in the signoff run.
   * - R7
     - major
     - Headroom was checked at ss_cold only, while the constant-gm bias raises currents at hot corners.
     - The parallel load takes the DC drop off Rl. Headroom is listed at every corner.
     - ``make margins CORNER=...`` at the operating point with the LO static; chain_if50 at ss_hot and ff_hot in the signoff run. The compression run needs the model and is not built yet.
   * - R8
     - major
     - Wake-up with the LO running, a 100 us ramp with the LO running and the planted faults came to 145 to 285 CPU minutes.
     - The LO is static in bias_startup and supply_pd, and in wakeup except 20 ns before en_rf. The fault aims at bias_startup.
     - Each bench timed at ss_cold and the whole signoff run timed on 8 cores (design notes). A timed run on 2 cores was not made.
   * - R9
     - minor
     - The sequencer latency, the count length and the cumulative outputs were ambiguous.
     - en_bias 3 to 4 edges after wake, BIAS for exactly cfg_bias_cycles (0 taken as 1), cumulative outputs.
     - wakeup prints t_ready_ns (807 ns after wake at every corner). The testbench that sweeps the wake phase, counts 0, 1 and 63 and resets during RF is not built yet.
   * - R10
     - minor
     - Compression at -22 dBm gives an IIP3 of -12.4 dBm, under the stretch row.
     - Compression target of -21 dBm at tt.
     - Needs the model's compression bench, not built yet.
   * - R11
     - minor
     - Narrow Rm heads give 0.25 dB of I/Q gain sigma. Wide PMOS sources at Vgs = 0 leak about 2.5 nA/um at ff_hot.
     - Rm is 3 um wide. The folding sources are hvt and every source is switched off in power-down.
     - chain_if50.iq_gain_err_db over 30 samples (0.15 dB worst) and supply_pd.idd_ua at ff_hot (0.12 uA) in the signoff run.
   * - C1
     - major
     - A bias that never starts could pass wakeup and bias_startup, because the final values came from the same run and a signed error of -100 % passes a lone maximum.
     - Both benches take their final values from a settled active run, held on by force, whose reference current must lie in 15 to 100 uA. Errors are absolute, and a signal outside 1 % at the end of the record fails the bench.
     - tests/test_measure.py (a stuck record and a dead settled run both fail); the planted fault tests/faults/bias_kick_polarity.patch reads 100 % in bias_startup.
   * - C2
     - major
     - Timing only the supply currents and common modes can hide a branch current that is still 1.4 % off, such as the mixer tail under the folding sources.
     - wakeup records every reference line, the LNA halves, the mixer tail, both folding sources, both switch currents and each buffer, and t_settle_ns is the latest of them and of the common modes.
     - wakeup in the signoff run; tests/test_measure.py checks that the latest of two settling times sets the figure, in both orders.
   * - C3
     - major
     - A signed model gain error passes however low the model's gain is.
     - The model's error figures are to be the larger of the absolute model-to-transistor differences in I and Q, in dB.
     - Not built yet: the model and its bench stand in signoff/pending with this rule.
