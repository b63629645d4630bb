Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan. Each finding below was shown by a concrete case and fixed in the plan before the circuits
were drawn up. The last column names the test or run in this project that covers it. Entries
DR9 and DR10 come from a second review of the plan, DR11 to DR17 from a review of the first
landed circuit, which read its netlists and drove the core at +10 dBm, DR18 to DR22 from a review
of the drawn bridge and the finished macro, DR23 to DR26 from a review of the revised plan,
DR27 from a trial of the confirming transient, and DR28 from a reading of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ff_cold the poly is 18% low, so the fixed R-bank conductance plus the C-leg loss exceeds
       the 9.8 mS that vswr_0 needs at k = 1, and part of the VSWR circle cannot be balanced.
     - serious
     - R floor set at ff_cold with the C-leg loss counted (at most 5 mS at typical), top at least
       29 mS for ss_hot, and every needed code keeps 4 LSB to each rail.
     - iso_trim at ff_cold for vswr_0 and vswr_270; the trim bench prints each code's rail
       distance; ``make range`` (typical now, every corner with the corners).
   * - DR2
     - The matched antenna at k = 2 needs about 1.57 pF at the bank node; with the MIM at its low
       corner the planned top fell 8 to 15 LSB short.
     - serious
     - C top at least 1.60 pF at cap low (1.85 pF at typical), floor at most 0.28 pF at cap high,
       LSB about 12.6 fF.
     - ``make range`` at k = 0.5 and 2.
   * - DR3
     - The C LSB sets the isolation floor. One C LSB off the best code costs about 9 dB at vswr_0,
       and the alternating search can stop off the best code on a tilted valley.
     - serious
     - A 3x3 neighbourhood read repeats until its centre is the lowest. Bits are groups of unit
       legs so a major carry stays within half an LSB.
     - ``tests/test_search.py`` (tilted valley two codes off, and a valley along R where the
       3x3 polish stops and the trim's 4-by-1 polish does not), trim_r_code and trim_c_code rows.
   * - DR4
     - An off leg with source and drain at 0 V forward-biases its junctions under +10 dBm, and the
       rectified current moves the balance.
     - serious
     - Every R leg is a res_generic_po in series with a MIM-switch-MIM element, so an off leg holds
       its source and drain at VDDH.
     - The confirming transient (duplex rows). The junction and Vgs printout at ss_hot and ff_cold
       is not built yet and is listed as pending.
   * - DR5
     - The kit gives fully-on nfet_g5v0d10v5 negative thermal noise, so .noise reads 0.7 to 1.6 dB
       low or nan.
     - serious
     - The nf bench prints each contribution, fails on a negative or nan one, and counts each on
       switch as 4kT times its AC conductance.
     - ``tests/test_noise.py``: an on switch stack and a res_generic_po of equal AC resistance agree
       within 0.1 dB at tt and ss_hot.
   * - DR6
     - KCODE 0 gives n1 = 16, stored as 0, so C1 + C2 drops and Tx IL rises by 0.4 dB.
     - minor
     - KCODE 0 is read as 1.
     - ctrl_tb writes every KCODE and checks n1 + n2 = 16 with both from 1 to 15 (ctrl_bench row);
       the planted fault ``tests/faults/kcode_zero_passed.patch`` passes KCODE 0 through and is caught.
   * - DR7
     - ngspice runs the antenna source at the corner temperature, so NF reads about 0.9 dB off at
       the temperature extremes.
     - minor
     - Only the antenna resistor is held at 290 K.
     - ``tests/test_noise.py``: a 3 dB pad reads 3.49 dB at 85 C and 2.56 dB at -40 C.
   * - DR8
     - With the off legs inside the fixed part the bridge bank Q at n = 8 is about 28, not 40.
     - minor
     - Budget restated.
     - ``bankq`` bench at tt, ss_hot and ff_cold.
   * - DR9
     - Separate feeds on every unit leg put about 12 mS and 0.7 pF on the balance node, beyond its
       code range.
     - serious
     - One switch of scaled width and one set of feeds for each binary group. The kit's
       res_high_po model carries the feeds' substrate capacitance.
     - ``benches/banks.sp`` (floor and top of both banks) and ``make range``.
   * - DR10
     - The body-to-deep-n-well junction was missing, so an off leg's drain junction load on the
       balance node went unsimulated.
     - serious
     - mazbal_switch carries the p-well-to-deep-n-well and deep-n-well-to-substrate diodes with
       estimated areas, and its deep n-well is fed through res_high_po.
     - ``benches/banks.sp`` and ``make range``.
   * - DR11
     - The tester mapped the AC voltage at the detector's gate through a calibration copy's curve and
       inverted it through the same curve, so every read was exactly the gate leakage and the code
       rows held by construction.
     - serious
     - A read is VDET - VDETREF of the sample's own detector at the read's Tx level, quantised to
       the voltmeter's resolution, with the offset from a Tx-off read. The search inverts through the
       typical calibration that a tester holds.
     - ``tests/test_measure.py`` (quantisation, offset, missing and garbled reads); the trim prints
       the AC-mapped and the transient reading at the trimmed code and their difference.
   * - DR12
     - At tt, matched, k = 1, the trimmed code gave 69.7 dB in AC and 48.96 dB at +10 dBm. Each R
       leg's on stack was 0.48 of the leg's resistance and compressed.
     - serious
     - R legs with their switch at 0.25 of the leg and their MIMs at 0.10, C legs at Q 5.4; the
       tester follows the remaining +10 dBm shift with a last polish.
     - duplex at five antenna cases and every corner; ``make power`` (isolation against Tx level
       and a +10 dBm neighbourhood at tt, ss_hot and ff_cold).
   * - DR13
     - The matched antenna at k = 0.5 trimmed onto C code 0 (25.5 dB), and ff_cold vswr_90 onto C
       code 0. Each bridge bank's far-node load does not scale with its code.
     - serious
     - Three recorded attempts on the bridge legs' split, on the schematic bridge; the one that
       worked (C1 and C2 on different fingers) could not be drawn with one unit MIM. On the drawn
       bridge the C2 bottom plates are kept off BAL. k = 0.5 stays open.
     - Project rows iso_trim_k05, iso_trim_k2, trim_r_rail and trim_c_rail; ``make ranges``.
   * - DR14
     - With 0.3 nH in VDD the LNA's mu fell to 0.42, with 1 nH to 0.12; the stab bench had an ideal
       supply.
     - serious
     - Damped decoupling (9.8 pF with 9.7 ohm, and 0.8 pF) and a filtered cascode gate in
       mazbal_lna.
     - stab bench with 1 nH VDD and VSS bond wires and their pads, every corner.
   * - DR15
     - il and nf kept typical's codes at every corner, where the bridge balanced to only 27.7 to
       31.7 dB, and took k = 0.5 at C code 0.
     - serious
     - Both benches search their own codes at each corner (``tester/balance.py``).
     - il and nf at every corner.
   * - DR16
     - An on R switch's body swings 0.27 to 0.4 V peak, near conduction at 85 C; the junction
       printout covered off legs only.
     - minor
     - The printout covers every switch, on and off.
     - ``make junctions`` (doc/junctions.csv) at ss_hot and ff_cold, k = 2 matched and k = 1
       vswr_0, and ``tests/test_junctions.py``.
   * - DR17
     - The LNA's junction areas counted half its strips, the detector's five-finger device one
       strip; the banks bench drove the gates without mazbal_driver; the detector's current spanned
       46 to 135 uA over the corners.
     - minor
     - Areas of every strip; the banks bench drives through mazbal_driver; the detector is biased
       from the IREF mirror.
     - Sizing checks; banks bench; detector current at every corner.
   * - DR18
     - The bridge's switch columns hung up to 800 um below its MIM array on 1 um metal-3 lanes: 27
       to 48 ohm a side, which the capacitance-only extraction never saw. Added by hand, they took
       bank Q at n = 8 from 26.4 to 3.5 and Tx IL at k = 1 from 5.18 to 7.25 dB.
     - serious
     - Compact floorplan: each switch between its own unit columns, straps on metal 3 to 5, a
       metal-5 TX plane. The layout script computes each bank's wiring resistance from its shapes
       (0.10 to 0.16 ohm).
     - ``python3 layout/mazbal_bridge.py --wiring``; ``tests/test_wiring.py`` (known answers, and
       the resistances added to the extraction).
   * - DR19
     - The kit's MIM model has no bottom plate, and the balance banks carried 0.1 fF per unit. With
       the plates the C floor rose from 0.377 to 0.94 pF and vswr_90 trimmed onto C 0.
     - serious
     - Every schematic MIM carries its plate on its drawn terminal. One MIM per bit group and side,
       R-leg MIMs on cap_mim_m3_2 ahead of their polys, C LSB 11.3 fF, a 0.764 pF antenna trim
       capacitor and L_TX 1.5 nH.
     - ``tests/test_plates.py`` (Magic against the formula at three sizes, both metals); the
       sizing check of every plate; banks bench; ``make ranges``; the sign-off rows.
   * - DR20
     - The bridge's a and b lanes alternated at 0.5 um, so 335 fF a bank coupled across the
       switches, and the layout took 10.9 times its device area.
     - serious
     - Each leg's TX-side and far-side wiring on opposite sides of its switch with the guard ring
       between them; 108,378 um2. The fixed MIM was chosen last (23 um, k 0.60 to 1.66): the full
       ratio is out of reach with the locked rows, so ``bridge_parasitics`` stays pending.
     - bankq's bridge_k_n2_1 and bridge_k_n2_15 at every corner; KCODE 1 and 15 trims; three
       recorded attempts in the design notes.
   * - DR21
     - The bridge's well junctions were held at the kit's typical values at every corner, under a
       pending reason that wrongly blamed signoff.
     - serious
     - A netlist per corner with the junctions at that corner's cj, VDDH and temperature, through
       the ``netlist`` key.
     - Every sign-off row at every corner; ``tests/test_extract.py`` against ngspice's own diode
       capacitance.
   * - DR22
     - Sign-off took 34 min 49 s on 8 cores.
     - minor
     - No extraction per bench run, KLU for the trim, one AC point per code, fewer search reads, a
       coarser detector sweep and a ramped Tx turn-on.
     - ``.ci/run`` wall time, printed at its end.
   * - DR23
     - A fixed MIM sized for 0.5 to 2 before the balance network was re-ranged would need a trim
       capacitor near 1.1 pF, about 6.45 dB of Tx IL.
     - serious
     - The fixed MIM chosen last, with the trim capacitor at 0.764 pF.
     - il and nf at every corner; the attempts in the design notes.
   * - DR24
     - Series resistance costs bank Q by the square of its share of the bank current, so a per-leg
       rule misses the shared lanes and via cuts.
     - serious
     - Each bank's current-weighted series resistance at n = 1, 8 and 15, every cut and lane
       included.
     - ``tests/test_wiring.py``: bank Q at least 20 at ss_hot and Tx IL within 0.05 dB with the
       wiring added.
   * - DR25
     - The IL and NF budgets left out the antenna trim capacitor (about 0.09 dB and 0.13 dB per
       100 fF).
     - moderate
     - Budgets restated; the Tx IL split by stage is recorded.
     - il and nf at every corner; ``tester/loss.py``.
   * - DR26
     - A plate formula checked at one MIM size cannot tell area from fringe.
     - moderate
     - Area and fringe held separately.
     - ``tests/test_plates.py``: Magic's extraction of isolated MIMs of 3.74, 10.34 and 30 um.
   * - DR27
     - The confirming transient's reading still moved at its 52 ns end (-1.09 mV, then -0.60 mV
       at 150 ns).
     - moderate
     - The slow part was the step turn-on of the Tx, which rang the networks out of balance into a
       detector excursion that settles with the 10.7 ns output time constant. The Tx now turns on
       over 10 ns, and the transient runs on until the reading moves less than 25 uV in 10 ns, or
       fails at 250 ns.
     - The trim's printed transient reading and its length (tran_ns); the settling cases of
       ``tests/test_reading.py`` and ``tests/test_measure.py``.
   * - DR28
     - The datasheet gave a 55 ns read wait from the feeds' RC, +10 dBm at any code, 1 nH in VSS
       for all figures.
     - moderate
     - Wait withdrawn; +10 dBm once trimmed; VSS grounding stated.
     - None: no bench times a read.
