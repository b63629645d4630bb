# Design notes

Each entry is a failure met while building the circuit at typical, with its cause and the fix.
Figures are from the schematic at tt unless a corner is named.

## Switch body latched near 0.5 V

Symptom: transients of the core needed about 20 Newton iterations a step with no signal at all,
and the supply-power deck (300 ns) had not finished after 30 minutes. The body node of several
switch groups (24, 48 and 189 um) sat at 0.50 to 0.56 V in the operating point with its drain and
source junctions forward-biased, and drifted in the transient.

Cause: with a 200 kohm body feed, nfet_g5v0d10v5 under the hsa binning that the sign-off tool uses
has a second operating point with the body at about 0.5 V. The operating point lands in it for
some widths and not others (12, 96 and 1512 um settle at 0 V).

Fix: every body feed is a res_high_po of at most 10 um, then cut to a third with the other feeds
(a few kohm). The body settles at 0 V for every group, and the no-signal transient drops to about
two iterations a step (8 ns in 6 s instead of 17 s).

## Confirming transient too slow

Symptom: the +10 dBm confirming transient of the trim ran for more than 4 minutes for 35 ns. With
15 ns switch-bias feeds and the 11 ns detector filter it had to be at least 75 ns long.

Cause: the switch stacks under large swing need 15 to 25 Newton iterations a step, and the feed and
filter time constants set the length.

Fix: feeds cut to about 5 ns (every lg, lsd, ldn and lb divided by three), detector filter 5 kohm
and 1 pF. The slowest feed left is the R bank's bit-6 source-drain feed at 8.5 ns
(`sizing/size_banks.py` prints every feed's time constant), so the transient is 52 ns: five of
those time constants and 20 cycles to measure. Device bypass in the transient halves its cost. The shorter feeds cost
about 0.5 dB of Tx insertion loss (4.64 to 5.18 dB before the match change below) and raise the R
bank floor from 4.7 to 7.0 mS.

Trial of integration methods on the same transient at -10 dBm, where the circuit is linear, against
the AC isolation of 63.6 dB: gear at 20 steps a cycle gave 42.9 dB and gear at 64 steps 57.1 dB,
so the null is sensitive to the integration error. Trapezoidal at 32 steps a cycle with the drive
frequency prewarped gave 67.2 dB, and is used.

## Tx match

Symptom: Tx insertion loss 4.6 to 5.2 dB at k = 1 against a budget of 3.8 dB, with the Tx port at
30 - j21 ohm.

Cause: the switch, deep n-well and wire parasitics of the bridge add capacitance at TX, which the
2.85 nH shunt inductor of the ideal bridge no longer tunes out.

Fix: L_TX 2.0 nH. Insertion loss 4.90 dB at k = 1 and 3.69 dB at k = 0.5 (a gain of 1.21 dB).

## Antenna noise temperature

Symptom: the noise-figure estimate read 0.1 to 0.2 dB low.

Cause: ngspice-45 makes a resistor given temp=T noisy at T plus 27 C, so temp=16.85 put the antenna
at 317 K.

Fix: the antenna resistor takes dtemp = 16.85 C less the corner temperature, and the noise script
checks its noise temperature (290 K within 0.5 K) on every run.

## Model bins

Symptom: the LNA current moved from 4.03 to 3.67 mA, and the 1512 um bridge switch found no model,
between scratch runs and the sign-off tool's runs.

Cause: the sign-off tool parses with `ngbehavior=hsa`, which bins by finger width. Scratch runs
without it pick other bins.

Fix: every scratch run and the tester's session set `ngbehavior=hsa` before the netlist is parsed.
The LNA moved to 4.5 um fingers, away from a bin edge.

## LNA stability margin

Symptom: two-port mu of 1.037 at 20 GHz and 31 dB of gain.

Cause: above the band the output node is the tuning MIM with only 1 ohm in series, so the output
looked almost lossless from 3 to 20 GHz.

Fix: 16 ohm in series with the tuning MIM and 720 ohm across the tank. mu_min is 1.28 at every
corner (at 0.1 GHz), gain 23.4 dB, LNA NF 1.57 dB at tt.

## Antenna case in the sign-off header

Symptom: every trim run failed to load its netlist.

Cause: the sign-off header of a command bench carries the antenna case as `.param antenna=match`,
a string that ngspice cannot evaluate.

Fix: the tester copies the header into its run folder without that line and reads the case from
SIGNOFF_ANTENNA.

## Balance bank floors

Symptom: with every leg off the balance node carried 0.280 pF and 6.96 mS at tt (`banks` bench),
against at most 0.25 pF and 5 mS.

Cause: the off legs dominate. The C legs gave 125 fF, the R legs 133 fF, the estimated wire loads
53 fF, the well diodes 25 fF and the feeds' substrate 12 fF. The short feeds added loss through the
off legs' bias feeds. The switch junction formula also gave a zero drain area at nf = 1.

Attempts, each at tt from the `banks` bench:

| Attempt | Change | C floor | C top | G floor | G top |
|---|---|---|---|---|---|
| 1 | junction areas for nf = 1, C feeds of bits 0 to 3 lengthened to their 5 ns, fixed MIM dropped | 0.278 pF | 1.901 pF | 6.62 mS | 37.2 mS |
| 2 | R switches 0.6 times as wide (Ron 0.55 of the leg), unit poly 32.4 um | 0.250 pF | 1.938 pF | 6.52 mS | 38.6 mS |
| 3 | C switches 0.8 times as wide, unit MIM 3.74 um, fixed poly 1 x 35 um | 0.233 pF | 1.933 pF | 4.67 mS | 39.3 mS |
| kept | R switches 0.7 times (Ron 0.48 of the leg), C switches 0.85 times, carries trimmed, fixed MIM back | 0.247 pF | 1.964 pF | 4.70 mS | 39.4 mS |

The C leg Q fell from 3.0 to 2.4, which adds about 5 mS of C-leg loss at mid code, absorbed by the
R bank. The R LSB is 94.3 uS and the C LSB 12.1 fF, with carries of 0.92 and 1.06 LSB.

That design failed at ss_hot (next section), so the C switches were widened 1.5 times again (leg Q
3.6). The C floor went back to 0.278 pF with a top of 2.12 pF and an LSB of 12.8 fF; the R bank
kept 4.72 to 36.5 mS with a 94.3 uS LSB. The C floor stays listed in `signoff/pending`.

The linear balance network (Balance network compression at +10 dBm, below) widened the R and C switches again. The
wider switches cost 56 fF (R) and 50 fF (C) of floor, and the weaker fixed poly and slower off-leg feeds took back
0.7 mS of the conductance floor. The `banks` bench now drives the gates through mazbal_driver from code pins behind
1 kohm, as the core does. The drivers' output resistance sits in series with the off legs' bias feeds, which lowers
the conductance floor from 4.26 to 3.47 mS, and it made the carry into R bit 7 3.41 LSB, so bit 7 is trimmed from
262.4 to 245.5 um. At tt the bench gives a C floor of 0.383 pF, a C top of 2.24 pF and a 12.7 fF LSB (carry 1.05
LSB), and 3.47 to 35.5 mS with a 95.0 uS R LSB (carry 1.08 LSB).

## C-leg loss moves the balance over corners

Symptom: at ss_hot the trim put vswr_270 on the R floor (code 0) with 41.4 dB of isolation, and the
confirming transient on the matched antenna gave 43.2 dB. Both meet their limits at tt.

Cause: an ON C leg at Q 2.4 puts about 6 mS of loss on the balance node at code 70 at tt, and more
at ss_hot, where its switch resistance rises. vswr_270 needs a high C code and little conductance,
so the C legs alone supply more than the antenna needs and the R bank runs out of range. The same
legs carry much of their swing across the switch, which limits the isolation at +10 dBm.

Fix: C switches 1.5 times wider, leg Q 3.6. At ss_hot vswr_270 (sample 3) trims to R 35, C 58
with 59.4 dB, and the confirming transient on the matched antenna gives 50.6 dB. The cost is the C
floor (above): at ff_cold vswr_90 (sample 1) now trims onto C code 0, still with 53.0 dB.

## Trim stopped three R codes off the best code

Symptom: at ss_hot, vswr_180, three of four mismatch samples trimmed to R 141, C 64, while the
4-LSB sweep found R 144, C 63, 4 dB better (trim_r_code 3 LSB).

Cause: at ss_hot an R LSB moves the balance about a third as much as a C LSB, so the valley of
the leakage runs along R and the code lattice holds local minima a few R codes apart. The 3x3
polish stops on the first one.

Fix: the polish looks 4 R codes and 1 C code each way and repeats until its centre is the lowest.
The same sample now trims to R 144, C 63 with both code errors 0. `tests/test_search.py` keeps a
valley whose floor moves three R codes per C code, where the 3x3 polish stops off the minimum and
the wider one reaches it.

## Detector map flat below its sweep step

Symptom: none seen in a trim, found while reading the map code. The sine average of the detector's
DC transfer used linear interpolation on a 2 mV sweep, so an amplitude below the step averaged to
the value at the bias point and the square law vanished.

Fix: a cubic spline through the sweep. `tests/test_measure.py` checks amplitudes of 0.2 to 1 mV
against K A^2 / 2 within 2%; linear interpolation fails it.

## Matched antenna at k = 0.5 out of range

Symptom: `make range` at tt puts the matched antenna at k = 0.5 on the C floor (code 0), with
28.6 dB of isolation, and the leakage still falls as the C code goes down.

Cause: the ideal network needs about 0.32 pF at the bank node there, but the bridge's own
shunt parasitics at BAL (the switch junction and deep n-well chain, about 0.38 pF at a Q near 3 at
each bank end, from the `bankq` bench) and the balun load take up more than the bank's whole
floor when Z_BAL is twice Z_ANT.

Attempt 1: the C floor was brought from 0.286 to 0.247 pF (above). The case stays on the rail
(R 63, C 0, 28.6 dB). The C floor was later raised again to 0.278 pF for the corner behaviour.

Balance needs Y_BAL = k Y_ANT. Each bridge bank loads its far node with 350 to 420 fF at Q 3.5 whatever its code,
and 310 fF of that is the p-well diode chain under its switches: the chain is the drain and source junctions in series
with the well and deep n-well junctions, so it follows the well area, not the feeds. At k = 0.5 (n1 = 15, n2 = 1) the
C2 load at BAL is about twice what the balance asks for, and the balance network must make up about -140 fF. An ideal
capacitor stepped at the bank node (scratch runs of the range deck at tt) measures the need. It was 112 fF below the
C floor before the linear balance network, and 162 fF with the linear R bank, which also put vswr_75 to vswr_105 of
`make range` on C code 0 at tt (43.4 dB at vswr_90).

| Attempt | Change | Far node, n = 1 / 15 | Need at k = 0.5, tt | k = 1, vswr_90, tt | il_k1 (fixed codes) |
|---|---|---|---|---|---|
| 2 | both bridge banks on 23.6 um fingers (8 to 64 fingers), MIMs 10.23 / 19.0 um for the old steps | 220 / 239 fF at Q 1.9 | 137 fF | C 0 | 4.72 dB |
| 3 | as 2, far-side MIM of each leg twice the TX-side one | 242 / 311 fF | 112 fF | not run | 4.67 dB |
| 4 | C1 on 2.4 um fingers, C2 on 23.6 um, C2 MIMs 10.1 / 18.36 um for C1's steps | C1 456 / 587 fF, C2 220 / 239 fF | within range (C 1, 55.6 dB) | C 14 | 5.01 dB |

All runs are schematic at tt, on the bridge before it was drawn. Attempt 3 cut the one-port bank Q at n = 1 to 11.9
and needs two MIM sizes in every leg. Attempt 4 loads ANT with C1's larger well and leaves BAL light, and it also
shifted the k = 1 C codes up by 12 LSB, but the matched C1 and C2 switches no longer cancel each other's large-signal
error: at tt, vswr_270 (C legs at Q 3.6) the part of the +10 dBm leakage that differs from the AC leakage was -50.0 dB
of the antenna gain with the split, -53.2 dB with both banks on long fingers and -54.3 dB with both on short ones.
It cost 0.19 dB of Tx insertion loss and 0.07 dB of Rx noise figure (il and nf with fixed codes). It could not be kept
once the bridge was drawn: the layout's common-centroid array takes one unit MIM size, and with equal MIMs the split
fingers change C1's step. In the extraction C1 stepped 63.9 fF and C2 70.9 fF per code, which would give k = 0.57
and 1.67 at n2 = 1 and 15. The bridge stays as drawn.

With the drawn bridge and the linear balance network the matched antenna at k = 0.5 trims onto C code 0 with 27.0 dB
at tt (`signoff sim signoff/mazbal.toml trim --corner tt --at antenna=match --at kcode=1 --samples 0`, project
netlist). The case stays listed in `signoff/pending`. What is left needs a lower floor in the balance network itself
(its off legs and wiring, 383 fF at tt), a bridge whose switches put less well on BAL for the same Ron, or a wider
k range of the drawn bridge (Bridge layout, below).

## k = 1 range against the linear balance network

Symptom: with the linear balance network on the drawn bridge, vswr_90 trims onto C code 0 with 46.0 dB at tt and
37.7 dB at ff_cold (`signoff sim ... trim --corner CORNER --at antenna=vswr_90 --samples 0`, project netlist). It
trimmed to C 2 with 57.4 dB at ff_cold before.

Cause: the wider R and C switches added 106 fF to the floor, and vswr_90 needs a high R code and little C. Each on R
leg also adds susceptance of 0.15 times its conductance through its MIMs, about 100 fF at R 115. An ideal capacitor
stepped at the bank node on the trim's own netlist (scratch, tt) puts the case on C 2 with 64.4 dB at -50 fF and on
C 6 at -100 fF, so the need is about 25 fF below the floor, and 76 fF short of 4 LSB to the rail.

Attempt 4 above fixed it on the schematic bridge (vswr_90 on C 10 at tt, C 5 at ff_cold). C legs at Q 4.5 (floor
0.355 pF, same bench) put vswr_90 on C 1 with 57.3 dB at tt and still on C 0 with 43.4 dB at ff_cold, with the same
0.18 % shift at tt, so they were not kept.

Fix, in two parts that keep the C legs at Q 5.4. First, every C2 MIM has its bottom plate on the switch side (and the
fixed C2 on TX), while C1 keeps its plates on ANT. Magic puts 12.4 aF/um2 and 41 aF/um of metal 3 to the substrate, so
BAL lost 29 fF to ground and 29 fF to TX in the extraction, and ANT keeps its share. Second, the R legs' MIMs are 8.59 um
(153 fF), so their series reactance is 0.10 of the leg instead of 0.15, and an on leg adds a third less susceptance;
their source-drain feeds were shortened to keep 8 ns. The plate change alone left tt vswr_90 on C 0 (44.5 dB).
Trims with the confirming transient (project netlist, one nominal run each, `signoff sim signoff/mazbal.toml trim
--corner CORNER --at antenna=CASE --samples 0`):

| Variant | tt vswr_90 | ff_cold vswr_90 | ss_hot vswr_270, +10 dBm at the AC code, polish |
|---|---|---|---|
| plates and R MIMs, C legs at Q 3.6 | C 5, 55.7 dB | C 4, 57.1 dB | 56.6 dB, 43.1 dB, 4 R LSB |
| plates and R MIMs, C legs at Q 4.5 | C 3, 59.0 dB | C 2, 56.4 dB | 54.5 dB, 47.0 dB, 3 R LSB |
| plates and R MIMs, C legs at Q 5.4 (kept) | C 2, 59.7 dB | C 2, 63.7 dB | 59.0 dB, 52.5 dB, 2 R LSB |

The kept design puts every locked case above 45 dB with the +10 dBm null within 2 R LSB of the AC code. At tt the banks
bench gives a G floor of 4.37 mS, a C floor of 0.377 pF and an R carry into bit 7 of 1.85 LSB (1.08 before the MIM
change; bit 7 was not retrimmed). vswr_90 stays 2 LSB from the C rail against the 4 LSB the range asks for, so the
project row trim_c_rail stays open.

## Isolation under +10 dBm

Symptom: the confirming transient gives 47.5 dB at tt against 64.3 dB of AC isolation at the same
code. At -10 dBm the same transient gives 61.5 dB, the numerical floor of the integration.

Cause: the circuit is not linear at +10 dBm. The likely source is the balance network, whose ON
C legs carry much of their swing across a 1.9 kohm switch (leg Q 2.4). The figure was 53.2 dB
before the bank floor retune and the LNA change, and 47.5 dB after; which of the two moved it was
not isolated.

Fix: the C legs at Q 3.6 (see C-leg loss above) raised the ss_hot figure from 43.2 to 50.6 dB.

## Balance network compression at +10 dBm

Symptom: at tt, matched antenna, k = 1, the trimmed code R 89 C 35 gave 69.7 dB in AC and 48.96 dB in the +10 dBm
confirming transient, while R 91 C 35 gave 54.3 dB there. Over a 5 x 3 neighbourhood the transient leakage was the AC
leakage plus one fixed vector (0.335 % at 62 degrees), so the null at +10 dBm sat about 1.4 R LSB and 0.45 C LSB away
from the AC null. Such a shift defeats a trim that reads in AC.

Cause: each R leg's on stack was 0.48 of the leg's resistance and carried 0.51 V peak. Current probes put 1.70 % of
admittance change on the R bank, 0.66 % on the C bank and under 0.13 % on C1 and C2. The on C legs at Q 3.6 carry
0.27 of their leg's swing, so they came next.

Fix: the R switch is 2.05 um per unit leg, so Ron is 0.25 of the 8.5 kohm leg, and the unit poly is 45 um long for a
95 uS LSB. The single-finger bits 0 and 1 are 3.0 and 4.6 um wide, because a narrow device loses step to its
threshold shift. With only that change (unit poly 42 um, old C bank and bridge) the +10 dBm best of a 5 x 3
neighbourhood at tt, matched, was the AC-trimmed code:

| R \ C | 30 | 31 | 32 |
|---|---|---|---|
| 77 | 43.7 / 42.7 | 47.8 / 46.5 | 46.8 / 47.2 |
| 78 | 46.3 / 44.8 | 54.2 / 51.5 | 48.6 / 50.1 |
| 79 | 46.9 / 45.4 | 62.0 / 55.8 | 49.7 / 52.4 |
| 80 | 50.6 / 49.5 | 51.3 / 54.3 | 44.3 / 45.7 |
| 81 | 46.8 / 46.7 | 47.1 / 48.5 | 43.1 / 44.3 |

Each cell is AC / +10 dBm isolation in dB (scratch transients through the trim's own deck, 25 to 35 s each). The
remaining compression was the C legs'. At tt, vswr_270, the part of the +10 dBm leakage that differs from the AC
leakage fell from -50.0 to -55.6 dB of the antenna gain in a copy with C switches 1.5 times wider, and did not move
(-49.8 dB) in one with R switches 1.5 times wider (both on the bridge of attempt 4 under Matched antenna at k = 0.5,
schematic). The C legs now run at Q 5.4 (5.36 um per unit leg, 10 um fingers,
bit 0 at 6.3 um for its step). The floors this costs are under Balance bank floors above.

The off legs' bias feeds load the node with about their MIM over the feed time constant, so the R and C source-drain
feeds now settle in 8 ns (the C feeds at most 67 kohm, which keeps the substrate load of a long feed off the node), and
the fixed poly is a weak DC path (0.4 x 80 um, 11 kohm). Without that the R floor at ss_hot put vswr_285 to vswr_315
of `make range` on R code 0 (bridge of attempt 4, schematic).

On the drawn bridge (project netlist, `signoff sim signoff/mazbal.toml trim --corner CORNER --at antenna=CASE --at
kcode=K --samples 0`, with R bit 7 at 245.5 um, 70 to 165 s a run) the trim gives:

| Corner | Antenna, k | Code R, C | AC | +10 dBm at the AC code | after the +10 dBm polish (move) | Shift |
|---|---|---|---|---|---|---|
| tt | match, 1 | 94, 30 | 60.2 dB | 71.2 dB | 71.2 dB (0, 0) | 0.105 % |
| tt | vswr_0, 1 | 51, 24 | 63.6 dB | 61.6 dB | 61.6 dB (0, 0) | 0.146 % |
| tt | vswr_90, 1 | 115, 0 | 46.0 dB | 44.7 dB | 45.3 dB (+2, 0) | 0.181 % |
| tt | vswr_180, 1 | 153, 44 | 67.1 dB | 58.2 dB | 63.9 dB (+1, 0) | 0.090 % |
| tt | vswr_270, 1 | 56, 54 | 57.6 dB | 58.1 dB | 58.1 dB (0, 0) | 0.010 % |
| tt | match, 2 | 74, 78 | 61.0 dB | 61.9 dB | 61.9 dB (0, 0) | 0.024 % |
| tt | match, 0.5 | 79, 0 | 27.0 dB | 27.0 dB | | |
| ss_hot | match, 1 | 118, 28 | 67.2 dB | 72.9 dB | 72.9 dB (0, 0) | 0.049 % |
| ff_cold | vswr_90, 1 | 87, 0 | 37.7 dB | 37.8 dB | 37.8 dB (0, 0) | 0.164 % |
| ss_cold | vswr_0, 1 | 57, 20 | 46.8 dB | 43.2 dB | 52.2 dB (+1, -1) | 0.238 % |

The shift is the +10 dBm leakage vector less the AC one, over the antenna gain. Before this change it was 0.340 % at
tt matched and 0.285 % at tt vswr_0 (Isolation shift at +10 dBm, below), and the +10 dBm isolation at the AC code
rises from 48.8 to 71.2 dB and from 50.2 to 61.6 dB there. At ss_cold vswr_0 the AC code reads 43.2 dB at +10 dBm,
because the AC null itself is only 46.8 dB there, and the polish recovers 52.2 dB. Every AC-trimmed code was the best of its 4-LSB AC sweep,
and the polish moved at most 1 LSB except at tt vswr_90, which sits on the C rail (k = 1 range against the linear
balance network, above). On the bridge of attempt 4 (Matched antenna at k = 0.5, schematic) a 5 x 3 neighbourhood at
ss_cold vswr_0 put the +10 dBm best at R 34 C 27 with 45.4 dB, one LSB from the AC code R 35 C 28 with 45.3 dB.
Not run here: the other antenna cases at ss_hot, ff_cold and ss_cold, and mismatch samples.

## Stability deck without an operating point

Symptom: the sign-off run noted that the `stab` deck's operating point converged only through
ngspice's transient fallback, at every corner.

Cause: the deck's port 1 reaches the LNA input through a 1 uF blocking capacitor, and the LNA's
own input MIM sits on the other side, so the input node had no DC path.

Fix: 1 Mohm from the input node to ground in the deck. The operating point converges directly, and
mu_min is unchanged (1.278 at tt, 1.277 at ff_cold).

## Well-junction series resistance

Symptom: the +10 dBm confirming transient (52 ns) took 303 to 440 s at every corner, so the duplex rows at all five
antenna cases could not fit the sign-off run.

Cause: the kit's pw2dn and ps2dn junction models carry rs = 900e-12, which over an area given in um2 leaves about
1e-13 ohm. The diode's internal node is then tied to its terminal by about 1e13 S, and every transient step needs many
more Newton iterations. A series resistor outside the diode does not help, because the internal node stays.

Fix: mazbal_switch carries its two well junctions as project model cards, mazbal_pw2dn and mazbal_ps2dn, with the kit's
capacitance, current and breakdown parameters (the corner scale factors are the kit's own parameters) and rs = 500 ohm
um2, a few ohms for each well against its kohm feeds. The kit's files are untouched. Trim at tt, matched antenna
(`signoff sim signoff/mazbal.toml trim --corner tt`, schematic): search and transient 71 s in all, against 44 s of search
and about 300 s of transient before; AC isolation at the trimmed code R 89 C 35 69.85 dB (69.7 before),
+10 dBm transient 48.83 dB (48.96 before).

## LNA unstable behind its supply wire

Symptom: with 0.3 nH in series with VDD the LNA's stability factor fell to 0.42 at 17.8 GHz, and with 1 nH to 0.12,
while the stab bench, with an ideal supply, read 1.28.

Cause: the cascode gate and the load inductor sat on VDD with no decoupling on the die, so the supply wire was in the
cascode's gate circuit and in series with the load tank. The stab bench hid it with an ideal supply.

Fix: the cascode gate is fed from VDD through a res_high_po and held by a 5 pF MIM, and VDD carries a 9.8 pF MIM in
series with a 10 ohm res_generic_po (near the characteristic impedance of the 2 nH supply loop with that capacitor,
so the wire resonance near 1.1 GHz is damped) beside a plain 0.8 pF MIM for the band. The cascode gate filter is
31 kohm and 5 pF. The stab bench now takes VDD and
VSS through 1 nH bond wires with their 250 fF pads, and its ports are referred to the die's VSS, where the balun
secondary and the mixer return. `signoff sim signoff/mazbal.toml stab` (schematic): mu_min 1.299 at tt, 1.300 at
ss_hot, 1.296 at ff_cold, 1.300 at ss_cold, at the 0.1 GHz end of the sweep, as before; with 0.3 nH or 2 nH wires at
ff_cold it stays at 1.297 to 1.298. Before the fix, with the same wires, it read 1.152 at 0.95 GHz, and 0.93 at 8 GHz
with the VDD wire alone. The LNA's junction areas now count every strip (they counted half), which moved the output
peak from 2.43 to 2.37 GHz; the tuning MIM went from 18.85 to 17.9 um. The lna tuning bench at tt: gain 23.2 dB, NF
1.62 dB, S11 -20.6 dB, peak at 2.45 GHz.

## Insertion loss and noise figure at typical's codes

Symptom: the il and nf benches used R 89, C 35 at every corner, where the bridge balances to only 31.7 dB (ss_hot) and
27.7 dB (ff_cold), and took the k = 0.5 insertion loss at C code 0, unbalanced.

Cause: fixed codes from the typical trim.

Fix: both benches search their own balance codes at each corner on the matched antenna (`tester/balance.py`: the
same alternating search and polish as the trim, on the AC leakage from TX to RXOUT), and the k = 0.5 figure is taken
at the code that balances k = 0.5 as far as the range allows. `il` is now a command bench. Both take VDD and VDDH
through bond wires. `signoff sim signoff/mazbal.toml il` (schematic, before the balance network's rework): tt R 89
C 36, 4.78 dB at k = 1 and a 1.22 dB gain at k = 0.5; ss_hot R 107 C 35, 4.80 dB; ff_cold R 69 C 39, 4.86 dB. At
k = 0.5 the search still ends on C code 0 at every corner (see the k = 0.5 range below).

## Bridge layout

mazbal_bridge is drawn by `layout/mazbal_bridge.py` (gdstk), which reads every size from
`cells/mazbal_bridge.sp` and `cells/mazbal_switch.sp` and writes `build/gds/mazbal_bridge.gds`.
`make layout` runs it and `make picture` redraws `doc/mazbal_bridge.png`. The 60 unit MIMs sit in
a 4 by 16 array inside a ring of dummies tied to VSS. Each bit's units come in pairs placed
point-symmetric about the array centre, alternating between C1 and C2, so every bit of both banks
has its centroid at the centre. The two one-unit bits cannot, so their C1 and C2 units sit on
either side of the centre. The fixed MIMs are in a row of their own below the array. Each unit
drops its plates to a channel of metal 2 tracks below its row, and metal 3 lanes at the sides
collect the tracks, C1's at the left and C2's at the right. TX has a lane on each side so that
both banks see the same wiring, and every lane stops at its last connection. The switches hang
below the array in two columns with the least bit nearest it, so the longest lanes load the
widest legs.

Each switch is one isolated p-well with its tap ring, the deep n-well with its n-tap ring, and a
substrate guard ring at VSS. Both devices have rows of at most 24 fingers, so every n diffusion
lies within 15 um of the body ring, and strips 0.58 um wide as the schematic's junction areas
assume. The seven res_high_po feeds are straight, below the switch, and the four feed-forward MIMs
are above it.

`signoff run signoff/mazbal_bridge.toml` finds no DRC error in KLayout or Magic, matches LVS
(166 devices, 21 ports) and extracts 13.7 pF of wiring in all. Its own row, C1 bank Q at n = 8 of
at least 20 on Magic's netlist, gives 25.5 (ss_hot) to 30.4. The planted fault
(`tests/faults/lost_lsb_mim.patch`) is caught by LVS. The whole run takes 71 s. The script was
also run with the unit MIM at 11.2 um and the bit-2 switch at 820 um in 160 fingers, and that
layout passed DRC and LVS too.

### Well junctions and LVS

Symptom: the schematic's well junctions are diode elements with project model cards (mazbal_pw2dn
and mazbal_ps2dn). LVS refuses any element that is not a kit device, and Magic finds no
p-well to deep n-well diode, so the drawn bridge could not match its schematic.

Cause: the junctions are layout parasitics that the schematic estimates, like the wire loads.

Fix: `cells/mazbal_switch.sp` holds the stack as `mazbal_switch_core` with its body and deep
n-well as ports. `mazbal_switch` adds the estimated junctions for the banks that are not drawn,
and `mazbal_switch_drawn`, which the bridge uses, adds none. Magic extracts the wells as
capacitors of 120 aF/um2 by area, from p-well to deep n-well and from deep n-well to the
substrate, about 0.6 of the kit's p-well junction at 3.3 V with its perimeter. The whole circuit
therefore simulates the project's own netlist (`extracted` in `signoff/mazbal.toml`), which
`layout/extract.py` writes from Magic's (`make extract`). It replaces Magic's area share of each
well capacitor with the kit's pw2dn and ps2dn at tt and 3.3 V reverse, from the drawn well areas
and perimeters, and merges each device's fingers into one transistor. The junctions stay linear
in that netlist (next section).

| Switch | p-well to deep n-well: Magic, project, schematic estimate | deep n-well to substrate: Magic, project, schematic estimate |
|---|---|---|
| bit 0 (189 um) | 119, 226, 181 fF | 150, 122, 225 fF |
| bit 1 (378 um) | 228, 422, 353 fF | 272, 193, 430 fF |
| bit 2 (756 um) | 421, 768, 696 fF | 489, 309, 839 fF |
| bit 3 (1512 um) | 821, 1480, 1388 fF | 932, 540, 1669 fF |

The estimates use the sizing's 0.30 and 0.25 fF/um2 with the schematic's well areas, which are
long and narrow and so count more perimeter. The drawn p-wells are larger than the schematic
assumes, and the drawn deep n-wells have less perimeter.

### Well junctions over the corners

Symptom: the sign-off netlist holds each drawn well junction at one value, the kit's typical cj at 27 C and
3.3 V reverse, at every corner.

Cause: signoff reads an extraction's capacitors only as numbers ("cannot read the value" for a capacitor given as
an expression), and holds the extraction to the schematic's devices, so neither a junction diode (kit or project
card) nor a capacitance that follows the corner can enter the netlist that the sign-off run simulates.

Fix, as a check beside the sign-off run: `layout/extract.py` also writes `build/extracted/mazbal_bridge.corner.spice`,
whose junctions are capacitors given by the switch's own diode cards (cj of the corner, VDDH reverse, ngspice's
temperature law about its default tnom of 27 C). A unit test holds the expression to ngspice's own diode capacitance
at -40, 27 and 85 C within 1e-4. `make wells` trims (AC search of `tester/range.py`) seven cases at each corner on
both netlists and records `doc/wells_CORNER.csv`, schematic blocks with the extracted bridge.

| Corner | k = 1, five antenna cases: codes | k = 1: largest isolation change | k = 2, matched | k = 0.5, matched |
|---|---|---|---|---|
| tt | the same | 0 dB | the same | the same |
| ss_hot | the same | +1.19 dB (match, 65.34 to 66.53 dB) | R 29 to 27, C 77 to 78, 56.27 to 58.28 dB | R 75 to 77, C 3 to 2, 56.42 to 53.19 dB |
| ff_cold | the same | +0.88 dB (vswr_180, 68.58 to 69.46 dB) | the same, 60.70 to 58.58 dB | R 41 to 40, C 7 to 8, 56.79 to 52.19 dB |
| ss_cold | vswr_90 C 14 to 15 | +0.16 dB (match, 52.30 to 52.46 dB) | R 38 to 37, 54.58 to 61.58 dB | R 63 to 64, C 2 to 1, 56.06 to 52.38 dB |

The figures are with the antenna trim capacitor (Antenna trim capacitor, below). The junctions' change over the
corners moves one k = 1 code by one C LSB, and the k = 0.5 and k = 2 codes by one or two LSB. The codes trimmed on the
sign-off netlist, read on the corner netlist, hold at least 46.36 dB (k = 0.5, ss_hot) and 50.65 dB (k = 2, ss_hot).
The item stays in `signoff/pending` as a fault of the tool, with `make wells` standing in.

### Extracted against schematic

Runs at tt unless a corner is named. The schematic column is the cell before the layout (estimated wire loads and
junction diodes). Magic is `signoff sim signoff/mazbal_bridge.toml bankq`, and project is the same
bench and the others through `signoff sim signoff/mazbal.toml` on the project's netlist.

| Figure | Schematic | Magic | Project |
|---|---|---|---|
| C1 bank Q, n = 1, 8, 15 | 16.1, 20.1, 21.0 | 36.3, 29.3, 25.1 | 26.7, 26.4, 23.9 |
| C1 bank capacitance, n = 1, 8, 15 | 1.461, 2.055, 2.648 pF | 1.999, 2.510, 2.989 pF | 1.993, 2.504, 2.983 pF |
| C2 bank capacitance, n = 8, 15 | 2.055, 2.648 pF | 2.510, 2.999 pF | 2.504, 2.993 pF |
| Tx insertion loss, k = 1, and its gain at k = 0.5 (il) | 4.80 dB, 1.23 dB | | 5.11 dB, 1.14 dB |
| Same at ss_hot | 4.78 dB, 1.32 dB | | 4.98 dB, 1.24 dB |
| Same at ff_cold | 4.90 dB, 1.18 dB | | 5.28 dB, 1.08 dB |
| Noise figure, k = 1, and its gain at k = 2 (nf, estimate) | 6.43 dB, 1.21 dB | | 6.89 dB, 1.04 dB |
| Trim, matched antenna: codes, AC isolation | R 89 C 35, 69.85 dB | | R 86 C 37, 58.67 dB |
| Trim, matched antenna: +10 dBm transient | 48.83 dB | | 48.85 dB |
| Trim, matched antenna: run time | 106 s | | 126 s |
| Trim at ff_cold, vswr_90: codes, AC isolation | R 87 C 0, 51.50 dB | | R 85 C 2, 57.43 dB |

The bank Q rises because the extracted wells are lossless capacitors where the schematic has
diodes with series resistance. Each bank's capacitance rises by about 0.45 pF. The bottom plates
on ANT and BAL give most of it, with about 5 % of top-plate metal over bottom-plate metal in every
MIM and the tracks and lanes (ANT has 97 fF to VSS and 49 fF to TX). The bank's range narrows:
C at n = 1 over C at n = 15 is 0.669 against 0.552 in the schematic, so the k range of the
specification (0.5 to 2) is no longer reached. The balance network and the code ranges were set
with the estimated loads, so the trimmed codes at tt move by 3 R LSB and 2 C LSB.

Two earlier floorplans were run (Magic's netlist, tt). With every lane running the full height
of the switch columns and TX on C1's side only, C1 was 2.722 pF and C2 2.658 pF at n = 8, and the
trim gave R 89 C 33 with 57.48 dB. Stopping each lane at its last connection and giving TX a lane
on each side brought C1 and C2 within 1 fF at n = 8 and 10 fF at n = 15. With the widest switch
nearest the array the step from n = 1 to 8 was 552 fF against 439 fF from 8 to 15, an error of
1.6 LSB at the major carry. With the least bit nearest it the steps are 511 fF and 479 fF, and the
error 0.45 LSB; the schematic's is under 0.01 LSB.

Magic's netlist has 2328 transistors, one a finger, against 16 in the schematic: bankq runs 43 s
instead of 2 s. Merged, it runs as fast as the schematic, and every run through the project's
netlist spends about 20 s on Magic's extraction, which signoff repeats to check the netlist.

## Antenna trim capacitor

Symptom: the matched antenna at k = 0.5 (KCODE 1) trimmed onto C code 0 at every corner (26.97 to 35.91 dB), and
vswr_90 at k = 1 onto C code 2 at tt and ff_cold, against 4 LSB to the rail.

Cause: both cases ask the balance network for less capacitance than its floor (Balance bank floors and Matched
antenna at k = 0.5 out of range, above). Balance sets the admittance at BAL against the admittance at ANT, so every
fixed shunt on ANT raises what BAL must carry by the same amount at k = 1 and by half of it at k = 0.5.

Fix: a MIM from ANT to VSS in mazbal_core, top plate on ANT, and L_TX brought from 2.0 to 1.7 nH (Q 10, 2.62 ohm)
for the Tx match. Attempts, schematic blocks with the extracted bridge, `tester/range.py --cases ...` for the codes
and isolation and `signoff sim signoff/mazbal.toml il` or `nf` at tt:

| Variant | k = 1 vswr_90, tt and ff_cold | k = 0.5 matched: tt, ss_hot, ff_cold, ss_cold | Tx IL k = 1, gain at k = 0.5, tt |
|---|---|---|---|
| none | C 2, 59.7 dB; C 2, 63.7 dB | C 0 each, 30.7, 28.1, 35.9, 27.0 dB | 5.06 dB, 1.07 dB |
| 66 fF (5.6 um) | C 6, 54.7 dB; C 6, 60.4 dB | C 0, 35.0 dB at tt; C 0, 44.2 dB at ff_cold | not run |
| 146 fF (8.4 um) | C 9, 55.5 dB at tt | C 0 each, 46.1, 39.1, not run, 35.7 dB | 5.22 dB, 1.10 dB |
| 295 fF (12 um), L_TX 2.0 nH | C 16, 57.2 dB; C 17, 55.6 dB | C 4, 58.9 dB; C 3, 56.6 dB; C 7, 56.9 dB; C 2, 56.2 dB | 5.40 dB, 1.12 dB |
| 295 fF, L_TX 1.8, 1.7, 1.6 nH | | | 5.24, 5.18, 5.13 dB; 1.07, 1.03, 0.98 dB |

The kept design is 295 fF with 1.7 nH. At the corners it gives (nominal trims, `signoff sim signoff/mazbal.toml trim
--corner CORNER --samples 0`) at ss_hot and ff_cold: KCODE 1 trims to C 3 with 56.42 dB and C 7 with 56.79 dB, the
+10 dBm transient after the polish holds 55.10 and 64.20 dB there, and every k = 1 case holds at least 49.97 dB at
+10 dBm (ff_cold vswr_0). The cost is Tx insertion loss (5.28 dB at ff_cold, `il`) and noise figure (7.38 dB at tt
with 2.0 nH, 8.70 dB at ss_hot with 1.7 nH, `nf`), both inside their limits, and the R codes move down, with vswr_0 at
ff_cold on R 17. The sign-off run's figures are in the README. The new MIM takes its own mismatch draw, so with the
same seeds every later device draws anew: the detector offsets before trim moved from -72.2 to 18.9 mV to -54.7 to
83.9 mV over the corners and samples.

### Switch junctions with the trim capacitor

Symptom: after the change `make junctions` flags four on switches of the C bank at ss_hot, with peak forward
junction voltages of 0.303 to 0.325 V against the printout's own 0.3 V limit (k = 2 matched, three switches; k = 1
vswr_0, one). Before it the most forward junction was 0.29 V.

Cause: the C code at k = 2 rose from 73 to 77 at ss_hot, so more C legs are on and carry the swing at BAL, and the
source amplitude for +10 dBm at the antenna is 4.44 V there.

Fix: none. A drain junction 0.325 V forward for a part of each cycle at 85 C passes a current many decades below the
switch's bias feeds, and no gate or drain voltage comes near its rating. The rows stay flagged in doc/junctions.csv.

## Bridge ratio range of the drawn bridge

Symptom: the drawn bridge does not reach the ratios 0.5 and 2. The bankq bench drives TX with ANT and BAL held
and prints C2 over C1 as the series path sees it (`signoff sim signoff/mazbal.toml bankq --corner CORNER`,
project netlist), so shunt loads at either end drop out.

| Corner | k at n2 = 1 | k at n2 = 8 | k at n2 = 15 |
|---|---|---|---|
| tt | 0.597 | 1.002 | 1.693 |
| ss_hot | 0.585 | 1.001 | 1.727 |
| ff_cold | 0.611 | 1.002 | 1.656 |
| ss_cold | 0.583 | 1.001 | 1.733 |

Cause: in series terms one code step is 67.6 fF and the fixed part 19.3 steps, where the plan has 13. The fixed MIM
was sized for 11.3 fF in each off leg and the estimated wire load, while the drawn off legs, with their feed-forward
MIM chains and the lane coupling from TX, couple more.

Attempts, each at tt on scratch copies with the layout redrawn and extracted (`signoff sim ... il` and `trim
--at antenna=match --at kcode=1 --samples 0`):

| Variant | k at n2 = 1 and 15 | Tx IL, k = 1 | IL gain, k = 0.5 | Matched antenna, KCODE 1, trimmed |
|---|---|---|---|---|
| kept: fixed MIM 19.61 um, L_TX 2.0 nH | 0.597, 1.693 | 5.06 dB | 1.07 dB | C 0, 30.7 dB |
| 1: fixed MIM 13.2 um | 0.501, 2.027 | 5.33 dB | 1.32 dB | C 0, 20.8 dB |
| 2: fixed MIM 16.6 um | 0.553, 1.833 | not run | not run | C 0, 24.8 dB |
| 3: fixed MIM 13.2 um, L_TX 1.7 nH (Q 10) | 0.501, 2.027 | 5.22 dB | 1.23 dB | as 1 |

With attempt 3's bridge, L_TX of 1.4, 2.4 and 2.8 nH gave 5.38, 5.60 and 5.86 dB. Attempt 1 left k = 1 unchanged
(vswr_90 trimmed to R 106 C 2, 61.4 dB, as the kept design). The fixed MIM sets the ratio range exactly, but a true
k = 0.5 asks for half the antenna side's load at BAL, and the bridge's own well chain and the balance network's floor
already exceed what k = 0.6 asks for (Matched antenna at k = 0.5 out of range, above). The IL gain row at k = 0.5 is
met by every variant, so the kept design keeps the ratio that the balance network can come nearest to. Attempts 1 to
3 came before the antenna trim capacitor (above), which brought the matched antenna at KCODE 1 into the C range at
the drawn ratio. Attempt 4 put both together: the 13.2 um fixed MIM with the 295 fF capacitor and L_TX 1.7 nH gives
0.501 to 2.027, but KCODE 1 again trims onto C 0 (27.3 dB at tt, 24.3 dB at ss_cold) while KCODE 15 already needs
C 100 at tt (`tester/range.py`, scratch copy). A larger capacitor would lift KCODE 15 by twice what it gives KCODE 1,
so the C range cannot hold both ends of the full ratio. The ratio range stays listed in `signoff/pending`.

## Detector current over the corners

Symptom: the detector's current spanned 46 to 135 uA over the corners, so its sensitivity moved about threefold.

Cause: each half took its bias from a diode fed through res_high_po from VDD, so the current followed the supply and
the poly corner, and the diode (l = 1) did not track the l = 0.15 detector device. The five-finger device also carried
the junction area of one strip.

Fix: both gate feeds now hang on the LNA's IREF mirror gate, and each half is a copy of that mirror device (two 4.95 um
fingers, l = 0.15) under a cascode with its gate on VDD, with junction areas counted over every strip. Without the
cascode the current was 116 to 165 uA, a third above the mirror's at tt, because the detector's drain sat 0.5 V above
the mirror's. `sizing/size_detector.py --check` (operating point of the core, schematic) gives:

| Corner | Detector current | Rest drop on the load | Detector Vds | Cascode Vds |
|---|---|---|---|---|
| tt | 109.8 uA | 0.466 V | 0.90 V | 0.43 V |
| ss_hot | 101.3 uA | 0.487 V | 0.81 V | 0.42 V |
| ff_cold | 133.2 uA | 0.488 V | 1.01 V | 0.40 V |
| ss_cold | 96.5 uA | 0.440 V | 0.77 V | 0.51 V |

The rest drop moves by 10 % over the corners, because the poly load partly cancels what is left of the current
spread. The filter stays at 5 kohm and 1 pF.

## Detector DC transfer against its RF reading

Symptom: at tt, matched, on the polished code R 91 C 35, the +10 dBm transient read -11.2 mV on VDET - VDETREF, while
the sample's own DC transfer, averaged over the transient's own gate fundamental (27.4 mV peak, harmonics under 1 mV),
gave -4.7 mV. A scratch run of the detector alone with a 27.3 mV gate sine gave -10.9 mV at 2.45 GHz against
-4.7 mV from the map, and agreed with the map within 25 % at 20 MHz.

Cause: in the DC sweep the drain follows the gate with the stage gain (about 7.6), and drain-induced barrier lowering
at l = 0.15 then flattens the curve. At 2.45 GHz the 0.4 pF drain capacitor holds the drain, so the device rectifies
along its steeper fixed-drain curve.

Fix: a cascode with its gate on VDD holds the device's drain in both cases. The scratch run now gives -11.0 mV at
2.45 GHz against -9.5 mV from the map, and 1 % apart at 20 MHz. The cascode also brings the detector's drain within
0.15 V of the mirror's, which narrows its current spread (above).

## Tester read taken from the simulator

Symptom: each tester read was 20 log of the AC gate voltage. The detector's offset, mismatch and resolution never
entered the trim, so the code rows held by construction.

Cause: the read mapped the gate voltage through a calibration copy's transfer, added the offset, then subtracted it and
inverted through the same transfer.

Fix: a current source into the sample's own detector gate is swept once for the DC transfer and held at zero after.
Each read maps the AC gate amplitude at the read's Tx level through that transfer, quantises VDET - VDETREF to the
voltmeter's 100 uV, and subtracts the Tx-off reading. The search compares reads taken at different levels through the
typical calibration (`tester/detector_tt.csv`, written by `tester/calibrate.py`), never through the sample's own
curve.

The first cut aimed each read at half the typical reach in amplitude, which is 0.82 of the full-scale change. About 40
of 99 reads at tt, matched, were then taken again 6 dB lower. The level now aims at half the full-scale change, and 15
to 20 reads are repeated.

## Isolation shift at +10 dBm

Symptom: at tt, matched, the AC trim lands on R 89 C 35 (69.85 dB in AC), and the +10 dBm transient there gives
48.83 dB.

Cause: at +10 dBm the leakage at RXOUT is the AC leakage plus one vector, 0.340 % of the antenna gain at -164 degrees
(ss_hot 0.316 % at -147 degrees, ff_cold 0.394 % at -159 degrees, tt vswr_0 0.285 % at -149 degrees). At 0 dBm the
same comparison gives 0.109 % at -153 degrees. With 64 steps a cycle it gives 0.111 % and without device bypass
0.117 %, so neither the step nor bypass makes it. Fitting both levels as a constant plus a part proportional to
power leaves about 0.085 % that does not scale with level, a floor near 61 dB between the transient and AC.

Fix: the tester measures that vector in the transient at the AC-trimmed code, adds it to the AC reads of a last polish
at +10 dBm (still through the detector map and the voltmeter), and confirms the polished code with a second transient.
The nominal trim of every corner and antenna case (`signoff sim ... trim --corner X --at antenna=Y --samples 0` with
TRIM_CONFIRM=nominal or always, schematic; the tt vswr_90, vswr_180 and vswr_270 runs came before the detector's
cascode, which left the tt matched figures unchanged to 0.01 dB) gives the isolation in the +10 dBm transient at the
AC-trimmed code and at the polished code, and the polish's move in R and C:

| Corner | match | vswr_0 | vswr_90 | vswr_180 | vswr_270 |
|---|---|---|---|---|---|
| tt | 48.83 to 53.96 dB (+2, 0) | 50.21 to 53.72 dB (+1, 0) | 46.62 to 61.18 dB (+3, 0) | 49.93 to 64.98 dB (+2, +1) | 57.74 dB (0, 0) |
| ss_hot | 52.54 to 60.90 dB (+1, 0) | 43.91 to 59.28 dB (-1, +1) | 46.09 to 62.36 dB (+4, 0) | 52.84 to 67.86 dB (+1, +1) | 48.44 to 58.59 dB (-2, +1) |
| ff_cold | 47.85 to 55.28 dB (+2, 0) | 49.84 to 58.67 dB (+1, 0) | 45.98 to 52.82 dB (+2, 0) | 51.22 to 61.14 dB (+2, +1) | 57.94 dB (0, 0) |
| ss_cold | 50.13 to 53.89 dB (+1, 0) | 47.67 to 58.49 dB (+1, 0) | 45.35 to 58.56 dB (+1, 0) | 54.34 to 57.71 dB (+1, +1) | 47.74 to 58.58 dB (-1, +1) |

Every AC-trimmed code is the best of its 4-LSB AC sweep (trim_r_code and trim_c_code 0 LSB) in these runs. The
transient at the AC-trimmed code falls to 43.91 dB at ss_hot vswr_0, and the polished code holds at least 52.82 dB.
Without device bypass the tt matched polish lands on R 90 C 36 with 53.42 dB.

At the AC-trimmed code the AC map reads -0.4 mV at tt, matched, and the transient -33.9 mV (ff_cold -0.3 and
-80.1 mV). At the polished code the map with the shift and the transient agree within 1.3 mV at tt and ss_hot, and
within 4.0 mV at ff_cold.

## Device bypass in the confirming transient

Symptom: at ss_hot, vswr_0, the +10 dBm transient at the AC-trimmed code (R 55, C 22) gave 57.53 dB with device bypass
and 49.41 dB without it, and the polish moved R by 0 and -1 LSB. The model's drive-level runs of the balance network
had already shown bypass turning the sign of the bank's susceptance change with level.

Cause: bypass keeps a device's last evaluation while its terminal voltages move less than the simulator's tolerance.
The leakage at the null is 50 to 60 dB below the Tx swing, so the part that bypass leaves out is of the order of what
is measured.

Fix: the trim's transient runs without bypass (`option method=trap`), as the level, junction and co-simulation
benches already did. Nominal trims without bypass (`TRIM_TRAN_METHOD=trap signoff sim signoff/mazbal.toml trim
--corner CORNER --samples 0`, schematic blocks with the extracted bridge), isolation in the +10 dBm transient at the
AC-trimmed code and at the polished code, and the polish's move in R and C:

| Corner | match | vswr_0 | vswr_90 | vswr_180 | vswr_270 |
|---|---|---|---|---|---|
| tt | 58.60 to 61.13 dB (+1, 0) | 53.18 to 56.61 dB (+1, 0) | 54.45 to 55.63 dB (+1, 0) | 57.71 to 62.99 dB (+1, 0) | 55.85 dB (0, 0) |
| ss_hot | 51.99 to 54.34 dB (+1, +1) | 49.41 to 49.62 dB (-1, 0) | 51.86 to 72.54 dB (+2, 0) | 55.71 to 63.25 dB (0, +1) | 50.03 to 52.88 dB (-3, +1) |
| ff_cold | 52.07 to 54.91 dB (+1, 0) | 49.32 to 51.84 dB (+1, -1) | 52.48 to 63.68 dB (+1, 0) | 57.73 to 67.87 dB (+1, 0) | 64.93 dB (0, 0) |
| ss_cold | 49.58 to 52.93 dB (+1, +1) | 54.48 dB (0, 0) | 57.74 dB (0, 0) | 61.23 dB (0, 0) | 57.10 to 59.86 dB (-1, 0) |

The worst after the polish is 49.62 dB (ss_hot, vswr_0), against 49.40 dB (ss_cold, vswr_0) in the last sign-off run
with bypass. At k = 2 (KCODE 15) the matched antenna holds 56.14 to 65.81 dB. Under the load of four such runs side by
side the transient took 120 to 186 s, so the sign-off run's trim bench grows by about a minute on eight cores.

## Cost of the confirming transient

With the well junctions' finite series resistance, the 52 ns transient at +10 dBm took 18 to 34 s (trap, 32 steps a
cycle, device bypass), 57 to 61 s at 64 steps a cycle and 38 to 40 s without bypass, which the trim now uses (above). No further change was needed for
the 120 s budget. The isolation over 5-cycle windows settles within 0.1 dB by 9 ns at tt matched. At tt vswr_0 it is
still 1.6 dB low at 5 ns and settles by about 35 ns, on the 8.5 ns R-bank feed, so the length stays at 52 ns.

## Crossed corners

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that the locked
corners leave out: fast and hot at low supply (ff, 1.71 V, VDDH 3.0 V, 85 C, passives typical), slow transistors with
low passives (ss, 1.71 V, VDDH 3.0 V, 85 C, res and cap low) and fast transistors with high passives (ff, 1.89 V,
VDDH 3.6 V, -40 C, res and cap high). Slow and cold is the locked ss_cold corner. The corners are in
`signoff/crossed/mazbal_crossed.toml`; every figure is from `signoff sim` on that configuration, schematic blocks with
the extracted bridge.

| Bench | ff_hot_low | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|
| stab, mu_min | 1.298 | 1.299 | 1.298 |
| power, supply | 8.33 mW | 7.15 mW | 9.60 mW |
| banks, G floor / C floor | 4.17 mS / 0.361 pF | 4.67 mS / 0.390 pF | 4.19 mS / 0.364 pF |
| bankq, C1 Q at n = 8 | 25.2 | 22.2 | 31.3 |
| il, k = 1 / gain at k = 0.5 | 5.02 / 1.08 dB | 5.21 / 0.99 dB | 4.94 / 1.16 dB |
| trim matched, AC / +10 dBm | 57.4 / 58.4 dB | 56.8 / 60.3 dB | 53.8 / 54.8 dB |
| trim matched k = 2, AC | 60.4 dB | 63.4 dB | 55.3 dB |
| trim matched k = 0.5, AC | 32.5 dB (C 0) | 34.2 dB (C 0) | 28.3 dB (C 0) |
| nf, k = 1 / gain at k = 2 | 7.62 / 1.06 dB | 7.71 / 0.93 dB | 6.09 / 1.05 dB |

On the final design (plated banks, compact bridge with a 23 um fixed MIM, 0.764 pF antenna trim capacitor, L_TX
1.5 nH) the same benches were run again, each with `signoff sim signoff/crossed/mazbal_crossed.toml BENCH --corner
CORNER`:

| Bench | ff_hot_low | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|
| stab, mu_min | 1.298 | 1.299 | 1.298 |
| power, supply | 8.33 mW | 7.15 mW | 9.60 mW |
| banks, G floor / C floor | 2.34 mS / 0.460 pF | 2.65 mS / 0.489 pF | 2.35 mS / 0.464 pF |
| bankq, C1 Q at n = 8, k at n2 = 1 and 15 | 27.6, 0.602 to 1.659 | 25.9, 0.622 to 1.604 | 33.6, 0.586 to 1.705 |
| il, k = 1 / gain at k = 0.5 | 5.43 / 1.04 dB | 5.75 / 0.97 dB | 5.37 / 1.11 dB |
| trim matched k = 1, AC / +10 dBm | 60.0 / 55.6 dB | 58.9 / 65.8 dB | 50.9 / 53.0 dB |
| trim matched KCODE 1, AC / +10 dBm, C rail | 59.6 / 55.0 dB, 8 LSB | 57.3 / 54.6 dB, 4 LSB | 52.5 / 57.2 dB, 7 LSB |
| trim matched KCODE 15, AC / +10 dBm, R rail | 55.8 / 54.2 dB, 20 LSB | 64.5 / 61.2 dB, 28 LSB | 52.8 / 55.2 dB, 23 LSB |
| nf, k = 1 / gain at k = 2 | 8.93 / 0.94 dB | 8.88 / 0.83 dB | 7.49 / 0.95 dB |

Every locked row that these benches measure holds at the crossings, and KCODE 1 and 15 now trim inside the range.

The earlier figures, on the design before the plates and the compact bridge, were:

Every block works at the crossings, and every locked row that their benches measure holds. The matched antenna at
k = 0.5 sits on C code 0 as at the locked corners (listed in `signoff/pending`). The nf estimate first stopped at
ff_cold_rc_high and, in the sign-off run, at the locked ff_cold corner (next section); the figures above are after
that repair.

## Noise estimate stopped on a driver device

Symptom: the nf bench failed at ff_cold (k = 2) and at ff_cold_rc_high with "series resistance noise is larger than any
series resistor could give", so nf_rx_k1 went unmeasured at ff_cold in the sign-off run.

Cause: the on-switch correction splits each fully-on nfet_g5v0d10v5's kit noise into channel and series parts. The
device it stopped on was the bias pull-down of the R bit-0 driver (xdrv_r_0.xnb), on with no drain-source voltage at
-40 C, whose kit drain and source noise came out 2.7 times what any series resistance beside its 143 ohm channel could
give. That noise was 8.6e-10 of the output noise.

Fix: a device whose split is impossible is accepted only when its drain and source noise is below a millionth of the
output noise, and it is then counted at the series resistance that gives the most noise and named in the bench's
report; above that share the bench still fails, and now names the device. `tests/test_noise.py` covers both cases.
`signoff sim signoff/mazbal.toml nf --corner ff_cold` (schematic blocks, extracted bridge): 5.61 dB at k = 1 and a
0.83 dB gain at k = 2; ff_cold_rc_high: 6.09 dB and 1.05 dB.

## Trim held over temperature

Symptom: with the codes found at 27 C held at other temperatures (k = 1, tt process and supplies), the isolation of the
five antenna cases falls to 35.5 to 52.8 dB at -40 C and 36.4 to 45.8 dB at 85 C, against 50.6 to 77.9 dB at 27 C.
Every case keeps 45 dB only from 7 to 37 C (vswr_90 gives 44.9 dB at 47 C). A new trim at each temperature gives
48.3 to 71.6 dB.

Cause: the needed R code moves with temperature (vswr_90 from 75 at 27 C to 67 at -40 C and 82 at 85 C, vswr_180
from 113 to 105 and 120), up to 0.1 R LSB per degree, while the C code moves by at most 2 LSB. Near the null one R
LSB costs several dB.

Fix: none in the circuit at this stage. The datasheet gives the table and asks for a new trim when the die temperature
moves by more than about 10 C. An on-chip trim search with tracking in operation, which the specification leaves to
later work, is where this is closed. Run: `make temperature` (tester/temperature.py, AC balance search of
tester/balance.py at 27 C, schematic blocks with the extracted bridge and the antenna trim capacitor, 35 cases in
578 s), doc/temperature.csv. Before the trim capacitor the same run gave 45 dB from 17 to 37 C.

## Code register

mazbal_ctrl (`rtl/mazbal_ctrl.sv`) holds the 23 bank bits of the analog core. On a rising edge of CLK with LOAD
high it takes KCODE, RCODE and CCODE, and with LOAD low it holds. RST_N low clears it at once to k = 1 (n1 = n2 = 8),
R code 128 and C code 64. The k decoder gives n2 = KCODE and n1 = 16 − n2, with KCODE 0 read as 1, so n1 + n2 = 16
with both from 1 to 15. Every bank bit comes from a flip-flop through one output buffer, so the whole code reaches the
drivers on one clock edge. RST_N must be released synchronously to CLK by the system's reset synchroniser, because its
recovery and removal are timed against CLK.

| Port | Direction | Width | Description |
|---|---|---|---|
| CLK | input | 1 | Register clock, 100 MHz |
| RST_N | input | 1 | Reset, active low, asserted asynchronously and released on CLK |
| LOAD | input | 1 | Load strobe, sampled on the rising edge of CLK |
| KCODE | input | 4 | Bridge ratio code, n2 |
| RCODE, CCODE | input | 8, 7 | Balance network codes |
| C1CODE, C2CODE | output | 4, 4 | n1 and n2, to the core's c1code and c2code pins |
| RCODE_Q, CCODE_Q | output | 8, 7 | Balance bank bits, to the core's rcode and ccode pins |

Synthesis merges the flip-flops of C1CODE[0] and C2CODE[0], because 16 − n2 always has the lowest bit of n2, so
the block has 22 flip-flops for 23 outputs.

### Testbench

The self-checking testbench (`tb/mazbal_ctrl_tb.sv`) runs in Icarus against a reference model of the register and
compares all 23 bits with it before every falling edge. It powers up with every input unknown and RST_N low, releases
reset with LOAD low and the codes still unknown, writes every KCODE from 0 to 15, holds for 64 cycles of random codes
with LOAD low, loads the top and bottom codes, and then runs 4,000 cycles of random codes and strobes from a fixed seed.
Every 700 cycles RST_N falls in the middle of a cycle with LOAD high. Each KCODE is checked for n1 + n2 = 16 with both
from 1 to 15, and any bank bit that moves away from a clock or reset edge is a failure. At every reset check the
unknown bank bits are counted, and that count is x_outputs. `benches/ctrl_tb.py` builds and runs it, prints
failures and x_outputs, and fails on a missing tool, a compile error, a crash, or a log whose counts disagree with
its own failure lines.

| Run | Checks | failures | x_outputs | Time |
|---|---|---|---|---|
| `signoff sim signoff/mazbal.toml ctrl_tb`, RTL | 4,213 | 0 | 0 | 2 s |
| The same testbench on the routed netlist, kit cell models at unit delay (ctrl_flow) | 4,213 | 0 | 0 | under 1 s |
| RTL with the planted fault `tests/faults/kcode_zero_passed.patch` | 4,213 | 253 | 0 | 2 s |

`tests/test_ctrl.py` also runs the testbench on three edited copies of the register: KCODE 0 passed through, CCODE[6]
loaded without the strobe, and CCODE left out of reset (49 unknown bits counted, 7 bits at 7 reset checks). All three
are caught.

### Flow

`benches/ctrl_flow.py` runs the stock OpenROAD flow scripts from $FLOW_HOME on sky130hd with `flow/config.mk`, in a
run folder under $SIGNOFF_DIR (`build/ctrl_flow` when run by hand or by `make ctrl`). The flow repairs the slow
(ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) libraries together with a 0.1 ns hold and setup margin. Both lie
outside the macro's 1.71 to 1.89 V and −40 to 85 C. The clock tree is built without repair, and `flow/post_cts.tcl`
then reads the constraints again with propagated clocks and repairs timing. The die is fixed at 70 by 70 um and
detailed routing stops after 20 iterations. `flow/report.tcl` then reads the routed database, both libraries, the
extracted parasitics and `flow/constraint.sdc` in a new OpenROAD session, and the bench takes the worst slack over
every path group at each corner, recovery and removal of RST_N included. It also runs the testbench on the routed
netlist.

| Constraint | Value | Reason |
|---|---|---|
| Clock | 10 ns, uncertainty 0.2 ns setup and 0.05 ns hold | |
| Derate | 0.95 early and 1.05 late, on cells and nets | |
| Inputs | 0.5 to 3.0 ns after CLK, driven by sky130_fd_sc_hd__buf_2 | Codes and reset come from a register of the system on the same clock |
| Outputs | 0 to 6.0 ns, 60 fF load | One mazbal_driver input (about 10 fF of gate) and up to 500 um of wire across the macro, settled within 4 ns of the edge |
| Maximum transition | 0.5 ns | Sharp edges keep the level shifters' crossover current short |

| Figure | Value | Limit |
|---|---|---|
| Routing violations after detailed route | 0 | 0 |
| Worst setup slack, slow and fast with derate | 1.640 ns (slow, CLK to C2CODE[3] against the output budget) | at least 0 |
| Worst hold slack, slow and fast with derate | 0.247 ns (fast, C1CODE[1] back to itself through its load multiplexer) | at least 0 |
| Slew, capacitance and fanout violations | 0 | |
| Die area | 4,900 um2 | |
| Core area | 3,363 um2 | |
| Cells, without fill and taps | 109, 1,271 um2 | |

The figures are from `signoff sim signoff/mazbal.toml ctrl_flow`, which took 113 s on two cores.

### Code load into the core

`benches/ctrl_cosim.py` runs mazbal_ctrl in Icarus inside ngspice (d_cosim) beside the whole core at tt, with the
matched antenna and k = 1. It first finds the trimmed code with the AC balance search that the il and nf benches use.
It then loads a second circuit in which every macro input (CLK at 100 MHz, RST_N, LOAD and the codes) comes from a
source behind 1 kohm with 1 ns edges, and the register's 23 outputs drive the core's code pins through 1 ns edges and
1 kohm. The bridges between the two simulators are XSPICE's ideal adc_bridge and dac_bridge, and d_cosim's 1 ns
output delay stands in for the register's clock-to-output (0.7 ns at the fast corner to 2.2 ns at the slow one in
the flow). The register holds the reset code until LOAD is sampled high at the clock edge at 45 ns, with the trimmed
code on the pins. Tx is at +10 dBm at the antenna. The isolation is taken over a sliding window of four Tx cycles, and
the bench prints the time from the clock edge until the isolation holds at least 45 dB.

| Figure | Value |
|---|---|
| Trimmed code | R 84, C 33 |
| Isolation at the trimmed code, AC | 58.79 dB |
| Isolation at the reset code before the load, +10 dBm | 19.5 to 20.7 dB |
| Least isolation after the edge | 14.4 dB, 12.8 ns after it |
| Time from the edge until the isolation holds at least 45 dB | 46.4 ns |
| Isolation 90 to 100 ns after the edge | 57.8 dB, still rising by 0.2 dB over that span |

The figures are from `signoff sim signoff/mazbal.toml ctrl_cosim --corner tt --samples 0` (schematic blocks with the
extracted bridge), which took 201 s. After the edge the isolation first falls while the switched legs' gate and bias
feeds move, then rises with the banks' bias time constants. The last span is 1.0 dB below the AC figure and still
rising, so the settled isolation at +10 dBm was not reached within 100 ns. The other corners were not run.

### Co-simulated register outputs stuck at 0

Symptom: in a first d_cosim probe, a small Verilog module's outputs never left 0 in ngspice, though its inputs
toggled.

Cause: the module had no timescale, so Icarus ran it in its default unit of 1 s and no event reached ngspice's
nanosecond steps.

Fix: `rtl/mazbal_ctrl.sv` and its d_cosim wrapper `tb/mazbal_ctrl_cosim.sv` set a timescale of 1 ns. The same probe
showed that the first pin of a d_cosim vector in SPICE is the top bit of the Verilog vector.

### Settling measured against a moving end value

Symptom: the first co-simulation, 60 ns after the load, failed with "the isolation has not settled before the final
span" (52.1 dB at the end against 58.8 dB in AC). With 100 ns after the load, settling within 1 dB of the last span
came out at 80.8 ns.

Cause: the isolation still rises slowly at the end, so a band around the last span's value moves with the length of
the run.

Fix: the bench reports the time until the isolation holds at least 45 dB, the specification's isolation limit, which
the curve crosses at about 0.6 dB/ns, and prints the last span's drift (0.2 dB) beside the final isolation.

### Timing report on scenes

Symptom: the first timing report stopped with "invalid command name sta::find_corner".

Cause: the OpenROAD build on this machine times its corners as scenes, and the per-corner worst-slack helpers of
older releases are gone.

Fix: `flow/report.tcl` runs `report_checks -scenes CORNER -format slack_only` for setup and hold at each corner, and
the bench takes the worst path group. `tests/test_ctrl.py` checks the worst in both orders of corner and group.

### Violation counters crash OpenROAD

Symptom: the report session ended with a segmentation fault (exit 139) after the timing sections.

Cause: `sta::max_slew_violation_count` crashed in a session that reads the database with `read_db` outside the
flow.

Fix: the report prints `report_check_types -max_slew -max_capacitance -max_fanout -violators` and the bench counts
its violated rows.

### Report sections read as one

Symptom: the bench's first complete run failed with "the timing report has no section check_setup", though the
report held it.

Cause: the section pattern was matched with dot-all, so the section name ran on to the end of the report.

Fix: the name stops at the end of its line. The known-answer report in `tests/cases/ctrl_timing.rpt` covers it.

### Bank bits off the clock edge in the netlist

Symptom: the testbench on the routed netlist gave 3,931 failures, all of them bank bits that moved away from a clock
edge.

Cause: at unit delay each bit follows its flip-flop and output buffer by 0.2 ns, and the check allowed no delay at
all.

Fix: the testbench takes a parameter for how long a bit may trail its edge, 0 for the RTL and 1 ns for the netlist.
The netlist run then gives 0 failures.

## Verilog-A model

`model/mazbal.va` is one module, mazbal, with the pins TX, ANT, RXOUT, VDET and VDETREF. It holds the bridge, L_TX,
the balance network with L_BAL, the balun, the LNA with its loads and the detector. The package and antenna stay bench
parts, the same `antenna_network` fixture as the transistor benches. Every fitted quantity is a parameter that the
model bench writes into a `.model` card. The lumped passives that the plan fixes keep their design values in the
model: L_TX 2.0 nH with 3.08 ohm, L_BAL 1.5 nH with 2.31 ohm, and 5 nH balun windings with 6.4 ohm each and a coupling
of 0.9. The codes n1, n2, rcode and ccode are parameters too.

| Part | Equation in the model | Fitted from |
|---|---|---|
| Bridge banks C1 and C2 | G + jwC across each bank, each a fixed part plus one step for every bit of its code | Y matrix of mazbal_bridge with its eight drivers at eleven code pairs, split into pi branches, least squares |
| Bridge third order | current g3 v^3 and charge c3 v^3 across each bank | fundamental admittance of each bank driven at 0.5, 1.0 and 1.5 V peak, at n1 = n2 = 8 |
| Bridge shunts | G + jwC at TX, ANT and BAL, linear in n1 and n2, and G + jwC from ANT to BAL | the same Y matrices |
| Balance network | G + jwC at the bank node, linear in the R and C codes | node admittance of mazbal_rbank and mazbal_cbank with their 15 drivers at 20 codes and at the k = 1 code |
| Balance network third order | current g3 v^3 and charge c3 v^3 at the bank node | node admittance driven at 0.5, 1.0 and 1.5 V peak, at the k = 1 code |
| LNA input | series R, L and C | input impedance at 2.35 and 2.55 GHz, from the 68 + j17 ohm source with the loads in place |
| LNA transfer | current gm V(in) + gm_quad dV(in)/dt into RXOUT | forward admittance at 2.45 GHz |
| LNA output | G, C and L in parallel, the mixer load, detector and 10 fF of wire included | output admittance at 2.35 and 2.55 GHz |
| LNA noise | white current noise at RXOUT | .noise from the 68 + j17 ohm source at 290 K, less the source's share, times the output admittance squared |
| Detector | VDET = rest + f(a V(RXOUT)) - f(0) behind a single pole, f a logistic; VDETREF its rest level | DC sweep of a current into the detector gate over 0.3 V either side of its bias, gate over RXOUT at 2.45 GHz, filter gain at 1 and 50 MHz |

Every fitted conductance and every loss resistor carries its thermal noise. Each block is simulated on its own supply
pins, with the code pins through 1 kohm and the core's drivers. The small-signal runs are AC at 2.45 GHz and the
third-order terms come from one 32 ns transient of three copies of the bridge and the balance network. Only the change
of each admittance with drive level is taken from the transient (see Drive-level transient of the banks too slow
below).

The model leaves out the LNA's reverse transfer (0.008 V/V back to its input at tt), the change of the LNA's noise
with its source impedance, the frequency dependence of the bridge and the balance network away from 2.45 GHz, the
coupling of the blocks through the shared VDDH pin, and the detector's offset (the fit is on the nominal sample). The
cubic terms are those at the k = 1 code, and the model uses them at every code.

### Model bench

`benches/model.py` runs at each corner that signoff gives it. It compiles the model with OpenVAF into its run folder,
finds the k = 1 balance code on the transistors (`tester/balance.py`, the search of the il bench), takes the
transistors' Tx insertion loss there, runs the block simulations, fits, and runs the model in ngspice at the same
codes. It prints il_error_db, the difference of the two insertion losses, and iip3_dbm, Tx to antenna, from two tones
at 2.448 and 2.452 GHz of +6 and +12 dBm each (available from the 50 ohm source), taken over an exact 250 ns record
after 20 ns of settling. The figure is the +12 dBm reading, whose two tones give about +10 dBm together at the
antenna, the operating level. The products must rise between 2.7 and 3.3 dB per dB of
input, or no IIP3 is printed and the bench fails. It also prints the model's insertion loss, isolation and noise
figure at k = 1 (model_il_db, model_isolation_db, model_nf_k1_db) and the transistors' insertion loss
(transistor_il_db), and logs the fits with their residuals. The fitted parameters are written to
`model_parameters.json` in the run folder.

Figures from `signoff sim signoff/mazbal.toml model --corner CORNER` (transistor figures from the schematic blocks
with the extracted bridge, model figures from the compiled model fitted at the same corner). The bench time is its own
log's, with a second run beside it; the whole `signoff sim` took 1.5 to 2.2 minutes.

| Corner | Codes R, C | Transistor IL | Model IL | il_error_db | IIP3 (model) | Product slope | Bench time |
|---|---|---|---|---|---|---|---|
| tt | 60, 42 | 5.178 dB | 5.231 dB | 0.053 dB | +58.38 dBm | 2.96 | 98 s |
| ss_hot | 69, 38 | 5.138 dB | 5.183 dB | 0.045 dB | +51.24 dBm | 2.91 | 102 s |
| ff_cold | 47, 49 | 5.276 dB | 5.339 dB | 0.063 dB | +56.39 dBm | 2.98 | 74 s |
| ss_cold | 64, 36 | 5.140 dB | 5.194 dB | 0.054 dB | +56.20 dBm | 2.96 | 70 s |

These runs are with the antenna trim capacitor and L_TX 1.7 nH, two at a time. The model reads 0.04 to 0.07 dB more
loss than the transistors at every corner. Its noise figure at k = 1 is 7.31 dB at tt, against the nf bench's
estimate of 7.38 dB at the same codes (`signoff sim signoff/mazbal.toml nf --corner tt`, schematic blocks, extracted
bridge, with L_TX 2.0 nH); before the capacitor the two were 7.00 and 7.03 dB. The noise figure was not compared at
the other corners. The stretch row asks for at least +40 dBm, which holds by 11 dB or more. The balance network sets the IIP3: it loses 0.23 % of its admittance
at 1.5 V peak (tt), against 0.002 % for each bridge bank. With the planted L_TX loss slip
(`tests/faults/tx_inductor_loss_slip.patch`) the transistors read 8.06 dB at tt against the model's 5.11 dB. In
`signoff run signoff/mazbal.toml --only faults` the slip failed model_il at every corner, with il_error_db from 2.85
to 3.03 dB; that run was stopped during its clean run of every row, which was not completed.

### Records

`make linearity` fits the model at tt and writes `doc/linearity_tt.csv`: for k = 0.5, 1 and 2, each at the codes that
null the model's own leakage, two tones at 0, +5, +10 and +16 dBm together at the antenna port, with the antenna-port
products, IIP3, the AC isolation and the isolation at the tones, and the third-order product at RXOUT referred to the
antenna as the received signal that would give it. `make spectrum` writes `doc/spectrum_tt.csv`, the antenna-port and
RXOUT lines from 2.40 to 2.50 GHz for two tones at +10 dBm together at k = 1, with the same run with every cubic term
at zero as the floor. Both are model figures.

At +10 dBm and k = 1 the product at the antenna port is -83.7 dBm and the IIP3 +57.6 dBm (tt, with the antenna trim
capacitor). The product at RXOUT is not nulled by the bridge, because it is made in the balance network alone:
referred to the antenna it is -61.5 dBm. The isolation at the tones falls from 60.1 dB at 0 dBm to 49.5 dB at +16 dBm,
as the compression of the balance network moves the null. The tone isolation at 0 dBm is below the AC figure
(57.8 dB at the model's own codes) only by the 2 MHz that the tones lie either side of 2.45 GHz. Before the capacitor
the same record gave -77.8 dBm, +54.5 dBm and -58.7 dBm.

## Third-order products above the operating level

Symptom: in the first sign-off run with the antenna trim capacitor the model bench failed at ss_hot with "third-order
products rise 3.73 dB per dB, not about 3", so model_il gave no figure there and the planted L_TX slip could catch
nothing. The two products at +18 dBm each were -49.31 and -52.61 dBm, 3.3 dB apart, while at +12 dBm they were
-71.95 and -71.67 dBm.

Cause: at +18 dBm each the two-tone peak is about 14 dB above the operating level, where the products of the fitted
cubic terms no longer follow the third-order law. The reason was not traced further.

Fix: the tones are +6 and +12 dBm each, so the upper reading is the operating level and the lower one still stands
about 20 dB above the transient's floor (Third-order products on the transient's floor, below). The slopes are 2.91 to 2.98 at the four corners and the
IIP3 +51.2 to +58.4 dBm (Model bench, above).

## Model inductors dropped by OpenVAF

Symptom: a first test module with an inductor written as a voltage contribution, `V(lb) <+ ddt(l*I(lb))`, on a named
branch from a to ground, and a conductance `I(a, gnd) <+ g*V(a)` beside it, read 100 ohm at 1 GHz against 0.39 + j6.26
ohm by hand for 1 nH in parallel with 10 mS (ngspice AC, compiled with OpenVAF).

Cause: with a named branch and an unnamed branch on the same pair of nodes, the OpenVAF build left out the voltage
contribution without a message.

Fix: every voltage-contributed branch of `model/mazbal.va` (L_TX, L_BAL, both balun windings, the LNA input resonator
and its output coil) runs between its own pair of nodes, with its loss resistor to a further internal node, and no
current contribution shares that pair. The test module then matched the hand figure to all printed digits, and
`tests/test_model.py` compares the whole model with the same network in plain SPICE elements (within 1e-4).

## Drive-level transient of the banks too slow

Symptom: the model bench's transient of three copies of the bridge and of the balance network, each with its drivers,
driven at 0.5, 1.0 and 1.5 V peak for 40 ns at 40 steps a cycle, took 121 s at tt, most of the bench's time.

Cause: the 23 level shifters of each copy (12 devices each) are static but cost as much a step as the switches.

Trials: gates and biases tied to VDDH and ground without the drivers ran in 15 s, but moved the balance network's
small-signal admittance at R 84 C 33 from 14.41 + j12.84 mS to 15.30 + j12.62 mS. The cause was not traced, and the
drivers stay so that the transient sees the same feed network as the AC runs. On that deck, device bypass (`bypass=1`,
as the trim uses) turned the change of the bank's susceptance from 0.5 to 1.5 V from -0.0153 to +0.0468 mS, so it was
dropped. KLU at 32 steps a cycle and 40 ns gave the same cubic terms as the sparse solver (bank g3 -3.08e-5 against
-3.09e-5 A/V3) in 77 s.

Fix: KLU, 24 steps a cycle and 32 ns (four feed time constants of the 8 ns R-bank feeds, then 10 cycles measured). The
cubic terms moved by under 1 % (bank g3 -3.07e-5 A/V3, c3 -6.24e-16 C/V3 against -3.09e-5 and -6.20e-16), and the
transient takes about 45 s at tt. The transient's own integration error shifts each admittance by about 0.5 %, so only
the change with drive level is taken from it; the small-signal part comes from AC.

## Detector transfer as a polynomial

Symptom: a fourth-order polynomial through the detector's DC transfer over 0.3 V either side of its bias left a
residual of 114 mV, and its sine average read -14.9 mV at 50 mV on the gate against -32.9 mV from the transistors'
sine-averaged transfer (-56.6 against -101.3 mV at 100 mV).

Cause: the transfer is steep near the bias (about -7.5 V/V) and limits within 0.2 V on both sides, which no polynomial
of low order follows.

Fix: a logistic with its two limits, centre and width. Its sine average is within 3.5 mV of the transistors' at 50,
100 and 200 mV on the gate at tt (model bench, schematic blocks, extracted bridge).

## Third-order products on the transient's floor

Symptom: the model's IIP3 read +54.25 and +54.88 dBm from two tones of +6 and +12 dBm each, and the products rose only
2.79 dB per dB (tt). The same runs with every cubic term at zero still showed products 102 to 114 dB below the tones.

Cause: ngspice chose its step from the truncation error, which follows the two-tone envelope, and a step pattern that
repeats at the 4 MHz beat puts lines on the third-order frequencies. Halving the step ceiling alone or settling for 60
ns instead of 20 ns moved that floor by under 2 dB, while a fixed step lowered it by 20 dB (below).

Fix: the step ceiling is half the record's sample step, with reltol 1e-4 so that the truncation-error step never falls
below it, and the record is taken at every second step. The floor fell to 124 dB below the tones, and the tones moved
to +12 and +18 dBm each, where the products stand about 40 dB above the floor (later +6 and +12 dBm, Third-order
products above the operating level, above). At ss_hot the slope became 3.02 and the
IIP3 +54.30 and +54.24 dBm at the two levels (model bench, schematic blocks, extracted bridge).

## Two-point AC sweep

Symptom: the detector filter's gain at 1 and 50 MHz came back as one value.

Cause: ngspice's `ac lin 2 f1 f2` gives one point.

Fix: the block runs take one AC point at each frequency.

## Compact bridge floorplan

mazbal_bridge is drawn as four bands, one for each bit, under a row that holds the two fixed MIMs
(`doc/mazbal_bridge.png`). In each band the C1 switch stands between its own b units (left) and a units (right),
and the C2 switch, mirrored, between its a units (left) and b units (right). The a units of both banks therefore
share a central band, which a metal-5 TX plane covers, and ANT and BAL run in trunks along the left and right edges.
Each unit's plate runs flat into its switch strap or its trunk over the unit's full height, and the a-side and b-side
wiring of a leg lie on opposite sides of the switch, with the guard ring between them. Every unit slot that no bit
takes holds a dummy: in the a columns both plates sit on TX, so that the plane above couples to no supply, and in
the b columns both plates sit on a VSS lane beside the column. The units of C1 and C2 lie at the same heights, and
the two banks are mirror images about the centre, so a gradient across the bridge is not cancelled between C1 and
C2, as it was in the landed array.

Each switch holds the first device's rows at the left and the second device's at the right of a body tap strip, in
one p-well with its body ring, deep n-well, n-tap ring and guard ring. Both devices share each row's middle bus,
so the stack current crosses from one device to the other over a few microns. The a node's row buses leave to a
4 um strap outside the left of the guard ring and the b node's to one outside the right, in metal 3 under metal 4.
Every row bus is metal 2, 3 and 4 stacked, 1.35 um (outer node) or 1.5 um (middle node) tall, with a via column on
every strip. The gate lanes run in metal 1 inside the body ring, the middle-node lane over the tap strip, the seven
res_high_po feeds stay below and the four feed-forward MIMs sit in one row above.

| Figure | Landed floorplan | Compact floorplan |
|---|---|---|
| Area | 217,950 um2 (260.2 by 837.6 um) | 107,985 um2 (246.3 by 438.5 um) |
| Series wiring, C1 at n = 1, 8, 15 | 21.25, 50.35, 35.55 ohm | 0.1220, 0.1147, 0.1573 ohm |
| Series wiring, C2 at n = 1, 8, 15 | 26.19, 53.47, 37.74 ohm | 0.1277, 0.1224, 0.1764 ohm |
| Load to VSS and VDDH at TX, ANT, BAL | 126, 97, 54 fF | 309, 188, 144 fF |
| C1 bank Q at n = 1, 8, 15, tt | 28.87, 28.00, 24.86 | 25.01, 25.90, 24.45 |
| C1 bank Q at n = 1, 8, 15, ss_hot | 29.38, 24.47, 20.10 | 25.63, 22.90, 19.87 |
| C2 bank Q at n = 8, ss_hot | | 22.49 |
| k at n2 = 1 and 15, tt | 0.597, 1.693 | 0.551, 1.807 |
| k at n2 = 1 and 15, ss_hot | 0.585, 1.727 | 0.542, 1.839 |
| Bank Q at n = 8 with the wiring, ss_hot, C1 and C2 | 0.46 (C1) | 20.65, 20.22 |
| Tx IL at k = 1, tt, ss_hot, ff_cold, ss_cold | 5.178, 5.138, 5.275, 5.140 dB | 5.376, 5.323, 5.493, 5.321 dB |
| Rx NF at k = 1, tt and ss_hot (estimate) | 7.384, 8.699 dB | 7.277, 8.572 dB |
| Tx IL at k = 1 with the wiring, tt | 9.178 dB | 5.387 dB |

The wiring figures are printed by `python3 layout/mazbal_bridge.py --wiring`. Bank Q and k are `signoff sim
signoff/mazbal.toml bankq --corner CORNER`, Tx IL is `signoff sim signoff/mazbal.toml il --corner CORNER` and NF is
`signoff sim signoff/mazbal.toml nf --corner CORNER`, all on the project netlist (extracted bridge, schematic blocks, capacitance only, after `make extract`). The rows with the
wiring are `tests/test_wiring.py`, which adds each bank's figure at n = 8 to a copy of the merged extraction as one
resistor in series with ANT (C1) and one with BAL (C2), runs the bank Q bench in ngspice at ss_hot and the IL
bench's own k = 1 code search at tt on both netlists (about 22 s in all). `signoff run signoff/mazbal_bridge.toml`
passes every check, with bank Q at n = 8 of 25.80 (ss_hot) to 30.88 on Magic's netlist and the planted fault caught
by LVS. The loads are the extraction's capacitances from each port to VSS and VDDH.

The compact bridge costs 0.2 dB of Tx IL at k = 1, from the larger loads at TX and ANT, and every corner keeps 0.5 dB
to the 6 dB limit. The fixed MIM stays at 19.61 um, and the ratio now spans 0.551 to 1.807 at tt because no lane
couples across a switch. On the present balance network the IL bench's k = 0.5 search ends on C code 0 at every
corner (Tx leakage of -27.6 dB at tt, -26.3 dB at ss_hot, -35.0 dB at ff_cold and -24.2 dB at ss_cold), so the
matched trim at KCODE 1 is out of the C range
(Fixed MIM and the ratio, below).

### Wiring resistance

Every strap in the series path is drawn through `Wiring.strap`, which keeps it as a chain of resistors (sheet
resistance times length over width), and every via through `Wiring.array`, `Wiring.column` or `Wiring.cuts`, which
keep the contact resistance over the cut count they draw. The values are from the extract section of the kit's Magic
tech file.

| Layer or cut | Resistance |
|---|---|
| metal 1, metal 2 | 0.125 ohm/sq |
| metal 3, metal 4 | 0.047 ohm/sq |
| metal 5 | 0.029 ohm/sq |
| via1 | 4.5 ohm per cut |
| via2, via3 | 3.41 ohm per cut |
| via4 | 0.38 ohm per cut |

The wiring starts at each MIM plate's edge, because the kit's cap_mim_m3_1 model already holds one square of its
metal-3 plate and its via3 cuts, and it ends at the via1 cuts of every drawn device strip. A bank's figure is the
power that its wiring dissipates for 1 A through the bank from the TX label to the ANT (C1) or BAL (C2) label. The
current divides between the fixed MIM and the legs in proportion to their capacitance at the code: the kit's MIM
capacitance (2 fF/um2 and 0.19 fF/um at tt), half the unit sum for an on leg, and 11.3 fF per unit for an off leg.
Each unit takes its leg's current over its unit count, and each device strip an equal share, including the node
between the two devices. A plane is kept as a ladder of straps. The networks are solved with scipy's sparse solver.
A node that takes current with no drawn path to the rest of its net, a bent or zero-width strap and an unknown via
all fail. At n = 8 the C1 figure splits into 0.042 ohm on TX, 0.036 ohm on ANT and 0.036 ohm on the bit-3 leg's a, b and
middle nodes, the C2 figure into 0.041 ohm on TX, 0.046 ohm on BAL and 0.035 ohm on its bit-3 leg.

Bank Q at ss_hot and n = 8 with its wiring must stay at least 20, which leaves about 0.15 ohm to C1 and 0.14 ohm to
C2 (X of 24.3 and 24.6 ohm, Q of 22.90 and 22.49 without wiring). The steps, each with `--wiring` (C1 and C2 at n = 8)
and DRC and LVS through `signoff run signoff/mazbal_bridge.toml`:

| Step | Wiring at n = 8 | Area |
|---|---|---|
| landed floorplan | 50.35, 53.47 ohm | 217,950 um2 |
| compact floorplan, 6 um trunks, 1 um row buses in metal 2 and 3 | 0.2456, 0.2721 ohm | 96,359 um2 |
| 12 um trunks in metal 3 to 5, two cuts on every strip | 0.1688, 0.1775 ohm | 101,562 um2 |
| row buses over half of each row in metal 2 to 4 | 0.1166, 0.1269 ohm, LVS failed | 101,562 um2 |
| 1 um buses in metal 2 to 4 with via columns, tx in metal 3 and 4 between the fixed MIMs | 0.1458, 0.1455 ohm | 101,317 um2 |
| rows 1 um taller, buses 1.35 and 1.5 um | 0.1265, 0.1262 ohm | 107,547 um2 |
| bal trunk without metal 3 | 0.1259, 0.1371 ohm | 107,985 um2 |
| ant and bal labels between the fixed MIMs and bit 3 (kept) | 0.1147, 0.1224 ohm | 107,985 um2 |

### Row buses over the devices

Symptom: with each row's buses widened over half of the row's diffusion, DRC was clean, but LVS found every device's
drain and source on its body net (40 res_high_po against 56, 53 nets against 77).

Cause: not found. Removing the metal 4, the via3 columns, the via1 columns and the via2 cuts over the diffusion left
the fault, and only the narrow buses outside the diffusion cleared it.

Fix: the buses stay between the rows, and the rows are 1 um taller to make them 1.35 and 1.5 um tall.

### Load at TX and BAL

Symptom: the first compact layout raised Tx IL at k = 1 and tt from 5.18 to 5.76 dB. The extraction held 348 fF from TX
to VSS and 216 fF to VDDH, and 222 fF from BAL to VSS.

Cause: the TX plane lay over the dummies' VSS top plates and the middle supply lanes, and the BAL trunk had the same
three metals as the ANT trunk, while the balance network was ranged for a load at BAL about half the load at ANT.

Fix: the dummies under the plane sit on TX (TX load 270 fF to VSS and 39 fF to VDDH, IL 5.39 dB), and the BAL trunk is
metal 4 and 5 only, since its units meet it in metal 4 (BAL load 144 fF, k = 0.5 search from 20.3 to 27.6 dB). The
rest of the TX load is the dummies' own plates and the fixed row.

### Deep n-well names

Symptom: `make extract` stopped with "no deep n-well net well_29_49_n151_96_dw".

Cause: the extraction names each deep n-well by its lower left corner, and `layout/extract.py` rounds that corner to
0.01 um, while a switch origin on the 0.005 um grid put a corner at -151.955 um.

Fix: every switch origin is placed on the 0.01 um grid.

### Switch and MIM rules

DRC found the feed-forward MIMs within 1.34 um of another net's metal 3 (capm.11) and a narrow metal-3 neck between
the last MIM's plate and the wide b strap (met3.3c). The MIMs now keep 1.4 to 2.0 um from the lanes, and that plate
meets the strap over its full height. Via4 cuts that half covered a fixed MIM's via3 cuts failed Magic's MIM contact
width (via3.1 + 2 * via3.4), so every via4 array on a top plate is centred on a via3 cut and its 1.6 um pitch stands
exactly over via3 cuts. Bus spacings of exactly 0.4 um read as 0.395 um after snapping (m3.3cd, met4.5b) and now
have 0.45 um.

### Fixed MIM and the ratio

The production trim on the compact bridge, matched antenna at tt (`signoff sim signoff/mazbal.toml trim --corner tt
--at antenna=match --samples 0`), gives R 60 C 42 with 57.70 dB in AC and 63.28 dB in the +10 dBm transient at k = 1,
and R 31 C 91 with 55.85 dB at KCODE 15, but KCODE 1 trims onto C 0 with 35.59 dB against the project's 45 dB (the
landed bridge gave 58.76 dB). The fixed MIM stays at 19.61 um. With 22.4 um (scratch, same floorplan, BAL trunk still in metal 3) the ratio was
0.595 to 1.677 at tt, Tx IL at k = 1 5.28 dB and bank Q at n = 8 28.7, but the k = 0.5 search still ended on C code 0
(34.3 dB), so the load at BAL and the balance network's floor, not the ratio alone, keep KCODE 1 out of the C range.
The MIM is to be sized last, on the re-ranged balance network.

The fixed MIM was then chosen on the re-ranged balance network (Full bridge ratio against the locked rows, below)
and is 23 um.

### Planted fault

The planted fault skips the first slot that each bit takes in the unit columns, so the last unit of every group is
never drawn and its slot holds a dummy. LVS catches it. The script writes the GDS before it computes the wiring, and
computes the wiring only with `--wiring`, where an undrawn unit fails, so that the fault's build still reaches LVS.

### Bank Q bench through the drivers

`benches/bankq.sp` sets each code through a 1 kohm pin and the core's mazbal_driver, as the core is driven, instead
of ideal gate and bias sources. On the landed floorplan the project netlist gave 28.87, 28.00 and 24.86 at tt
against 26.73, 26.45 and 23.86 with ideal sources, with the ratio unchanged. An AC run sees only each code's DC
level, so the pins' edges do not enter it.

### Common centroid of the two banks

The a units of bits 2 and 3 fill whole rows of one bank across both a columns, in the order C1, C2, C2, C1 down
each group of four rows, so the C1 and C2 a units of those bits share one centroid in x and in y. A row of one
bank is joined by one metal-3 strap that runs from the far unit through the near one into that bank's a strap, and
the a columns are 4 um apart. The VSS and VDDH lanes that ran between the a columns now lie beside the C1 switches
(`vss1`, `vddh1`), and each band's VSS and VDDH buses of both banks meet across the middle in metal 2. Bits 0 and 1
have one and two a units a bank, which cannot fill rows of four, so they keep C1 in the left column and C2 in the
right. The b units and the fixed MIMs stay where the compact floorplan put them. A C1 b unit on the right would
need ANT and its b node carried about 200 um across the bridge, and a metal-3 strap of the unit's width over that
length is 0.86 ohm, against under 0.01 ohm that C2's bank Q at n = 8 and ss_hot has left (table below). The same
holds for a fixed MIM split into two halves on either side. Both fixed MIMs stacked on the centre line instead would
need a 20 um lane over the 100 um from each trunk, whose metal 3 alone adds about 25 fF to the substrate at ANT
(13 % of its load, estimate). LVS counts parallel MIMs as one device, so the halves
may match the schematic's one MIM, which was not checked because they were not drawn.

`python3 layout/mazbal_bridge.py --centroid` prints C1's centroid less C2's for each group, taken from the drawn
capm shapes (area-weighted centres). Every y offset is zero.

| Group | x offset |
|---|---|
| a units, bits 2 and 3 | 0 um |
| a units, bits 0 and 1 | -14.34 um (one column) |
| b units, every bit | -206.32 um |
| fixed MIMs | -199.85 um |

So a gradient across the bridge is cancelled for the a units of bits 2 and 3 only. The b units and the fixed MIMs
still see the full width of the bridge between C1 and C2.

| Figure | Mirrored banks | Common-centroid a rows |
|---|---|---|
| Area | 107,985 um2 | 107,547 um2 (245.3 by 438.5 um) |
| Series wiring, C1 at n = 1, 8, 15 | 0.1220, 0.1147, 0.1573 ohm | 0.1234, 0.1202, 0.1649 ohm |
| Series wiring, C2 at n = 1, 8, 15 | 0.1277, 0.1224, 0.1764 ohm | 0.1286, 0.1293, 0.1852 ohm |
| Bank Q at n = 8 with the wiring, ss_hot, C1 and C2 | 20.65, 20.22 | 20.69, 20.10 |
| Load to VSS and VDDH at TX, ANT, BAL | 309, 188, 144 fF | 247, 188, 144 fF |
| Coupling between the C1 and C2 a nodes, bits 3, 2, 1, 0 | 0 | 9.4, 3.3, 0.4, 0.2 fF |
| C1 bank Q at n = 1, 8, 15, tt | 25.01, 25.90, 24.45 | 25.38, 26.16, 24.61 |
| k at n2 = 1 and 15, tt | 0.551, 1.807 | 0.551, 1.812 |
| Tx IL at k = 1, tt, without and with the wiring | 5.376, 5.387 dB | 5.341, 5.353 dB |

The wiring is `--wiring`, bank Q and IL with the wiring are `tests/test_wiring.py`, bank Q and k at tt are `signoff
sim signoff/mazbal.toml bankq --corner tt` and IL without the wiring is `signoff sim signoff/mazbal.toml il --corner
tt`, all on the extracted bridge after `make extract`. The IL bench's k = 0.5 search still ends on C code 0 at tt
(Tx leakage -28.0 dB), and the other corners were not run. The loads and the
coupling are the sums of the merged extraction's capacitors between the nets, and the mirrored column is the same
sum on the previous layout's extraction. TX lost 62 fF because the supply lanes no longer run under the TX plane.
The new coupling between the a nodes is the plate edges of C1 and C2 rows that now face each other across 1.2 um.
C2's wiring at n = 8 leaves bank Q 0.10 above its limit of 20, so the a columns cannot move further apart.
`signoff run signoff/mazbal_bridge.toml` passes DRC and LVS (166 devices and 21 ports), with bank Q at n = 8 of
25.98 (ss_hot) to 31.25 on Magic's netlist. The planted fault now skips the first slot that each bit takes in the b
columns, since the a columns are filled by rows, and LVS still catches it.

## Well junctions per corner

Symptom: the sign-off netlist held every drawn well junction of the bridge at the kit's typical cj, 27 C and 3.3 V
reverse, at every corner, and a second netlist with the junctions as expressions stood beside the sign-off run.

Cause: the netlist went to signoff through the `extracted` key, which reads a capacitor's value only as a number and
takes one file for every corner. Kind models also takes `netlist = "build/{corner}/{cell}.sp"` beside `layout`, and
includes the file of each corner as written.

Fix: `layout/extract.py` writes `build/CORNER/mazbal_bridge.sp` for every locked corner and every crossed corner, and
`signoff/mazbal.toml` names it with the `netlist` key. Each junction is a plain number at the corner's own cj of
sw_pw_dnw_cj and sw_dnw_sub_cj, read from the kit's parameters file of the corner's process at corner_factor 1 with
process sampling off (as the model header sets them), with their sidewall scales as the kit defines them, the
corner's VDDH as reverse bias and its temperature. The tt file is the former typical netlist, which the tester's
records keep as `build/extracted/mazbal_bridge.merged.spice`. A unit test runs ngspice on each locked corner's model
header with the switch's mazbal_pw2dn and mazbal_ps2dn cards at VDDH reverse (27, 85, -40 and -40 C) and holds the
written values to the diodes' own capacitance within 1e-4.

| Corner | sw_pw_dnw_cj (F/m2) | sw_dnw_sub_cj (F/m2) | Well junctions of the bridge | k at n2 = 1 | k at n2 = 15 | C1 bank Q at n = 8 |
|---|---|---|---|---|---|---|
| tt | 3.824e-4 | 7.743e-5 | 7.81 pF | 0.5973 | 1.693 | 26.45 |
| ss_hot | 4.631e-4 | 9.221e-5 | 9.69 pF | 0.5836 (0.5851) | 1.732 (1.727) | 23.64 (23.33) |
| ff_cold | 3.015e-4 | 6.252e-5 | 5.85 pF | 0.6130 (0.6113) | 1.651 (1.656) | 26.42 (27.33) |
| ss_cold | 4.631e-4 | 9.221e-5 | 9.34 pF | 0.5816 (0.5830) | 1.737 (1.733) | 28.17 (27.76) |

The bridge figures are from `signoff sim signoff/mazbal.toml bankq --corner CORNER` (schematic blocks, extracted
bridge), with the earlier figures on tt's junctions in parentheses. No other bench was run at every corner.

With `extracted`, every `signoff sim` through the project netlist extracted the bridge again with Magic and compared
it in netgen before the first bench ran (about 13 s at tt, 11.4 s of it Magic). With `netlist` signoff extracts
nothing and includes the file (bankq at ss_hot took 1.3 s in all). The drawn bridge keeps its DRC, LVS and Magic's
extraction in its own configuration. The per-corner files hold the devices of the former netlist, which signoff's
netgen matched to the schematic. Whether a whole `signoff run` compares each corner's file with the schematic was not
run here.

`make wells` now trims on tt's netlist and on the corner's own sign-off netlist, so `doc/wells_CORNER.csv` records
how far the codes move because the junctions follow the corner. Both netlists hold the values of the earlier runs, so
the records stand and were not run again.

## Confirming transient settling

Symptom: at tt, matched, at the trimmed code R 60 C 42, the +10 dBm transient read VDET - VDETREF -1.1 mV at its
52 ns end, against -0.6 mV from the AC map of the same gate amplitude, while its isolation had settled within 0.1 dB
by 6 ns.

Cause: a 200 ns run of the same deck saving the detector's nodes (scratch, schematic blocks, extracted bridge)
showed no slow part outside the detector's output. VDETREF, VDD and VDDH stay at rest, the gate's mean returns within
0.1 mV of its bias by 10 ns, and the gate's 2.45 GHz amplitude is the same within 0.3 % from 5 to 200 ns. The Tx
turn-on rings the Q-10 networks out of balance for about 3 ns (39 dB over the first five cycles), and the detector
rectifies that burst into a 146 mV drop of its drain at 2 ns, 240 times the settled reading. From 10 ns on the drain
recovers as one exponential of 10.7 ns.

| Time | 10 ns | 20 ns | 40 ns | 52 ns | 100 ns | 200 ns |
|---|---|---|---|---|---|---|
| Detector drain less the replica's (mV) | -12.53 | -5.22 | -1.32 | -0.84 | -0.61 | -0.60 |
| VDET - VDETREF (mV) | -25.84 | -10.67 | -2.17 | -1.12 | -0.61 | -0.60 |

That time constant is the filter capacitor charging through the load and the filter resistor in series (4.3 and 5
kohm on 1 pF, with the drain's 0.4 pF), about twice the 5 ns of the filter resistor alone that the detector's sizing
assumes. A one-bit code step starts near its end value and settles in a few of the same time constants, while the
start from the operating point needs about eight.

Fix: the transient runs on past its minimum in 10 ns steps (ngspice's stop and resume) until VDET - VDETREF, averaged
over four cycles, moves less than 25 uV, a quarter of the voltmeter's step, over the last 10 ns. That leaves at most
about 40 uV to come at 10.7 ns. A reading still moving at the 250 ns limit fails the run. The trim prints the length
as tran_ns. With the step turn-on the first runs, below, stopped at 82 to 112 ns. The Tx now turns on as a raised
cosine over 10 ns (40 steps of the sine's amplitude, altered at pauses), as a transmitter ramps its power, and the
minimum became 62 ns (the turn-on, five 8.5 ns feed time constants and the 20-cycle window). A scratch run at tt,
matched, was about 85 uV from its settled reading at 52 ns after the ramp, against about 510 uV after the step.
Nominal trims with the step turn-on, `signoff sim signoff/mazbal.toml trim --corner CORNER --at antenna=CASE --at
kcode=8 --samples 0` (schematic blocks, extracted bridge):

| Run | Length | VDET - VDETREF, transient | AC map at the transient's gate amplitude | Isolation in the transient |
|---|---|---|---|---|
| tt, matched | 92 ns | -0.618 mV (-1.116 mV at 52 ns before) | -0.6 mV | 61.96 dB (61.95 dB) |
| tt, vswr_0 | 92 ns | -6.051 mV | -5.6 mV | 49.76 dB |
| ss_hot, vswr_0 | 112 ns | -0.975 mV (-2.020 mV at 52 ns before) | -0.9 mV | 56.33 dB (56.80 dB) |
| ff_cold, vswr_0 | 82 ns | -12.269 mV | -9.6 mV | 49.68 dB |

The ss_hot figures in parentheses come with tt's well junctions as well as the shorter transient. At ff_cold the
settled transient still reads 2.6 mV more than the map of its gate fundamental, the difference that the earlier
runs already showed there. In none of these runs did the shifted polish move the code, so no second transient ran.

With the raised-cosine turn-on the same bench at tt gives, matched, 72 ns, -0.619 mV and 61.96 dB, and at vswr_90,
where the shifted polish moves R 75 C 16 to R 76 C 16, 62 ns, -5.257 mV and 52.88 dB at the trimmed code and 82 ns,
-0.975 mV and 60.20 dB at the polished one. The step turn-on gave the same figures within 8 uV and 0.01 dB there
(92 ns each). A polished code loaded into the running transient at the trimmed code, as the tester loads it, was
tried at vswr_90: it needed 91 ns more to settle, because three bits change, and read -0.977 mV and 60.20 dB. It
saved no time over a fresh transient and was not kept.

## Trim run time

The sign-off run of CI took 32 to 35 minutes on 8 cores, 174 of its 212 core-minutes in the trim bench's 108 runs.
Nominal runs and mismatch samples were profiled on this machine, shared with other work (load 3 to 8 on 8 cores), by
the trim's own log and by timing each ngspice command of a sample.

| Step, tt matched nominal run, load about 3 | Before | After |
|---|---|---|
| Magic and netgen in signoff before the bench | 13 s | none (`netlist` key) |
| Load, detector transfer and search | 21.7 s, 95 reads | 10.6 s, 75 reads |
| 4-LSB sweep, 81 codes | 16.1 s | 7.6 s |
| Confirming transient | 18.4 s, 52 ns, not settled | 27.3 s, 92 ns, settled (72 ns with the ramped turn-on) |
| Shifted polish and the rest | 3.2 s, 27 reads | 0.3 s, 27 reads |
| Trim | 59.4 s | 45.8 s |
| `signoff sim` in all | 74.4 s | 47.9 s |

A mismatch sample at tt, vswr_0, seed 2 spent 14.4 s in 244 AC points, 7.2 s in the detector's DC sweep and 1.5 s
loading. The cuts:

- KLU solves each AC point in 0.058 s against 0.093 s for the default sparse solver and a 10 ns transient in 2.99 s
  against 3.50 s, with the same node voltages within 1e-9 (four codes at tt). The trim runs no `.noise`. At vswr_90
  (tt and ff_cold) every operating point under KLU fell back to gmin stepping (0.20 s against 0.09 s), detector
  sweep included, while 15 random codes at five other cases never did. The cause was the antenna's series inductor
  against the vant source. With the reactance on the port side of the resistor (the same series branch) the
  operating point converges directly. A run whose first operating points still fall back moves its DC and AC
  analyses to the sparse solver. Transients keep KLU.
- After the first pass each axis of the search starts its descent at the least power of two above its last move,
  at least 4 R and 2 C codes, where every pass used to start at 64 and 32. On a set of complex-residue valleys
  (unit test) no valley takes more reads and the total falls by 13 %, with every search on the best code.
- Each code's Tx-excited AC point is taken once and serves the search, the sweep's leakage and the shifted polish.
- The detector's DC sweep steps 0.2 uA instead of 0.1 uA (141 points, 4.0 s). Its spline map stays within 6 uV of
  the finer sweep's from 1 mV to 0.7 V of gate amplitude, against the voltmeter's 100 uV.
- The ramped turn-on shortens each settled transient by 20 to 30 ns (Confirming transient settling).

The same sample then took 18.7 s. For the ratios below the former and the present trim ran side by side, one core
each, on the same cases (`signoff sim signoff/mazbal.toml trim --corner CORNER --at antenna=CASE --at kcode=8
--samples 2 -j 1`, schematic blocks, extracted bridge, load 5 to 8):

| Case | Nominal run | Sample 1 | Sample 2 | `signoff sim` in all |
|---|---|---|---|---|
| ss_hot, vswr_0, no polish move | 99.7 s to 76.1 s (82 ns) | 55.9 s to 28.6 s | 60.2 s to 31.0 s | 236 s to 141 s |
| tt, vswr_90, polish R +1 | 108.7 s to 99.1 s (62 and 82 ns) | 65.8 s to 39.0 s | 41.2 s to 23.5 s | 241 s to 168 s |

The samples fall to 0.55 of their time, a nominal run to 0.76 with one transient and to 0.91 with two. The 15 runs
made here (KCODE 1 and 15 at tt matched among them) read 60 to 78 codes in the search (median 70), and the 9
nominal ones 90 to 116 with the shifted polish (median 97). The cases also run before read 60 to 95 and 90 to 122
then.

The whole sign-off run was not run. The estimate splits the former 174 trim core-minutes into 84 for the 80 samples
(their median of 63 s) and 90 for the 28 nominal runs, and scales them by these ratios. Three of the nine nominal
runs made here moved the polish, and 15 of 20 did in Device bypass in the confirming transient, so a nominal run
takes 0.81 to 0.87 of its former time. The trim bench falls to 119 to 125 core-minutes and the run from 212 to 157
to 163. With 4 minutes of install, build and tests that do not scale, the 32 min 36 s and 34 min 49 s runs become
about 25 to 26 and 27 to 28 minutes on 8 cores.

## MIM bottom plates in the schematic cells

The kit's MIM models have no bottom-plate capacitance, so every MIM in a cell that stays schematic carries its plate
as a subcircuit instance beside it, named after the MIM (`xpNAME` for `xcNAME`). `mazbal_plate` (for cap_mim_m3_1,
metal 3) and `mazbal_plate_m4` (for cap_mim_m3_2, metal 4) are defined once, in `cells/mazbal_switch.sp`, and compute
the plate from the MIM's w and l with the area and fringe of the drawn plate, 0.3 um beyond the capm:

| Plate | Area (aF/um2) | Fringe (aF/um) | Magic, fitted from 3.74, 10.34 and 30 um |
|---|---|---|---|
| metal 3 | 12.37 | 40.99 | 12.370, 40.990 |
| metal 4 | 8.42 | 36.68 | 8.420, 36.680 |

`tests/test_plates.py` draws isolated MIMs of the three sizes with gdstk, extracts them with Magic and the kit's tech
file (`ext2spice cthresh 0`), fits both terms by least squares and holds each within 3 %. A fringe-only rule fitted to
the 10.34 um unit (74.8 aF/um) fails it. `sizing/size_banks.py --check` fails on a MIM whose bottom plate is off VSS
and has no plate of the same size and metal on that node.

The bottom plate is the MIM's second terminal. Where it sits is a design choice, and a plate on VSS costs nothing:

| Cell | MIM | Bottom plate on |
|---|---|---|
| mazbal_rbank | xcaN, node side, cap_mim_m3_2 | mN, between the MIM and the group's polys |
| mazbal_rbank | xcbN, VSS side | VSS |
| mazbal_cbank | xcaN, node side | aN, switch side |
| mazbal_cbank | xcbN, xcf | VSS |
| mazbal_switch | xff1 to xff4 | a and b, see below |
| mazbal_lna | xcin, xct, xcdec | g1, ct, dec |
| mazbal_lna | xccg, xcb, xcrf | VSS |
| mazbal_detector | xcc, xccr | gate, gater |
| mazbal_detector | xcdd, xcfd, xcdr, xcfr | VSS |
| mazbal_core | xcant (antenna trim capacitor) | VSS |

The feed-forward MIMs of a bank switch sit in `mazbal_switch_core`, which the drawn bridge shares and which must not
change, and xff2 and xff3 run between its internal nodes (g1, mid, g2). The schematic wrapper `mazbal_switch` therefore
puts all four plates on the channel ends a and b, two each. That is exact for an on stack, whose ends and midpoint
move together, and an approximation for an off one. The per-unit wire-load guesses on the bank switch nodes are gone, and the 10 fF
routing estimate on each bank node stays.

## Balance network re-ranged with its plates

Symptom: with a plate on every unit MIM of the landed banks, the C floor at tt rose from 0.377 to 0.94 pF and the G
floor from 4.37 to 6.8 mS, and vswr_90 trimmed onto C 0 (figures of the design review's trial).

Cause: a plate on each 3.7 um C unit and 8.6 um R unit pays the fringe 255 and 127 times, and every plate on a
switch-side node of an off leg still loads the bank node.

Fix: each bit group shares one MIM on each side of its switch (one device and one mismatch draw, as one drawn MIM per
group would be). The VSS-side MIMs have their bottom plates on VSS. Each R unit keeps its own poly. The R legs changed
most, in steps, each recorded below. The antenna trim capacitor and L_TX then follow. Attempts, schematic banks with
the extracted bridge: floors from `signoff sim signoff/mazbal.toml banks --corner tt`, codes and isolation from
`python3 tester/range.py --corner CORNER --cases match_k1,vswr_0,vswr_90,vswr_180,vswr_270,match_k0.5,match_k2`
(scratch records, all four corners):

| Variant | G floor, C floor at tt | Least rail distance of the seven cases | Where |
|---|---|---|---|
| A: one MIM per group and side, node-side plate on the switch side, R MIMs at 0.2 of the leg with feeds twice as long, trim capacitor 20 um (0.81 pF), L_TX 1.5 nH | 3.31 mS, 0.537 pF | ss_hot vswr_0 R 1, k = 2 on R 0 (41.7 dB) | `make ranges` |
| B: A with the R legs' MIM ahead of the polys, its plate on the bank node through the MIM alone | 2.92 mS, 0.557 pF | k = 0.5 C 2 at tt, ff_cold and ss_cold | |
| C: B with the C LSB at 11.3 fF instead of 12.6 fF | 2.86 mS, 0.538 pF | ss_hot k = 2 R 2 | |
| D: C with R MIMs at 0.25 of the leg and the fixed R poly 400 um long | 2.46 mS, 0.511 pF | ff_cold k = 0.5 C 2 | |
| E: D with the R node-side MIMs as cap_mim_m3_2 | 2.47 mS, 0.477 pF | ss_hot k = 2 R 3 | |
| F: E with the trim capacitor at 19.4 um (0.764 pF), kept | 2.47 mS, 0.477 pF | ff_cold k = 0.5 C 4, ss_hot k = 2 R 7 | |
| G: E with the trim capacitor at 19.6 um (0.780 pF) | | ff_cold k = 0.5 C 4, ss_hot k = 2 R 6 | |

Variant A, with its plates behind the poly, lost 0.5 mS of G floor at ss_hot to them, because a plate reached through
the poly makes loss as well as capacitance. With the MIM first it is pure capacitance. The trim capacitor's spread sets
the corners apart: it is 11 % high with the MIM at ss, which lowers every R code there, and 11 % low at ff, which
lowers the C codes at k = 0.5. In variant A, ss_hot put the k = 1 circle from 285 to 345 degrees on R 0.

The kept design at tt on the bank bench: G floor 2.47 mS, top 33.2 mS, C floor 0.477 pF, top 2.29 pF. The project row
cbank_floor (at most 0.25 pF) stays pending with 0.477 pF.

### Major carries with one MIM per group

Symptom: with one MIM per group, the R bank's carries at tt stood 0.05 to 1.14 LSB above the mean step, and the bit
weights in mean steps were 0.75, 0.90, 0.96 and 0.99 for bits 0 to 3 (`banks`, variant A before its trim).

Cause: an off group loses part of its step through the fixed parts of its switch (minimum feed-forward MIMs, the single
finger's junctions, the plate's fringe), which do not scale with the group, so the small groups come out weak. The
C bank's bits 0 and 1 were 10 % and 6 % weak for the same reason.

Fix: each R group's polys are trimmed (36.86, 41.63, 43.53, 44.3, 44.7, 45, 45.3 and 44.7 um for bits 0 to 7) and the
C bank's bits 0 to 2 have MIMs of 3.72, 5.21 and 7.2 um. The carries at every corner (`signoff sim
signoff/mazbal.toml banks --corner CORNER`):

| Corner | Worst R carry (LSB) | Worst C carry (LSB) | G floor (mS) | C floor (pF) |
|---|---|---|---|---|
| tt | +0.05 | +0.08 | 2.47 | 0.477 |
| ss_hot | +0.61 | -0.32 | 2.25 | 0.508 |
| ff_cold | -0.13 | +0.61 | 2.85 | 0.446 |
| ss_cold | +0.72 | -0.40 | 2.39 | 0.507 |

### Figures of the kept design

Schematic blocks with the extracted bridge, one nominal run a case with the +10 dBm confirming transient
(`signoff sim signoff/mazbal.toml trim --corner CORNER --at antenna=CASE --samples 0`). Each entry gives the trimmed
codes, the AC and the +10 dBm isolation and the R and C distances to the nearer rail. Every trimmed code equals the
best code of the ±4-LSB sweep.

| Case | tt | ss_hot | ff_cold |
|---|---|---|---|
| match | R 52 C 49, 56.7 / 58.4 dB, 52/49 LSB | R 50 C 48, 51.6 / 63.0 dB, 50/48 LSB | R 49 C 49, 63.2 / 59.4 dB, 49/49 LSB |
| vswr_0 | R 20 C 48, 53.3 / 56.2 dB, 20/48 LSB | R 12 C 46, 53.4 / 51.6 dB, 12/46 LSB | R 21 C 52, 50.9 / 54.0 dB, 21/52 LSB |
| vswr_90 | R 61 C 25, 57.6 / 52.8 dB, 61/25 LSB | R 65 C 28, 51.7 / 57.7 dB, 65/28 LSB | R 55 C 21, 62.5 / 55.6 dB, 55/21 LSB |
| vswr_180 | R 98 C 52, 69.0 / 58.1 dB, 98/52 LSB | R 105 C 53, 56.4 / 61.6 dB, 105/53 LSB | R 89 C 49, 64.9 / 65.0 dB, 89/49 LSB |
| vswr_270 | R 28 C 71, 59.1 / 58.6 dB, 28/56 LSB | R 18 C 67, 61.4 / 56.5 dB, 18/60 LSB | R 30 C 76, 54.0 / 53.1 dB, 30/51 LSB |
| match, KCODE 1 | R 57 C 6, 64.3 / 59.7 dB, 57/6 LSB | R 67 C 7, 58.7 / 56.0 dB, 67/7 LSB | R 48 C 4, 52.9 / 61.3 dB, 48/4 LSB |
| match, KCODE 15 | R 27 C 96, 61.2 / 58.6 dB, 27/31 LSB | R 7 C 92, 64.0 / 60.4 dB, 7/35 LSB | R 34 C 100, 59.2 / 57.4 dB, 34/27 LSB |

`make ranges` (doc/range_CORNER.csv) keeps every one of its 27 cases at least 4 LSB from both rails at all four
corners. Its least distances are 6 LSB at tt, ss_hot and ss_cold and 4 LSB at ff_cold (C, the matched antenna at
k = 0.5), and its lowest isolation is 46.71 dB (ss_hot, 15 degrees). ss_cold was run there only.

Other rows on the same netlist (`signoff sim signoff/mazbal.toml BENCH --corner CORNER`):

| Figure | tt | ss_hot | ff_cold | ss_cold | Limit |
|---|---|---|---|---|---|
| il_tx_k1 (dB) | 5.58 | 5.56 | 5.69 | 5.55 | at most 6 |
| il_tx_k05_gain (dB) | 1.02 | | | | at least 0.8 |
| nf_rx_k1 (dB) | 8.02 | 9.46 | 6.38 | 7.61 | at most 10 |
| nf_rx_k2_gain (dB) | 0.93 | | | | at least 0.8 |
| model_il, model against transistors (dB) | 0.204 | 0.255 | 0.142 | 0.265 | at most 0.3 |
| lna_stability, mu | 1.299 | 1.300 | | | at least 1 |
| supply_power (mW) | 7.91 | | | | at most 16 |

The model error rose from 0.05 to 0.20 dB at tt because the Verilog-A model keeps its own L_TX of 1.7 nH and 2.62 ohm
as parameter defaults, while the core now has 1.5 nH and 2.31 ohm, and at ss_cold it leaves 0.035 dB of the row's
margin. No trim was run at ss_cold, and no mismatch samples
were run.

The matched antenna is the only case the specification asks at k = 0.5 and k = 2. The VSWR 1.5 cases at those ratios
are outside the range, and `signoff sim ... --at antenna=CASE` runs them beside the matched one: at KCODE 1, vswr_90
trims onto C 0 (21 to 24 dB at tt, ss_hot and ff_cold) and vswr_180 onto C 0 at ff_cold (36.9 dB), and at KCODE 15, vswr_0 and
vswr_270 trim onto R 0 at tt and ss_hot (23.7 to 55.7 dB).

`make power` (doc/level_CORNER.csv, matched antenna at k = 1, codes from the tester's AC trim) holds the trimmed code
at +10 dBm with 58.36 dB at tt and 59.38 dB at ff_cold, both the best of the neighbourhood. At ss_hot the AC code
R 50 C 48 gives 51.59 dB in AC and 46.58 dB at +10 dBm, while R 49 C 49 gives 62.95 dB there. The trim's polish
finds that code, so duplex at ss_hot reads 62.95 dB. The landed design had held 57.26 dB at its AC code there.

A scratch copy of the main line with the compact bridge, which reaches k = 0.5 and 2, and these banks (`make
ranges`, all four corners) keeps the k = 1 codes within a code or two of the table above, but puts the matched antenna
at KCODE 1 on C 0 at every corner (32.7 to 56.4 dB) and at KCODE 15 on R 0 at ss_hot (47.8 dB). The wider ratio asks
for more trim capacitance at k = 0.5 and less at k = 2, so the bridge's fixed MIM and the trim capacitor have to be
chosen together on that bridge.

## Full bridge ratio against the locked rows

Symptom: with the compact bridge and the plated balance network in place (fixed MIM 19.61 um, antenna trim capacitor
19.4 um or 0.764 pF), the bridge spans k 0.551 to 1.812 at tt, and the matched antenna at KCODE 1 trims onto C 0 with
39.1 dB (`signoff sim signoff/mazbal.toml trim --corner tt --at antenna=match --at kcode=1 --samples 0`).

Cause: balance asks the load at BAL to be k times the load at ANT. At k = 0.55 the balance network must then present
less capacitance than its own floor (0.477 pF at tt) plus the bridge's BAL load (144 fF). Three levers move the need:
the antenna trim capacitor (about 2.8 C LSB at KCODE 1 and 5 to 7 R LSB fewer at every code per 100 fF, +0.09 dB of
Tx IL and +0.13 dB of Rx NF), the fixed MIM (about 1.9 C LSB at KCODE 1 and 1.7 R LSB at KCODE 15 per um, Tx IL
0.05 dB lower and Rx NF at ss_hot 0.12 dB higher per um) and the bridge's source-drain and gate feeds. KCODE 15 at
ss_hot is held by the R floor, KCODE 1 at ff_cold by the C floor, and the Rx NF at ss_hot by its 10 dB limit.

Attempts, each the AC balance search of `tester/balance.py` on the extracted bridge with the schematic blocks (scratch
copies of the core and of the per-corner bridge netlist, codes as R, C and Tx IL at the searched code):

| Attempt | Ratio at tt | KCODE 1 (tt) | KCODE 15 | Tx IL at k = 1, tt | Result |
|---|---|---|---|---|---|
| 1: fixed 19.61 um, trim capacitor 22 um (about 1.0 pF) | 0.551 to 1.812 | C 5, 55.7 dB | R 7 | 6.01 dB | Tx IL fails |
| 2: as 1, with the bridge's source-drain and gate feeds three times as long | 0.551 to 1.812 | C 5, 54.5 dB | R 6 | 5.73 dB | Tx IL about 5.85 dB at ff_cold (estimate), below the 0.2 dB margin |
| 3: fixed 17 um, trim capacitor 24 um (about 1.17 pF), feeds three times as long | 0.509 to 1.965 | C 5, 60.1 dB | R 0, 33.8 dB | 6.20 dB | Tx IL and KCODE 15 fail |

The ratio of attempt 3 is `signoff sim signoff/mazbal.toml bankq --corner tt` on the redrawn bridge. The feeds were
lengthened in the netlist only, and the longest feed time constant would then be about 25 ns, which the confirming
transient would have to run five times. Drawn at twice the length, the feeds took the bridge from 108,600 to
120,000 um2 and moved the Rx NF at ss_hot by 0.02 dB only, so they were not kept.

Kept: the fixed MIM sets the widest ratio that holds every locked row. Trials at 22.4, 23 and 24 um (trim
capacitor 19.4 um). The codes at 22.4 and 24 um come from searches with the bridge feeds twice as long, which moved
no code at tt:

| Fixed MIM | Ratio at tt | KCODE 1 at ff_cold | KCODE 15 at ss_hot | Rx NF at ss_hot | Tx IL at k = 1, tt |
|---|---|---|---|---|---|
| 22.4 um | 0.595 to 1.677 | C 2 | R 3 | | 5.58 dB |
| 23 um | 0.603 to 1.656 | C 3, 54.9 dB | R 5, 69.6 dB | 9.84 dB | 5.55 dB |
| 24 um | 0.617 to 1.617 | C 5 | R 8 | 9.99 dB | 5.50 dB |

23 um keeps 0.16 dB of NF and 0.31 dB of Tx IL (5.69 dB at ss_hot) to their limits, and every case of `make ranges`
keeps 4 LSB to both rails except the matched antenna at KCODE 1 at ff_cold, with 3 LSB (`signoff/pending`,
kcode1_c_rail). The NF and IL figures are `signoff sim signoff/mazbal.toml nf` and `il` at each corner on the
per-corner bridge netlists. The ratio stays pending as bridge_parasitics. A part of the antenna trim capacitor
switched by a decode of KCODE would add capacitance at ANT only where k is low and open the window, but it changes
the code register, the core and the model, and was not built.

## Tx insertion loss split

`python3 tester/loss.py --corner CORNER` searches the k = 1 balance code of the matched antenna and splits the
available Tx power into what each stage dissipates, from the branch currents of the lumped coils and the node
voltages of the same AC run. Each stage's part in dB is taken in the order the Tx power meets it, so the parts add up
to the Tx IL. The bridge's part is what the TX node sends into it less what reaches ANT and BAL. Schematic blocks
with the extracted bridge, final design:

| Stage | Share of the available power, tt | Part of the IL, tt | Part of the IL, ff_cold | Plan |
|---|---|---|---|---|
| mismatch at TX | 5.1 % | 0.23 dB | 0.07 dB | 0.1 dB |
| L_TX, 1.5 nH at Q 10 | 20.9 % | 1.08 dB | 1.10 dB | 0.47 dB |
| bridge | 18.1 % | 1.22 dB | 1.36 dB | 0.1 dB |
| L_BAL | 2.4 % | 0.19 dB | 0.18 dB | |
| balance banks | 25.6 % | 2.83 dB | 2.83 dB | 3.0 dB (split) |
| package (bond wire without loss in the bench) | 0 | 0 | 0 | 0.12 dB |
| antenna, Tx IL | 27.9 % | 5.55 dB | 5.54 dB | 3.8 dB |

The split and the mismatch are as planned. The plan's 3.8 dB misses 1.7 dB in two places. L_TX costs 0.6 dB more,
because the parasitics at TX (the switch wells and the TX plane, 247 fF in the compact extraction) and the antenna
trim capacitor pull it from 2.85 nH down to 1.5 nH, and a shunt coil of fixed Q dissipates in inverse proportion to
its inductance. The bridge costs 1.1 dB more than its bank Q alone, because every switch hangs its res_high_po
source-drain, gate, body and deep n-well feeds from nodes that swing with TX, ANT or BAL. On the landed bridge at tt,
lengthening each kind of feed tenfold in the extracted netlist took the bridge's part from 1.06 dB to 0.71 dB
(source-drain), 0.91 dB (gate), 0.92 dB (body) and 1.01 dB (deep n-well), so the feeds account for about 0.65 dB and
the on channels and well junctions for the rest. The feeds settle in 5 ns for the bridge's code changes; slower feeds
would cost confirming-transient time and area (above).

## Switch junctions with the plated banks

Symptom: on the final design `make junctions` (doc/junctions.csv) flags ten on switches at ss_hot, against the
printout's own 0.3 V limit: at k = 2 matched one R switch (0.322 V) and five C switches (0.320 to 0.403 V, the most
forward cbank.xs1 at its a node), and at k = 1 vswr_0 four C switches (0.309 to 0.367 V). Before the plates the
most forward junction was 0.325 V.

Cause: the larger antenna trim capacitor and the narrower bridge ratio raise the Tx source amplitude for +10 dBm at
the antenna (4.76 V at ss_hot, k = 2) and move the C codes up, so the on C legs carry more of the swing at BAL, and
their small switches (bits 0 and 1) see it most.

Fix: none yet. A junction 0.4 V forward for part of each cycle at 85 C passes a current far below the switch's feeds,
and no gate or drain voltage reaches its rating, but the margin that the 0.3 V limit meant to keep is gone at
ss_hot. The confirming transients show no isolation cost: KCODE 15 at ss_hot holds 60.1 dB at +10 dBm after its
polish (`signoff sim signoff/mazbal.toml trim --corner ss_hot --at antenna=match --at kcode=15 --samples 0`), though
the polish moved R by 4 LSB to R 1.

## Confirming transient of the mismatch samples

The sign-off run confirms the nominal runs only, to fit its time, so `make confirm` runs the matched trim at k = 1
with two mismatch samples at every corner, each with its own +10 dBm confirming transient (`signoff sim` on a copy of
`signoff/mazbal.toml` in build/confirm with TRIM_CONFIRM=always, schematic blocks with the extracted bridge):

| Corner | Nominal, AC / +10 dBm | Samples, AC | Samples, +10 dBm | Transient length |
|---|---|---|---|---|
| tt | 56.7 / 52.4 dB | 54.7 to 56.6 dB | 52.6 to 54.5 dB | 62 to 72 ns |
| ss_hot | 53.1 / 60.1 dB | 53.2 to 53.6 dB | 59.6 to 60.3 dB | 82 ns |
| ff_cold | 57.5 / 53.3 dB | 54.0 to 57.3 dB | 53.5 to 53.7 dB | 72 ns |
| ss_cold | 60.4 / 53.3 dB | 57.0 to 60.1 dB | 53.0 to 53.1 dB | 92 ns |

The samples' detector offsets span -68.7 to 52.6 mV. Every sample holds at least 52.6 dB at +10 dBm.

## Tap rings outside their implant

Symptom: a strip 0.125 um wide along the inner edge of every body, n-tap and guard ring of the drawn bridge lay under
neither nsdm nor psdm (32 strips, 764 um2, a KLayout boolean of diffusion and tap against both implants on
build/gds/mazbal_bridge.gds), against the kit's rule that diffusion and tap lie under one of them. The sign-off's DRC
in KLayout and Magic passed the drawing.
Cause: the tap ring drew its implant ring from 0.125 um outside the tap's inner edge instead of 0.125 um inside it.
Fix: one enclosure, IMPLANT in layout/mazbal_bridge.py, which the tap rings, the tap strip and the switches' nsdm all
take, and a test in tests/test_layout.py that no drawn diffusion or tap is left outside both implants. Magic's
extracted netlists of the bridge are unchanged by the fix.
