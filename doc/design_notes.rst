Design notes
============

These notes keep each design failure met while the chain was built, with its cause and the fix, and the run times that set each bench's time-out. A figure that names a deck or ``make`` target comes from that bench in this repository, and "signoff run" means ``signoff run signoff/umbrx.toml``, which simulates the LNA core from its extracted layout and the other blocks from their schematics. The other figures come from block runs made at tt while each block was designed, which are not kept in the repository.

Bias
----

Width-dependent thresholds
   A 20 um, 10-finger NMOS against a 4 um, 2-finger reference gave a 28 % ratio error, because the kit's models pick their bin from the total width. Every mirror ratio in the bias, mixer and LNA replicas is now made of identical units or of fingers of one width.

Sinks off by up to 9 %
   Sinking outputs copied from the resistor branch, or from a plain diode, differed from the sourcing outputs, because the two loop branches see different PMOS Vds and the NMOS output conductance hardly improves with length. A separate PMOS copy now feeds a self-cascode reference, so the lower sink devices sit at the same Vds in the reference and in every output.

Reference mismatch of 13 %
   With M1 at L = 0.5 um the reference current had 13 % sigma over 30 samples. M1 went to L = 3 um and the PMOS mirror to L = 1 um, which gives 4.9 % and leaves M2 0.17 V of Vds - Vdsat at ss_cold.

Start-up that never started
   With the resistor in the diode branch the zero state was stable. Three later start-up circuits stuck at ss_cold: a kick gated by a sense node that followed gn, a kick whose gate sat on gp and turned off before the L = 1 um PMOS conducted, and a latch that drained the kick current away from gn. The kick is now gated by an inverter referenced to gn, so it is strong while the loop is off and exactly off once it runs.

LNA
---

First cut with high noise and a low input resistance
   With Rf = 300 ohm, Rl = 170 ohm and Cin = 2 pF, the LNA read 4.6 to 4.9 dB of noise figure at tt and 57 ohm of differential input resistance. The shunt pad capacitance and the bondwire transform the gate's resistance down, and M1's channel noise is larger in the kit's models than the long-channel estimate. Rf went to 600 ohm, Rl to 350 ohm and Cin to 5 pF, with 5.5 mA per side, which gives 3.5 dB (lna_noise, tt) and 4.6 dB (lna_noise, ss_hot). The gain from the port to the LNA output rose to 21 dB.

Match and noise with the layout's parasitics
   With the layout's estimated loads in the schematic (45 fF on each input from Cin's bottom plate, 17 fF on each Rf-Cf node, 30 fF on each gate), S11 read -6.8 dB at ss_cold with a 1.08 nH bondwire and the noise figure 4.90 dB at ss_hot. The pad and gate capacitances transform the gate's resistance down to about half of the 100 ohm source, and the gm spread of the short-channel M1 over corners (54 to 108 mS) swings the input reactance from capacitive to inductive. More LNA current or larger Rf and Rl moved each figure by tenths of a dB only. M1 and M2 now use 50 fingers of 4.8 um at the same current, with Rf at 870 ohm and Rl at 640 ohm, which gave -9.3 dB and 4.21 dB with the estimates (lna_match and lna_noise, signoff sim at each corner).

LNA gate line
   With Rb at 3 kohm the LNA halves settled 395 ns after en_rf at ss_cold (wakeup), above the 350 ns at which the plan adds a switch across Rb. Rb is now 1.5 kohm, which costs 0.08 dB of noise figure at ss_hot, and the extracted core settles 336 ns after en_rf there.

Noise temperature of the source
   In this ngspice build, the resistor instance parameter temp sets the noise temperature to temp + 300.15 K instead of temp in degrees Celsius. The source resistors are therefore noiseless (noisy=0) and lna_noise adds the source's 290 K noise analytically from the input-referred noise.

Mixer
-----

First cut with 5.5 dB of gain
   The 0.15 um switches' output conductance shunted Rm by about 2.5 dB, the pair and the folding sources loaded the F nodes, and the LO reached the gates at only 0.20 V. The switches went to 0.18 um, the gm pair to 120 um, the LO coupling capacitors to 2 pF, and the F-node inductor was added, which gives 11.8 dB for the mixer alone at tt.

Folding sources short of headroom
   A resistor-tap switch bias left the folding sources 0.27 V at ss_cold, because pfet_01v8 needs about 0.82 V of |Vgs| at 0.18 um and 0.12 V more at ss_cold. The switch gates are now biased from a divider referred to VDD through a switch-copy diode, near 0.27 V at tt, and the folding sources keep 0.35 V at ss_cold.

F-node capacitance
   The F nodes carry 0.33 pF, above the 0.3 pF budget, and the current split lost 3.5 to 4.0 dB without a resonator. The lumped inductor between F+ and F- brings the loss to 2.2 to 2.4 dB (``make fnode``, tt). That was with 11 nH and the first-phase gm pair. The inductor is now 8 nH and carries the spiral's own capacitance (see Linearity).

Gate-bias line after ready
   The gm pair's gate-bias line took 20 uA into a diode and 30 kohm, which charged the two 2 pF coupling capacitors with a time constant near 130 ns. At ss_hot it settled 862 ns after wake, behind ready at 807 ns. The line now takes 100 uA from five bias units into a 5 um diode and 6 kohm, and settles 516 ns after wake at ss_hot (wakeup, signoff sim). Since the linearity redesign the same 100 uA flows through 1.8 kohm into a switch replica, which sets the line 0.18 V above the F-node level (see Linearity).

Common-mode negative resistance
   With the LNA core extracted, lna_stability read a common-mode mu of 0.98 at ss_hot between 14 and 40 GHz. In common mode the gm pair follows its gates into the shared tail, whose capacitance turns into negative resistance at the LNA output, and the layout's 50 fF between M2's drain and source strips takes away what margin the schematic had. A 50 ohm poly stopper in each gm gate raises the least mu to 1.13 (lna_stability, signoff run) for 1.1 dB of conversion gain. The stoppers stay in the degenerated pair, whose tail halves behave the same way in common mode.

Divider current in power-down
   The switch-bias divider drew 22 uA with en low. An enable PMOS now sits at its top. Its enable still came from en_rf alone, so with en_bias low and en_rf high the macro drew 30.9 uA at ff_hot. The bias block now makes rf_on, the AND of en_bias and en_rf, and every RF block takes its enable from rf_on (supply_pd prints both power-down states).

Linearity
---------

The first phase left 12 dB of conversion-gain surplus at its worst corner and a two-tone IIP3 of -21.5 dBm. The mixer's gm pair, driven by the LNA's 23 dB of gain, set both the IIP3 and the loss under a 5 GHz blocker. The figures in this section come from block runs of the chain at each corner made while the mixer was redesigned, with the extracted LNA core, unless a bench is named. Those runs are not kept in the repository.

Where the third-order product came from
   A two-tone run at tt that probed each stage read -52.5 dBc at the LNA output, -30 dBc in the gm pair's drain current and -27 dBc at the baseband with -35 dBm tones. With the gm pair's gates lifted off the LNA and an equal capacitor in their place, the LNA output read -64.7 dBc. The LNA was not the limit. Its output carried the gm pair's nonlinear gate current back through Rf.

Degenerated gm pair
   The tail was split into two halves with 280 ohm of res_high_po between their drains, so no DC flows in the resistor and the pair keeps its headroom. A first cut with 220 ohm, the 48 um switches and the 11 nH resonator raised the two-tone IIP3 to -10.3 dBm at tt for 7.7 dB less gain, but ss_cold read -12.8 dBm. The baseband product then exceeded the gm pair's own by 7 dB, because the quads add their own third-order term when the signal current approaches the DC switch current.

Tail halves at the edge of triode
   More degeneration improved ss_cold but left ss_hot at -11.5 dBm. The tail halves sat at 0.277 V of Vds against 0.278 V of Vdsat there, so their output resistance fell to 460 ohm and shunted the degeneration. The gm gates were biased at the F-node replica, which left the pair 0.8 V of Vds it did not need. A copy of the switch replica (Mrs2) and 1.8 kohm now lift the gate line 0.18 V above the F-node level, and every tail half keeps 0.23 V or more above Vdsat.

Input match after the redesign
   The degenerated pair loads the LNA with less capacitance, so the LNA's gain rose to 25.6 dB and S11 fell to -6.4 dB at ff_cold (lna_match, ``signoff sim``). The load inductors went from 4 to 5.4 nH, which brings S11 back to -8.3 dB at worst. A better match also delivers more of the source's power to the chain, so the IIP3 fell by about 1.7 dB and the gain from the port by about 1.5 dB at every corner.

Switch current at the fast corner
   The constant-gm bias gives the quads 0.52 mA per F node at ss_cold and 1.38 mA at ff_hot. At ff_hot the conversion from the gm current to the baseband current fell to 0.14 against 0.19 at tt, and the gain there was 3 dB lower than elsewhere. A larger LO or wider switches did not help, but less switch current or a higher F node did. The switch-bias divider now puts f_ref 45 % of the way from the switch Vsg to VDD instead of a third, so the F nodes rise with VDD, which gave 0.6 dB of gain and 2.8 dB of IIP3 at ff_hot. The folding sources then keep 0.13 V above Vdsat at the slow corners (``make margins``, operating point). A reference whose current spreads less over the corners would remove this trade.

Switch current under the blocker
   The quads must keep switch current on the peaks of a -30 dBm blocker. The folding sources went from 53 to 57 units and the tail halves from 17.5 to 20 units each, which keeps the switch current near 0.9 mA at tt and raises the pair's gm. The least instantaneous switch current under the blocker is printed by the blocker bench.

Buffer noise after the gain cut
   With 9 dB less gain ahead of them, the buffers' current sources dominated the double-sideband estimate (9.6 dB at tt, 12.1 dB at ff_hot). Each buffer mirrors its 20 uA reference 36 times, so the noise of the replica and of the bias's sink reaches the ADC input. An RC filter (19 kohm, 1 pF) now sits between the replica and the current source. A 39 kohm filter gave 6.2 dB at ff_hot but delayed the buffers' settling to 762 ns after wake at ss_cold, 45 ns before ready, so the smaller resistor was kept. A second switch turns the current source off at once in power-down.

Noise classes of the new devices
   The chain noise estimate sorts the mixer's devices into those ahead of the quads and the rest. The tail halves, the degeneration resistor and the gate-lift devices were first counted on the baseband side, where their low-frequency noise passes the frozen switches. They now belong to the RF side, as the old tail did.

Two-tone record
   With 20 ns of settling the two-tone record held the tail of the AC-coupled bias lines, which read as a third-order product near -65 dBc at -45 dBm, and I and Q disagreed by 14 dB. chain_two_tone now settles for 60 ns, after which both levels and both channels agree within a few tenths of a dB.

F-node resonator and the spiral
   The resonator carries the estimated capacitance of a drawn spiral, 50 fF from each end to the substrate and 30 fF across, and went from 11 to 8 nH to resonate with it. Without the resonator the gain was 2.2 dB lower at tt. An 8 nH differential spiral on met5, 6 um wide with 2 um spacing and six turns, needs an outer diameter of about 190 um by the modified Wheeler formula, or about 0.036 mm2 before its keep-out, two and a half times the LNA core. Its DC resistance of about 16 ohm (met5 at 0.0285 ohm per square) gives a Q near 14 before skin and substrate losses, so the Q of 8 in the schematic is a plausible target but no drawn device stands behind it.

Baseband buffer
---------------

PMOS thresholds
   pfet_01v8 needs 1.25 V of Vsg at L = 0.35 um for 10 uA/um, against 0.91 V at L = 0.15 um. The buffer's current source uses L = 0.2 um, and the follower is an lvt device.

Follower bandwidth
   A 40 um follower gave -1.3 dB and a 670 MHz pole into 0.5 pF. It is now 120 um wide, for -1.0 dB and 1.1 GHz at tt.

LNA core layout
---------------

Gate contacts over the generator's own
   Gate straps that put contacts over the generator's own gate contacts gave 1176 Magic errors ("can't abut or partially overlap between subcells"). The generator contacts alternate gates at alternate ends, so the script now adds contacts only at the ends it leaves open.

Metal under the via
   Met1 drawn exactly the size of each via1 gave 1696 via.5a errors. It now extends 0.05 um past the via along each strip.

Resistors read as generic poly
   LVS saw every resistor as res_generic_po, because the GDS was written after ``drc style drc(full)``, which switches Magic to its DRC output style and drops the high-resistance implant. The script writes the layout before the DRC check.

Junction areas in the merged extraction
   Extracted through the hierarchy, one finger took the junction area of a whole net and the others none, and ngspice multiplies by M again, so a test showed 18 times the drain capacitance. layout/extract.tcl flattens the cell first. The merged and per-finger netlists then gave the same noise figure within 0.002 dB at every corner.

Unconnected gate contacts
   The gate contacts that the generator draws and the design leaves unused (the replica's bottom one, the clamp's and the inverter's) broke the met1 spacing and minimum-area rules. They are padded clear of the strips.

Extraction facts
   Magic counts the met4 over met3 overlap across each MIM's area on top of the capacitor, which adds 230 fF across each Cin and 68 fF across each Cf (about 5 %). It is kept, as signoff's own extraction keeps it. The merged netlist gives M1 and M2 as one device with M=50, so a mismatch sample draws one offset for all 50 fingers and overstates the mismatch between the LNA halves. The I/Q rows do not depend on it.

Benches
-------

Block runs binned by total width
   Plain ngspice picks a multi-finger device's model bin from its total width, and a 50-finger, 4.8 um device then carried 11 % more current at the same bias than 50 single fingers. signoff's runs set ``ngbehavior=hsa``, which bins by finger width. ``make margins`` and ``make fnode`` now set it too.

Co-simulation in a second analysis
   A second analysis in a deck restarts the Icarus co-simulation with no ports, and the warning it prints voids a sign-off run. The wakeup bench is therefore one transient: both enables are held high for the first 60 ns, which gives the settled values, the macro then sits in power-down, and wake rises at 1.1 us.

Reset at time zero
   The co-simulation does not see a reset that is already low at t = 0, so the benches pulse rst_n after t = 0.

Zero state of the bias
   An .ic for the zero-state case also forced the operating point of every other case in bias_startup, and a supply step with uic coupled enough charge into the loop to start it, so neither gave a zero state. Bench switches now hold the loop's gate lines at their zero-state levels until 1 ns, with the supply up and en_bias high.

LO beside the 4.5 GHz test tone
   With the LO running, the 4.5 GHz point of the F-node split sits 7 MHz from the LO, and the switching currents swamp it. The F-node bench freezes the LO at six phases.

Slack of each corner from the flow
   The flow's metrics give only the worst slack over both corners. flow/run.sh hands the final report session a short hook that writes each corner's worst setup and hold slack, and fails unless the lower of them matches the flow's own figure within 1 ps.

Size of the wake-up record
   Raw samples every 10 ps would have made a 70 MB file. The wakeup deck writes running integrals on a 0.5 ns grid, from which the centred means over 45 LO periods follow without aliasing the LO ripple.

Model
-----

Brace expressions in behavioural sources
   The compression deck first drove its source with ``cos(2*pi*{flo+fif}*time)`` in a B source. ngspice pastes the braces' value in as text without parentheses, so the expression read 2 pi flo + fif time and the test tone sat near DC. The deck now sets ``.param frf={flo+fif}`` and uses ``{frf}``.

LNA response about the LO
   The first model took the LNA as one resonance, K / (1 + j (f - offset) / bandwidth), fitted to the gain magnitude from LO - 250 MHz to LO + 250 MHz. At tt, ff_cold and ff_hot the extracted LNA's gain falls across the band with an inflection, and at ss_cold it rises from a dip, so the fit failed at three corners. The LNA is now a first-order section with a direct term, direct + resonant / (1 + j f / pole), fitted by Levy's method to the complex gain at 11 points. It is within 0.01 dB at every corner (model bench), and its slope across the channel reaches 1.1 dB from LO - 250 MHz to LO + 250 MHz at ff_cold.

Ringing in the enable step
   With the LO static and 1 ns steps, the trapezoidal method made the buffers' supply current alternate by 3 % from step to step after settling, so a plain 1 % test never passed. The enable step judges settling on centred means over 4 ns.

Two-tone level of the model
   With each tone at 0.2 of the IIP3 amplitude, the model's lower tone is compressed by 3 x 0.04, and the extrapolated IIP3 read 6 % low. The model bench drives each tone at 0.05 of the IIP3 amplitude, where the error is 0.4 %.

Icarus limits
   Icarus Verilog 13 rejects unpacked array parameters, a ``case`` on a string and an array element as the target of ``$value$plusargs``. The model looks each parameter name up in a function and reads plusargs into scalars.

Floating-net marks in the extracted core
   The first ``make model-params`` stopped in every corner, because Magic's extraction ends the lines of floating nets with "**FLOATING", which ngspice reads as a parameter in mid-line. benches/model_corner.sh strips the mark when it gathers the cells. Sign-off's own runs read the extraction through signoff, which was not affected.

Model accuracy and linearity
   Before the linearity rework the model's gain read 0.13 to 0.21 dB above the transistors at 50 MHz IF, and its IIP3 of -20.7 dBm at tt sat 0.9 dB above the transistors' own two-tone figure (-21.3 to -21.6 dBm). After the rework the old compression run (4 to 40 mV of EMF) hardly compressed the chain, and its first level was taken only 20 ns after the start, while the small-signal gain was still rising by 0.05 dB (tt) to 0.1 dB (ss_cold). The fit then saw too little compression. The compression run now holds its first level for 60 ns and steps to 60 mV, the highest level at which the quad switches stay in saturation at ff_hot (at 70 mV they leave it), and it fails when a switch, the gm pair, a folding source or a buffer source leaves saturation at the top level. The model's IIP3 is then within 0.53 dB of the transistors' two-tone figure at every corner, and its gain within 0.19 dB (model bench, signoff run).

Record of chain_if50
   chain_if50 measured two IF periods from 20 to 60 ns. With mismatch on, the outputs carry offsets that still drift there while the AC-coupled bias lines settle, and the drift leaks into the 50 MHz bin unequally in I and Q. After the linearity rework ``make mismatch`` read 0.32 dB and 1.22 deg at ss_hot, above half of the limits. The same 30 samples at ss_hot, run with ``signoff sim --samples 30`` on a copy of the configuration in the build folder (2026-12-20), read 0.113 dB and 0.172 deg when measured from 120 to 160 ns and 0.111 dB and 0.195 deg from 60 to 100 ns, and the nominal part's quadrature error fell from 0.021 to 0.0001 deg. chain_if50 now settles for 60 ns, as chain_two_tone does, and measures from 60 to 100 ns, so each run simulates a record 1.7 times as long.
Mismatch samples in the model bench
   The model bench draws the I/Q sigmas from eight runs of the mixer with its buffers, each with mismatch on and its own seed. With ngspice's ``setseed`` and ``reset`` every sample redrew the header's seed, because signoff's header sets ``.option seed``. Each sample is now a separate run whose header carries its own seed, and the bench fails when two samples or a sample and the nominal part are equal. Mismatch leaves about 10 mV of output offset that still drifts after 60 ns, so the tone is fitted together with an offset, a slope and a curvature.

Planted faults
--------------

Each planted fault is a patch that sign-off applies to a copy of the project, and each is a slip that a designer could make. The figures are from ``signoff run signoff/umbrx.toml`` of 2026-12-20, and the layout fault from ``signoff run signoff/lna_core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Patch
     - Slip
     - Caught by
   * - tests/faults/bias_kick_polarity.patch
     - the bias start-up kick switch takes en instead of its inverse
     - bias_start: 100 % at every corner
   * - tests/faults/mixer_load_decimal.patch
     - the mixer loads Rm drawn 94 um long in place of 9.4 um
     - cg_if250: -26.3 dB (ss_cold) to -9.8 dB over the corners
   * - tests/faults/mixer_degeneration_width.patch
     - the degeneration resistor Rdeg drawn 0.4 um wide in place of 4 um
     - cg_if250: 8.2 dB (ff_hot) to 13.3 dB over the corners
   * - tests/faults/lna_core_cascode_gate.patch
     - the cascode gate straps of M2 drawn 1 um too long, shorting each cascode gate to its input gate
     - lvs of signoff/lna_core.toml
   * - tests/faults/seq_rf_wait_short.patch
     - the RF wait loaded with RF_CYCLES - 2, so ready comes 23 cycles after en_rf
     - logic_bench: 28 failures

A submission after the linearity redesign failed CI at the faults check: tests/faults/mixer_load_decimal.patch still held the old Rm line of xschem/mixer.sch, so none of its hunks applied. The patch was made again against the redesigned schematic, and each fault patch was applied with ``patch --dry-run`` to the committed schematics before the next CI run (2026-12-20).

The degeneration fault also moves the model. ``signoff sim signoff/umbrx.toml model --corner tt`` on a patched copy of the work tree gave i_gain and q_gain of 0.241 against 0.957 without the patch (12.0 dB lower) and a model IIP3 of +4.0 dBm against -9.5 dBm. The model still followed the faulty chain's gain within 0.09 dB at 50 MHz IF and 0.30 dB at 250 MHz IF, but its IIP3 missed the chain's two-tone figure (-5.7 dBm) by 9.7 dB, because that chain compresses by only 0.014 dB at the compression run's top level. Under the load fault the model bench stops instead, because a quad switch leaves saturation at the top compression level (Vds - Vdsat of -0.45 V at tt), so no parameters are written for that chain.

Weak points
-----------

The signoff run of 2026-12-20 leaves these margins. The two-tone IIP3 is -11.73 dBm at ss_cold, 0.27 dB above the project's -12 dBm row, where the quads' switch current is least. The conversion gain at 50 MHz IF is 21.69 dB at ff_hot, 0.69 dB above the 21 dB that the linearity work kept as its own target and 3.69 dB above the specification, because the switches carry 2.6 times the current of ss_cold there. S11 is -8.32 dB at ff_cold with a 1.32 nH bondwire. The margin of ready over settling is least at ss_cold, 157 ns, where the LNA halves settle 343 ns after en_rf, 7 ns under the 350 ns at which the plan adds a switch across Rb. The noise figure reads 4.40 dB at ss_hot on the extracted core, or about 4.54 dB with the gate-resistance estimate. The common-mode stability factor of 1.12 rests on the mixer's gate stoppers, and the mixer's layout will add parasitics that this figure does not hold yet. The active current is 20.27 mA at tt against 22 mA. At the compression run's top level (60 mV of EMF) the quad switches keep only 16 mV above Vdsat at ff_hot (model bench). The F-node current split reads -3.2 to -4.0 dB over the band at tt (``make fnode``), more than the 3 dB at which the plan adds the resonator, which is already there.

Mismatch and crossed corners
----------------------------

``make mismatch`` (2026-12-20, extracted core, 30 fixed-seed samples each, after the linearity rework and with chain_if50 measuring from 60 to 100 ns) gave a worst I/Q gain mismatch of 0.11 dB (sigma 0.026 dB) and phase error of 0.20 deg (sigma 0.047 deg) at ss_hot, and 0.12 dB (sigma 0.028 dB) and 0.14 deg (sigma 0.031 deg) at ff_cold, all within half of the limits. With the old record, from 20 to 60 ns, the same run read 0.32 dB and 1.22 deg at ss_hot (see Record of chain_if50), and before the rework 0.16 dB and 0.58 deg. bias_startup started in every sample, with a worst error of 0.00002 % at ss_cold and 0.0008 % at ff_hot.

``make crossed`` ran the shortest benches of each block at the ten corners of benches/crossed.toml twice: on the schematic netlists while the core was being drawn, before the gate stoppers, and on the extracted core with them. Nothing failed in either run. The least margins of the second run were S11 at -8.7 dB (ff, 1.98 V, 85 C, high resistance and capacitance), mu at 1.12 (ss, 1.62 V, -20 C, low resistance and capacitance) and the noise figure at 4.05 dB (ss, 1.98 V, 85 C). After the linearity rework it ran once more on the extracted core (2026-12-20, 11 min 4 s), and again nothing failed. The least margins were cg_if250 at 19.3 dB (ff, 1.62 V, 85 C), mu at 1.11 (ss, 1.62 V, -20 C, low resistance and capacitance) and the noise figure at 4.03 dB (ss, 1.98 V, 85 C).

Run times
---------

Each bench of the chain was timed once at ss_cold with ``signoff sim`` on the extracted LNA core, the first nine running together on 8 cores and the rest while other runs shared the machine. The times include signoff's own start. A bench's time-out (``minutes`` in the configuration) is at least three times its time, because a whole sign-off run shares the cores. lna_core_noise belongs to signoff/lna_core.toml.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time at ss_cold (s)
     - minutes
   * - chain_if50
     - 27
     - 4
   * - chain_if250
     - 16
     - 4
   * - lna_noise
     - 8
     - 2
   * - lna_match (three bondwires)
     - 7
     - 2
   * - lna_stability (three bondwires, two modes)
     - 10
     - 2
   * - bias_startup (five runs)
     - 27
     - 4
   * - wakeup
     - 369
     - 15
   * - supply_active
     - 9
     - 2
   * - supply_pd
     - 7
     - 2
   * - lna_core_noise
     - 6
     - 2
   * - chain_noise
     - 37
     - 4
   * - model (block runs, chain_noise's deck, the model in Icarus and both chain runs)
     - 178
     - 12
   * - logic_bench (no corner)
     - 29
     -
   * - logic_reset (no corner)
     - 2
     -
   * - flow (no corner, two threads)
     - 180
     - 8

On the schematic, before the core was drawn, wakeup took 352 s at ss_cold, so the merged extraction leaves the chain's run time nearly unchanged. A whole ``signoff run signoff/umbrx.toml`` with the planted fault took 9 min 29 s of wall time and 51.7 CPU minutes on 8 cores in the work tree, and ``signoff run signoff/lna_core.toml`` took 24 s. The whole of ``.ci/run`` on a clean clone with an empty HOME, which builds the layout and runs both configurations, took 8 min 58 s of wall time and 47.4 CPU minutes on 8 cores. None of these was timed on 2 cores.

With the model, chain_noise, logic and flow benches and three planted faults, ``signoff run signoff/umbrx.toml`` took 11 min 28 s of wall time and 78.9 CPU minutes on 8 cores in the work tree (2026-12-20), and ended SIGNOFF PASS. The model bench's ss_cold run spends about 78 s in its block runs, 38 s in chain_noise's deck, 11 s in Icarus and 41 s in the two chain runs. The whole of ``.ci/run`` on a clean clone with an empty HOME at 461c62b took 12 min 30 s of wall time and 80.4 CPU minutes on 8 cores, and ended SIGNOFF PASS on both configurations.

The linearity rework added chain_two_tone, blocker and the model bench's two-tone and mismatch runs, and it lengthened supply_active. Their times at ss_cold were taken with ``signoff sim`` while other runs shared the machine: chain_two_tone 108 s (``minutes`` 10), blocker 87 s (6), supply_active 21 s (2), supply_pd 7 s (2), the model bench 332 s with nothing else running (24), and wakeup 564 s with two other workers' runs beside it (20). The whole ``signoff run signoff/umbrx.toml`` in the work tree then took 19 min 21 s of wall time and 128.5 CPU minutes on 8 cores (2026-12-20) and ended SIGNOFF PASS, with the three planted faults caught in 92 s. With chain_if50 measuring from 60 to 100 ns and a fourth planted fault, it took 18 min 30 s of wall time and 121.7 CPU minutes on 8 cores (2026-12-20), ended SIGNOFF PASS and caught the four faults in 93 s. The whole of ``.ci/run`` on a clean clone with an empty HOME at eaa7b54 took 18 min 33 s of wall time and 123.7 CPU minutes on 8 cores, and ended SIGNOFF PASS on both configurations.
