# MAZBAL datasheet

MAZBAL is a tunable electrical-balance duplexer with its low-noise amplifier, built as a SKY130 hard macro
for the 2.4 GHz radio of a wireless microcontroller. One antenna transmits and receives on the same channel.
The transmitter drives the bridge capacitors C1, towards the antenna pad, and C2, towards the balance
network. The balance network is trimmed to copy the antenna impedance scaled by 1/k, so the Tx signal
reaches both ends of the balun primary with equal amplitude and phase, and little of it reaches the
receiver. A received signal lands on the antenna side alone and is amplified by the LNA into the passive
mixer's gates at RXOUT.

The bridge ratio k = C2/C1 trades Tx insertion loss against Rx noise figure. A low k sends more of the Tx
power to the antenna, and a high k keeps more of the received power out of the balance network. A
square-law detector on RXOUT reads the Tx leakage, so a production tester can trim the balance network
through the code pins.

```
  TX (50 ohm) --+-- L_TX 1.5 nH shunt, Q 10
                |
        +-------+-------+                        mazbal_bridge (drawn)
        C1 (4 bit)      C2 (4 bit)
        |               |
  ANT --+--- balun ----+-- BAL -- L_BAL 1.5 nH -- R bank (8 bit) || C bank (7 bit)
   |       1:1                                    mazbal_rbank      mazbal_cbank
   |  C_ANT 0.76 pF (antenna trim capacitor, to VSS)
  pad 250 fF, bond 0.8 nH, board 450 fF, antenna 50 ohm, VSWR <= 1.5
                 balun secondary -- mazbal_lna -- RXOUT -- mixer load
                                                    +----- mazbal_detector -- VDET, VDETREF
  KCODE, RCODE, CCODE -- mazbal_ctrl -- 23 bank bits -- mazbal_driver (x23, to VDDH) -- switches
```

A 0.764 pF MIM from ANT to VSS, the antenna trim capacitor, lifts the balance codes that every antenna
and bridge ratio needs above the balance network's capacitance floor. The bridge banks are drawn and extracted,
with their well junctions at each corner's own value. The balance network, LNA, detector and drivers are schematic
cells in which every MIM carries its bottom plate, and the inductors and balun are lumped models with Q 10 and
0.8 dB loss.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| TX | input | RF | Transmit input from a 50 ohm source |
| ANT | inout | RF | Antenna pad, to the package and the antenna |
| RXOUT | output | RF | LNA output, loaded by the passive mixer's switch gates |
| VDET | output | analog | Detector output, RC filtered |
| VDETREF | output | analog | Output of the detector's replica without input, the reference for VDET |
| IREF | input | bias | 100 uA reference current into the LNA and detector mirrors |
| KCODE[3:0] | input | VDD | Bridge ratio code |
| RCODE[7:0] | input | VDD | Balance network conductance code |
| CCODE[6:0] | input | VDD | Balance network capacitance code |
| CLK | input | VDD | Code register clock, 100 MHz at most |
| RST_N | input | VDD | Reset of the code register, active low |
| LOAD | input | VDD | Load strobe of the code register |
| VDD | supply | VDD | LNA, detector, code register and driver inputs |
| VDDH | supply | VDDH | Switch drive and deep n-well bias |
| VSS | ground | | |

The analog core (`mazbal_core`) without the code register takes the 23 bank bits directly on C1CODE[3:0],
C2CODE[3:0], RCODE[7:0] and CCODE[6:0], which is how the testbenches drive it.

## Operating conditions

| Parameter | Range |
|---|---|
| VDD | 1.71 to 1.89 V |
| VDDH | 3.0 to 3.6 V |
| Junction temperature | -40 to 85 C |
| Tx level at the antenna | up to +10 dBm once a code trimmed for the present antenna and bridge ratio is loaded; before that, no more than the trim's starting level of -10 dBm, raised only as the leakage falls (Trim, step 3), because at the reset codes +10 dBm overstresses the LNA's 1.8 V cascode |
| Antenna | 50 ohm, VSWR up to 1.5 at any phase |
| Package | 250 fF pad, 0.8 nH bond wire, 450 fF board capacitance |
| Supply bond wires | 1 nH (0.2 ohm, 250 fF pad) in VDD and VDDH |
| VSS grounding for the figures | VSS on the paddle for every figure of the core here (isolation, trim, insertion loss, noise figure, ranges, power); 1 nH in VSS as well only for the LNA stability figure |
| Channel | 2.45 GHz, with the stretch goal covering 2.44 to 2.46 GHz |

## Code register and code map

mazbal_ctrl holds KCODE, RCODE and CCODE. The register takes all three codes when LOAD is asserted, and
all 23 bank bits change on one edge of CLK. Reset sets k = 1 (KCODE 8) and mid-scale R and C
codes. The k decoder sets n2 = KCODE and n1 = 16 - n2. KCODE 0 is read as 1, because n1 = 16 would not fit
the 4-bit C1 bank.

Each bridge bank is C = a + b n, with n its 4-bit code and a = 13 b, so

k = C2 / C1 = (13 + n2) / (29 - n2),

with C1 + C2 held constant. KCODE 1, 8 and 15 give k = 0.5, 1 and 2 by design. The drawn bridge reaches 0.597
at KCODE 1 and 1.693 at KCODE 15 at tt, as its series path is measured by the bankq bench (rows bridge_k_n2_1
and bridge_k_n2_15 in the results table), because its off legs and Tx lanes couple more fixed capacitance than
the plan's 13 steps. A fixed MIM that restores the full range leaves the matched antenna at KCODE 1 even
further from balance, so the drawn bridge keeps the narrower range.

RCODE and CCODE set the balance network's shunt conductance and capacitance after the 1.5 nH series
inductor. Both banks are binary, and each bit is a group of equal unit legs. The end points below are the
banks bench's figures at tt (node admittance at 2.45 GHz with every leg off or on), and the LSB is the mean
step between them.

<!-- begin codes: written by doc/datasheet.py, do not edit -->
| Code | Bits | Reset | Controls | Code 0 | Full code | LSB at tt |
|---|---|---|---|---|---|---|
| KCODE | 4 | 8 | bridge ratio, n2 = KCODE, n1 = 16 - n2 | read as 1 (k = 0.5) | 15 (k = 2) | see the ratio table |
| RCODE | 8 | 128 | balance node conductance | 2.471 mS | 33.2 mS | 120.5 uS |
| CCODE | 7 | 64 | balance node capacitance | 0.477 pF | 2.294 pF | 14.31 fF |
<!-- end codes -->

The balance code that nulls the leakage depends on the antenna, the bridge ratio, the corner and the
temperature, so it is found by trim and never taken from a table. The table below gives, at tt and for the
matched antenna, each KCODE's bridge codes, the balance code that the AC balance search finds, the leakage
left at that code (TX to RXOUT), and the Tx insertion loss and Rx noise figure there. It comes from
`make ratio` (tester/ratio.py, doc/ratio_tt.csv), schematic blocks with the extracted bridge. The noise
figure is the estimate of tester/noise.py, in which every fully-on switch counts as 4kT times its AC
conductance.

<!-- begin ratio: written by doc/datasheet.py, do not edit -->
| KCODE | n1 | n2 | Design k | Balance code (R, C) | TX to RXOUT after balance (dB) | Tx IL (dB) | Rx NF (dB) |
|---|---|---|---|---|---|---|---|
| 0 | 15 | 1 | 0.500 | 59, 5 | -43.6 | 4.50 | 9.17 |
| 1 | 15 | 1 | 0.500 | 59, 5 | -43.6 | 4.50 | 9.17 |
| 2 | 14 | 2 | 0.556 | 59, 11 | -48.1 | 4.62 | 9.05 |
| 3 | 13 | 3 | 0.615 | 59, 17 | -52.5 | 4.77 | 8.94 |
| 4 | 12 | 4 | 0.680 | 58, 23 | -48.6 | 4.89 | 8.82 |
| 5 | 11 | 5 | 0.750 | 57, 30 | -45.1 | 5.08 | 8.70 |
| 6 | 10 | 6 | 0.826 | 55, 36 | -49.4 | 5.22 | 8.59 |
| 7 | 9 | 7 | 0.909 | 54, 42 | -56.1 | 5.40 | 8.46 |
| 8 | 8 | 8 | 1.000 | 51, 49 | -48.9 | 5.55 | 8.33 |
| 9 | 7 | 9 | 1.100 | 47, 57 | -60.4 | 5.81 | 8.21 |
| 10 | 6 | 10 | 1.211 | 44, 63 | -51.7 | 5.99 | 8.08 |
| 11 | 5 | 11 | 1.333 | 42, 69 | -50.1 | 6.21 | 7.96 |
| 12 | 4 | 12 | 1.471 | 38, 76 | -46.5 | 6.41 | 7.83 |
| 13 | 3 | 13 | 1.625 | 34, 82 | -47.5 | 6.69 | 7.70 |
| 14 | 2 | 14 | 1.800 | 29, 89 | -51.7 | 6.91 | 7.57 |
| 15 | 1 | 15 | 2.000 | 25, 95 | -56.7 | 7.19 | 7.43 |
<!-- end ratio -->

Every KCODE balances inside the C range. The leakage left at each code depends on how near the null falls to the
code lattice, which is why it varies from code to code.

![Tx insertion loss and Rx noise figure against k](ratio.png)

## Trim

The balance network is trimmed for each part, antenna and bridge ratio, and again when the die temperature
moves (see the temperature table below). The tester runs the procedure of tester/trim.py with its own Tx
source behind 50 ohm.

1. Load the bridge ratio and mid-scale balance codes (RCODE 128, CCODE 64) with LOAD.
2. With the Tx source off, read VDET - VDETREF. This is the detector offset, reported before trim, and
   every later read is taken less this value.
3. For each read, load the codes and wait for the banks to settle, then read VDET - VDETREF on a DC voltmeter
   of 100 uV resolution. The Tx level starts at -10 dBm at the antenna and is raised as the leakage falls,
   aiming each read at half of the detector's typical full-scale change, and a read is taken again 6 dB
   lower when its change passes 0.8 of full scale, so no read saturates the detector. The tester compares
   reads taken at different levels through its typical detector calibration (tester/detector_tt.csv).
4. Search RCODE and then CCODE, coarse to fine (steps from 64 down to 1 in R and from 32 down to 1 in C),
   and repeat both searches until the codes stop moving.
5. Read the neighbourhood of 4 R codes and 1 C code each way, and move to its lowest reading until the
   centre is the lowest. The neighbourhood is wider in R because at ss_hot an R LSB moves the balance about
   a third as much as a C LSB.
6. At +10 dBm the balance network still compresses slightly. Measure the leakage at the trimmed code at
   +10 dBm, add the shift to the reads, and repeat the neighbourhood polish.
7. Confirm the final code at +10 dBm and store it.

The banks' source-drain feeds have an RC of up to 8.5 ns, but the R bank's most significant legs settle more slowly
than that when they turn on, so a read 55 ns after an R major carry (RCODE 127 to 128) is not settled at tt or
ss_hot (a transistor run of the mazbal_rbank and mazbal_driver schematics, outside the committed benches). A read
must wait until the banks have settled. No bench of the project times a read, because the trim's reads are AC
points, so no wait is given here. The detector output settles with about 10.7 ns. The confirming transient of the
trim bench turns the Tx on over 10 ns, runs at least 62 ns and on until VDET - VDETREF moves less than 25 uV in
10 ns, and measures over its last 20 RF cycles.

A part trimmed at one temperature keeps its code only over a limited range. The table below gives the
isolation at k = 1 with the codes found at 27 C, held at other temperatures, and in parentheses the isolation
after a new trim at that temperature. It comes from `make temperature` (tester/temperature.py,
doc/temperature.csv) at tt process and supplies, schematic blocks with the extracted bridge. The trim is the
AC balance search of tester/balance.py, not the detector-based production trim, and the isolation is the
AC figure at 2.45 GHz.

<!-- begin temperature: written by doc/datasheet.py, do not edit -->
| Temperature | match | vswr_0 | vswr_90 | vswr_180 | vswr_270 |
|---|---|---|---|---|---|
| Held code (R, C) | 51, 49 | 19, 49 | 60, 25 | 98, 52 | 28, 71 |
| -40 C | 40.5 (53.4) | 40.8 (48.2) | 37.9 (58.5) | 37.6 (61.0) | 41.5 (52.5) |
| 7 C | 53.1 (54.4) | 47.6 (54.5) | 51.0 (58.6) | 47.2 (76.7) | 49.6 (54.1) |
| 17 C | 60.4 (60.4) | 50.7 (50.7) | 59.2 (59.2) | 52.1 (58.8) | 53.1 (53.1) |
| 27 C | 56.7 (56.7) | 56.0 (56.0) | 53.8 (53.8) | 62.8 (62.8) | 56.8 (56.8) |
| 37 C | 50.6 (54.6) | 68.1 (68.1) | 47.8 (56.4) | 56.4 (57.5) | 55.1 (55.1) |
| 47 C | 46.9 (65.3) | 56.9 (56.9) | 44.1 (63.3) | 49.4 (71.2) | 50.7 (57.8) |
| 85 C | 39.3 (58.2) | 42.3 (52.2) | 36.7 (56.8) | 39.5 (61.5) | 41.0 (58.5) |
<!-- end temperature -->

With the codes held, every antenna case keeps 45 dB only from 7 to 37 C, 20 C below and 10 C above the trim
temperature. The needed R code moves by up to 0.1 LSB per degree (vswr_90 and vswr_180) while the C code stays
within 3 LSB, and one R LSB off the null costs several dB. The balance network must therefore be trimmed again
when the die temperature moves by more than about 10 C from the temperature of the last trim. MAZBAL has no on-chip
search or tracking, so the retrim is run by the radio's own firmware through the code pins and VDET.

## Results

Each figure comes from the sign-off run named above the table. "schematic, bridge extracted" means the
balance network, LNA, detector and drivers as schematic transistors and kit passives with estimated wire
loads, and mazbal_bridge as Magic's capacitance extraction of its layout. The worst over antenna cases
and mismatch samples is given at each corner. The corners are tt (1.8 V, VDDH 3.3 V, 27 C), ss_hot
(1.71 V, 3.0 V, 85 C), ff_cold (1.89 V, 3.6 V, -40 C) and ss_cold (1.71 V, 3.0 V, -40 C), with resistors and
capacitors at their high corner in ss and low in ff. A blank cell was not run at that corner. Rows marked
project are the design's own goals beyond the specification.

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

Isolation is the antenna-to-RXOUT gain over the TX-to-RXOUT gain, both from 50 ohm sources. Tx insertion
loss is taken from TX to the antenna port behind the package network. The noise figure is from the
antenna's 50 ohm at 290 K to RXOUT, with TX terminated in 50 ohm and the mixer load in place, and it is an
estimate because the kit's negative channel noise of every fully-on nfet_g5v0d10v5 is replaced by 4kT times
its AC conductance.

### Isolation against frequency

The balance is set at 2.45 GHz. The plot shows the isolation over 2.40 to 2.50 GHz for the five antenna
cases at their trimmed codes (`make band`, tester/band.py, doc/band_tt.csv), tt, schematic blocks with the
extracted bridge.

![Isolation against frequency](isolation_band.png)

### Isolation against Tx level

The plot shows the isolation at the AC-trimmed code against the Tx level at the antenna, for the matched
antenna at k = 1, as the AC figure and from a transient at each level (`make power`, tester/level.py,
doc/level_CORNER.csv). Note that the -10 dBm transient is not a linearity reference at these isolation
figures, because its LNA gain departs from the AC figure, so the comparison holds from 0 dBm up.

![Isolation against Tx level](isolation_level.png)

## Behavioural model

`model/mazbal.va` is a Verilog-A model of the duplexer for system simulation, compiled with OpenVAF. It holds the
bridge banks against their codes, the balance network's admittance against RCODE and CCODE, L_TX, L_BAL and the
balun at their design values, the LNA's input, transfer, output and noise, the detector's DC transfer behind its
filter, and cubic terms of the bridge banks and the balance network. The model bench fits its parameters from block
simulations at each corner and compares its Tx insertion loss at k = 1 with the transistors in the same run (row
model_il above). The model has no LNA reverse transfer, no frequency dependence of the banks away from 2.45 GHz, and
no detector offset.

Records from the model fitted at tt (`make linearity`, doc/linearity_tt.csv) give a Tx-to-antenna IIP3 of +57 to
+59 dBm at k = 0.5, 1 and 2 up to +10 dBm at the antenna, set by the balance network's compression. For two tones of
+10 dBm in all at the antenna and k = 1, the third-order products reach RXOUT at -61.5 dBm referred to the antenna,
so the bridge does not null them. The antenna and RXOUT spectra of that case are in doc/spectrum_tt.csv (`make spectrum`).

## Area

<!-- begin area: written by doc/datasheet.py, do not edit -->
| Block | Area (um2) | Source |
|---|---|---|
| mazbal_bridge | 108,378 | drawn, from the sign-off run's GDS |
| mazbal_ctrl (cell area) | 1,271 | OpenROAD flow on sky130hd, 109 cell count |
| mazbal_ctrl (core area) | 3,363 | OpenROAD flow on sky130hd, 109 cell count |
| mazbal_ctrl (design area) | 4,900 | OpenROAD flow on sky130hd, 109 cell count |
| mazbal_rbank | 22,257 | estimate, sum of device areas |
| mazbal_cbank | 5,616 | estimate, sum of device areas |
| mazbal_lna | 11,540 | estimate, sum of device areas |
| mazbal_detector | 1,477 | estimate, sum of device areas |
| mazbal_driver (x23) | 1,900 | estimate, sum of device areas |

The drawn bridge is 5.4 times its own device sum (20,214 um2).
<!-- end area -->

The estimate for a schematic block is the sum of its kit devices: MIM plate area, resistor body, and MOS
gate plus drain and source diffusion. Wells, spacing, guard rings and routing are not counted, nor are the
lumped inductors (L_TX, L_BAL, the LNA's gate, source and load inductors) and the balun, which on the die
would be spirals far larger than any block. The drawn bridge against its own device sum shows how much
larger a drawn block can be.

![mazbal_bridge layout](mazbal_bridge.png)

## S-parameters

`make touchstone` writes three-port S-parameters at k = 0.5, 1 and 2, each at the balance code that the AC
balance search finds for the matched antenna at tt, from 1 to 4 GHz in 10 MHz steps. The files are
build/touchstone/mazbal_tt_k0p5.s3p, mazbal_tt_k1.s3p and mazbal_tt_k2.s3p (tester/touchstone.py, schematic
blocks with the extracted bridge), and every port is referred to 50 ohm.

| Port | Node | Definition |
|---|---|---|
| 1 | TX | The Tx input |
| 2 | ANT | The antenna port behind the package network (pad, bond wire and board capacitance) |
| 3 | RXOUT | The LNA output, with the mixer load connected, met through an ideal 1 uF DC block |

Each port is driven in turn by a 1 V source behind 50 ohm with the other two terminated in 50 ohm, and
S = 2V/E - I from the port voltages. The mixer load is part of the network, so the RXOUT port sees it in
parallel with 50 ohm. Terminating port 3 in an open circuit restores the operating load of the LNA. The
balance code is found before the third port is added, with RXOUT loaded by the mixer alone.

## Open items

The rows that the results table marks as pending are listed with their figures in signoff/pending. The balance
network's capacitance floor (0.477 pF with its bottom plates) is above the plan's 0.25 pF, and the antenna trim
capacitor on ANT makes up for it. The drawn bridge's ratio range is 0.60 to 1.66 against the design's 0.5 to 2,
because a wider ratio would push KCODE 1 below the C floor, KCODE 15 below the R floor at ss_hot, or the Rx noise
figure at ss_hot above 10 dB. The matched antenna at KCODE 1 keeps only 3 LSB to the C rail at ff_cold. The bridge's
b units and fixed MIMs are mirrored between C1 and C2 rather than common-centroid.
