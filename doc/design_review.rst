Design review
=============

The plan was reviewed before design work began, again later by reading the plan and the
specification, and once more before the corners were closed and the core drawn. Each row is a case
that broke the plan, what was changed, and the test or run that covers it. Rows 1 to 13 carry the
numbers of the findings in the design review of the architecture. Rows P1 to P4 are the project's
own cases. Runs name their command and say whether a figure is from the schematic or the
extracted layout. "Extracted leaves" means every bench on the C-only extraction of every drawn
leaf, with spice/lna_core.spice above them.

``make tt`` runs every bench at tt (runs in build/tt). The sign-off run is ``signoff run
signoff/dapwing.toml`` over the five corners (runs in build/signoff/dapwing). ``make test`` runs the
tests of the measurement code in tests/. ``make currents``, ``make crossings`` and ``make mismatch``
run outside CI and record their tables in runs/.

Architecture review
-------------------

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
     - ``noise`` bench at tt and ss_hot, with f_added_BLOCK figures, and the ``model`` bench, which
       cascades each stage's noise factor by Friis with available gains.
     - Sign-off run, extracted leaves. tt: NF 2.81 dB, stage one 0.47, Lg 0.23, stage two 0.087,
       stage three 0.039, every other block under 0.04. ss_hot: NF 3.94 dB, stage one 0.78, Lg
       0.28, stage two 0.16, stage three 0.11. Both within the 4.5 dB row. On the extraction, L1
       and L2 were raised to 7.0 and 4.0 nH to win back stage gain at ss_hot, where NF had reached
       4.29 dB. Model bench at the five corners (``signoff sim signoff/dapwing.toml model``,
       extracted leaves): the Friis cascade gives 1.90 to 3.93 dB against 1.91 to 3.94 dB on the
       transistors. At tt Lg's loss alone is 0.91 dB, and the stages' noise factors against their
       own sources are 1.53, 4.15 and 2.10 dB. Since then each Friis block takes its own devices'
       and bond wires' noise from the noise run, and the project's model_nf row holds the model
       within 0.05 dB of the transistors: 0.015 to 0.025 dB at the five corners and the two
       crossings of the linear range's cut (model bench, extracted leaves).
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
     - Sign-off run, extracted leaves. ss_cold high gain: power-up wake 506 ns (the worst) and
       long-sleep wake 398 ns, with the held nodes started at 0 V (row m1). Low gain: 419 ns.
   * - 6
     - VCAS was drawn as held and described as grounded in sleep, and grounding 7 pF on every sleep
       would cost about 150 ns per warm wake.
     - minor
     - A held 29 pF reservoir VCASH, a PMOS series switch to M2's gate and a pull-down on the gate
       side only (2.35 pF of MIM there).
     - The warm wake of ``wakeup_hg`` prints vcas_dip_pct.
     - Sign-off run, extracted leaves: VCAS dips by 7.5 to 8.8 % over the corners and both ranges,
       and the warm wake takes 22 to 150 ns (the longest at ss_cold in low gain).
   * - 7
     - The power-up wake is not the worst cold wake, and VDD coupling through Cc2 and Cc3 can leave
       held nodes at odd values.
     - minor
     - Each wake-up bench runs a long-sleep wake with the held nodes at 0 V, a warm wake and a
       power-up wake, and reports the worst. The reference ramps with VDD.
     - ``wakeup_hg`` and ``wakeup_lg`` at every corner.
     - Sign-off run, extracted leaves: the long-sleep and power-up wakes lie within 3 ns of each
       other at every corner but ss_cold, where the power-up wake is the worst in high gain
       (506 ns) and the long-sleep wake in low gain (419 ns). The worst wakes run from 334 ns
       (ff_cold, high gain) to 506 ns.
   * - 8
     - The corner allowance on S21 was 3 dB where about 5 dB is lost to gm and tank detuning.
     - minor
     - The tt target is 21 dB or more with a 5 dB allowance, and the loaded Q at D1 and D2 stays at
       or below 4 (3.35 and 3.58 at tt, from the first-cut stage testbench, which is not kept).
     - ``sparam`` at ss_hot and ff_cold.
     - Sign-off run, extracted leaves: S21 18.0 dB at ss_hot and 26.3 dB at ff_cold, gain step 9.4
       to 12.5 dB, K at least 2.85. Before the ground fix of row P1, ff_cold gave 37.2 dB with K of
       -0.04 on the schematic.
   * - 9
     - |Delta| of 0.8 cannot be met at 0.1 or 10 GHz, where both ports reflect almost fully.
     - minor
     - The 0.8 target was dropped, K carries the margin, and raw files are read in double
       precision.
     - ``sparam``, from binary raw files.
     - Sign-off run, extracted leaves: largest |Delta| 0.992 at every corner in both ranges.
   * - 10
     - In low gain M3's gate sees several hundred mV at the stretch IIP3, and a weakly inverted M3
       would cap IIP3 near -24 dBm.
     - minor
     - M3 stays in strong inversion at 0.27 mA (2 Id/gm of 0.21 V in the first-cut stage testbench,
       which is not kept) and the shunt gives most of the step.
     - ``make iip3`` (runs/iip3.csv) and the model's iip3_lg_dbm in the ``model`` bench.
     - Model bench at the five corners and ``make iip3``, extracted leaves. Low-gain IIP3 from the
       model -19.7 to -23.4 dBm, and from the two-tone fit -19.9 to -23.6 dBm, within 0.55 dB of
       the model at every corner. The stretch row is missed by 9.7 to 13.4 dB, more than the
       -13 dBm expected here. Stage two's transconductance sets it (an intercept of 0.64 V at D1,
       behind 23 times the incident wave at tt), and the README gives the reason in full.

Second-milestone review
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - 11
     - On-chip VSS inductance is invisible to a C-only extraction, so a stage-three return shared
       with the input-side references would lower K at ff_cold near 1 while every extracted bench
       still showed 3.9.
     - serious
     - The floorplan puts Mf2, Mf3 and the S2 and S3 bypass right above M3 and M4, the VSS pin at
       stage three, and stage one and the bias on a met5 strap of their own (about 330 um of
       2.5 um, 0.35 nH by a hand estimate). Lumped into lvss as the plan had it, that strap would
       sit in stage three's return too, which the drawing does not do, and K at ff_cold fell below
       1 because the input's capacitance to the substrate picks up the bounce. spice/lna_core.spice
       therefore joins stage one's and the bias's VSS to the pin through the estimated strap
       inductance, and the benches keep the 0.1 nH bond wire.
     - ``make vss`` (``sparam`` at ff_cold with the strap as drawn, lvss of 0.1 and 0.2 nH, and with
       it lumped into lvss of 0.45 and 0.55 nH), recorded in runs/vss.md.
     - Extracted leaves. Strap as drawn: K 2.85 with 0.1 nH and 1.21 with 0.2 nH, S11 -11.2 and
       -8.9 dB. Lumped: K 0.50 and 0.39, S11 -7.1 and -6.7 dB, which fails the K and S11 rows, so
       the pin table's 0.1 nH limit for the VSS bond stays.
   * - 12
     - The stage-two and stage-three mirror legs did not track: at ff_cold the stages drew 1.37 and
       2.17 mA against 0.83 and 1.13 mA at tt, power reached 12.2 mW and S21 spanned 18.1 to
       29.6 dB.
     - serious
     - Each leg is one finger of its RF device (M3 as eight 1.25 um fingers, M4 as sixteen 2.5 um
       fingers, Mb1 one of M1's 5 um fingers), with a replica footer cut from one footer finger.
       The length stays at 0.15 um, and no local loop was added.
     - ``make currents`` (the power bench's i_stage1_ma to i_bias_ma at every corner, recorded in
       runs/currents.md), and K at ff_cold in the sign-off run.
     - Extracted leaves, ``make currents``: every stage within -15 to +21 % of its tt current
       (stage two 0.702 to 0.965 mA, stage three 0.972 to 1.39 mA), power 6.7 to 10.6 mW over the
       corners. On the schematic before drawing the spread was -11 to +14 %. K at ff_cold is 2.85
       in the sign-off run.
   * - 13
     - The wake deck probed VCASH inside lna_pdn, which cannot be probed on an extraction, and a
       failed measure voids the run.
     - serious
     - VCASH is a port of lna_pdn and a net of lna_core. The wake deck probes and sets only
       lna_core's own nets.
     - ``wakeup_hg`` and ``wakeup_lg`` at every corner on the extracted leaves.
     - Sign-off run, extracted leaves: every wake measure found its event at every corner in both
       ranges.
   * - m1
     - The long-sleep wake started from the DC operating point with EN low, a gmin balance near
       VDD/2, where a long sleep leaks the held nodes to near 0 V.
     - minor
     - The wake deck sets VB1, VB2, VB3 and VCASH to 0 V by ``.ic`` before the edge.
     - ``wakeup_hg`` and ``wakeup_lg`` at every corner.
     - Sign-off run, extracted leaves: the long-sleep wake takes 333 to 430 ns over the corners and
       both ranges.
   * - m2
     - Unit-finger legs cost bias current, so the bias line of the budget grows.
     - minor
     - Accepted. The stage-two leg is a 1.25 um finger, which keeps its cost low.
     - ``make currents``.
     - Extracted leaves: bias current 0.42 mA and power 8.61 mW at tt.
   * - m3
     - Magic extracts each finger as a device, so an extracted wake run will slow.
     - minor
     - One extracted wake run was timed before the rest. It took 740 s with the first cut's 25 ps
       step limit, over the 10 minutes allowed, so the limit is now 40 ps.
     - doc/bench-times.md.
     - Extracted leaves, tt: 482 s (high gain) and 469 s (low gain) of CPU time. The wake times
       moved by 0.2 ns and the settled tone gains by -0.17 and +0.22 dB against 25 ps.
   * - m4
     - Only met5 is free over a MIM.
     - minor
     - The leaf layouts keep other metal off their MIMs, and the core's wires cross MIMs on met5
       only.
     - DRC of each leaf and of lna_core in ``signoff run signoff/lna_core.toml``.
     - ``signoff run signoff/lna_core.toml``: zero errors in Magic and KLayout for all seven cells.
   * - m5
     - lna_core has no GND pin. Ls leaves through S1, and M1's body taps stay on VSS.
     - minor
     - S1 and VSS are separate metal to their pins.
     - LVS of lna_stage1 and lna_core in ``signoff run signoff/lna_core.toml``.
     - ``signoff run signoff/lna_core.toml``: all seven cells match. The ``reservoir_row`` fault,
       a MIM row left out of lna_pdn, fails LVS of lna_pdn as it must.
   * - m6
     - D3's tuning MIM is only 64 um2, so wiring weighs most there, and S22 in low gain is already
       -4.9 dB at ff_hot.
     - minor
     - D1, D2 and D3 are re-centred on the extracted cells, each tank's resonance found with a
       scratch deck that drives its node with the real neighbours in place (not kept).
     - ``sparam`` on the extraction.
     - Sign-off run, extracted leaves: S21 within 0.3 dB of the flat extraction of the whole core
       at tt, ss_hot and ff_cold. S22 in low gain reaches -4.7 dB at ff_hot and ff_cold, which no
       row judges.
   * - m7
     - The crossing runs lacked ff at 1.98 V and -40 C with res and cap high, the highest gain and
       lowest K.
     - minor
     - It is one of the five crossings (row P4).
     - ``make crossings``.
     - See row P4.
   * - m8
     - The noise bench's per-block split must keep working on the extraction.
     - minor
     - The split groups by leaf instance (``--depth 2``), which the extraction keeps.
     - ``noise`` on the extracted leaves in the sign-off run.
     - Sign-off run, extracted leaves: one f_added figure per leaf and coil at every corner (row 1).

Third review
------------

The third review read the plans for the returns, the repairs and the linear range against the
landed core. Rows 14 to 18 carry its finding numbers, and m9 to m11 are its minor findings.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - 14
     - The linear range's targets were set at typical, where the corners take them away (an 18 dB
       cut at D1 leaves about 0.3 dB of S21 at ss_hot).
     - serious
     - The cut at D1 is to be chosen from the model's per-stage intercepts at the worst corner and
       crossing before lna_lin_switch is drawn, with an S21 window of -3 to 12 dB.
     - The model bench in the linear range at every corner (row iip3_lin, at least -10 dBm), the
       sparam bench's s21_lin row (-3 to 12 dB), and ``make iip3`` in that range.
     - Closed. The cut was chosen on the model at both binding crossings before lna_lin_switch was
       drawn (design notes, Model). On the drawn cell (extracted leaves, ``signoff sim`` of the
       sparam and model benches at the five corners and ``make crossings``), S21 in the linear
       range is -1.67 dB (ss_hot) to 5.44 dB (ff_cold) at the corners and -0.57 to 8.19 dB at the
       crossings, and the model's IIP3 is -1.98 to -5.86 dBm at the corners and -6.80 dBm at ff,
       1.98 V, -40 C with res and cap high. Two tones in the linear range (``make iip3``,
       runs/iip3.csv) give -4.7 to -7.0 dBm, the lowest at ff_cold. The fits at ss_hot and ff_hot
       have IM3 slopes of 2.35 and 2.28, from the same odd-order floor as high gain's (row P7),
       and stay listed as failed in the record.
   * - 15
     - The gain step's shift at the ff crossing (8.08 dB against 11.84 dB at ff_cold) is not the
       resistor corner, which accounts for only about 0.5 dB.
     - serious
     - Split first, then centre on the cause. The split put 3.20 of 3.22 dB in stage one's gain
       changing with the range, through the later stages reaching back into D1. Ct21 went to
       17.5 um (D2 above the band), the shunt pair to 0.9 um and Ct11 to 14.2 um.
     - The split runs (design notes, Gain step), ``make crossings`` and ``make mismatch`` at the
       crossing where the step is smallest.
     - Extracted leaves. Sign-off run of commit 5167f38: 10.62 (ss_cold) to 11.84 dB (ff_hot) at
       the five corners. ``make crossings`` and ``make mismatch`` (ff, 1.98 V, -40 C, res and cap
       high, 20 samples): see runs/crossings.md and runs/mismatch.md, and the README's Results.
   * - 16
     - K from 50 ohm ports cannot show a loop that is unstable inside, and two separate ground
       bonds share 0.1 to 0.15 nH through their coupling.
     - serious
     - Every bench bonds each pad with 0.3 nH, couples neighbours with k = 0.4, and gives stage one
       and the bias their own ground pad (VSSI). A kick bench (a 200 uA step into RFIN, no tone)
       is the project's own row at every corner: the ringing at D1, D2 and D3 must fall by 20 dB
       within 300 ns.
     - ``kick`` and ``sparam`` at every corner in the sign-off run, ``make vss`` (ground bonds of
       0.1 to 0.5 nH at ff_cold and the ff crossing), and the ls_return fault.
     - Extracted leaves, sign-off run of commit 5167f38: ring-down 61.7 to 63.4 dB, K in high gain
       2.96 at ff_cold, S11 -11.5 dB there. The first strap netlist rang at 22 to 28 GHz in the
       kick bench while K read 2.7 (design notes, Returns). ls_return (Ls on the VSS pad) fails
       k_hg with 0.27 at ff_cold.
   * - 17
     - Every coil returning to one ideal VDD node hides a shared tank return about 0.3 nH from
       stage one's tank.
     - serious
     - Each tank returns to a VDD pad of its own beside its drain pad (VDD1 to VDD3), where its
       coil lands through its own bond. The pads join the met4 VDD bus on the die, and
       spice/lna_core.spice carries each riser and bus segment's inductance.
     - ``sparam`` and ``noise`` at every corner with those returns, and ``make vss`` with L1
       returned to the board's supply behind the 1 nH supply connection.
     - Extracted leaves, sign-off run of commit 5167f38: every locked row met, NF at ss_hot
       3.94 dB. With L1 returned to the board's supply: see runs/vss.md.
   * - 18
     - A 10 ms hold-time run at the wake deck's 40 ps step limit cannot finish, and a long sleep
       can read gmin, not leakage.
     - serious
     - A coarse sleep run with the reference off, shown unmoved when gmin changes tenfold, then the
       wake deck from those voltages by ``.ic``.
     - ``make holdtime`` (runs/holdtime.md): the sleep bench at gmin 1e-15 S with its check at
       1e-16 S, then one wake per sleep from its held nodes, at tt and ff_hot in both ranges.
     - Extracted leaves, design before the tank MIMs were re-centred. At the default gmin the held
       nodes read gmin, not leakage (VB2 moved by 59 mV at ff_hot between 1e-12 and 1e-15 S), so the
       bench reads at 1e-15 S, where a tenfold cut moves no node by more than 0.062 mV. The wake
       after 10 ms is 44 to 48 ns at tt and 116 ns at ff_hot. The record exits 1 because the
       wake-up benches beside it ran out of their 20-minute time-out in the power-up transient.
   * - m9
     - Two ground pads on one p-substrate are one net to Magic.
     - minor
     - LVS takes VSS and VSSI as one net with two pins, tied by a ptap1 element in the LVS netlist,
       and the benches claim no separation beyond the drawn straps.
     - LVS of lna_core in ``signoff run signoff/lna_core.toml``.
     - Match, with the tank VDD pins tied to VDD by ntap1 elements the same way.
   * - m10
     - The low-gain IIP3 row is a stretch row.
     - minor
     - It stays printed as missed, with the analysis in the README.
     - The model bench.
     - Sign-off run of commit 5dfec5c: -18.6 to -22.2 dBm (5167f38: -18.3 to -22.1 dBm).
   * - m11
     - Magic counts the met3-to-met4 overlap over every MIM, 4.2 % of each MIM.
     - minor
     - A copy of the extraction with 84.03 aF/um2 over each MIM taken off measures the effect, and
       the tank MIMs are centred on it (Ct11, Ct21 and Ct31 from 14.2, 17.5 and 6.85 um to 14.47,
       17.85 and 7.36 um).
     - ``make mimfix`` (runs/mimfix.md): sparam, noise and the tank fits at tt and ss_hot on both.
     - Extracted leaves. On the old sizes the copy put the tanks 33 to 45 MHz higher and gave
       0.49 dB less S21 at tt. On the new sizes the copy's tanks sit where Magic's were before, and
       the copy differs from Magic's extraction by -0.34 dB of S21 at tt, up to +1.9 dB of S11 and
       at most 0.05 dB of NF. The sign-off rows stay on Magic's extraction (README, Results).

Fourth review
-------------

The fourth review read the plans for the linear range, range switching and the output match
against the built design. Rows 19 to 21 carry its finding numbers, and n1 to n3 are its minor
findings. The linear range, the output match and range switching are built.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - 19
     - The linear range's cut binds at two opposite crossings (IIP3 at ff, 1.98 V, -40 C with res
       and cap high, the S21 floor at ss, 1.62 V, -40 C with res and cap low), and the resistor
       corner works against both.
     - serious
     - The cut was chosen from the model's per-stage intercepts at both crossings: six
       res_high_po units (about 21 ohm) in series with a 140 um PMOS (about 27 ohm, 57 % of the
       shunt). The PMOS's on-resistance falls 16 % at ff and 1.98 V and rises 22 % at ss and
       1.62 V, more than the resistor's +12 and -15 %, so the cut comes out larger where the gain is
       highest.
     - The model bench in the linear range, the linear rows in ``make crossings``, and ``make iip3``
       in the linear range.
     - Closed. At ff, 1.98 V, -40 C with res and cap high the linear range gives 8.19 dB of S21 and
       a model IIP3 of -6.80 dBm, and at ss, 1.62 V, -40 C with res and cap low 0.30 dB of S21
       (``make crossings``, extracted leaves). The estimate before drawing had 1.17 dB there and
       0.56 dB at ss_hot, where the drawn cell gives -1.67 dB, because the new stage three took
       0.6 dB of high-gain S21 and stages two and three lose 0.5 to 1 dB of transconductance in the
       linear range (design notes, Model). Every linear row keeps at least 1.3 dB.
   * - 20
     - An awake range edge has no sleep floor, so the wake's rules refuse it or pass a switch that
       does nothing.
     - serious
     - A switching measurement of its own, which needs the corner's own step between the two states.
     - The switching measurement's tests (``make test``), the switch row at every corner, and
       the hg_slow fault, which reruns the switch row's HG edges at tt (row switch_hg_tt).
     - Closed. The measurement and its tests are built, among them an edge that changes nothing
       and one with half the step. Over the five corners on commit dd9f0d4 the row is met, worst
       97.6 ns at ss_cold on the step down from high gain, and each step matches the small-signal
       one within 0.6 dB at -40 dBm (``signoff sim`` of the switch bench, extracted leaves). It
       first failed there at 1198.5 ns, a lower bound, until the VB2 hold PMOS was widened (design
       notes, Range switching). On a patched copy of commit 9f36e6d hg_slow read 1199 ns on both HG
       edges at tt with every sparam row met, and on one of commit f190fc3 the sparam, standby and
       power rows at tt and ff_hot were all met.
   * - 21
     - A switching bench built like the wake deck breaks the run-time budget.
     - serious
     - Each awake edge is its own short deck started from the old state's operating point.
     - The switch bench, ``make switching`` and doc/bench-times.md.
     - Closed. Each awake edge is its own 1.5 us deck, and five run at every corner in the
       sign-off. The project's CI with them on the SPARSE 1.3 solver ran past its 7200 s limit, so
       the long transient decks now use KLU, about two thirds of the CPU time for the same waveform
       (design notes, Simulation time). One edge took 289 to 408 s with eleven to thirteen runs on
       eight cores (doc/bench-times.md).
   * - n1
     - A -40 dBm tone never tests the step down from an overdriven high gain, and a change of HG in
       sleep adds VB2's settling to the warm wake.
     - minor
     - One edge runs with a -25 dBm tone, and two wakes follow a change of HG in sleep.
     - Edge 112 of the switch row, and the wake_change bench of ``make switching``.
     - Closed. On commit dd9f0d4 the -25 dBm step down settles in 10.3 to 67 ns over the five
       corners (switch bench, extracted leaves). After HG changed in sleep the wake took 6.9 to
       32.7 ns into low gain and 28.3 to 59.9 ns into high gain over the five corners
       (``make switching``, runs/switching.md).
   * - n2
     - S22 of -10 dB cannot be reached by re-centring D3 alone.
     - minor
     - Ct31 taken out, L3 raised from 8.3 to 10 nH, Rq3 (about 2.5 kohm of res_high_po) from D3
       to VDD3, and Cout grown from 13 to 14.5 um. D3's loaded Q falls from 3.1 to 3.9 to 1.6 to
       2.0, and without a tank MIM the cap corner moves D3 less.
     - The project's rows s22_hg and s22_lg (at most -10 dB) at every corner, and ``make
       crossings``.
     - Met at the five corners: the largest S22 is -10.61 dB (low gain, ff_cold), and S21 at
       ss_hot is 18.00 dB (sparam bench, extracted leaves). Open at one crossing: ff, 1.98 V,
       -40 C with res and cap high gives -8.94 dB in high gain, where stage two's high-gain state
       adds the most through M4's Cgd. Four tries are in the design notes and the crossing is
       listed in signoff/pending.
   * - n3
     - NF at ss_hot leaves 0.06 dB to the plan's 4.0 dB, and a shunt resistor on the D1 side would
       load D1 through the off PMOS.
     - minor
     - The PMOS's drain goes on D1, and its off capacitance is absorbed by re-centring Ct11.
     - The noise bench at ss_hot and the nf_hg row.
     - Done. The switch puts 58 fF on D1 with LIN low (about 37 kohm in parallel at tt), and Ct11
       went from 14.47 to 12.8 um. NF at ss_hot is 3.935 dB and S21 in high gain at tt 20.98 dB
       (sparam and noise benches at the five corners, extracted leaves, with the new stage three).

Project cases
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - P1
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
   * - P2
     - Nothing fixed the order of IREF and EN. A radio that gates the reference with EN adds its
       settling time to the wake, and the wake benches never switched the reference off.
     - minor
     - The pin table requires the reference settled 200 ns before EN rises. The wake benches switch
       it off with EN and back on 200 ns before each wake.
     - ``wakeup_hg`` and ``wakeup_lg``.
     - Sign-off run, extracted leaves: every wake at every corner has the reference switched, and
       the worst is 506 ns (ss_cold, high gain).
   * - P3
     - The gain step sat at its edge: 8.17 dB at ss_cold against the 8 dB minimum, and the
       unit-finger legs first lowered it to 7.1 dB.
     - serious
     - Two res_high_po shunt units of 5.73 x 1.3 um in parallel (each has about 73 ohm of end
       resistance, so one shorter resistor barely helps), a 160 um switch PMOS and 5 um low-gain
       unit switches in the bias.
     - ``sparam`` at every corner, and ``make mismatch`` (20 samples at ss_cold).
     - Sign-off run, extracted leaves: 9.43 dB (ss_cold) to 12.50 dB (ff_hot), 10.8 dB at tt, and
       10.38 to 11.70 dB over the 20 samples at tt. ``make mismatch``: 8.95 to 10.43 dB at ss_cold
       (sigma 0.40 dB). The shunt pair was lengthened to 1.3 um on the extraction to keep the step
       under 13 dB at ff_hot. A lower stage-two de-Q resistor narrowed the spread over the corners from
       3.4 to 2.7 dB but cost 1.4 dB of high-gain S21 (15.3 dB at ss_hot), so it was not kept.
   * - P4
     - The corners had not been crossed (slow and cold with passives low, fast and hot at low supply
       with passives high, fast and cold with passives high, tt with passives at each extreme).
     - minor
     - Every bench runs once at each crossing, judged by every locked row (runs/crossings.toml
       includes the amplifier's configuration and adds the five corners).
     - ``make crossings``, recorded in runs/crossings.md.
     - Extracted leaves, ``make crossings`` on the final design: every locked row is met at all
       five crossings, so no row of the project's own was needed. The least margins: the gain step
       is 8.08 dB at ff, 1.98 V and -40 C with res and cap high (the strongest transistors with the
       weakest shunt) against the 8 dB minimum, NF is 3.47 dB at ff, 1.62 V and 85 C with res and
       cap high, and the worst wake is 489 ns. K is at least 2.82. A first run of the same target
       on the schematic, before drawing, also met every row.
   * - P5
     - signoff runs no antenna rules, and the kit's antenna script for Magic cannot report a
       violation, because Magic prints each one only as feedback unless the check's debug flag is
       set.
     - minor
     - ``make antenna`` runs Magic's ``antennacheck`` with the flag set (layout/antenna.tcl) and
       fails on any violation or on a log it cannot read.
     - CI, after ``make layout``, and tests/test_antenna.py, whose probe gate on 200 um of metal1
       must give exactly one violation.
     - No violation on lna_core.
   * - P6
     - The model's wake-up charged the slowest node from 0 V as one exponential and was 95 % long
       at ss_cold and 26 to 29 % short at the fast corners.
     - minor
     - Each held node is charged by the net current its circuit gives it at about 20 held DC
       points, then settles with C/g, its gate lagging behind Rb, and the gain costs of the nodes
       add up.
     - The model bench at every corner and ``make wakemodel`` (runs/wakemodel.md).
     - Within 25 % at tt, ss_hot and ss_cold, but 30 to 31 % short at ff_hot and ff_cold, where
       VB1 overshoots while the cascode leg is low. Three forms were tried (design notes, Model),
       and the miss is listed in signoff/pending.
   * - P7
     - The high-gain two-tone fits at ss_hot and ff_hot had IM3 slopes of 2.32 and 2.25, from a
       ladder of odd-order products that hardly follows the drive.
     - minor
     - The held and switched nodes were probed at the beat. None holds it (at most 16 uV at
       1 MHz) and none drifts, and the ladder is already at G1. Its cause is not found, and no
       circuit was changed.
     - The probe runs (design notes, Two-tone runs) and ``make iip3`` on the present design.
     - See the README's IIP3 section.
   * - P8
     - The crossings left out ss, 1.62 V, 85 C, res and cap low, where linear-range S21 misses its
       row.
     - minor
     - None in the circuit. The documents name the five crossings run.
     - signoff/pending.
     - Not run by ``make crossings``.
