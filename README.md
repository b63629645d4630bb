# MAZBAL

MAZBAL is a tunable capacitive-bridge electrical-balance duplexer with its low-noise amplifier, a
SKY130 hard macro for the 2.4 GHz radio of a wireless microcontroller. One antenna transmits and
receives on the same channel. The transmitter drives the bridge capacitors C1 (to the antenna pad)
and C2 (to the balance network), and a trimmed balance network copies the antenna impedance scaled
by 1/k, so the Tx signal reaches both ends of the balun primary with equal amplitude and phase.
The bridge ratio k = C2/C1 trades Tx insertion loss (low k) against Rx noise figure (high k). A
square-law detector at the LNA output reads the Tx leakage so that a production tester can trim
the balance network.

```
  TX (50 ohm) --+-- L_TX 2.0 nH shunt, Q 10
                |
        +-------+-------+                        mazbal_bridge
        C1 (4 bit)      C2 (4 bit)
        |               |
  ANT --+--- balun ----+-- BAL -- L_BAL 1.5 nH -- R bank (8 bit) || C bank (7 bit)
   |       1:1                                    mazbal_rbank      mazbal_cbank
  pad 250 fF, bond 0.8 nH, board 450 fF, antenna 50 ohm, VSWR <= 1.5
                 balun secondary -- mazbal_lna -- RXOUT -- mixer load
                                                    +----- mazbal_detector -- VDET, VDETREF
  23 code bits (1.8 V) -- mazbal_driver (x23, to VDDH) -- switch gates and bias
```

The design follows A. Kumar and S. Aniruddhan, "A 2.5-GHz CMOS Full-Duplex Front-End for
Asymmetric Data Networks", IEEE Transactions on Circuits and Systems I, 2018.

## Results

Every figure below comes from simulation of the schematic blocks (transistors and kit passives, with estimated
wire loads on the balance network) and of mazbal_bridge as drawn and extracted: Magic's capacitance extraction
of `layout/mazbal_bridge.py`'s layout, with the fingers merged and the well junctions added back at the kit's
values by `layout/extract.py`. The supplies reach the die through 1 nH bond wires. The corners are tt (1.8 V,
VDDH 3.3 V, 27 C), ss_hot, ff_cold and ss_cold, with resistors and capacitors at their high corner in ss and low
in ff. Each figure is from the sign-off run of CI on a clean clone (`bash .ci/run`, report in
build/signoff/mazbal/report.json); the worst column covers every corner, antenna case and mismatch sample that
the row names.

| Figure | tt | Worst | Limit | Bench |
|---|---|---|---|---|
| Isolation after trim, five antenna cases, four mismatch samples (AC) | 54.9 dB | 51.3 dB (ff_cold, vswr_0) | at least 45 dB | trim |
| Isolation at +10 dBm in the confirming transient, five antenna cases | 54.7 dB | 49.4 dB (ss_cold, vswr_0) | at least 45 dB | trim |
| Trimmed code against the best of a 4-LSB sweep, R and C | 0 LSB | 1 LSB | at most 1 LSB | trim |
| Isolation over 2.44 to 2.46 GHz, matched antenna | 55.2 dB | 49.2 dB (ss_cold) | at least 40 dB (stretch) | trim |
| Tx insertion loss, k = 1 | 5.06 dB | 5.16 dB (ff_cold) | at most 6 dB | il |
| Tx insertion loss gain, k = 0.5 | 1.07 dB | | at least 0.8 dB, tt only | il |
| Rx noise figure, k = 1 (estimate) | 7.03 dB | 8.27 dB (ss_hot) | at most 10 dB | nf |
| Rx noise figure gain, k = 2 (estimate) | 1.01 dB | | at least 0.8 dB, tt only | nf |
| Supply power, Tx off | 7.91 mW | | at most 16 mW, tt only | power |
| LNA stability factor mu, 0.1 to 20 GHz, 1 nH supply and ground wires | 1.299 | 1.297 (ff_cold) | at least 1 | stab |
| Isolation after trim, matched antenna, k = 2 | 60.4 dB | 58.6 dB (ff_cold) | at least 45 dB (project) | trim |
| Isolation after trim, matched antenna, k = 0.5 | 30.7 dB | 27.0 dB (ss_cold) | at least 45 dB (project), open | trim |
| Trimmed C code's distance to the rail, k = 1 | 2 LSB | 2 LSB (tt and ff_cold, vswr_90) | at least 4 LSB (project), open | trim |
| Balance node capacitance, every leg off | 0.377 pF | | at most 0.25 pF (plan), open | banks |
| Bridge C1 bank Q at n = 8 | 26.4 | 23.3 (ss_hot) | reported | bankq |
| Detector offset before trim, four mismatch samples | -58.7 to 13.8 mV | -72.2 to 18.9 mV (ff_cold) | reported | trim |
| Model against transistors, Tx insertion loss at k = 1 | 0.053 dB | 0.066 dB (ff_cold) | at most 0.3 dB | model |
| Tx-to-antenna IIP3, from the model | +55.1 dBm | +54.2 dBm (ss_hot) | at least +40 dBm (stretch) | model |

The two model rows are from `signoff sim signoff/mazbal.toml model` at each of the four corners, not yet from a
whole sign-off run. The model is described in the design notes, section Verilog-A model.

The +10 dBm isolation is taken at the code of the tester's last polish, which follows the shift that the
balance network's residual compression leaves at +10 dBm (at most one R LSB and one C LSB at tt, ff_cold and
ss_cold, and two R LSB at ss_hot, over the 28 nominal runs of the sign-off run). The drawn
bridge alone passes its own configuration, `signoff/mazbal_bridge.toml`: DRC in KLayout and Magic, LVS (166
devices, 21 ports), and a bank Q at n = 8 of at least 20 at tt, ss_hot and ff_cold (25.5 worst); it measures
218,000 um2. The noise figure is an estimate, because the kit's negative channel noise of every fully-on
nfet_g5v0d10v5 is replaced by 4kT times its AC conductance.

The rows still open are listed in `signoff/pending` with their figures. The matched antenna at k = 0.5 trims
onto C code 0 at every corner, and vswr_75 to vswr_105 at k = 1 keep 2 to 3 LSB to the C rail
(`make ranges`, doc/range_CORNER.csv).

## Sign-off

`signoff` is the project's sign-off command and a tool the project needs. It runs every bench at
the corners that `signoff/mazbal.limits.toml` sets, with fixed-seed mismatch where a row asks for
it, and holds each figure to the specification. Only a last line of SIGNOFF PASS means signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Set-up

On a fresh machine with the kit and the tools, the first command runs the main job, the
production trim at typical on the matched antenna, and prints the codes and the isolation. The
second runs the tests.

```
python3 -m pip install -r requirements.txt && make all trim
python3 -m pip install -r requirements.txt && make test
```

`bash .ci/run` runs what CI runs: install, build, tests, and `signoff run` on every configuration
in `signoff/`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit for each block, and the top `mazbal_core` |
| `layout/` | The gdstk script that draws mazbal_bridge from its netlist, and the script that prepares its extraction |
| `benches/` | ngspice decks and command benches, with their fixtures (antenna network, supply pins, code pins, mixer load) |
| `model/` | The Verilog-A model of the duplexer, its block simulations and fits, its runs and its records |
| `tester/` | The production trim, the balance search of the il and nf benches, the noise-figure estimate, the recorded sweeps and the measurement code |
| `sizing/` | gm/ID sweeps of the kit devices and the sizing scripts |
| `signoff/` | The sign-off configurations, the locked limits, the pending list and the crossed-corner configuration |
| `doc/` | Design review, design notes, the recorded sweeps and the layout picture |
| `tests/` | pytest tests, their test inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |

## Trim

The tester (`tester/trim.py`) loads the whole circuit once into one ngspice session, with VDD and VDDH
behind 1 nH bond wires. A current source into the sample's own detector gate is swept once for its DC
transfer and is held at zero in every other analysis. The Tx-off reading of VDET - VDETREF is the
detector offset, reported before trim. Each read sets the code pins, runs one AC point at 2.45 GHz,
and maps the gate amplitude at the read's Tx level through the sample's sine-averaged transfer.
VDET - VDETREF is then quantised to the voltmeter's 100 uV (16 bits over +/-3.2 V). The search sees
only the reading less the Tx-off reading, and its own level. To compare reads at different levels
it converts them through the typical calibration that `make calibration` writes
(`tester/detector_tt.csv`). The level aims each read at half the typical full-scale change and is
lowered 6 dB above 0.8 of it, so no read saturates.

The R code is searched, then the C code, coarse to fine, until the code stops moving, and a
neighbourhood read, 4 R codes and 1 C code each way, repeats until its centre is the lowest. The
neighbourhood is wider in R because at ss_hot an R LSB moves the balance about a third as much as a
C LSB. A +/-4-LSB AC sweep then gives the best code for the trim rows.

At +10 dBm the balance network still compresses slightly. The tester therefore measures the leakage
shift in a transient at the AC-trimmed code, adds it to its reads in a last polish, and runs the
confirming transient at the polished code. The bench prints the polish's move, the shift, and the
AC-mapped and transient readings with their difference. The transient is 52 ns long: five times the
slowest settling time constant (the 8 ns source-drain feeds of the banks; the detector filter is
5 ns) plus 20 cycles to measure. In the sign-off run it runs on the nominal run of every corner,
antenna case and bridge ratio (`TRIM_CONFIRM=nominal`); the mismatch samples run the search and the
AC sweep.

The bridge ratio comes from KCODE (n2 = KCODE, n1 = 16 - n2, KCODE 0 read as 1). The locked rows run at
KCODE 8 (k = 1), and the project rows iso_trim_k05 and iso_trim_k2 at KCODE 1 and 15.

## Records

Longer sweeps are make targets whose results are committed under `doc/`, each file naming the
script that wrote it. They run on the schematic blocks with the extracted bridge, except the two records of the
model.

| Target | Record | Contents |
|---|---|---|
| `make ranges` | `doc/range_CORNER.csv` | Codes needed over 24 phases of the VSWR 1.5 circle at k = 1, and for the matched antenna at k = 0.5 and 2, at every corner, with the rail distances |
| `make power` | `doc/level_CORNER.csv` | Isolation against Tx level (-10, 0, +5, +10 dBm) at the trimmed code, and a 5 x 3 transient neighbourhood at +10 dBm, at tt, ss_hot and ff_cold |
| `make junctions` | `doc/junctions.csv` | Every switch's most forward junction and peak gate, drain and source voltages at +10 dBm, k = 2 matched and k = 1 vswr_0, at ss_hot and ff_cold |
| `make linearity` | `doc/linearity_tt.csv` | From the model fitted at tt: IIP3, isolation and the third-order product at RXOUT against Tx level, at k = 0.5, 1 and 2 |
| `make spectrum` | `doc/spectrum_tt.csv` | From the model fitted at tt: antenna and RXOUT lines from 2.40 to 2.50 GHz for two tones at +10 dBm, k = 1 |

The crossed corners (fast and hot at low supply; slow with passives low; fast with passives high) are
in `signoff/crossed/mazbal_crossed.toml`, outside CI, and run with `signoff sim` one bench at a time.
