Design notes
============

These notes keep each design failure met while the chain was built, with its cause and the fix, and the run times that set each bench's time-out. A figure that names a deck or ``make`` target comes from that bench in this repository, and "signoff run" means ``signoff run signoff/umbrx.toml`` on the schematic netlists. The other figures come from block runs made at tt while each block was designed, which are not kept in the repository.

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

Divider current in power-down
   The switch-bias divider drew 22 uA with en low. An enable PMOS now sits at its top.

Baseband buffer
---------------

PMOS thresholds
   pfet_01v8 needs 1.25 V of Vsg at L = 0.35 um for 10 uA/um, against 0.91 V at L = 0.15 um. The buffer's current source uses L = 0.2 um, and the follower is an lvt device.

Follower bandwidth
   A 40 um follower gave -1.3 dB and a 670 MHz pole into 0.5 pF. It is now 120 um wide, for -1.0 dB and 1.1 GHz at tt.

Benches
-------

Co-simulation in a second analysis
   A second analysis in a deck restarts the Icarus co-simulation with no ports, and the warning it prints voids a sign-off run. The wakeup bench is therefore one transient: both enables are held high for the first 60 ns, which gives the settled values, the macro then sits in power-down, and wake rises at 1.1 us.

Reset at time zero
   The co-simulation does not see a reset that is already low at t = 0, so the benches pulse rst_n after t = 0.

Zero state of the bias
   An .ic for the zero-state case also forced the operating point of every other case in bias_startup, and a supply step with uic coupled enough charge into the loop to start it, so neither gave a zero state. Bench switches now hold the loop's gate lines at their zero-state levels until 1 ns, with the supply up and en_bias high.

LO beside the 4.5 GHz test tone
   With the LO running, the 4.5 GHz point of the F-node split sits 7 MHz from the LO, and the switching currents swamp it. The F-node bench freezes the LO at six phases.

Size of the wake-up record
   Raw samples every 10 ps would have made a 70 MB file. The wakeup deck writes running integrals on a 0.5 ns grid, from which the centred means over 45 LO periods follow without aliasing the LO ripple.

Weak points
-----------

The wake-up row is met with its least margin at ss_hot (862 ns against 1000 ns, signoff run). The slowest line there is the mixer's gate-bias reference, which settles through the switch-bias network. The LNA halves follow at 646 ns. At ss_cold the LNA settles 390 ns after en_rf (wakeup, signoff run), above the 350 ns at which the plan closes a switch across Rb for the first RF cycles, so that switch is the next step if the margin shrinks. The active current is 20.3 mA at tt against 22 mA (supply_active), 2.1 mA above the plan's budget, because the LNA takes 11.4 mA.

Run times
---------

Each bench was timed once at ss_cold with ``signoff sim``, all nine running together on 8 cores. A bench's time-out (``minutes`` in signoff/umbrx.toml) is about three times its time, because a whole sign-off run shares the cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time at ss_cold (s)
     - minutes
   * - chain_if50
     - 18
     - 4
   * - chain_if250
     - 14
     - 4
   * - lna_noise
     - 3
     - 2
   * - lna_match (three bondwires)
     - 3
     - 2
   * - lna_stability (three bondwires)
     - 5
     - 2
   * - bias_startup (five runs)
     - 21
     - 4
   * - wakeup
     - 352
     - 15
   * - supply_active
     - 5
     - 2
   * - supply_pd
     - 3
     - 2

The whole ``signoff run signoff/umbrx.toml``, with the planted fault, took 7 min 34 s of wall time and 40.6 CPU minutes on 8 cores in ``.ci/run`` on a clean clone. It was not timed on 2 cores.
