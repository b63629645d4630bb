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
  TX (50 ohm) --+-- L_TX 1.5 nH shunt, Q 10
                |
        +-------+-------+                        mazbal_bridge
        C1 (4 bit)      C2 (4 bit)
        |               |
  ANT --+--- balun ----+-- BAL -- L_BAL 1.5 nH -- R bank (8 bit) || C bank (7 bit)
   |       1:1                                    mazbal_rbank      mazbal_cbank
   |  C_ANT 0.76 pF (antenna trim capacitor, to VSS)
  pad 250 fF, bond 0.8 nH, board 450 fF, antenna 50 ohm, VSWR <= 1.5
                 balun secondary -- mazbal_lna -- RXOUT -- mixer load
                                                    +----- mazbal_detector -- VDET, VDETREF
  23 code bits (1.8 V) -- mazbal_driver (x23, to VDDH) -- switch gates and bias
```

The design follows A. Kumar and S. Aniruddhan, "A 2.5-GHz CMOS Full-Duplex Front-End for
Asymmetric Data Networks", IEEE Transactions on Circuits and Systems I, 2018.

## Results

Every figure below comes from simulation of the schematic blocks (transistors and kit passives, every MIM with
its bottom plate, and an estimated routing load on each bank node) and of mazbal_bridge as drawn and extracted:
Magic's capacitance extraction of `layout/mazbal_bridge.py`'s layout, with the fingers merged and the well
junctions added back by `layout/extract.py` at each corner's own junction capacitance, VDDH and temperature
(`build/CORNER/mazbal_bridge.sp`). The bridge's wiring resistance, which a capacitance-only extraction leaves out,
is computed from its drawn shapes (0.10 to 0.16 ohm a bank) and shown by `tests/test_wiring.py` to cost under
0.05 dB of Tx IL. The supplies reach the die through 1 nH bond wires. The corners are tt (1.8 V,
VDDH 3.3 V, 27 C), ss_hot, ff_cold and ss_cold, with resistors and capacitors at their high corner in ss and low
in ff. Each figure is from the sign-off run of CI on a clean clone (`bash .ci/run`, report in
build/signoff/mazbal/report.json), written into this table and the datasheet by `make datasheet`. Each corner's
column gives the worst over the antenna cases and mismatch samples that the row names. The datasheet
(`doc/datasheet.md`) holds the pins, code map, trim procedure, area and plots.

<!-- begin results: written by doc/datasheet.py, do not edit -->
Figures from the sign-off run of mazbal (signoff 1.6c, verdict OPEN, commit 05fe174).

| Figure | tt | ss_hot | ff_cold | ss_cold | Worst at | Limit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Tx-to-Rx isolation at k=1 after trim, bridge extracted (dB) | 52.00 | 47.10 | 51.62 | 52.08 | ss_hot antenna=vswr_0 sample 4 | at least 45 dB | met | schematic, bridge extracted |
| Trimmed R code against the best of a 4-LSB AC sweep (LSB) | 0 | 0 | 0 | 0 | tt antenna=match sample 1 | at most 1 LSB | met | schematic, bridge extracted |
| Trimmed C code against the best of a 4-LSB AC sweep (LSB) | 0 | 0 | 0 | 0 | tt antenna=match sample 1 | at most 1 LSB | met | schematic, bridge extracted |
| Tx insertion loss at k=1, bridge extracted (dB) | 5.546 | 5.689 | 5.541 | 5.677 | ss_hot | at most 6 dB | met | schematic, bridge extracted |
| Cascaded Rx noise figure at k=1, from .noise with the mixer-gate load (dB) | 8.332 | 9.838 | 6.613 | 7.967 | ss_hot | at most 10 dB | met | schematic, bridge extracted |
| Tx insertion loss at k=0.5 below its value at k=1 (dB) | 1.043 |  |  |  | tt | at least 0.8 dB | met | schematic, bridge extracted |
| Rx noise figure at k=2 below its value at k=1 (dB) | 0.8986 |  |  |  | tt | at least 0.8 dB | met | schematic, bridge extracted |
| Supply power from VDD and VDDH, Tx off (mW) | 7.909 |  |  |  | tt | at most 16 mW | met | schematic, bridge extracted |
| Isolation in the confirming transient at +10 dBm, typical (dB) | 52.39 |  |  |  | tt antenna=match | at least 45 dB | met | schematic, bridge extracted |
| Isolation in the confirming transient at +10 dBm, every antenna case (dB) | 52.39 | 58.07 | 53.07 | 53.31 | tt antenna=match | at least 45 dB | met | schematic, bridge extracted |
| LNA stability factor mu, 0.1 to 20 GHz | 1.299 | 1.300 | 1.297 | 1.299 | ff_cold | at least 1 | met | schematic |
| Verilog-A model against transistors, Tx insertion loss at k=1 (dB) | 0.04897 | 0.05259 | 0.04994 | 0.05693 | ss_cold | at most 0.3 dB | met | model against schematic |
| Control logic self-checking bench, failures | 0 |  |  |  | tt | at most 0 | met | RTL in Icarus |
| Control logic outputs unknown after reset in Icarus | 0 |  |  |  | tt | at most 0 | met | RTL in Icarus |
| Control logic routing violations after detailed route | 0 |  |  |  | tt | at most 0 | met | OpenROAD flow |
| Control logic worst setup slack, slow and fast with 5% derate (ns) | 1.639 |  |  |  | tt | at least 0 ns | met | OpenROAD flow |
| Control logic worst hold slack, slow and fast with 5% derate (ns) | 0.2471 |  |  |  | tt | at least 0 ns | met | OpenROAD flow |
| Tx-to-antenna IIP3, from the model (dBm) | 53.68 | 48.68 | 53.44 | 52.18 | ss_hot | at least 40 dBm (stretch) | met | model |
| Isolation across 2.44 to 2.46 GHz, matched antenna (dB) | 50.39 | 47.58 | 50.25 | 51.19 | ss_hot antenna=match | at least 40 dB (stretch) | met | schematic, bridge extracted |
| Detector offset before trim (mV) | -61.20 to 43.20 | -63.60 to 43.70 | -68.70 to 52.60 | -64.50 to 48.70 |  | reported (stretch) | reported | schematic, bridge extracted |
| R bank node conductance with every leg off (mS) | 2.471 |  |  |  | tt | at most 5 mS (project) | met | schematic |
| R bank node conductance with every leg on (mS) | 33.20 |  |  |  | tt | at least 29 mS (project) | met | schematic |
| Balance node capacitance with every leg off (pF) | 0.4770 |  |  |  | tt | at most 0.25 pF (project) | missed, pending | schematic |
| Balance node capacitance with every leg on (pF) | 2.294 |  |  |  | tt | at least 1.85 pF (project) | met | schematic |
| Isolation after trim at k = 0.5 (KCODE 1), matched antenna (dB) | 50.54 | 50.85 | 54.92 | 64.92 | tt antenna=match kcode=1 | at least 45 dB (project) | met | schematic, bridge extracted |
| Isolation after trim at k = 2 (KCODE 15), matched antenna (dB) | 65.47 | 69.58 | 55.22 | 57.25 | ff_cold antenna=match kcode=15 | at least 45 dB (project) | met | schematic, bridge extracted |
| Trimmed R code's distance to the nearer rail, k = 1 (LSB) | 19 |  |  |  | tt antenna=vswr_0 sample 1 | at least 4 LSB (project) | met | schematic, bridge extracted |
| Trimmed C code's distance to the nearer rail, k = 1 (LSB) | 25 |  |  |  | tt antenna=vswr_90 sample 2 | at least 4 LSB (project) | met | schematic, bridge extracted |
| Time until the isolation holds at least 45 dB after mazbal_ctrl loads the trimmed code, k = 1, matched antenna, +10 dBm (ns) | 48.41 |  |  |  |  | reported (stretch) | reported | schematic, bridge extracted |
| Bridge C1 bank Q at n = 1, one-port at 2.45 GHz | 29.43 | 30.96 | 26.03 | 30.67 |  | reported (stretch) | reported | schematic, bridge extracted |
| Bridge C1 bank Q at n = 8, one-port at 2.45 GHz | 29.44 | 26.34 | 29.21 | 31.15 |  | reported (stretch) | reported | schematic, bridge extracted |
| Bridge C1 bank Q at n = 15, one-port at 2.45 GHz | 27.14 | 22.24 | 29.48 | 28.61 |  | reported (stretch) | reported | schematic, bridge extracted |
| Bridge ratio C2/C1 of the series path at n2 = 1 (KCODE 1) | 0.6031 | 0.5927 | 0.6151 | 0.5910 |  | reported (stretch) | reported | schematic, bridge extracted |
| Bridge ratio C2/C1 of the series path at n2 = 15 (KCODE 15) | 1.656 | 1.685 | 1.623 | 1.690 |  | reported (stretch) | reported | schematic, bridge extracted |
<!-- end results -->

The +10 dBm isolation is taken at the code of the tester's last polish, which follows the shift that the
balance network's residual compression leaves at +10 dBm (at most one R LSB and one C LSB at tt and ff_cold,
two R LSB at ss_cold, and four R LSB and one C LSB at ss_hot, the largest at KCODE 15, over the 28 nominal runs of
the sign-off run). The confirming transient runs without device bypass, which had moved this figure by up to 8 dB at
a deep null, and lasted 62 to 112 ns in that run. The drawn bridge alone passes its own configuration,
`signoff/mazbal_bridge.toml`: DRC in KLayout and Magic, LVS (166 devices, 21 ports), and a bank Q at n = 8 of at
least 20 at tt, ss_hot and ff_cold; it measures 108,378 um2. That DRC does not catch a diffusion or tap that
lies under neither nsdm nor psdm, so tests/test_layout.py checks the drawn shapes for it. The noise figure is an
estimate, because the kit's negative channel noise of every fully-on nfet_g5v0d10v5 is replaced by 4kT times its
AC conductance.

A 0.764 pF MIM from ANT to VSS (the antenna trim capacitor in mazbal_core) lifts every needed C code above the
plated balance network's floor, so the whole k = 1 circle and the matched antenna at KCODE 1 and 15 keep at least
4 LSB to both rails at every corner (`make ranges`, doc/range_CORNER.csv), except KCODE 1 at ff_cold, with 3 LSB.
These margins hold with VSS on the paddle, as in every bench but the LNA stability bench. With a 1 nH wire in VSS
every KCODE 15 R code moves down, and the matched antenna at KCODE 15 at ss_hot keeps fewer than 4 LSB to the R rail
(RCODE 2 against RCODE 7 with VSS on the paddle, nominal devices, schematic blocks, in a trim run outside the committed
benches).
The open items are listed in `signoff/pending` with their figures: the balance network's floor (0.477 pF against
0.25 pF), the drawn bridge's ratio range (0.60 to 1.66 against 0.5 to 2), KCODE 1's C rail at ff_cold, and the
common centroid of the bridge's b units and fixed MIMs.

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
in `signoff/`, and prints its own wall time at the end. On this 8-core machine the clean-clone run at 05fe174
took 21 min 6 s, within the 30 minutes it aims at. In that run a trim with the AC search and sweep took 74.5 reads
and 36.3 s at the median (53 to 95 reads, 80 mismatch samples), and a nominal run with its polish and confirming
transient 105 reads and 90.0 s (82 to 129 reads, 28 runs), each beside the +/-4-LSB sweep of 81 reads.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit for each block, and the top `mazbal_core` |
| `layout/` | The gdstk script that draws mazbal_bridge from its netlist, and the script that prepares its extraction |
| `benches/` | ngspice decks and command benches, with their fixtures (antenna network, supply pins, code pins, mixer load) |
| `model/` | The Verilog-A model of the duplexer, its block simulations and fits, its runs and its records |
| `tester/` | The production trim, the balance search of the il and nf benches, the noise-figure estimate, the recorded sweeps, the S-parameter export and the measurement code |
| `sizing/` | gm/ID sweeps of the kit devices and the sizing scripts |
| `signoff/` | The sign-off configurations, the locked limits, the pending list and the crossed-corner configuration |
| `doc/` | Datasheet with its table generator (`datasheet.py`) and plots (`plots.py`), design review, design notes, the recorded sweeps and the layout picture |
| `rtl/`, `tb/` | The code register mazbal_ctrl in SystemVerilog and its self-checking Icarus testbench |
| `flow/` | The OpenROAD flow settings, constraints and timing report of mazbal_ctrl |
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
AC-mapped and transient readings with their difference. The Tx turns on as a raised cosine over 10 ns,
and the transient is at least 62 ns long: the turn-on, five times the feeds' 8.5 ns source-drain RC and
20 cycles to measure. It then runs on in 10 ns steps until VDET - VDETREF moves less than 25 uV in the last
10 ns, because the detector's output settles with about 10.7 ns, and fails at 250 ns. The search, the
sweep and the polish share one AC run per code, and the trim prints its read count and seconds. In the
sign-off run the transient runs on the nominal run of every corner,
antenna case and bridge ratio (`TRIM_CONFIRM=nominal`); the mismatch samples run the search and the
AC sweep.

The bridge ratio comes from KCODE (n2 = KCODE, n1 = 16 - n2, KCODE 0 read as 1). The locked rows run at
KCODE 8 (k = 1), and the project rows iso_trim_k05 and iso_trim_k2 at KCODE 1 and 15.

## Code register

mazbal_ctrl (`rtl/mazbal_ctrl.sv`) loads KCODE, RCODE and CCODE on a rising CLK edge with LOAD high, decodes
KCODE into n1 and n2, and drives the 23 bank bits from flip-flops. Reset gives k = 1 and mid-scale R and C
codes. `make ctrl` runs its Icarus testbench and the stock OpenROAD flow on sky130hd at 100 MHz, with its
products under `build/ctrl_flow`. Design notes, section Code register, gives its ports, constraints and results.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Testbench failures, RTL and routed netlist | 0 | 0 | ctrl_tb, ctrl_flow |
| Unknown bank bits after reset | 0 | 0 | ctrl_tb |
| Routing violations | 0 | 0 | ctrl_flow |
| Worst setup slack, slow and fast, 5 % derate | 1.640 ns | at least 0 | ctrl_flow |
| Worst hold slack, slow and fast, 5 % derate | 0.247 ns | at least 0 | ctrl_flow |
| Die and core area | 4,900 and 3,363 um2 | | ctrl_flow |
| Cells, without fill and taps | 109 | | ctrl_flow |

These figures are from `signoff sim signoff/mazbal.toml` on ctrl_tb and ctrl_flow, not from a whole sign-off run.
The time until the isolation holds 45 dB after the register loads the trimmed code (ctrl_cosim, in which the
register runs in Icarus inside ngspice beside the core) is the ctrl_settle row of the results table above, from the
sign-off run; `make ctrl-cosim` runs it alone.

## Records

Longer sweeps are make targets whose results are committed under `doc/`, each file naming the
script that wrote it. They run on the schematic blocks with the extracted bridge, except the two records of the
model.

| Target | Record | Contents |
|---|---|---|
| `make ranges` | `doc/range_CORNER.csv` | Codes needed over 24 phases of the VSWR 1.5 circle at k = 1, and for the matched antenna at k = 0.5 and 2, at every corner, with the rail distances |
| `make power` | `doc/level_CORNER.csv` | Isolation against Tx level (-10, 0, +5, +10 dBm) at the trimmed code, and a 5 x 3 transient neighbourhood at +10 dBm, at tt, ss_hot and ff_cold |
| `make confirm` | design notes, Confirming transient of the mismatch samples | The matched trim at k = 1, nominal and two mismatch samples, each with its +10 dBm confirming transient, at every corner (not committed as a file; the figures are in the notes) |
| `make junctions` | `doc/junctions.csv` | Every switch's most forward junction and peak gate, drain and source voltages at +10 dBm, k = 2 matched and k = 1 vswr_0, at ss_hot and ff_cold |
| `make ratio` | `doc/ratio_tt.csv` | Balance codes, Tx insertion loss and Rx noise figure (estimate) at every KCODE, matched antenna, tt |
| `make band` | `doc/band_tt.csv` | Isolation over 2.40 to 2.50 GHz at the trimmed codes of the five antenna cases, tt |
| `make wells` | `doc/wells_CORNER.csv` | Balance codes and isolation of seven cases with the bridge's well junctions at typical and at the corner (the sign-off netlist), at every corner |
| `make temperature` | `doc/temperature.csv` | Isolation at k = 1 with the codes trimmed at 27 C held from -40 to 85 C, and after a new trim at each temperature, tt process and supplies |
| `make linearity` | `doc/linearity_tt.csv` | From the model fitted at tt: IIP3, isolation and the third-order product at RXOUT against Tx level, at k = 0.5, 1 and 2 |
| `make spectrum` | `doc/spectrum_tt.csv` | From the model fitted at tt: antenna and RXOUT lines from 2.40 to 2.50 GHz for two tones at +10 dBm, k = 1 |

`make wiring` prints the bridge's series wiring resistance of each bank at n = 1, 8 and 15 and the centroids of C1
against C2, from the drawn shapes. `make loss` prints the Tx insertion loss at k = 1 split over L_TX, the bridge,
the balance network, the balun and the package, at tt and ff_cold (design notes, Tx insertion loss split).

`make plots` draws the datasheet's plots (`doc/*.png`) from these records. `make datasheet` fills the
results, area, code and record tables of `doc/datasheet.md` from a sign-off run's report
(`REPORT=build/signoff/mazbal/report.json` by default). `make touchstone` writes three-port S-parameters
(TX, ANT, RXOUT, 50 ohm) at k = 0.5, 1 and 2 into `build/touchstone/`, which is not committed.

The crossed corners (fast and hot at low supply; slow with passives low; fast with passives high) are
in `signoff/crossed/mazbal_crossed.toml`, outside CI, and run with `signoff sim` one bench at a time.
