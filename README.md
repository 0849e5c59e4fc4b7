# umbrx

umbrx is a receiver front-end hard macro in SKY130 for the UWB radio of a wireless microcontroller. It takes the differential antenna signal in the 4.2 to 4.8 GHz low band (IEEE 802.15.4z channel 3, LO at 4492.8 MHz) and delivers I and Q baseband out to 250 MHz into the ADC's 0.5 pF sampling capacitors. A resistive-feedback LNA drives one RF transconductor whose current is shared by the I and Q switching quads of a folded Gilbert mixer. The transconductor is a degenerated pair, which trades part of the chain's gain for an IIP3 of -8.7 dBm or better and keeps a -30 dBm WLAN blocker from desensitising the receiver. Source followers buffer the mixer loads, a beta-multiplier bias feeds every block, and a 48 MHz sequencer powers the macro up in a fixed order.

```
          package (bench)               umbrx
 rfp --Lb--+--+ lna_core: Rbl, Cin,     +--> I quad --> Rm||Cm --> bbuf x2 --> bbip, bbin
           Cpad  M1, M2 (gate at VDD),  |
 rfn --Lb--+--+ Rf+Cf, Rl || Ll ------> gm pair, 590 ohm between tail halves --> F+, F- (PMOS folding sources, Lf)
                                        |
                                        +--> Q quad --> Rm||Cm --> bbuf x2 --> bbqp, bbqn
                                             loip loin loqp loqn (AC coupled, 50 ohm)
 bias: beta multiplier, start-up, power-down, rf_on = en_bias and en_rf --> one reference line per consumer
 umbrx_seq (48 MHz): wake --> en_bias --> 12 cycles --> en_rf --> 24 cycles --> ready
```

## Ports

| Signal | Direction | Level | Description |
|---|---|---|---|
| rfp, rfn | input | 0 V DC, coupled inside | RF from the package, 100 ohm differential source, 4.2 to 4.8 GHz |
| loip, loin, loqp, loqn | input | 250 mV peak from 50 ohm each, coupled inside | quadrature LO at 4492.8 MHz, Q leading I by 90 degrees |
| bbip, bbin, bbqp, bbqn | output | 1.05 to 1.09 V common mode | I and Q baseband into 0.5 pF each, pulled to vss while en_rf or en_bias is low |
| en_bias | input | 1.8 V CMOS | starts the bias block |
| en_rf | input | 1.8 V CMOS | enables the LNA, the mixer and the buffers while en_bias is high |
| vdd_bias, vdd_lna, vdd_mix, vdd_bb | supply | 1.62 to 1.98 V | block supplies, joined outside the macro |
| vss | supply | 0 V | common ground |

The output common mode is bb_cm_v of supply_active on the extracted core: 1.060 V at tt in the signoff run named under Results, and 1.091 V at ss_cold, 1.050 V at ss_hot, 1.062 V at ff_cold and 1.090 V at ff_hot in `signoff sim signoff/umbrx.toml supply_active --corner CORNER` runs of 2026-12-21 on the same commit, because the signoff run simulates supply_active at tt only. The bias block passes en_rf to the RF blocks only while en_bias is high, so en_rf alone draws no current. The sequencer umbrx_seq takes clk (48 MHz), rst_n, wake, cfg_write and cfg_bias_cycles[5:0], and drives en_bias, en_rf and ready.

## Results

The figures come from `signoff run signoff/umbrx.toml` of 2026-12-21, made by `.ci/run` in a clean clone of commit 2df22fa, at the five corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -20 C) and ff_hot (1.98 V, 85 C). That run simulates lna_core from the project's own extraction of its layout and the bias, the mixer and the buffers from their schematics, so signoff reads each row as "met on the schematic". It ended SIGNOFF OPEN, so the macro is not signed off: every row below that gates is met, each of its five planted faults failed its row, and the five rows that failed are the channel filter's, all on the list in signoff/pending (see Channel filter below). The mismatch rows use 30 fixed-seed samples at tt. Rows marked "own" are the project's own and not limits of the specification. Conversion gain is referred to the differential voltage at the package input, between the 100 ohm source and the bondwires, not to the source's available voltage (half its EMF).

| Figure | Limit | Worst | Status |
|---|---|---|---|
| Conversion gain at 50 MHz IF (chain_if50) | at least 18 dB | 20.53 dB, ff_hot | met |
| Conversion gain at 250 MHz IF (chain_if250) | at least 15 dB | 19.74 dB, ff_hot | met |
| LNA noise figure, 4.2 to 4.8 GHz (lna_noise) | at most 5 dB | 4.40 dB, ss_hot | met |
| S11, bondwire 1.08 to 1.32 nH (lna_match) | at most -7 dB | -7.85 dB, ff_cold, 1.32 nH | met |
| I/Q gain mismatch, 30 samples (chain_if50) | at most 0.5 dB | 0.10 dB | met |
| I/Q phase error, 30 samples (chain_if50) | at most 3 deg | 0.18 deg | met |
| Wake-up to every branch current and common mode within 1 % (wakeup) | at most 1000 ns | 648.5 ns, ss_cold | met |
| Active supply current (supply_active) | at most 22 mA | 18.81 mA, tt | met |
| Power-down supply current, larger of en_rf low and high (supply_pd) | at most 5 uA | 0.24 uA, ff_hot | met |
| Conversion gain at tt (chain_if50) | at least 18 dB | 22.65 dB | met |
| I/Q quadrature at every corner, nominal devices (chain_if50) | at most 3 deg | 0.0069 deg, tt | met |
| LNA stability factor mu, both modes, 10 MHz to 20 GHz (lna_stability) | at least 1 | 1.114, ss_cold | met |
| Bias start-up error against the settled run (bias_startup) | at most 1 % | 0.0005 %, ff_cold | met |
| Model gain error at 50 MHz IF, larger of I and Q (model) | at most 1 dB | 0.11 dB, ff_hot | met |
| Model gain error at 250 MHz IF, larger of I and Q (model) | at most 1 dB | 0.27 dB, ss_cold | met |
| Sequencer testbench, failed checks (logic_bench) | 0 | 0 | met |
| Sequencer outputs unknown after reset (logic_reset) | 0 | 0 | met |
| Sequencer setup slack, slow corner, 5 % derate (flow) | at least 0 ns | 1.389 ns | met |
| Sequencer hold slack, fast corner, 5 % derate (flow) | at least 0 ns | 0.159 ns | met |
| Sequencer routing violations (flow) | 0 | 0 | met |
| Own: margin of ready over the wake-up settling (wakeup) | at least 0 ns | 158 ns, ss_cold | met |
| Own: chain IIP3 on transistors, two tones at -45 and -35 dBm (chain_two_tone) | at least -12 dBm | -8.73 dBm, ss_hot | met |
| Own: gain lost under a -30 dBm blocker at 5192.8 or 5792.8 MHz (blocker) | at most 1 dB | 0.06 dB, ss_cold | met |
| Own: model IIP3 against the transistors' two-tone IIP3 (model) | at most 1 dB | 0.72 dB, ff_hot | met |
| Own: model I/Q gain balance against the transistors, nominal part (model) | at most 0.05 dB | below 0.000001 dB | met |
| Own: model I/Q phase balance against the transistors, nominal part (model) | at most 0.1 deg | 0.00002 deg, ff_cold | met |
| Stretch: chain IIP3 on the model (model) | at least -12 dBm | -8.57 dBm, ss_hot | met, gates nothing |
| Stretch: double-sideband chain noise figure, estimate (chain_noise) | at most 8 dB | 8.20 dB, ff_hot | missed, gates nothing |

The same run gives these figures at each corner. IIP3 is the available power of each of two tones from the 100 ohm source, and the blocker's loss is the larger of I and Q over both blocker frequencies.

| Corner | CG 50 MHz (dB) | CG 250 MHz (dB) | IIP3, transistors (dBm) | IIP3, model (dBm) | Blocker loss (dB) | LNA NF (dB) | S11 worst (dB) | DSB NF estimate (dB) | Wake-up (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 22.65 | 21.45 | -6.07 | -6.61 | 0.05 | 3.38 | -10.50 | 6.96 | 537 |
| ss_cold | 23.17 | 21.50 | -7.93 | -8.34 | 0.06 | 3.56 | -11.27 | 6.51 | 648.5 |
| ss_hot | 22.90 | 21.01 | -8.73 | -8.57 | 0.03 | 4.40 | -11.50 | 7.45 | 617.5 |
| ff_cold | 22.78 | 21.92 | -5.34 | -5.77 | 0.05 | 2.23 | -7.85 | 5.86 | 484.5 |
| ff_hot | 20.53 | 19.74 | -4.79 | -5.51 | 0.03 | 3.36 | -9.45 | 8.20 | 490.5 |

The double-sideband noise figure is an estimate from .noise at frozen LO phases, because ngspice has no periodic noise analysis.

The noise figure leaves out the gates' resistance, which neither the device models nor the capacitance-only extraction hold. With every M1 and M2 gate contacted at both ends it is about 2.6 ohm per side. A lna_noise run at ss_hot (`signoff sim`, during the first design) with that resistor added in series with each M1 gate of the schematic read 0.14 dB more; that run has not been repeated on the current circuit.

The supply current at tt splits into 0.44 mA of bias, 10.82 mA of LNA, 5.51 mA of mixer and 2.04 mA of buffers (supply_active). Every chain bench also prints the beta multiplier's reference current (iref_ua), so a run that settles in the bias's zero state shows at once. The blocker bench also prints the least instantaneous switch current of either F node under the blocker: 0.25 mA at ss_cold, so the quads keep current on the blocker's peaks.

`make iip3` runs the two-tone test at -50, -45, -40, -35 and -30 dBm per tone at every corner. It has not been run on the current circuit, so no figure of it is given here.

### Channel filter

The fifth-order Chebyshev gm-C channel filter is built as a block and signed off on its own benches in the same run, at the capacitor code that each bench's trim search picks. It is not in the chain yet, and its calibration is later work (signoff/pending). Its rows are the project's own.

| Figure | Limit | Worst | Status |
|---|---|---|---|
| Ripple bandwidth, error from 270 MHz (filter_trim) | at most 5 % | 2.56 %, ss_hot | met |
| Pass band, 1 to 250 MHz (filter_trim) | at most 0.5 dB | 0.34 dB, ff_cold | met |
| Rejection at 700 MHz against 10 MHz (filter_trim) | at least 40 dB | 48.7 dB, ff_hot | met |
| Capacitor codes left beyond the picked one (filter_trim) | at least 2 | 3, ss_cold | met |
| IIP3 at node 1 (filter_two_tone) | at least 2.5 V | 1.62 V, ff_hot | missed, pending |
| I/Q gain mismatch, 30 samples at tt (filter_iq) | at most 0.3 dB | 0.54 dB | missed, pending |
| I/Q phase mismatch, 30 samples at tt (filter_iq) | at most 1.5 deg | 0.44 deg | met |
| Noise referred to node 1, 1 to 250 MHz (filter_noise) | at most 15 nV/rtHz | 63.8 nV/rtHz, ss_hot | missed, pending |
| Noise referred to node 1 at tt (filter_noise) | at most 12 nV/rtHz | 44.9 nV/rtHz | missed, pending |
| Supply, both channels, tt (filter_supply) | at most 2.6 mA | 2.34 mA | met |
| rf_on to every node within 1 % (filter_settle) | at most 400 ns | not settled by the end of the record, 749.7 ns after rf_on, at any corner | missed, pending |
| Power-down current, ff_hot (filter_settle) | at most 0.5 uA | 0.005 uA | met |

### Mismatch away from tt

`make mismatch` runs 30 fixed-seed samples of chain_if50 at ss_hot and ff_cold and of bias_startup at ss_cold and ff_hot, on the extracted core. It has not been run on the current circuit, so no figure of it is given here. chain_if50 settles for 60 ns and then measures two IF periods, because mismatch leaves output offsets that drift while the AC-coupled bias lines settle (design notes, Record of chain_if50).

### Crossed corners

`make crossed` runs each block's shortest benches (bias_startup, lna_match, lna_noise, lna_stability, chain_if250 and supply_pd) once at ten corners that cross the locked ones, which benches/crossed.toml lists: slow devices at 1.98 V, fast devices at 1.62 V, slow devices with low resistance and capacitance, fast devices with high resistance and capacitance (each at -20 and 85 C), sf at 1.62 V and 85 C, and fs at 1.62 V and -20 C. It has not been run on the current circuit, so no figure of it is given here.

## Real-number model

model/umbrx_fe.sv is a real-number SystemVerilog model of the whole front end for the MCU's top-level simulations in Icarus Verilog (`iverilog -g2012`). It takes the RF port voltage as its complex envelope about the LO, so the top level runs at baseband rates, and it gives the differential I and Q baseband voltages and the supply current as reals. It models the LNA's gain and its slope across the band, a third-order term set by IIP3, added noise from a seeded generator, the nominal I/Q gain and phase errors and a seeded mismatch draw about them, one baseband pole in each channel, the three power states with their currents, and the wake-up delay.

| Port | Direction | Type | Description |
|---|---|---|---|
| rf_i, rf_q | input | real, V | envelope of the differential port voltage, v_port(t) = Re{(rf_i + j rf_q) exp(j 2 pi f_LO t)} with f_LO = 4492.8 MHz |
| en_bias, en_rf | input | logic | the sequencer's enables, as on the macro |
| bb_i, bb_q | output | real, V | differential I and Q baseband (bbip - bbin, bbqp - bbqn), 0 while en_bias and en_rf are not both high |
| idd | output | real, A | total supply current of the macro |

A tone at f_LO + f_IF is rf_i = A cos(2 pi f_IF t), rf_q = A sin(2 pi f_IF t), and I then leads Q by 90 degrees, as on the macro. The model runs on its own 50 ps step (parameter STEP_NS), samples its inputs once a step and holds its outputs between steps. Its parameters come from a text file, one name and value per line, named by the plusarg `+umbrx_params=FILE` or the parameter PARAM_FILE. A missing, repeated or unknown name stops the simulation, so a file made before the I/Q sigmas existed must be made again. `+umbrx_noise_scale=0` turns the noise off.

Each instance draws its Q gain and phase errors once, at time zero, from normal distributions with the sigmas iq_gain_sigma_db and iq_phase_sigma_deg, using the parameter SEED, and prints the draw. A given SEED always gives the same part, and the noise generator continues from the same seed after the draw, so changing SEED changes both the part and its noise. The parameter MISMATCH = 0 or the plusarg `+umbrx_mismatch=0` gives the nominal part. The nominal balance is fitted to the transistor chain at 50 MHz IF, and the sigmas come from 8 fixed-seed mismatch samples of the mixer with its buffers at the same corner, so they are uncertain by about 25 %.

`make model-params` writes one file for each corner, build/model/umbrx_fe_tt.params, umbrx_fe_ss_cold.params, umbrx_fe_ss_hot.params, umbrx_fe_ff_cold.params and umbrx_fe_ff_hot.params. Each comes from the block runs of the model bench at that corner on the extracted LNA core: the LNA from the port to its output with the mixer as its load (.ac from 4242.8 to 4742.8 MHz), the mixer and buffers driven at the LNA output with tones at 50 and 250 MHz IF, eight mismatch samples of the mixer and buffers at 50 MHz IF, a stepped-amplitude compression run of the chain (4 to 60 mV of EMF), an enable step with the LO static, the chain at 50 MHz IF for the nominal I/Q balance, and the chain's double-sideband noise estimate. Use the file of the corner you simulate, and do not edit it, because CI never reads a committed parameter file.

```systemverilog
umbrx_fe #(.PARAM_FILE("build/model/umbrx_fe_tt.params"), .SEED(7)) front_end (
    .rf_i(antenna_i), .rf_q(antenna_q),
    .en_bias(en_bias), .en_rf(en_rf),
    .bb_i(adc_in_i), .bb_q(adc_in_q),
    .idd(front_end_current));
```

The model bench (`model` in signoff/umbrx.toml) compares the model with the transistor chain at every corner: its conversion gain at both IFs, its I/Q balance at 50 MHz IF, and its two-tone IIP3 against the chain's own two-tone test (benches/chain_two_tone.spice, tones at -45 and -35 dBm). The signoff run named under Results gave these figures, each gain error the larger of I and Q.

| Corner | Gain error, 50 MHz IF | Gain error, 250 MHz IF | Model IIP3 | Transistor IIP3 | I/Q gain sigma | I/Q phase sigma |
|---|---|---|---|---|---|---|
| tt | 0.06 dB | 0.20 dB | -6.61 dBm | -6.07 dBm | 0.037 dB | 0.055 deg |
| ss_cold | 0.08 dB | 0.27 dB | -8.34 dBm | -7.93 dBm | 0.048 dB | 0.094 deg |
| ss_hot | 0.05 dB | 0.13 dB | -8.57 dBm | -8.73 dBm | 0.035 dB | 0.063 deg |
| ff_cold | 0.05 dB | 0.08 dB | -5.77 dBm | -5.34 dBm | 0.035 dB | 0.049 deg |
| ff_hot | 0.11 dB | 0.18 dB | -5.51 dBm | -4.79 dBm | 0.021 dB | 0.039 deg |

The gain limit is 1 dB, and the project holds the IIP3 difference at 1 dB too. The model's third-order term comes from the compression run, whose top level compresses the gain by 0.13 dB (ff_hot) to 0.23 dB (ss_cold). The noise is an estimate from .noise at frozen LO phases, because ngspice has no periodic noise analysis. The model leaves out the LO's harmonics and leakage, DC offsets, the image response beyond the I/Q errors and any baseband pole above the first.

## LNA core layout

![lna_core layout](doc/lna_core_layout.png)

layout/lna_core.tcl draws lna_core in Magic with the kit's device generators. The p and n halves are mirror images about the centre line. Each half's M1 and M2 lie in one row of 4.8 um fingers with dummies at its ends, every gate is contacted at both ends, and the replica sits at the inner edge of the M1 arrays. Cin and Cf are 2 x 2 arrays of MIM units, and a substrate tap ring surrounds the transistors. The load inductors stay outside the cell, in spice/lna.spice. The core's area is 13873 um2 (lna_core.area_um2 of `signoff run signoff/lna_core.toml`, made by the same `.ci/run`), and that run passes DRC (the kit's KLayout deck and Magic's rules), LVS, extraction, a noise-figure row on the LNA alone and its planted layout fault.

The chain is simulated from layout/extract.tcl's extraction, which merges parallel fingers and keeps every capacitor, because signoff's per-finger netlist would make the chain about five times slower. signoff checks that it matches the schematic.

## Commands

```
make build     # netlists from xschem, the sequencer for d_cosim, the core's layout and its extraction
make check     # what CI runs: build, the tests of the measurement code, and signoff run on every configuration
```

`make sim` runs chain_if50 at tt and prints its figures. `make model-params` writes the model's parameter file for each corner under build/model/, `make iip3` runs the two-tone sweep of the transistor chain at every corner, and `make plots` redraws the datasheet's curves (it installs matplotlib). `make margins CORNER=ss_cold` prints the least Vds - Vdsat of each device group over a transient with the LO running and a -30 dBm blocker, and `make fnode CORNER=tt` prints the mixer's F-node current split at 4.2, 4.5 and 4.8 GHz. `make layout` draws the core, `make extract` extracts it, and `make layout-png` redraws the picture above. `make mismatch` and `make crossed` run the sets above, which CI does not run. `.ci/run` installs what the flow needs and runs `make check`.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off, required. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list in signoff/pending |
| xschem | netlists of the leaf cells |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the sequencer inside ngspice, the model and the sequencer's testbenches |
| OpenROAD-flow-scripts with Yosys and OpenROAD (sky130hd) | the sequencer's synthesis, place and route and timing |
| Magic | the LNA core's layout and extraction |
| KLayout's Python module | the layout picture |
| SKY130 PDK (sky130A under PDK_ROOT) | device models, xschem symbols and Magic's device generators |
| Python 3 with NumPy | the bench measurements and their tests |

## Layout of the repository

| Path | Holds |
|---|---|
| xschem/ | leaf cells bias, lna_core, mixer, bbuf and the channel filter's cells (filter_*), with symbols |
| spice/ | lna.spice (core plus load inductors) and umbrx.spice (the macro) |
| layout/ | the LNA core's drawing, extraction and picture scripts |
| rtl/ | the wake-up sequencer |
| model/ | the real-number model of the front end |
| tb/ | the sequencer's testbench and reset test, the model's tone bench |
| flow/ | the sequencer's OpenROAD flow configuration, constraints and script |
| benches/ | ngspice decks, the package and fixture, measurement scripts, the crossed corners |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | tests of the measurement scripts, planted faults, the logic testbench's model parameters (tests/cases) |
| doc/ | datasheet, design notes, the design review table, the curves and their script |

## References

- A monolithic RF transceiver for DC-OFDM UWB, Journal of Semiconductors 33(2), 2012, section 2.1 (the shunt-feedback LNA and the IQ-merged folded mixer).
- A Low-Cost and Low-Power CMOS Receiver Front-End for MB-OFDM Ultra-Wideband Systems, IEEE Journal of Solid-State Circuits, 2007, section IV (the shunt RC feedback LNA and its bondwire sensitivity).
