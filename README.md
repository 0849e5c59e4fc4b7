# umbrx

umbrx is a receiver front-end hard macro in SKY130 for the UWB radio of a wireless microcontroller. It takes the differential antenna signal in the 4.2 to 4.8 GHz low band (IEEE 802.15.4z channel 3, LO at 4492.8 MHz) and delivers I and Q baseband out to 250 MHz into the ADC's 0.5 pF sampling capacitors. A resistive-feedback LNA drives one RF transconductor whose current is shared by the I and Q switching quads of a folded Gilbert mixer. Source followers buffer the mixer loads, a beta-multiplier bias feeds every block, and a 48 MHz sequencer powers the macro up in a fixed order.

```
          package (bench)               umbrx
 rfp --Lb--+--+ lna_core: Rbl, Cin,     +--> I quad --> Rm||Cm --> bbuf x2 --> bbip, bbin
           Cpad  M1, M2 (gate at VDD),  |
 rfn --Lb--+--+ Rf+Cf, Rl || Ll ------> gm pair --> F+, F- (PMOS folding sources, Lf)
                                        |
                                        +--> Q quad --> Rm||Cm --> bbuf x2 --> bbqp, bbqn
                                             loip loin loqp loqn (AC coupled, 50 ohm)
 bias: beta multiplier, start-up, power-down --> one reference line per consumer
 umbrx_seq (48 MHz): wake --> en_bias --> 12 cycles --> en_rf --> 24 cycles --> ready
```

## Results

Every figure below comes from `signoff run signoff/umbrx.toml` of 2026-12-19 on the schematic netlists (no layout is drawn yet), at the five corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -20 C) and ff_hot (1.98 V, 85 C). The mismatch rows use 30 fixed-seed samples at tt.

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Conversion gain at 50 MHz IF (chain_if50) | at least 18 dB | 28.7 dB | ff_hot | met |
| Conversion gain at 250 MHz IF (chain_if250) | at least 15 dB | 27.8 dB | ff_hot | met |
| LNA noise figure, 4.2 to 4.8 GHz (lna_noise) | at most 5 dB | 4.60 dB | ss_hot | met |
| S11, bondwire 1.08 to 1.32 nH (lna_match) | at most -7 dB | -8.0 dB | ss_cold, 1.08 nH | met |
| I/Q gain mismatch, 30 samples (chain_if50) | at most 0.5 dB | 0.15 dB | tt sample 10 | met |
| I/Q phase error, 30 samples (chain_if50) | at most 3 deg | 0.30 deg | tt sample 25 | met |
| Wake-up to every branch current and common mode within 1 % (wakeup) | at most 1000 ns | 862 ns | ss_hot | met |
| Active supply current (supply_active) | at most 22 mA | 20.3 mA | tt | met |
| Power-down supply current (supply_pd) | at most 5 uA | 0.12 uA | ff_hot | met |
| LNA stability factor mu, 10 MHz to 20 GHz (lna_stability) | at least 1 | 1.22 | ss_hot | met |
| Bias start-up error against the settled run (bias_startup) | at most 1 % | 0.001 % | ss_hot | met |
| I/Q quadrature at every corner (chain_if50) | at most 3 deg | 0.04 deg | ss_cold | met |
| Model gain against transistors, sequencer logic and flow rows | | | | not built yet, listed in signoff/pending |

The supply current at tt splits into 0.36 mA of bias, 11.37 mA of LNA, 5.74 mA of mixer and 2.86 mA of buffers (supply_active, same run). Every chain bench also prints the beta multiplier's reference current (iref_ua), so a run that settles in the bias's zero state shows at once.

## Commands

```
make build     # netlists from xschem and the sequencer compiled for d_cosim
make check     # what CI runs: build, the tests of the measurement code, and signoff run on every configuration
```

`make sim` runs chain_if50 at tt and prints its figures. `make margins CORNER=ss_cold` prints the least Vds - Vdsat of each device group at the operating point, and `make fnode CORNER=tt` prints the mixer's F-node current split at 4.2, 4.5 and 4.8 GHz. `.ci/run` installs what the flow needs and runs `make check`.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off, required. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list in signoff/pending |
| xschem | netlists of the leaf cells |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the sequencer inside ngspice |
| SKY130 PDK (sky130A under PDK_ROOT) | device models and xschem symbols |
| Python 3 with NumPy | the bench measurements and their tests |

## Layout of the repository

| Path | Holds |
|---|---|
| xschem/ | leaf cells bias, lna_core, mixer and bbuf, with symbols |
| spice/ | lna.spice (core plus load inductors) and umbrx.spice (the macro) |
| rtl/ | the wake-up sequencer |
| benches/ | ngspice decks, the package and fixture, measurement scripts |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement scripts, planted faults |
| doc/ | design notes and the design review table |

## References

- A monolithic RF transceiver for DC-OFDM UWB, Journal of Semiconductors 33(2), 2012, section 2.1 (the shunt-feedback LNA and the IQ-merged folded mixer).
- A Low-Cost and Low-Power CMOS Receiver Front-End for MB-OFDM Ultra-Wideband Systems, IEEE Journal of Solid-State Circuits, 2007, section IV (the shunt RC feedback LNA and its bondwire sensitivity).
