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
   The F nodes carry 0.33 pF, above the 0.3 pF budget, and the current split lost 3.5 to 4.0 dB without a resonator. The lumped inductor between F+ and F- brings the loss to 2.2 to 2.4 dB (``make fnode``, tt).

Gate-bias line after ready
   The gm pair's gate-bias line took 20 uA into a diode and 30 kohm, which charged the two 2 pF coupling capacitors with a time constant near 130 ns. At ss_hot it settled 862 ns after wake, behind ready at 807 ns. The line now takes 100 uA from five bias units into a 5 um diode and 6 kohm, and settles 516 ns after wake at ss_hot (wakeup, signoff sim).

Common-mode negative resistance
   With the LNA core extracted, lna_stability read a common-mode mu of 0.98 at ss_hot between 14 and 40 GHz. In common mode the gm pair follows its gates into the shared tail, whose capacitance turns into negative resistance at the LNA output, and the layout's 50 fF between M2's drain and source strips takes away what margin the schematic had. A 50 ohm poly stopper in each gm gate raises the least mu to 1.13 (lna_stability, signoff run) for 1.1 dB of conversion gain.

Divider current in power-down
   The switch-bias divider drew 22 uA with en low. An enable PMOS now sits at its top.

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
   The model's conversion gain is 0.13 to 0.21 dB above the transistor chain at 50 MHz IF and within 0.12 dB at 250 MHz IF at every corner (model bench, ``signoff sim signoff/umbrx.toml model``, 2026-12-20). The 50 MHz excess has the same sign at every corner. One difference between the two is that the LNA's parameters come from .ac with the LO static, while the chain runs with the LO switching. Its share of the excess was not measured.

   ``make iip3`` ran a two-tone test of the transistor chain at tt on the extracted core, with tones at 50 and 60 MHz IF and the third-order product at 40 MHz. At -40 dBm of available power in each tone the IIP3 read -21.3 dBm at I and -21.6 dBm at Q, and at -35 dBm it read -21.5 dBm and -21.6 dBm. The model's two-tone IIP3 at tt, from its compression run, is -20.7 dBm (model bench), 0.9 dB above the transistors. Over the corners the model gives -21.5 dBm (ss_cold) to -20.1 dBm (ff_hot). The stretch row asks for -12 dBm. The gm pair of the mixer behind the LNA's 23 dB of gain limits the chain, and the conversion gain has about 12 dB of surplus at its worst corner, so the trade of gain for linearity is left to later work.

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
     - the mixer loads Rm drawn 75.1 um long in place of 7.51 um
     - cg_if250: -14.2 dB (ss_cold) to 5.4 dB over the corners
   * - tests/faults/lna_core_cascode_gate.patch
     - the cascode gate straps of M2 drawn 1 um too long, shorting each cascode gate to its input gate
     - lvs of signoff/lna_core.toml
   * - tests/faults/seq_rf_wait_short.patch
     - the RF wait loaded with RF_CYCLES - 2, so ready comes 23 cycles after en_rf
     - logic_bench: 28 failures

The mixer fault also moves the model. ``signoff sim signoff/umbrx.toml model --corner tt`` on a patched copy of the work tree gave i_gain and q_gain of 0.046 against 3.18 without the patch (36.8 dB lower), baseband poles of 809 and 836 MHz against 455 and 458 MHz, idd_active_a of 16.2 mA against 19.7 mA and t_rf_s of 379 ns against 225 ns. The model still followed the faulty chain, within 0.10 dB at 50 MHz IF and 0.40 dB at 250 MHz IF (conversion gain of -2.7 dB and -3.6 dB).

Weak points
-----------

The margin of ready over settling is least at ss_cold, 164 ns (signoff run), where the LNA halves settle 336 ns after en_rf, 14 ns under the 350 ns at which the plan adds a switch across Rb. The noise figure reads 4.42 dB at ss_hot on the extracted core, or about 4.56 dB with the gate-resistance estimate of 0.14 dB. The common-mode stability factor of 1.13 rests on the mixer's gate stoppers, and the mixer's layout will add parasitics that this figure does not hold yet. The active current is 19.9 mA at tt against 22 mA (supply_active, signoff run).

Mismatch and crossed corners
----------------------------

``make mismatch`` (2026-12-20, extracted core, 30 fixed-seed samples each) gave a worst I/Q gain mismatch of 0.16 dB (sigma 0.043 dB) and phase error of 0.58 deg (sigma 0.16 deg) at ss_hot, and 0.10 dB (sigma 0.026 dB) and 0.21 deg (sigma 0.049 deg) at ff_cold. bias_startup started in every sample, with a worst error of 0.00005 % (sigma 0.00001 %) at ss_cold and 0.00013 % (sigma 0.00002 %) at ff_hot.

``make crossed`` ran the shortest benches of each block at the ten corners of benches/crossed.toml twice: on the schematic netlists while the core was being drawn, before the gate stoppers, and on the extracted core with them. Nothing failed in either run. The least margins of the second run were S11 at -8.7 dB (ff, 1.98 V, 85 C, high resistance and capacitance), mu at 1.12 (ss, 1.62 V, -20 C, low resistance and capacitance) and the noise figure at 4.05 dB (ss, 1.98 V, 85 C).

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
