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

Every figure below is from the schematic (transistors and kit passives, with estimated wire
loads; nothing is drawn or extracted yet). The corners are tt (1.8 V, VDDH 3.3 V, 27 C), ss_hot, ff_cold and ss_cold, with
resistors and capacitors at their high corner in ss and low in ff.

| Figure | tt, worst run | Worst of the corners | Limit | Bench |
|---|---|---|---|---|
| Isolation after trim, five antenna cases, four mismatch samples (AC) | 57.2 dB | 49.8 dB (ff_cold, vswr_90) | at least 45 dB | trim |
| Isolation in the +10 dBm confirming transient, matched antenna | 49.0 dB | 47.8 dB (ff_cold) | at least 45 dB | trim |
| Trimmed code against the best of a 4-LSB sweep, R and C | 0 LSB | 0 LSB | at most 1 LSB | trim |
| Isolation over 2.44 to 2.46 GHz, matched antenna | 58.9 dB | 54.5 dB (ss_hot) | at least 40 dB (stretch) | trim |
| Tx insertion loss, k = 1 | 4.90 dB | 4.99 dB (ff_cold) | at most 6 dB | il |
| Tx insertion loss gain, k = 0.5 | 1.23 dB | | at least 0.8 dB, tt only | il |
| Rx noise figure, k = 1 (estimate) | 6.44 dB | 7.61 dB (ss_hot) | at most 10 dB | nf |
| Rx noise figure gain, k = 2 | 1.21 dB | | at least 0.8 dB, tt only | nf |
| Supply power, Tx off | 7.88 mW | | at most 16 mW, tt only | power |
| LNA stability factor mu, 0.1 to 20 GHz | 1.278 | 1.277 (ff_cold) | at least 1 | stab |
| Detector offset before trim, four mismatch samples | -23.0 to 22.2 mV | -29.3 to 29.2 mV (ff_cold) | reported | trim |

The tt column comes from `signoff sim signoff/mazbal.toml BENCH --corner tt`, and the worst of
the corners from the sign-off run of CI on a clean clone (`bash .ci/run`, report in
build/signoff/mazbal/report.json), both on the same cells. The noise figure is an estimate,
because the kit's negative channel noise of every fully-on nfet_g5v0d10v5 is replaced by 4kT times
its AC conductance.

`make range` (doc/range_tt.csv) finds the codes needed at tt over 24 phases of the VSWR 1.5
circle at k = 1, where the isolation at the best code is 48.5 dB or more, and for the matched
antenna at k = 1 and k = 2. The matched antenna at k = 0.5 is out of the C bank's range (C code 0,
25.5 dB), and vswr_90 and vswr_105 sit 2 C codes from the floor. The rows still open are listed in
`signoff/pending` with their figures.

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
script that wrote it. They run on the schematic blocks with the extracted bridge.

| Target | Record | Contents |
|---|---|---|
| `make ranges` | `doc/range_CORNER.csv` | Codes needed over 24 phases of the VSWR 1.5 circle at k = 1, and for the matched antenna at k = 0.5 and 2, at every corner, with the rail distances |
| `make power` | `doc/level_CORNER.csv` | Isolation against Tx level (-10, 0, +5, +10 dBm) at the trimmed code, and a 5 x 3 transient neighbourhood at +10 dBm, at tt, ss_hot and ff_cold |
| `make junctions` | `doc/junctions.csv` | Every switch's most forward junction and peak gate, drain and source voltages at +10 dBm, k = 2 matched and k = 1 vswr_0, at ss_hot and ff_cold |

The crossed corners (fast and hot at low supply; slow with passives low; fast with passives high) are
in `signoff/crossed/mazbal_crossed.toml`, outside CI, and run with `signoff sim` one bench at a time.
