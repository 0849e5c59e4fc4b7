umbrx receiver front end
========================

umbrx is a receiver front-end hard macro in SKY130 for the UWB radio of a wireless microcontroller. It takes the differential antenna signal in the 4.2 to 4.8 GHz low band, IEEE 802.15.4z channel 3, and delivers I and Q baseband out to 250 MHz into the 0.5 pF sampling capacitors of the ADCs, with at least 18 dB of conversion gain. A resistive-feedback cascode LNA drives one RF transconductor whose current is shared by the I and Q switching quads of a folded Gilbert mixer. The transconductor is a degenerated pair, which gives the chain an IIP3 of -8.7 dBm or better and keeps a -30 dBm WLAN blocker from desensitising it. Source followers buffer the mixer loads, a beta-multiplier bias feeds every block, and a 48 MHz sequencer powers the macro up in a fixed order and tells the ADC when it may sample.

Block diagram
-------------

::

            package                     umbrx
   rfp --Lb--+--+ LNA: Rbl, Cin,        +--> I quad --> Rm || Cm --> buffers --> bbip, bbin
             Cpad  M1, M2 (gate at VDD),|
   rfn --Lb--+--+ Rf + Cf, Rl || Ll --> gm pair, degenerated --> F+, F- (PMOS folding sources, Lf)
                                        |
                                        +--> Q quad --> Rm || Cm --> buffers --> bbqp, bbqn
                                             loip loin loqp loqn (AC coupled, 50 ohm)
   bias: beta multiplier, start-up, power-down, rf_on --> one reference line per block
   umbrx_seq (48 MHz): wake --> en_bias --> cfg_bias_cycles --> en_rf --> 24 cycles --> ready

The load inductors Ll are outside the LNA core cell. The bondwires and pads belong to the package.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - rfp, rfn
     - input
     - RF input from the pads, 100 ohm differential, AC coupled inside
   * - loip, loin, loqp, loqn
     - input
     - quadrature LO at 4492.8 MHz, 250 mV peak from 50 ohm each, Q leading I by 90 degrees, AC coupled inside
   * - bbip, bbin, bbqp, bbqn
     - output
     - I and Q baseband into 0.5 pF each, pulled to vss while en_rf is low
   * - en_bias
     - input
     - 1.8 V CMOS, starts the bias block
   * - en_rf
     - input
     - 1.8 V CMOS, enables the LNA, the mixer and the buffers while en_bias is high. With en_bias low no block draws current, whatever en_rf does.
   * - vdd_bias, vdd_lna, vdd_mix, vdd_bb
     - supply
     - block supplies, to be joined outside the macro
   * - vss
     - supply
     - common ground

The sequencer umbrx_seq is delivered as synthesisable SystemVerilog (rtl/umbrx_seq.sv) and drives en_bias and en_rf.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Sequencer pin
     - Direction
     - Function
   * - clk
     - input
     - 48 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low, clears every output at once
   * - wake
     - input
     - power-up request, asynchronous, through a two-flop synchroniser
   * - cfg_write, cfg_bias_cycles[5:0]
     - input
     - load the bias wait register on a clock edge with cfg_write high
   * - en_bias, en_rf, ready
     - output
     - registered enables and the ADC's ready flag, cumulative (en_rf implies en_bias, ready implies both)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply, every vdd pin
     - 1.62 to 1.98 V
     - one supply, split into four pins
   * - Temperature
     - -20 to 85 C
     -
   * - RF input
     - 4.2 to 4.8 GHz
     - 100 ohm differential source
   * - Bondwire and pad
     - 1.2 nH plus or minus 10 %, 200 fF
     - Q of 30 at 4.5 GHz
   * - LO
     - 4492.8 MHz, 250 mV peak
     - from 50 ohm on each of four pins
   * - Load on each baseband output
     - 0.5 pF
     - the ADC's sampling capacitor
   * - Sequencer clock
     - 48 MHz
     -

Corners used for every figure below: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, high resistance and capacitance), ss_hot (1.62 V, 85 C, high resistance and capacitance), ff_cold (1.98 V, -20 C, low resistance and capacitance) and ff_hot (1.98 V, 85 C, low resistance and capacitance).

Power states and wake-up
------------------------

The macro has three power states, set by en_bias and en_rf.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 58

   * - State
     - en_bias
     - en_rf
     - Behaviour
   * - off
     - 0
     - any
     - every bias line clamped, every block off, outputs at vss
   * - bias
     - 1
     - 0
     - beta multiplier and its reference lines running, RF blocks off, outputs at vss
   * - active
     - 1
     - 1
     - whole chain running

You start the macro by raising wake. The sequencer raises en_bias 3 to 4 clock edges later, holds the bias state for exactly cfg_bias_cycles cycles (a value of 0 is taken as 1), raises en_rf, and raises ready 24 cycles after en_rf. At the reset value of 12 cycles, ready rises 39 to 40 clock edges after wake (807 ns in the wakeup bench). When wake falls, every output falls 3 to 4 edges later, from any state.

.. list-table::
   :header-rows: 1
   :widths: 26 10 14 50

   * - Register
     - Width
     - Reset
     - Function
   * - cfg_bias_cycles
     - 6
     - 12
     - clock cycles of the bias state before en_rf. It is written with cfg_write and sampled on entry to the bias state, so a write never changes a wait in progress.

The chain settles within 1 % of its final branch currents and output common modes before ready rises, at every corner: the worst settling time after wake is 648.5 ns (ss_cold) against a ready time of 807 ns, a margin of 158 ns. These figures hold at the reset count of 12, the only count at which the chain's settling is simulated. The bias block's own supply current settles within 84 ns of en_bias at every corner (ss_cold, t_bias_s of the model bench), so a count below 5 starts the RF blocks on a bias that is still moving.

Electrical characteristics
--------------------------

Every figure comes from ``signoff run signoff/umbrx.toml`` of 2026-12-21, made by ``.ci/run`` in a clean clone of commit 2df22fa, unless the table says otherwise. "Extracted core" means that run simulates the LNA core from the extraction of its layout and the bias, mixer and buffers from their schematics, with the load inductors, the F-node inductor, package and sources as lumped models. "Model" means the real-number model with the parameters that the model bench draws from block runs at the same corner. Min and max are over the five corners, and typ is tt. The corner of each extreme is in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 30 24 10 9 10 7 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Conversion gain, 50 MHz IF
     - lower of I and Q, referred to the differential voltage at the package input, between the 100 ohm source and the bondwires, not to the source's available voltage (chain_if50)
     - 20.53 (ff_hot)
     - 22.65
     - 23.17 (ss_cold)
     - dB
     - extracted core
   * - Conversion gain, 250 MHz IF
     - lower of I and Q, referred to the differential voltage at the package input, not to the source's available voltage (chain_if250)
     - 19.74 (ff_hot)
     - 21.45
     - 21.92 (ff_cold)
     - dB
     - extracted core
   * - LNA gain, port to LNA output
     - least over 4.2 to 4.8 GHz, 1.2 nH (lna_match)
     - 24.37 (ff_hot)
     - 24.80
     - 25.09 (ss_hot)
     - dB
     - extracted core
   * - LNA noise figure
     - worst over 4.2 to 4.8 GHz (lna_noise)
     - 2.23 (ff_cold)
     - 3.38
     - 4.40 (ss_hot)
     - dB
     - extracted core
   * - Chain noise figure, double sideband, estimate
     - 50 MHz IF, .noise at frozen LO phases (chain_noise)
     - 5.86 (ff_cold)
     - 6.96
     - 8.20 (ff_hot)
     - dB
     - extracted core
   * - S11
     - worst over 4.2 to 4.8 GHz and 1.08 to 1.32 nH (lna_match)
     -
     - -10.50
     - -7.85 (ff_cold)
     - dB
     - extracted core
   * - I/Q gain mismatch
     - 50 MHz IF, worst of 30 mismatch samples at tt (chain_if50)
     -
     -
     - 0.10
     - dB
     - extracted core
   * - I/Q phase error
     - 50 MHz IF, worst of 30 mismatch samples at tt (chain_if50)
     -
     -
     - 0.18
     - deg
     - extracted core
   * - IIP3, two tones
     - 50 and 60 MHz IF, -45 and -35 dBm per tone, available power of each tone, lower of I, Q and both levels (chain_two_tone)
     - -8.73 (ss_hot)
     - -6.07
     - -4.79 (ff_hot)
     - dBm
     - extracted core
   * - IIP3, two tones
     - as above, from the compression run (model bench)
     - -8.57 (ss_hot)
     - -6.61
     - -5.51 (ff_hot)
     - dBm
     - model
   * - Gain lost under a blocker
     - -30 dBm at 5192.8 or 5792.8 MHz, larger of I and Q, 50 MHz IF (blocker)
     - 0.03 (ss_hot)
     - 0.05
     - 0.06 (ss_cold)
     - dB
     - extracted core
   * - Stability factor mu
     - least of both modes, 10 MHz to 20 GHz (lna_stability)
     - 1.11 (ss_cold)
     - 1.14
     - 1.21 (ff_hot)
     -
     - extracted core
   * - Wake-up time
     - wake to every branch current and common mode within 1 % (wakeup)
     - 484.5 (ff_cold)
     - 537
     - 648.5 (ss_cold)
     - ns
     - extracted core
   * - Margin of ready over wake-up
     - ready rises 807 ns after wake at every corner (wakeup)
     - 158 (ss_cold)
     - 270
     - 322 (ff_cold)
     - ns
     - extracted core
   * - Active supply current
     - LO running (supply_active; tt from the signoff run, the other corners from ``signoff sim`` runs of 2026-12-21 on the same commit)
     - 12.16 (ss_cold)
     - 18.81
     - 32.38 (ff_hot)
     - mA
     - extracted core
   * - Active supply current
     - LO static (model bench, idd_active_a)
     - 12.1 (ss_cold)
     - 18.8
     - 32.3 (ff_hot)
     - mA
     - extracted core
   * - Bias-state supply current
     - en_bias high, en_rf low (model bench, idd_bias_a)
     - 0.45 (ss_cold)
     - 0.62
     - 0.95 (ff_hot)
     - mA
     - extracted core
   * - Power-down supply current
     - 1.98 V, 85 C, ff, larger of en_rf low and high with en_bias low (supply_pd)
     -
     -
     - 0.24
     - uA
     - extracted core
   * - Output common mode
     - en_rf high (supply_active; tt from the signoff run, the other corners from ``signoff sim`` runs of 2026-12-21 on the same commit)
     - 1.050 (ss_hot)
     - 1.060
     - 1.091 (ss_cold)
     - V
     - extracted core
   * - Model conversion gain error
     - larger of I and Q, 50 MHz IF (model bench)
     - 0.05 (ss_hot)
     - 0.06
     - 0.11 (ff_hot)
     - dB
     - model against extracted core
   * - Model conversion gain error
     - larger of I and Q, 250 MHz IF (model bench)
     - 0.08 (ff_cold)
     - 0.20
     - 0.27 (ss_cold)
     - dB
     - model against extracted core
   * - LNA core area
     - lna_core.area_um2 of ``signoff run signoff/lna_core.toml``, made by the same ``.ci/run``
     -
     - 13873
     -
     - um2
     - layout

The active current is bounded at tt only. The LNA's constant-gm bias raises its current from 6.39 mA at ss_cold to 20.58 mA at ff_hot, which is most of why the ff_hot current is about 2.7 times that of ss_cold (supply_active at each corner). The noise figures leave out the gates' resistance, which neither the device models nor the extraction hold. It is about 2.6 ohm per side and added about 0.14 dB at ss_hot in a lna_noise run with that resistor, made during the first design and not repeated on the current circuit. The double-sideband estimate misses the specification's stretch goal of 8 dB at ff_hot (8.20 dB), which gates nothing.

The IIP3 is measured at -45 and -35 dBm per tone only; ``make iip3`` sweeps -50 to -30 dBm per tone, but has not been run on the current circuit. Under a -30 dBm blocker each F node keeps at least 0.25 mA of switch current on the blocker's peaks (ss_cold, isw_min_ma of the blocker bench), so the quads never starve.

The mixer's F-node inductor is a lumped 4.5 nH model with a Q of 8 at 4.5 GHz and the estimated capacitance of a drawn spiral, 50 fF from each end to the substrate and 30 fF across. Every chain figure above includes that capacitance. No kit device stands behind the inductor and no spiral is drawn for it yet, so its area is not in any figure of this datasheet.

The sequencer meets timing with 1.389 ns of setup slack at the slow corner and 0.159 ns of hold slack at the fast corner, with a 5 % derate and no routing violation (flow bench, OpenROAD-flow-scripts on sky130hd).

Typical curves
--------------

The curves are drawn by doc/plots.py from the model, lna_noise and lna_match benches at every corner. The pictures here were drawn from those benches' folders in the signoff run named under Electrical characteristics; ``make plots`` runs the same benches with ``signoff sim`` and draws them anew.

.. image:: conversion_gain.png

Conversion gain of the I channel against IF, for RF above the LO. The lines are the model's gain equation with each corner's parameters, and the circles are the transistor chain at 50 and 250 MHz IF.

.. image:: noise_match.png

LNA noise figure and S11 against frequency at each corner, extracted core, with the nominal 1.2 nH bondwire.

.. image:: wakeup_currents.png

Supply current of each block after en_bias (20 ns) and en_rf (270 ns) at tt, with the LO static (the model bench's enable step on the extracted core). With the LO running, as in the wakeup bench, the chain settles within 1 % of its final values 537 ns after wake at tt.

Simulation model
----------------

model/umbrx_fe.sv is a real-number SystemVerilog model of the macro for top-level simulation in Icarus Verilog. It takes the RF port voltage as its complex envelope about the LO, en_bias and en_rf, and gives the differential I and Q baseband voltages and the supply current. The README lists its ports and parameters, shows an instantiation and tells you how to make the parameter file of each corner with ``make model-params``. Its conversion gain is within 0.27 dB of the transistors at both IFs at every corner, and its IIP3 within 0.72 dB of the transistors' two-tone figure (table above). Each instance draws its I/Q errors from its seed with the sigmas of the mixer's mismatch, and MISMATCH = 0 gives the nominal part. Its noise comes from the double-sideband estimate, and its IIP3 from a stepped-amplitude compression run, so treat both as estimates.

Layout
------

.. image:: lna_core_layout.png

The LNA core is drawn in Magic (layout/lna_core.tcl) and covers 13873 um2. Its halves are mirror images about the centre line, each M1 and M2 row has dummies at its ends, every gate is contacted at both ends, and a substrate tap ring surrounds the transistors. ``signoff run signoff/lna_core.toml`` passes DRC (the PDK's KLayout deck and Magic's rules) and LVS. The load inductors stay outside the cell, and the mixer, buffers and bias are not drawn yet.
