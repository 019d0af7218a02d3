Design review
=============

The plan was reviewed before design work began, and again later by reading the plan and the
specification. Each row below is a case that broke the plan, what was changed, and the test or run
that covers it. Runs name their command and say whether the figure is from the schematic. No figure
here is from an extracted layout, because none exists yet.

``make tt`` runs every bench at tt (runs in build/tt). The sign-off run is ``signoff run
signoff/dapwing.toml`` over the five corners (runs in build/signoff/dapwing). ``make test`` runs the
tests of the measurement code in tests/.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - 1
     - The noise budget used stage one's voltage gain where Friis needs its available power gain,
       so the later stages added 0.23 to 0.30 to F and NF reached 4.0 to 4.5 dB at ss_hot.
     - serious
     - Gain moved into stage one (L1 of 5.5 nH, a high-impedance D1 tank), and the noise bench prints
       each block's share of F - 1.
     - ``noise`` bench at tt and ss_hot, with f_added_BLOCK figures.
     - Schematic, sign-off run. tt: NF 2.82 dB, stage one 0.42, Lg 0.27, stage two 0.090, stage
       three 0.046, every other block under 0.03. ss_hot: NF 3.86 dB, stage one 0.67, Lg 0.33, stage
       two 0.16, stage three 0.12. Both within the 4.5 dB row.
   * - 2
     - The wake-up measurement took a final from any last 100 ns, so a wake that never came read 0 ns
       and a slow creep entered its own band early.
     - serious
     - The measurement fails when a final is less than 20 dB above the sleep envelope, when two
       finals of a bench differ by more than 0.5 dB, or when a final moved by more than 0.1 dB over
       its last 500 ns.
     - tests/test_wakeup.py: a flat envelope, an overshoot that re-enters the band at 600 ns, a ramp
       still rising at 2 us, finals 0.6 dB apart, a sleep level too close to the final.
     - ``make test``: all pass. The overshoot case reports 600 ns.
   * - 3
     - ngspice gives a delivering supply a negative current, so "the larger" of two standby currents
       picked the smaller draw and a lone maximum passed at any current.
     - serious
     - The measurement reports delivered current (the negative of the source current) and fails
       when a window mean is below -1 nA.
     - tests/test_supply.py: 1.98 V across 1.98 Mohm and 660 kohm in both orders, and a reversed
       source.
     - ``make test``: 3.0 uA in both orders, and the reversed source fails.
   * - 4
     - A matched attenuator is symmetric, so a reader that swapped S11 with S22 or flipped the sign
       in Delta still passed.
     - serious
     - The tests add an asymmetric L-pad, 100 ohm in series at port 1 and 50 ohm shunt at port 2.
     - tests/test_sparams.py and tests/test_noise.py, with the pad in both port orders.
     - ``make test``: S11 = 3/7, S22 = -1/7, S21 = S12 = 2/7, Delta = -1/7, K = 5, NF = 10.79 dB,
       and S11 = -1/7, S22 = 3/7 with the ports swapped.
   * - 5
     - Rb1 charging Cin and Cgs could not settle M1's gate in the planned four time constants.
     - minor
     - The plan books six time constants and a 600 ns cold wake. Rb1 is 9.9 kohm, and from the device
       values (a hand estimate) Rb1 times the gate node is about 60 ns.
     - ``wakeup_hg`` and ``wakeup_lg`` at ss_cold (long-sleep, power-up and warm wakes).
     - Schematic, sign-off run. ss_cold high gain: power-up wake 527 ns (the worst), long sleep
       139 ns. Low gain: 518 ns. Note that the DC operating point with EN low does not leave the held
       nodes near 0 V (at tt VB1 0.77 V, VB2 0.90 V, VB3 0.89 V, VCASH 1.20 V), so the wake from
       nodes near 0 V is the power-up wake.
   * - 6
     - VCAS was drawn as held and described as grounded in sleep, and grounding 7 pF on every sleep
       would cost about 150 ns per warm wake.
     - minor
     - A held 29 pF reservoir VCASH, a PMOS series switch to M2's gate and a pull-down on the gate
       side only (2.35 pF of MIM there).
     - The warm wake of ``wakeup_hg`` prints vcas_dip_pct.
     - Schematic, sign-off run: VCAS dips by 7.3 to 8.4 % over the corners and both ranges, and
       the warm wake takes 9 to 64 ns.
   * - 7
     - The power-up wake is not the worst cold wake, and VDD coupling through Cc2 and Cc3 can leave
       held nodes at odd values.
     - minor
     - Each wake-up bench runs a long-sleep wake from the DC operating point, a warm wake and a
       power-up wake, and reports the worst. The reference ramps with VDD.
     - ``wakeup_hg`` and ``wakeup_lg`` at every corner.
     - Schematic, sign-off run: the power-up wake is the worst at every corner but ss_hot, where
       the long-sleep wake is (354 ns). The worst wakes run from 334 ns (ff_cold, high gain) to
       527 ns (ss_cold, high gain).
   * - 8
     - The corner allowance on S21 was 3 dB where about 5 dB is lost to gm and tank detuning.
     - minor
     - The tt target is 21 dB or more with a 5 dB allowance, and the loaded Q at D1 and D2 stays at
       or below 4 (3.35 and 3.58 at tt, from the first-cut stage testbench, which is not kept).
     - ``sparam`` at ss_hot and ff_cold.
     - Schematic, sign-off run: S21 18.1 dB at ss_hot and 29.6 dB at ff_cold, gain step 8.2 to
       10.6 dB, K at least 3.9. Before the ground fix of row 11, ff_cold gave 37.2 dB with K of
       -0.04.
   * - 9
     - |Delta| of 0.8 cannot be met at 0.1 or 10 GHz, where both ports reflect almost fully.
     - minor
     - The 0.8 target was dropped, K carries the margin, and raw files are read in double
       precision.
     - ``sparam``, from binary raw files.
     - Schematic, ``make tt``: largest |Delta| 0.992 in both ranges.
   * - 10
     - In low gain M3's gate sees several hundred mV at the stretch IIP3, and a weakly inverted M3
       would cap IIP3 near -24 dBm.
     - minor
     - M3 stays in strong inversion at 0.27 mA (2 Id/gm of 0.21 V in the first-cut stage testbench,
       which is not kept) and the shunt gives most of the
       step.
     - ``make iip3`` and the model's iip3_lg_dbm.
     - Not run. Neither the model nor the iip3 target exists yet.
   * - 11
     - The benches gave VDD a bond wire but left VSS ideal. With the same 1 nH on VSS, the output
       current returns through the input loop.
     - serious
     - Ls now returns to the board ground on its own path (dapwing_lna has a GND port for it), the
       pin table limits the VSS connection to 0.1 nH (an exposed pad with downbonds), and every
       bench returns VSS through 0.1 nH and 0.2 ohm.
     - Every RF bench, through benches/board.spice. The limit is swept with ``signoff sim
       signoff/dapwing.toml sparam --corner tt,ff_cold --at lvss=...``.
     - Schematic. With Ls through VSS (the first cut): 1 nH at tt gave K of -0.47 and S11 of
       +0.5 dB, and even 0.1 nH gave K of 1.20 at tt and -0.04 at ff_cold. With Ls on its own
       return: K 12.3 at tt with 0.1 nH and 1.9 with 1 nH, and at ff_cold 3.9 with 0.1 nH, 1.5
       with 0.2 nH and 0.85 with 0.3 nH.
   * - 12
     - Nothing fixed the order of IREF and EN. A radio that gates the reference with EN adds its
       settling time to the wake, and the wake benches never switched the reference off.
     - minor
     - The pin table requires the reference settled 200 ns before EN rises. The wake benches switch
       it off with EN and back on 200 ns before each wake.
     - ``wakeup_hg`` and ``wakeup_lg``.
     - Schematic, ``make tt``: wakes of 386 ns (high gain) and 399 ns (low gain) with the reference
       switched.
