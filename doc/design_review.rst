Design review
=============

The plan of umbrx was read against its specification before design work started, and each fault below was shown with a failing case. The table keeps the case, its severity, the fix now in the design and the bench or run that covers it. Runs named "signoff run" are ``signoff run signoff/umbrx.toml`` at all five corners, and the figures given for them come from the run that ``.ci/run`` made of commit 2df22fa in a clean clone on 2026-12-21 unless a row names another. Since the LNA core was drawn, that run simulates lna_core from the project's own extraction of its layout and the other blocks from their schematics. Findings R1 to R11 come from the first review of the plan, C1 to C3 from a second reading of the plan and the specification, D1 to D9 from a review of the landed chain and of the plans for its layout, the model and the logic, E1 to E5 and the F-node inductor from a review of the design as built against the specification, before its linearity was reworked, F1 to F5 from a review of the first filter plan, G1 to G5 from a review of the linearity design as landed, and H1 to H5 from a review of the rewritten filter plan.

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
     - wakeup.t_settle_ns with t_lna_p_ns and t_lna_n_ns in the signoff run. With Rb at 1.5 kohm (D5) the extracted LNA settles 342 ns after en_rf at ss_cold (648.5 ns after wake), the slowest corner, under the 350 ns at which the plan adds a switch across Rb, so the switch is not built.
   * - R5
     - major
     - Millimetre-wide PMOS folding sources with 20 uA into their gate line take 200 to 1000 ns after en_rf.
     - The folding sources take 100 uA lines, are built from unit copies of a Vds-matched replica and keep 0.35 V at ss_cold with the LO running.
     - wakeup prints t_mix_fold_p_ns, t_mix_fold_n_ns, t_mix_switch_p_ns, t_mix_switch_n_ns and t_mix_tail_ns at every corner.
   * - R6
     - major
     - The gain budget had no loss at the F nodes, where 0.3 to 0.75 pF passes only 52 to 65 % of the RF current to the quads.
     - A lumped inductor with Q = 8 and a MIM in series between F+ and F- resonates the F-node capacitance, 11 nH at first, 8 nH once the linearity rework added the spiral's own capacitance (Lf below), and 4.5 nH since the switch wells and longer folding sources were added (G2).
     - ``make fnode`` (benches/mixer_fnode.spice) prints the switch-to-gm current ratio at 4.2, 4.5 and 4.8 GHz, averaged over six frozen LO phases: -3.2, -3.6 and -4.0 dB at tt with the 8 nH resonator, the spiral's capacitance and the 72 um switches of the linearity rework (-2.2 to -2.4 dB before it). It has not been rerun since Lf went to 4.5 nH. chain_if50 at every corner in the signoff run.
   * - R7
     - major
     - Headroom was checked at ss_cold only, while the constant-gm bias raises currents at hot corners.
     - The parallel load takes the DC drop off Rl. Headroom is listed at every corner.
     - ``make margins CORNER=...`` over a transient with the LO running and a -30 dBm blocker (E2); chain_if50 at ss_hot and ff_hot in the signoff run; the model bench's stepped-amplitude compression run at every corner, which fails when a switch, the gm pair, a folding source or a buffer source leaves saturation at its top level (60 mV of EMF).
   * - R8
     - major
     - Wake-up with the LO running, a 100 us ramp with the LO running and the planted faults came to 145 to 285 CPU minutes.
     - The LO is static in bias_startup and supply_pd, and in wakeup except 20 ns before en_rf. The circuit faults aim at bias_startup and chain_if250, and the logic fault at logic_bench, none of them at a row with samples.
     - Each bench timed at ss_cold and the whole signoff run timed on 8 cores (design notes): 11 min 28 s and 78.9 CPU minutes with the model, logic and flow benches and three faults, and 12 min 30 s for the whole of ``.ci/run`` on a clean clone; after the linearity rework, with four faults, 18 min 30 s for the signoff run and 18 min 33 s (123.7 CPU minutes) for ``.ci/run`` on a clean clone at eaa7b54; with the filter's benches and five faults, 16 min 1 s (103 CPU minutes) for ``.ci/run`` on a clean clone at 2df22fa. A timed run on 2 cores was not made.
   * - R9
     - minor
     - The sequencer latency, the count length and the cumulative outputs were ambiguous.
     - en_bias 3 to 4 edges after wake, BIAS for exactly cfg_bias_cycles (0 taken as 1), cumulative outputs.
     - wakeup prints t_ready_ns (807 ns after wake at every corner). logic_bench (tb/umbrx_seq_tb.sv) sweeps wake over eight clock phases, writes counts 0, 1, 12 and 63, writes during BIAS, drops wake in every state and resets during RF, and counts every edge in clock cycles: failures = 0 in the signoff run.
   * - R10
     - minor
     - Compression at -22 dBm gives an IIP3 of -12.4 dBm, under the stretch row.
     - Compression target of -21 dBm at tt.
     - model.iip3_dbm at every corner (stretch row iip3_model): -8.57 dBm (ss_hot) to -5.51 dBm (ff_hot) in the signoff run, after the linearity rework (E1) and the gain split. chain_two_tone gives the transistors' own figure.
   * - R11
     - minor
     - Narrow Rm heads give 0.25 dB of I/Q gain sigma. Wide PMOS sources at Vgs = 0 leak about 2.5 nA/um at ff_hot.
     - Rm is 3 um wide. The folding sources are hvt and every source is switched off in power-down.
     - chain_if50.iq_gain_err_db over 30 samples (0.10 dB worst) and supply_pd.idd_ua at ff_hot (0.24 uA) in the signoff run.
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
     - cg_err_if50_db and cg_err_if250_db of the model bench are each the larger of the absolute model-to-transistor differences in I and Q, in dB.
     - tests/test_model_params.py checks the error with the model above and below the transistors in either channel, and a missing or garbled record. model_cg_if50 and model_cg_if250 in the signoff run: 0.11 dB (ff_hot) and 0.27 dB (ss_cold) at worst.
   * - D1
     - critical
     - The layout's parasitics were not budgeted: about 45 fF on inp from Cin's bottom plate, 17 fF on fp and 30 fF on gp. With them in the schematic, S11 read -6.8 dB at ss_cold with 1.08 nH and the noise figure 4.90 dB at ss_hot.
     - The estimates went into the schematic before drawing. M1 and M2 went from 100 fingers of 4 um to 50 fingers of 4.8 um at the same current, which halves the gate capacitance that pulls the input resistance down at the fast corners, and Rf and Rl went to 870 and 640 ohm. With the estimates, S11 read -9.3 dB and the noise figure 4.21 dB at their worst corners (lna_match and lna_noise, signoff sim at each corner).
     - lna_match.s11_max_db and lna_noise.nf_max_db in the signoff run on the extracted core: -7.85 dB (ff_cold, 1.32 nH) and 4.40 dB (ss_hot), with the 5.4 nH load inductors of the linearity rework.
   * - D2
     - critical
     - signoff's own extraction keeps every finger as a device, so the chain would hold about 520 MOSFETs, chain_if50 would run about five times slower and wakeup would pass its time-out.
     - The project's Magic extraction (layout/extract.tcl) merges parallel fingers and keeps every capacitor. umbrx.toml points lna_core's ``extracted`` key at it, and signoff checks that it matches the schematic. Merged and per-finger netlists gave the same noise figure within 0.002 dB at every corner (lna_core_noise).
     - The timed signoff run (design notes): wakeup takes about the same time as on the schematic.
   * - D3
     - major
     - Gate resistance is in neither the device models nor the capacitance-only extraction, and adds a noise factor of about 4 Rg / Rs.
     - Every M1 and M2 gate is contacted at both ends. For 50 fingers of 4.8 um that gives about 2.6 ohm per side, worth 0.14 dB, found by adding that resistor to the schematic in a lna_noise run at ss_hot.
     - lna_noise.nf_max_db on the extracted core, 4.40 dB at ss_hot, stays under 5 dB by more than the estimate. The README gives the estimate beside the figure.
   * - D4
     - major
     - wakeup probed the LNA transistors inside lna_core, which the extraction renumbers, so the bench would stop with an error.
     - spice/lna.spice holds 0 V ammeters in series with each load inductor and with the core's supply, which carries both Rl. Each half is its inductor current plus half the Rl current.
     - wakeup in the signoff run on the extracted core (t_lna_p_ns, t_lna_n_ns).
   * - D5
     - major
     - ready rose 807 ns after wake while the mixer's gate-bias line settled at 862 ns (ss_hot), so the ADC could sample before the chain had settled.
     - The mixer's gate-bias line takes 100 uA from five bias units into a 5 um diode and 6 kohm, five times faster than before, and the LNA gate line Rb went from 3 to 1.5 kohm. wakeup prints ready_margin_ns, held at 0 or more at every corner by the project's own row ready_margin.
     - wakeup.ready_margin_ns in the signoff run on the extracted core: 158 ns at ss_cold, the least over the corners.
   * - D6
     - major
     - Mismatch was run at tt only, while the specification asks for corners and mismatch over 1.62 to 1.98 V and -20 to 85 C.
     - ``make mismatch`` runs chain_if50 with 30 fixed-seed samples at ss_hot and ff_cold, and bias_startup with 30 at ss_cold and ff_hot.
     - make mismatch, recorded in the design notes before the gain split and not rerun since.
   * - D7
     - major
     - lna_stability drove the differential mode only, while the common-mode half circuit closes the same loop through the mixer's shared tail.
     - lna_stability adds the common-mode two-port (both pads driven together, both outputs together) and mu_min is the least of both modes. On the extracted core the common mode read 0.98 at ss_hot, because the gm pair follows its input in common mode and its tail capacitance turns into negative resistance above 14 GHz. 50 ohm poly gate stoppers in the gm pair raise it to 1.13 for 1.1 dB of conversion gain.
     - lna_stability.mu_min (with mu_dm_min and mu_cm_min) in the signoff run on the extracted core: 1.11 at ss_cold.
   * - D8
     - major
     - The model's parameters could not reach the logic testbench or the MCU team, because benches share no results, and the wake-up delay and state currents had no block run.
     - An enable-step block run in the model bench, a parameter set of the logic testbench's own, and ``make model-params`` for the five corner files.
     - The model bench's enable step (benches/model_enable.spice) gives idd_off_a, idd_bias_a, idd_active_a, t_bias_s and t_rf_s at every corner in the signoff run. logic_bench reads its own parameter set, tests/cases/logic_model_params.txt, and checks the model's gain after ready within 0.2 dB. ``make model-params`` writes build/model/umbrx_fe_CORNER.params for the five corners.
   * - D9
     - minor
     - The chain's two-tone IIP3 on transistors is about -20.6 dBm at tt, under the stretch row's -12 dBm, while the conversion gain has about 10 dB of surplus at its worst corner.
     - Recorded by a two-tone run of the transistor chain (``make iip3``). No redesign is planned for it. D1's resize raised the LNA's gain by about 3 dB (lna_gain_min_db of lna_match), which can only lower the figure.
     - ``make iip3`` at tt on the extracted core: -21.3 to -21.6 dBm at -40 and -35 dBm per tone, before the rework. The trade was made later (E1), and the row iip3_two_tone now holds chain_two_tone at -12 dBm or more at every corner.
   * - E1
     - major
     - A -30 dBm tone at 5192.8 MHz lowered the 50 MHz gain from 33.37 to 31.25 dB at tt and from 33.11 to 30.58 dB at ss_cold. The LNA's gain rose above the band, and the gm pair swung 0.22 to 2.33 mA while each F node carried 0.55 mA of switch current, so the quads starved on the blocker's peaks.
     - The gm pair is degenerated between two tail halves, by 280 ohm at first, which gave up 9 dB of gain for about 10 dB of IIP3, and by 590 ohm since the gain split. The LNA's load inductors went from 4 to 5.4 nH to keep the match, and the switch current is 0.76 mA per F node at tt (blocker, isw_op_ma).
     - blocker (project row blocker, at most 1 dB, every corner): 0.06 dB at ss_cold at worst in the signoff run, with at least 0.25 mA of instantaneous switch current left under the blocker (ss_cold, isw_min_ma). chain_two_tone (row iip3_two_tone, at least -12 dBm): -8.73 dBm at ss_hot at worst and -4.79 dBm at ff_hot.
   * - E2
     - minor
     - The gm pair's gate was I x Rbias (1.282 V at ss_cold, 1.655 V at ff_hot) while the F nodes stayed near 1.22 V, so the pair kept 0.119 V of Vds - Vdsat at ff_hot with the LO running and none under the blocker. ``make margins`` solved an operating point with the LO static.
     - The gate line is now a copy of the F-node switch replica plus 0.18 V (100 uA through 1.8 kohm), so it follows the F nodes over the corners. ``make margins`` takes the least Vds - Vdsat of each group over a transient with the LO running and the blocker.
     - ``make margins`` at every corner (design notes): the least margin of any saturated mixer group is 0.10 V (ff_hot, a quad switch on the blocker's peak), and the tail halves and gm pair keep more than that everywhere.
   * - E3
     - minor
     - With en_bias low and en_rf high the macro drew 30.9 uA at ff_hot, 30.3 uA of it in the switch-bias divider that en_rf alone enabled.
     - The bias block makes rf_on, the AND of en_bias and en_rf, and rf_on enables the LNA, the mixer and the buffers.
     - supply_pd prints both power-down states and takes the larger: 0.24 uA at ff_hot (signoff run, row idd_pd).
   * - E4
     - minor
     - wakeup computed the switch current as the negated sum of the folding and gm currents, so its 1 % band was five times too wide. supply_active averaged inside the LO coupling's 10 ns settling, so bb_cm_v read high.
     - The switch current is the folding current minus the gm current, with the PMOS sign checked by tests/test_current_sign.py on known devices. supply_active averages the last 45 LO periods after 50 ns.
     - wakeup at ss_cold: the switch currents settle 545.5 ns after wake, and the chain 648.5 ns after wake (signoff run). supply_active reads bb_cm_v of 1.091 V at ss_cold (``signoff sim`` on 2df22fa, 2026-12-21). ``make test`` runs the sign test.
   * - E5
     - minor
     - The model's I/Q imbalance was a fitting residue (0.005 dB and -0.166 deg at ss_cold against 0.008 dB and 0.012 deg on transistors) and carried no mismatch, while mismatch reaches 0.16 dB and 0.58 deg.
     - The model bench runs the mixer with its buffers at eight fixed seeds and writes the sigmas of the I/Q gain and phase errors into the parameter file. Each model instance draws its errors once from its seed. The nominal imbalance is fitted to the bench's own chain_if50 run.
     - model bench, project rows model_iq_gain and model_iq_phase (at most 0.05 dB and 0.1 deg): below 1e-6 dB and 2e-5 deg in the signoff run, with sigmas of 0.021 to 0.048 dB and 0.039 to 0.094 deg over the corners.
   * - Lf
     - minor
     - The F-node inductor is a lumped 11 nH with Q = 8, and no kit device stands behind it.
     - The schematic carries the estimated capacitance of a drawn spiral (50 fF from each end to the substrate, 30 fF across). The inductor went to 8 nH to resonate with it, and later to 4.5 nH (G2). No spiral is drawn yet (signoff/pending, drawn_cells).
     - Every chain bench in the signoff run includes the spiral's capacitance, so cg_if50 (20.53 dB at worst, ff_hot) is the gain with it. Without the 8 nH resonator the gain at tt was 2.2 dB lower (design notes); that was not rerun at 4.5 nH.
   * - F1
     - critical
     - A Nauta inverter pair at the tuned supply has an IIP3 of about 0.93 V differential peak (0.83 V at ss_cold). Behind 24.3 dB of front-end gain the filter alone would cap the chain near -18 dBm.
     - Full-rail cells with smaller swings inside the ladder, and the gain split, which degenerates the gm pair by 590 ohm so the front end gives less gain ahead of the filter.
     - filter_two_tone (project row filter_iip3, at least 2.5 V at node 1): 1.62 V at ff_hot to 2.77 V at ss_cold in the signoff run, missed and listed in signoff/pending. chain_two_tone holds the front end at -8.73 dBm at worst. The chain with the filter is not simulated in CI.
   * - F2
     - major
     - A gm near 0.25 mS, as first planned, dips the pass band by 4 dB and puts the -0.5 dB edge at 143 MHz. At 0.49 mS, eleven cells a channel draw 2.3 to 2.8 mA.
     - The last node drives the buffer's gate through a 2 pF coupling capacitor instead of the ADC's 0.5 pF, and the cell count is held to the filter's current budget (H1).
     - filter_trim (flatness_db and edge_err_pct at the picked code, every corner): 0.34 dB and 2.56 % at worst. filter_supply at tt: 2.34 mA. Both from the signoff run.
   * - F3
     - major
     - The inverters' trip point at the tuned supply (0.60 to 0.72 V) lies far below the followers' 1.02 to 1.13 V, and 0.12 V off the trip changes the first cell's gm by 0.57 to 1.8 times.
     - The filter reads node 1 through coupling capacitors, with its input gates biased from a replica of the input cell.
     - filter_trim, filter_two_tone and filter_noise at every corner, driven at node 1 from the mixer's Rm and Cm (benches/filter_fixture.spice), in the signoff run.
   * - F4
     - major
     - A continuous switched-capacitor tuning loop leaves 70 mV of 48 MHz sawtooth when it settles before ready, and a stopped clock pulls the band edge to about 17 MHz.
     - A sampled calibration that holds its code.
     - Not built. The calibration is on signoff/pending (channel_filter); filter_trim picks the code by a search in the bench.
   * - F5
     - major
     - About 300 more transistors would make the long benches three to four times slower and push wakeup past its time-out.
     - The filter is signed off as a block on its own benches, and wakeup's time-out is 30 minutes (G4).
     - .ci/run on a clean clone at 2df22fa: 16 min 1 s on 8 cores. The chain benches with the filter inserted (``make chain-filter``) are outside CI and have no recorded time.
   * - G1
     - minor
     - chain_if250 measured from 20 to 28 ns, before the bias lines settle, and the model's 250 MHz run and the blocker's reference run did the same.
     - chain_if250, the model's 250 MHz run and the blocker's runs settle 60 ns before their window, and the measurement fails a record whose window starts earlier.
     - cg_if250 and model_cg_if250 at every corner in the signoff run; tests/test_measure.py (a record measured before 60 ns fails, in chain and blocker records).
   * - G2
     - minor
     - The F-node wire loads held less than the n-wells of the switches on each F node and Cfs's bottom plate, which costs up to 0.65 dB of F-node transfer. mixer_fnode fed imix with 20 uA against 100 uA in the chain.
     - The switch wells sit on their F nodes in the schematic, Cfs's bottom plate is on fn, Lf is 4.5 nH, and mixer_fnode feeds imix with 100 uA.
     - ``make fnode`` (not rerun at 4.5 nH) and chain_if50 at ff_hot in the signoff run (20.53 dB).
   * - G3
     - minor
     - The folding-source replica sat 26 to 73 mV above F with the LO running, so the switch current rose 9 to 20 % when the LO started, and the IIP3 margin rested on it.
     - Folding sources of 0.3 um, so the LO moves the switch current half as much, with the replica widened to the F level with the LO running.
     - ``make fold`` (fold_replica.spice, with and without the LO) and ``make lo-low`` (blocker and chain_two_tone with the LO 20 % low). Neither run is recorded in the design notes.
   * - G4
     - minor
     - wakeup's time-out was 20 minutes against 564 s at ss_cold, and no signoff run on 2 cores was recorded.
     - wakeup has 30 minutes.
     - signoff/umbrx.toml (wakeup, minutes = 30). A timed run on 2 cores has not been made.
   * - G5
     - minor
     - Under the blocker at ss_hot the bias block's imix sources (M7) kept 0.056 V of Vds - Vdsat, and the self-cascode sinks read negative margins in ``make margins`` without a word that this is intended.
     - ``make margins`` names the groups whose negative margin is intended and checks a bound of 0.15 V on M7.
     - ``make margins-all`` (every corner, both blocker frequencies) and tests/test_margins.py. The run is not recorded in the design notes.
   * - H1
     - critical
     - 20.27 mA of chain plus 2.5 mA of filter, less 0.6 mA from the buffers, came to 22.17 mA, over the 22 mA limit.
     - The filter takes at most 2.6 mA at tt, and the chain gave back current in the gain split.
     - supply_active at tt: 18.81 mA, and filter_supply at tt (project row, at most 2.6 mA): 2.34 mA, both in the signoff run. supply_active with the filter inserted is not run.
   * - H2
     - critical
     - Rm as the ladder's source termination does not follow the code, so node 1 halves when doubly terminated, and the ripple reaches 2.2 to 3.1 dB when singly terminated.
     - Node 1 keeps Rm and Cm and is read by an input transconductor through coupling capacitors, node 5 is terminated by a gm cell, and the fixed node capacitors are predistorted for the mixer pole.
     - filter_trim at every corner, driven at node 1 from the mixer's Rm and Cm: flatness 0.34 dB and edge error 2.56 % at worst, rejection at 700 MHz 48.7 dB at worst (signoff run).
   * - H3
     - critical
     - A replica integrating for one 48 MHz cycle sees 13 to 22 mV against 3.19 mV of inverter mismatch, so the edge errs by 15 to 25 % sigma, enough to miss the 250 MHz gain limit.
     - A scaled replica with at least 0.2 V of drive and two integrations of opposite sign a bit.
     - Not built. The calibration is on signoff/pending (channel_filter).
   * - H4
     - major
     - Without Q tuning each node loses 4.05 gds, and the ladder droops 0.69 to 0.95 dB at 250 MHz at the ideal code.
     - Each node's damping is set by a cross inverter or a resistor across it, which evens its Q over the corners, and the fixed node capacitors are predistorted for the rest.
     - filter_trim (project row filter_flatness, at most 0.5 dB from 1 to 250 MHz, every corner): 0.34 dB at ff_cold at worst (signoff run).
   * - H5
     - major
     - At L = 1 um a node's own capacitance exceeds what the ladder needs at ss_cold and ss_hot before wiring and the bank, so no code is left.
     - Unit cells of L = 0.7 um, so each node's own capacitance stays under 0.9 of its need and leaves room for the bank.
     - filter_trim (project row filter_code_margin, at least 2 codes beyond the picked one): 3 at ss_cold, ss_hot and ff_cold (signoff run). A per-node capacitance figure is not printed.
