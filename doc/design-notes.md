# Design notes

Each entry is a failure we met while designing Dapwing, with its cause and the fix that went in.
Figures are from schematics at tt (1.8 V, 27 C) unless an entry says otherwise. The stage and bias
entries were found with stand-alone stage and bias testbenches during the first cut, which ideal
sources fed and which are not kept in the repository. The board entry names its runs.

## Stage one

**Input match out of reach with M1 alone.** M1 (240 um of nfet_01v8_lvt) has only about 0.28 pF of
gate capacitance at 2.44 GHz (0.17 pF Cgs and 0.11 pF Cgd), where the plan assumed about 1.2 pF.
The real part of the input impedance came out far above 50 ohm. We added Cex, a 0.3 pF MIM from
M1's gate to S1, and a 5.45 pF Cin, which brings Lg to 6.87 nH.

**First noise figure of 3.8 to 4.1 dB.** Cex was about 0.8 pF at first, which lowers the effective
fT, and L1 was 4.4 nH, which gave stage one too little gain ahead of the later stages. Cex was cut to
0.3 pF and L1 raised to 5.5 nH, giving 2.86 dB.

**Mirror leg did not set M1's current.** With a plain diode leg, M1 drew 2.98 mA from a 48 uA leg
once its drain rose to 0.75 V, because the lvt device has strong DIBL at L = 0.15 um. The leg now has
a cascode copy (Mcr, gate on VCASM), so its device sees M1's drain voltage.

## Stages two and three

**Gain step of only 8.5 dB.** The first shunt (135 ohm of res_high_po and a 93 ohm PMOS) was too weak
against the D2 tank. It is now 101 ohm with an 80 um PMOS (about 46 ohm on), which gives 11 dB. The
lower stage-two current supplies about 4 dB of the step.

**S22 of -7.7 dB after adding Ct3.** The drain tuning cap of stage three went in without retuning L3.
L3 was retuned to 8.3 nH.

**S22 above -10 dB at the fast corners and in low gain.** On the extracted leaves (`signoff sim
signoff/dapwing.toml sparam --corner ... --samples 0`, commit 7271845) the largest S22 over 2.40 to
2.48 GHz read -6.4 and -4.7 dB at ff_hot and -7.4 and -4.5 dB at ff_cold (high and low gain), and
-9.7 dB in low gain at tt. The model bench's D3 fit in high gain put D3 at 2.54, 2.40, 2.69 and
2.70 GHz at tt, ss_hot, ff_hot and ff_cold, with 475, 514, 435 and 438 fF and R_p of 461, 402, 533
and 522 ohm, a loaded Q of 3.1 to 3.9. Three things add up here. Most of D3's capacitance is MIM:
Cout (13 um, seen through the 50 ohm load as about 0.33 pF) and Ct31 (about 0.12 pF). The MIM corner
moves the area capacitance by 11 %, so D3 moves by about 6 %, and the crossings with cap low
(ss, 1.62 V and -40 C, and tt) read like ff whatever the process. The L-section's own Q is 3.8, which
leaves little bandwidth for that move. Stage two's state also reaches D3 through M4's Cgd. With
the D2 tank at high impedance in high gain, the Miller term adds roughly 25 to 55 fF at D3 and, because D2
sits above the band and looks inductive there, a negative conductance that raises D3's resistance.
The shunt across D2 in low gain removes both, so low gain sits higher and is the worse range at the
fast corners. (These capacitances and conductances come from a scratch de-embedding of the sparam runs
through the nominal element models, not kept.)

The fix takes Ct31 out, raises L3 from 8.3 to 10 nH, adds Rq3 (9.7 um of 1.41 um res_high_po,
about 2.5 kohm) from D3 to the tank's VDD and grows Cout from 13 to 14.5 um. Without Ct31 the tank
stores less energy for the same match, and the larger coil has proportionally less loss, so Rq3
brings R_p back down to what the match needs. The loaded Q of the D3 fit falls to 1.6 to 2.0 (D3 at
2.45, 2.32, 2.58 and 2.59 GHz at tt, ss_hot, ff_hot and ff_cold, model bench on the new leaves).
On the extracted leaves every locked corner meets -10 dB in both ranges (the worst is -10.55 dB, low
gain at ff_cold) and S21 at ss_hot is 17.92 dB. The crossing ff, 1.98 V and -40 C with res and cap
high is still at -9.29 dB in high gain, where the Miller conductance is largest (R_p high and the
port at 76 + j37 ohm mid-band). We tried three ways to close it, on copies of the sparam runs'
netlists with stage three edited by hand (the other leaves extracted, not kept):

| try | S21 at ss_hot | worst locked corner | ff, 1.98 V, -40 C, res and cap high |
|---|---|---|---|
| Ct31 out, L3 10 to 12 nH, no de-Q | 19.1 to 19.4 dB | -4.1 to -8.2 dB | not run |
| Rq3 of 2 to 4.9 kohm, L3 9.5 to 12.5 nH, Cout 13 to 15 um (kept: 2.5 kohm, 10 nH, 14.5 um) | 17.6 to 18.9 dB | -6.5 to -11.0 dB | -7.0 to -12.0 dB |
| lower Q: Rq3 of 2 kohm, L3 9.5 nH, Cout 15 um, and the same with an 8 um MIM from RFOUT to VSS | 17.44 and 17.85 dB | -11.1 and -11.1 dB | -9.8 and -9.5 dB |
| a cascode of 16 x 2.5 um on M4, gate on VDD | 16.31 dB | -8.6 dB | -10.2 dB (low gain -9.1 dB) |

Most of the second try's grid ran only ss_hot, ss_cold and ff_cold of the locked corners, with the
crossings with res and cap high and tt with res and cap low. Every size that pulls the crossing under
-10 dB pushes low gain at a cap-low corner (ff_cold, or tt with res and cap low) above it, or takes
S21 at ss_hot under 17.5 dB. The shunt MIM also cut K in low gain at ss_hot from 26 to 7, and
the cascode lost 1.6 dB of S21 without making the ranges agree, so neither was kept.

With the linear-range switch on D1 and Ct11 re-centred for it, the same crossing reads -8.94 dB in
high gain (`make crossings`, extracted leaves), because D2 and D1 moved a little and stage two's
state reaches D3 as before. The five corners still meet -10 dB in both ranges (worst -10.61 dB,
low gain at ff_cold) with S21 at ss_hot of 18.00 dB. The crossing stays open in signoff/pending.

## Bias and power-down

**Mirror legs drawn at exact width ratios gave M3 1.05 mA and M4 1.77 mA.** The legs are 0.5 to 2 um
wide, where the narrow-width effect is strong, and they sit at Vds = Vgs while the RF drains sit near
VDD. The leg widths were trimmed at tt. A width change in a stage needs a new trim.

**PMOS mirror legs 20 % low.** At 6/0.35 um for 25 uA the PMOS diode was strongly inverted, so Vsd
differences between legs showed up in the current. The PMOS devices were widened to 2.5 um fingers.

**Regular NMOS hold gates stalled at ss, 1.62 V, -40 C.** The held nodes sit at 0.74 to 1.0 V, in
the dead zone of a minimum transmission gate, and VB3 was still creeping after 1.5 us. The NMOS half
is now nfet_01v8_lvt and the PMOS half wider.

**Cascode bias from a low-current diode stack was too slow.** A diode stack at 37.5 uA recharged the
29 pF VCASH reservoir in 535 ns after a warm wake and took 1.8 us from cold, because the stack's
conductance (about 0.2 mS) sets the tail. A flipped voltage follower fixed the speed but is a local
feedback loop, which the architecture does not have and whose stability had not been shown. We went
back to a diode stack (nfet_01v8 on nfet_01v8_lvt) fed from a PMOS leg drawn at 2.5 times the
stage-one leg. It carries 107 uA at tt and only 41 uA at ss_cold, where VCAS (1.58 V) sits close to
the 1.62 V supply and the PMOS leaves saturation. In `make tt` on each version, the power-up wake at
tt was 394 ns in high gain against 288 ns with the follower. The extra 0.1 mA takes the bias above its 0.25 mA budget line, which the 12 mW row easily
absorbs.

**Mirror legs for stages two and three did not track over corners.** With the first cut's legs
(0.77 um and 2.3 um single fingers against 5 um fingers in M3 and M4), M3 drew 0.83 mA at tt but
1.37 mA at ff_cold and M4 1.13 mA against 2.17 mA, while M1 stayed within 2.17 to 2.44 mA. A
single-finger test deck (one 2.5 um finger at L = 0.15 um copying a diode leg, drain at VDD, not
kept) showed that a leg drawn from the RF device's own finger copies within -13 to +19 % of its tt
ratio over the five corners even with its drain at Vgs, so the narrow-width error was most of the
spread. The legs are now single fingers of their RF devices: M3 became eight 1.25 um fingers with
a 1.25 um leg (1/8), M4 sixteen 2.5 um fingers with a 2.5 um leg (1/16), Mb1 one 5 um finger of
M1 (1/48), and each replica footer is one finger of its footer (Mf3 became sixteen 3.75 um
fingers). The PMOS feed was then trimmed at tt to 14 fingers for stage two and 8 for stage three.
In `signoff sim signoff/dapwing.toml power --corner ...` (schematic) every stage now stays within
-11 to +14 % of its tt current, and no local loop was needed.

**Gain step fell to 7.1 dB with the new legs.** The unit-finger legs left the step at 8.8 dB at tt
and 7.1 dB at ss_cold. Two causes were measured. The res_high_po shunt has about 73 ohm of end
resistance, so shortening one resistor barely lowers the shunt, and the resistor moves by -15 to
+15 % over the corners, which alone spreads the step by about 2.4 dB. The gain switch now has two
shunt resistors of 5.73 x 1.1 um in parallel and a 160 um PMOS, and the low-gain unit switches in
the bias are 5 um wide. In `signoff sim signoff/dapwing.toml sparam --corner ...` (schematic) the
step is 9.10 dB at ss_cold, 11.01 dB at tt and 12.54 dB at ff_hot. A lower stage-two de-Q
resistor narrowed the spread to 2.7 dB but cost 1.4 dB of high-gain S21, so it was not kept.

## Layout

**Damping resistors under the minimum body width.** The kit's 5.73 um res_high_po generator
shortens the drawn body by 0.08 um at each end, so Rd1 to Rd8 at L = 0.5 um came out 0.34 um
long, under Magic's 0.35 um minimum (P+ poly.1a), while KLayout's deck and LVS passed. They are
now 0.6 um long, which moves the eight in parallel from 12.6 to about 13.4 ohm.

**VB1 shorted to VCAS in the first core wiring.** VB1 crossed VCAS's met4 riser on met4, and
`signoff extract signoff/lna_core.toml lna_core` reported one net with both loads. VB1 now
crosses the channel on met1, the one layer free there.

**Core wiring short of via4 enclosure.** The first core wiring inset every via by 0.1 um from its
metal, and Magic flagged 13 via4 cuts under met5's enclosure rule (met5.3). via4 is now inset by
0.35 um.

**Re-centring a tank shorted D2 to VDD.** The core's wires first used the leaves' port positions
as numbers. A smaller Ct21 moved stage two's D2 port 5.07 um to the left, the D2 drop then landed
on stage two's VDD, and LVS of lna_core reported the two ports shorted. The script now writes
the leaves first, reads each port's rectangle back from its .mag file, places stages two and
three by their S2 and S3 ports, and draws every inter-cell wire from those rectangles.

**Tanks and input match detuned by the extraction.** With every leaf extracted, D1, D2 and D3
resonated 3.4 to 4.1 % low, S21 at tt fell from 20.9 to 19.2 dB and S11 rose to -14.2 dB
(Zin of 38 + j14 ohm at 2.44 GHz). A scratch deck that drove each tank node with the real
neighbours in place (not kept) gave the extra tank capacitance, about 65, 118 and 35 fF. Ct11,
Ct21 and Ct31 went to 16.86, 23.8 and 6.85 um square (Ct11 and Ct21 moved again with L1 and L2,
in the next entry). The gate picks up about 70 fF to the
substrate, mostly from the Cin bottom plates, and Magic also counts met3 to met4 capacitance over
each MIM, about 0.1 fF/um2, which adds about 250 fF across Cin. The input was re-centred with
the off-chip coils instead of a redraw, Lg from 6.87 to 5.9 nH and Ls from 0.77 to 0.95 nH.

**Noise figure at ss_hot came within 0.2 dB of its limit on the extraction.** With the tanks and
the input re-centred, the sign-off run on the extracted leaves gave NF of 4.29 dB at ss_hot,
against 3.93 dB on the schematic, and S21 of 15.5 dB there, because the later stages' noise
weighs more when stage one's gain drops. Raising the off-chip L1 from 5.5 to 7.0 nH and L2 from
3.0 to 4.0 nH, with Ct11 and Ct21 re-centred, raised both tank impedances. In `signoff sim
signoff/dapwing.toml noise --corner ss_hot` NF fell to 3.94 dB, and S21 at ss_hot rose to 18.0 dB.
The higher stage-two gain pushed the gain step to 12.88 dB at ff_hot, so the shunt pair was
lengthened from 1.1 to 1.3 um, which gives 9.43 to 12.50 dB over the corners. A smaller Lg
helped NF too (less coil loss), while a larger one did not, so Lg stays at 5.9 nH.

**A lumped VSS strap made the core oscillate at ff_cold.** The input-side strap from stage one
and the bias to the VSS pin at stage three is about 330 um of 2.5 um met5, 0.35 nH by a hand
estimate. Adding it to the bond wire (lvss of 0.45 nH in `signoff sim signoff/dapwing.toml sparam
--corner ff_cold --at lvss=0.45n`, extracted leaves) gave K of 0.81 and S11 of -7.3 dB. Putting
stage one back on its schematic brought K to 1.96, and 70 fF from G1 to VSS on the schematic
took it back to 0.85, so the input's capacitance to the substrate, fed by a bounce that the
output current makes on a shared inductance, is the path. In the drawing that inductance is not
shared: stage one's substrate is tied by its own taps to the input-side strap, and stage three
returns straight to the pin. lna_core.spice therefore puts stage one and the bias on a net of
their own, VSS_IN, joined to VSS by the estimated strap inductance, and the benches keep the
0.1 nH bond wire. K at ff_cold is then 3.8.

**Extracted wake run took 12.3 minutes.** Magic extracts every finger as a device, so the
extracted core has about 250 MOSFETs against about 45 on the schematic (55 PMOS fingers in the
bias, 32 in the gain switch, 72 in stage one), and the wake deck held a 25 ps step limit through
the sleeps too. `signoff sim signoff/dapwing.toml wakeup_hg --corner tt -j 1` took 740 s of CPU
time, over the 10 minutes a run may take on one core. The step limit is now 40 ps, which keeps
ten points in each tone period. The same run takes 482 s. The wake times moved by 0.2 ns, and
the settled tone gain by -0.17 dB in high gain and +0.22 dB in low gain, the trapezoidal rule's
frequency warp growing from about 1.2 to 3.4 %.

**The circuit fault went uncaught once the benches ran on the extraction.** The first planted slip
patched only the bias schematic, and the extracted benches never saw it, so the sign-off run
reported "no item of spec:gain_step went from pass to fail". The patch now makes the same slip in
the schematic and in layout/lna_core.tcl, so LVS still matches, and the fault rebuilds the layout.
It drops the gain step to 4.4 to 7.9 dB over the corners.

**Magic reads every MIM 4.2 % high.** The kit's Magic rules count the met3-to-met4 overlap under
each MIM's top plate (84.03 aF/um2) as wiring between the two plates, on top of the MIM device,
because the MIM plane is ordered after metal5 and shields nothing. `make mimfix` (runs/mimfix.md)
runs the sparam and noise decks at tt and ss_hot on signoff's extracted netlist as it is and with
84.03 aF/um2 times each MIM's W x L taken off the coupling capacitor between its plates' nets,
which removes 2.5 pF in all (1.2 pF of it on VCASH). At tt the corrected copy gives 0.49 dB less
S21 in high gain and 0.52 dB less in low gain, and S11 and S22 rise by 1.5 to 3.3 dB. At ss_hot
S21 moves by -0.06 dB, and NF moves by at most 0.03 dB at either corner. The tank fits of the
model bench at tt put D1, D2 and D3 at 2.531, 2.788 and 2.587 GHz on Magic's extraction and at
2.564, 2.825 and 2.632 GHz on the corrected copy. D3 moves most, because Cout's overlap (14 fF)
hangs on it too. With the sizes of that run the corrected copy gave S21 of 18.10 dB at ff_hot against
19.21 dB on Magic's extraction, and 16.87 dB against 17.96 dB at ss, 1.62 V and -40 C with res and
cap low, the lowest of the crossings. Ct11, Ct21 and Ct31 went from 14.2, 17.5 and 6.85 um to
14.47, 17.85 and 7.36 um, which bring the corrected copy back to 2.531, 2.789 and 2.587 GHz, with
DRC and LVS clean. On Magic's extraction the tanks now sit a little low, which costs a little
margin on three rows there (sparam and noise at the five corners on the new sizes, before the
sign-off run): S21 at ss_hot 18.59 dB against 18.62 dB, the gain step 10.54 to 11.96 dB against
10.62 to 11.84 dB, and K in low gain 7.89 against 9.32 at ss_hot. On the corrected copy the lowest
S21 of the five corners rises from 18.10 to 18.67 dB. The sign-off figures on the new sizes are in
the README.

**Signoff refuses a corrected copy of lna_stage1 and lna_pdn.** An `extracted` netlist must hold
at least half of Magic's capacitance, and the overlap alone is more than half of the wiring in
those two leaves (lna_stage1 keeps 286 of 639 fF). The copy is therefore made inside command
benches (runs/mimfix.toml), from the netlist that signoff simulates. Each also runs uncorrected,
and `make mimfix` fails unless that run equals signoff's own sparam and noise runs.

**The kit's antenna script cannot report a violation.** check_antenna.py runs Magic's
`antennacheck`, but Magic reports each violation only as feedback unless the check's debug flag
is set, and the script keeps only Magic's output. A probe gate on 200 um of bare metal1 (antenna
ratio about 2300 against 400) passes it. layout/antenna.tcl runs the same steps with the flag set
and prints the feedback count beside the violations, which Magic writes to its error output.
`make antenna` reads both and fails on any violation or on a log it cannot read. lna_core has no
violation, with today's tank MIMs and with the sizes above.

**The linear-range switch shorted LIN to VSS in the core.** The first drawing of
lna_lin_switch had its well tie 1.7 um from the cell's left edge, and Magic's `getcell` places a
cell by its bounding box, so the whole leaf landed 1.7 um left of the port rectangles that the core
reads back. LVS of lna_core then found LIN on VSS and the switch's VDD on a net of its own, while
the leaf alone matched. The well tie now sets the cell's origin, and the script stops if the cell's
lower-left corner is not at (0, 0). Moving the cell by that offset put LIN's riser over the ends of
the mirror outputs' met3, which shorted LIN to VCAS and VB1M to VCASM, so the riser runs 0.9 um
clear of them.

**LIN's line failed the antenna check.** LIN runs about 215 um of met3 from the top edge down to the
switch, and reaches only the gates of its inverter, so `make antenna` reported a met3 ratio of 1931
against 400. The kit's pw2nd diode on LIN cleared the ratio, but Magic's `antennacheck` left a
feedback area on it ("Could not determine device boundary"), which `make antenna` counts as a
failure. The riser now ends on a 2 um NMOS held off (gate and body on VSS), whose drain and source
are both on LIN, and lna_core has no violation.

**The switch's off capacitance detuned D1.** With LIN low the switch's PMOS hangs its drain
junction and overlap on D1, about 58 fF at tt from the chosen sizes. On the first cut (a 96 um PMOS
and two resistors) `signoff sim signoff/dapwing.toml sparam --corner tt` (extracted leaves) gave
S21 in high gain of 21.18 dB against 21.53 dB without the switch. Ct11 at 13.6 um brought S21 back
to 21.54 dB but left NF at ss_hot at 3.954 dB, over the 3.95 dB the high-gain margin allows, while
13.3 um gave 21.53 dB at tt and 3.935 dB at ss_hot. On the chosen sizes (a 140 um PMOS in 28
fingers and six resistors) the cell is 45 um wide, so lna_pdn and the later stages moved 40 um to
the right, the straps grew, and Ct11 went to 12.8 um: S21 in high gain is 21.58 dB at tt and
18.68 dB at ss_hot, NF at ss_hot 3.931 dB, and K in high gain at ff_cold 3.17. 12.3 um gave
21.40 dB at tt.

## Board

**Oscillation through a shared ground.** With Ls returned through the IP's VSS pin and VSS on a 1 nH
wire, the output current returned through the same inductance as the input loop. In the stage
bench K fell to -0.16 near 2.24 GHz, and on the whole amplifier (sparam bench, `--at lvss=1n`) to
-0.47 with S11 above 0 dB. Even 0.1 nH left K at 1.20 at tt and -0.04 at ff_cold, where S21 peaked
at 37 dB and the gain step and S11 rows failed. Ls is an off-chip coil, so it now returns straight
to the board ground on its own path (the GND port of dapwing_lna), and the VSS connection is
limited to 0.1 nH, which every bench models. K is now 12.3 at tt and 3.9 at ff_cold.

## Returns

**Tank pads bonded to the board alone oscillated near 10 GHz.** The first netlist of the tank
VDD pads left them unjoined on the die, each bonded (0.3 nH) to the board's supply at the die
with the coil's cold end on the board. `signoff sim signoff/dapwing.toml sparam --corner
tt,ff_cold` (extracted leaves) gave K of -35.4 at tt and -26.9 at ff_cold, with S22 above 0 dB from
9 to 10 GHz. Each tank MIM then reached an AC ground only through its pad's bond, and Ct21
(about 0.8 pF) with 0.3 nH resonates at 10.4 GHz, so the gates of the next stages looked
inductive above that. Shrinking either the tank bonds or the core VDD bond to 0.01 nH brought K
back to 11.6 and 5.0. The tank pads are now joined on the die to the VDD bus, which carries
lna_pdn's damped bypass, and each coil lands on its own pad through its own bond.

**A star model of the VDD straps oscillated at 22 to 28 GHz.** The next netlist joined each tank
pad to the VDD pad at the right edge by one inductance for the whole drawn path (0.43, 0.28 and
0.07 nH), which also put lna_pdn's bypass behind those inductances. K stayed at 2.7 or more at
ff_cold, but the kick bench rang at 27.6 GHz in high gain at tt, ff_cold and ff_cold_rchigh (D2
swinging 1.5 to 2.1 V), the model bench's stage-three compression runs failed, and a wake run at
tt timed out. A 1 pF capacitor from VDD2 to VSS made the kick ring down, so the loop ran through
stage two's tank return. The drawing does not have that inductance: the tanks join the met4 bus
within 10 to 60 um of their cells, and lna_pdn's VDD riser joins it between stage two and stage
three. lna_core.spice now carries each pad's riser and each bus segment between the cells'
risers, and the kick rings down by more than 60 dB at every corner. Note that the kit's models
have no gate resistance (rgatemod = 0) and the C-only extraction adds none, so the gain at
28 GHz is likely overstated, but the benches judge the design as modelled.

**The input ground pad first sat 550 um from the input ground.** With VSSI placed below S1 on the
left edge, its met5 ran down over stage one and along the bottom, about 0.5 nH to the point
where stage one's and the bias's ground join the strap. It now leaves the left edge level with
that junction, 140 um of 6 um met5 (0.12 nH).

**LVS refused the pads joined on the die.** signoff's LVS of lna_core reported the ports VDD1 and
VDD2 shorted, and VSS and VSSI shorted, because the schematic had them as separate ports. A port
name cannot repeat on a .subckt line, so the LVS netlist (written by the Makefile from
spice/lna_core.spice) ties each pair with an ntap1 or ptap1 element, which signoff's LVS reads as
a wire.

**The VDD2 strap came 1 um from Ct21.** The first strap to stage two's VDD port ran under the
1.34 um MIM spacing (capm.11). Its join moved up to y = 37 to 45 um.

## Gain step

**The gain step's shift at the crossing came from stage one, not the shunt.** With the returns in
place and before any re-centring, the sparam bench at ff, 1.98 V and -40 C (extracted leaves, the
first returns netlist of commit 14732c4) gave a step of 11.63 dB with res and cap low, 11.70 dB
with res high alone, 9.49 dB with cap high alone and 8.41 dB with both high. Block decks that
reproduce the sparam S21 split the 3.22 dB: 3.20 dB is stage one's gain changing with the range
(2.69 dB from the cap corner, 0.51 dB from res high on top of it), while stage two nets -0.09 dB
(the resistor corner's -0.57 dB against +0.48 dB from cap high). D1 moves with the range, peaking
at 2.47 GHz in high gain and 2.68 GHz in low gain at ff_cold, and 200 MHz of that comes from the
shunt. With stage two off D1 sits at 2.72 GHz in every state, so the later stages reach back into
D1, and in that netlist they did so through the supply: with current driven into D1, VDD1 swung
19 % of V(D1) in high gain and 5 % in low gain. Holding VDD1 at AC ground gave 10.6 to 12.4 dB over
twelve corners. Setting the bond coupling to zero did not help, and 10 pF more of on-die bypass
gave only 9.23 to 11.50 dB. We centred the step instead: Ct21 went from 19.81 to 17.5 um, which puts
D2 above the band and lowers stage two's high-gain gain and so the loop, the shunt pair went from
1.3 to 0.9 um long to set the step's level, and Ct11 went from 14.84 to 14.2 um to re-centre D1 at
ss_hot. Ct11 alone (12.4 to 15.3 um) left the smallest step at 8.78 dB or below, and Ct31 at 6.0 or
7.5 um did nothing useful. On the final netlist (commit 5167f38) the split at the same crossing
reads 11.83 dB (res and cap low), 11.91 dB (res high), 10.63 dB (cap high) and 9.88 dB (both
high), from `signoff sim` on a scratch configuration with the two single-corner cases added.

## Benches

**Long-sleep wake started from a state that no sleep reaches.** The DC operating point with EN
low leaves the held nodes near VDD/2 (a gmin balance), while a real long sleep leaks them toward
0 V. The wake deck now sets VB1, VB2, VB3 and VCASH to 0 V by `.ic`, and probes VCASH as a net of
lna_core, because nets inside an extracted leaf cannot be probed. At tt (`signoff sim
signoff/dapwing.toml wakeup_hg --corner tt`, schematic) the held nodes read under 40 uV at 0.25 us
and the long-sleep wake takes 376 ns.

**Noise bench gave no per-block figures.** `.noise` without its points-per-summary argument keeps
no per-device vectors, and the measurement code refuses a run whose device contributions do not add
up to the total. The deck now ends its `noise` line with a 1.

**Standby current rang point to point.** After the HG edge in the standby bench, with EN low, the
delivered current alternated between +690 nA and -654 nA on successive 20 ns steps for the rest of
the run. This is the trapezoidal rule ringing in the stiff supply loop (bond wire and bypass), not a
circuit oscillation, but the window mean depended on it (16.7 nA). The standby and power benches now
use Gear integration, and the same window reads 16.9 to 22.4 nA with a mean of 19.4 nA. The wake-up
benches keep the trapezoidal rule, because Gear damps the 2.44 GHz tone.

**An operating point after a transient read wrong with coupled bond wires.** The kick deck
first ran its low-gain case after `alterparam hg_level = 0` and a new operating point in the same
deck as the high-gain transient. With the coupled bond wires in the netlist, the drains then read
0.08 V at tt, and a later `op` gave -0.76 V. The low-gain case now starts from `reset`, which
gives the right bias. The sparam and model decks run no transient before their AC runs, so they
are not affected.

**The default gmin set the held nodes over a long sleep.** ngspice puts gmin (1e-12 S by default)
across every junction, and in sleep the hold switches and the mirror side they leak into carry
only picoamperes. In the sleep bench at ff_hot in high gain (`signoff sim runs/holdtime.toml` with
copies of the deck at each gmin, extracted leaves), VB2 read 0.828 V 10 ms after EN fell at the
default gmin, 0.780 V at 1e-13 S, 0.774 V at 1e-14 S and 0.7735 V at both 1e-15 and 1e-16 S. At
tt the default still moved VB2 by 1.6 mV against 1e-13 S. A reltol of 1e-5 changed none of these
by more than 0.05 mV, so the integration was not the cause. The sleep bench now runs at 1e-15 S and
its check at 1e-16 S, with the default beside them in the record. The wake decks keep the default,
because the up to 60 mV that it adds over 10 ms at ff_hot comes to about 12 uV over a 2 us
wake.

**Wake-up benches timed out in a full sign-off.** On a slower machine, with every core busy, one
wake-up run needed 18 to 30 minutes for its first transient alone, so every wake-up run of two
sign-off runs stopped at the bench's 20-minute limit and the wake rows gave no value. The wake-up
benches now allow 60 minutes and the model bench 30 (doc/bench-times.md).

## Range switching

The switch bench times one awake HG or LIN edge per run from the old state's operating point.

**The step down from high gain crept at ss_cold.** Over the five corners (`signoff sim
signoff/dapwing.toml switch --corner tt,ss_hot,ss_cold,ff_hot,ff_cold` on commit c77e636, measured
by commit c441d9a, extracted leaves) every LIN edge settled in 2.2 to 2.8 ns and every HG edge but
one in 5.6 to 44 ns. The step down from high gain at ss_cold dropped to within 2.7 dB of its new
final in a few ns and then crept the rest of the way with a time constant near 200 ns. Over the
1.5 us deck its final still moved 0.14 dB in the last 500 ns, so the measurement read the whole run
(1198.5 ns) as a lower bound and the row failed there. A copy of the deck run to 2.5 us timed the
same edge at 245 ns, and the -25 dBm edge at 167 ns. A probe run (a copy of the deck saving VB2M,
VB2 and stage two's gate, edge 12 at ss_cold and ss_hot) showed the cause. The mirror's VB2M stepped
from 1.046 to 0.925 V within 5 ns at ss_cold, but the held VB2 behind the hold gate followed with a
time constant near 200 ns (1.036 V 5 ns after the edge, 0.957 V at 200 ns, 0.926 V at 700 ns). At
ss_hot VB2 followed VB2M within about 50 ns. The hold gate is an LVT NMOS on EN beside a PMOS on
ENB (lna_pdn), then 6 um wide. At 1.62 V and -40 C, with both sides near 0.93 V, each half has well
under 1 V of gate drive over a threshold raised by the cold slow corner.

Fix: the PMOS half is now 24 um. In sleep its gate sits at VDD, a volt beyond off, so widening it
adds junction area but no channel leakage; the LVT NMOS, whose leakage at zero gate drive decays
the held nodes, stays 2 um. Copies of the ss_cold edge-12 run with the extracted PMOS set to 10, 18
and 24 um (run by hand with signoff's .spiceinit lines and KLU) timed the edge at 177, 119 and
98 ns. The 24 um device is one finger in its old column of lna_pdn, with the met2 tracks passing
over it. On commit f190fc3 the switch row's worst was 97.9 ns (ss_cold, edge 12), the -25 dBm edge
67.1 ns and the step up 21.4 ns there (switch bench, five corners, extracted leaves). The wider
PMOS injects more charge onto VB2 when it turns off: in the holdtime sleep bench at ff_hot in high
gain VB2 rose 22.4 mV at EN's fall against 15.5 mV before, and its junction leakage slows the
decay (0.830 V 10 ms after EN fell against 0.774 V, runs/holdtime.md for the 6 um figures). At
ff_hot the standby bench read 0.16226 uA against 0.16221 uA in the sign-off run of commit ceeb711.

**The wider VB2 gate cost 2.9 ns of the power-up wake at ss_cold.** On commit f190fc3 the three
wake-up benches at ss_cold read 504.84 ns in high gain (power-up), 403.74 ns in low gain (long
sleep) and 567.70 ns in the linear range (power-up), against 501.94, 419.29 and 567.65 ns in the
sign-off run of commit ceeb711. These runs also changed the solver to KLU (Simulation time below),
so the two causes were not separated. The power-up wake is set by VB3 falling back from the supply
ramp's lift through a hold gate in its dead zone (Model, "Power-up wake at ss_cold set by VB3 from
above"). Its PMOS half was widened from 4 to 24 um the same way (commit dd9f0d4). The
three wake-up benches at ss_cold then read 397.43 ns in high gain, 402.37 ns in low gain and
397.04 ns in the linear range, all three now set by the long-sleep or power-up wake near 400 ns
(`signoff sim signoff/dapwing.toml wakeup_hg wakeup_lg wakeup_lin --corner ss_cold`, extracted
leaves). The warm wakes there moved from 34.7, 148.4 and 54.2 ns to 38.6, 114.2 and 55.4 ns. The
switch row's worst on commit dd9f0d4 is 97.6 ns (ss_cold, edge 12), the standby bench at ff_hot
reads 0.16228 uA, and VB3 decays less in the sleep bench at ff_hot (0.610 V 10 ms after EN fell in
high gain against 0.566 V in runs/holdtime.md).

**Edges into or out of the lowest state read 1.3 dB too far at a 40 ps step.** In `make switching`
at tt (commit ec22f82) all six such edges failed the measurement's 1 dB step rule: edge 14 moved
the settled envelope by -36.25 dB where the small-signal runs step -34.95 dB, and the other five
by 1.28 to 1.49 dB too much. Copies of the tt edge-14 run cut to 0.9 us gave the step as -36.25 dB
at a 40 ps step limit, -35.25 dB at 20 ps and -34.96 dB at 10 ps, and high gain as 21.28, 21.04
and 20.94 dB against 20.98 dB from the AC run. The error falls with the square of the step, as the
trapezoidal rule's phase error does at ten points per tone period. The lowest state, 35 dB under
high gain, shows it most, and the steps between the other states nearly cancel it. The deck now
runs an edge into or out of the lowest state at a 20 ps step limit, which costs about 1.5 times the
run time. On commit f190fc3 the six edges at tt stepped within 0.37 dB of the AC step. In `make switching` at
the five corners (runs/switching.md) every one of the eight edges it runs stepped within 0.7 dB,
and the two edges that step HG down into the lowest state took 147 and 149 ns at ss_cold, the
slowest of all edges, against 1000 ns.

The first measurement refused any edge whose final still moved, so a slow edge gave an error and
no figure, and signoff would not count a planted slow switch as caught. An edge that is still
moving toward its new state at the end now reads the whole run, and one moving the wrong way is
refused.

The first `make switching` record at tt came out with an empty edge table. The table tool took
the post's own error line in a refused run for a garbled log and refused the whole table. A run
whose post printed only its error now shows as "no value", and the record lists the refusals
from signoff's log.

## Simulation time

**CI ran past its two hours with the switch row.** With the switch row's 25 runs in the spec check
and the same 25 again under the hg_slow fault, the project's CI took 5243 s for the spec check
alone and stopped at its 7200 s limit while the faults ran. Every long transient ran on SPARSE 1.3,
ngspice's default here. A copy of the tt edge-12 switch run cut to 0.3 us took 39 s of CPU with
`.options klu` against 60 s without, on one thread, and its AC points and waveform agreed within
1e-6 and 3e-6 of each other. The wake-up, wake_change, kick and switch decks now set KLU. The
noise deck keeps SPARSE 1.3, because .noise fails under KLU, and the short benches were left as
they were. 

**The slow-HG fault alone ran past CI's time.** A clean clone's `.ci/run` on commit b84f6aa
(this machine, eight cores) passed the spec check, all 30 items, in 4895 s with KLU, where the
wake-up runs took 1640 to 1889 s each. Under the hg_slow fault signoff reruns its row corner by
corner, and the 25 switch runs took 262 to 477 s each, about 20 minutes for the first corner and a
third, so the whole fault would have taken over an hour and the run was stopped. The fault now
names a row of its own, switch_hg_tt: the switch row's two HG edges at tt (edges 12 and 21), which
read 1199 ns under the fault in that run. The switch row itself still runs in full in the spec
check.

**A clean clone now runs CI in 25 minutes.** A clean clone's `.ci/run` on commit eb375a0, with
HOME empty and nothing else running on the eight cores, passed in 25 minutes: 1300 s for the spec
check, 120 s for the faults, and about 7.5 minutes for the wake-up run at ss_cold in high gain.
That meets the 35-minute aim. The wake-up runs of 1640 to 1889 s above were timed while other runs
shared the machine.

## Model

These entries come from the model bench at tt and ss_hot on the extracted leaves (`signoff sim
signoff/dapwing.toml model --corner tt`, and the same at ss_hot), and from the scratch scripts we
used to compare each fitted stage with the whole chain's node voltages (not kept).

**Model S21 3.1 dB under the chain.** The first model took each drain's impedance with the stage's
input left on its real source. Stages two and three have no cascode, so Cgd carries the drain back
into the previous tank, and gm times that impedance came out 2.0 dB low for stage two and 1.0 dB
low for stage three. The bench now injects the test current with the stage's input node shorted to
AC ground, which gives the drain admittance as a two-port's y22 plus its load, so gm times the
impedance is the node-to-node gain. The model then sat within 0.07 dB of the chain at tt.

**Tank fit with no unique answer.** A free fit of coil, coil loss, C and R_p over 2.38 to 2.50 GHz
trades L against C and the coil loss against R_p when the loaded Q is only 1 to 4. At ss_hot and
ss_cold it returned a negative R_p and the bench stopped. The coil loss is now tied to the coils'
Q of 8 at 2.44 GHz, G_p and C follow by linear least squares, and only L is searched. The largest
misfit is 8 % at the band edges (D1 in high gain at ff_cold), and S21 at 2.44 GHz stays within
0.08 dB of the chain at every corner.

**Stage one's third-order term read as expansion.** The first compression runs drove each stage
with the later stages connected. At 50 mV on G1 the later stages clipped, and stage one's gain
seemed to rise by 0.5 dB in high gain against 0.03 dB in low gain. Each run now shorts its own
stage's drain to AC ground, so it measures that stage's transconductance alone and the later
stages see no signal. This leaves the drain-side nonlinearity out of the model, which the two-tone
runs of `make iip3` include.

**Noise run written from the wrong plot.** The block deck first named the noise plot `noise1`, as
the noise bench does. In the block deck AC plots come first and the noise spectrum got another
name, so the deck stopped with "no such plot named noise1". The deck now writes the current plot
right after `noise`, which is the noise spectrum.

**Wake-up model 95 % long at ss_cold and 26 to 29 % short at the fast corners.** The first
wake-up model took the Elmore delay of the slowest held node from the reference and charged it
from 0 V as one exponential, to within a 1 dB voltage read from a reference step that moved every
node at once. A copy of the high-gain wake deck that also writes the held nodes (`signoff sim` at
ss_cold on the extracted leaves, not kept) showed that the nodes first charge at their legs'
currents (VCASH rises at about 3 mV/ns from the 127 uA cascode leg) and only the last tens of
millivolts follow a small-signal constant. The model bench now holds each held node through a
1 ohm source at about 20 DC points, from above its operating point down to 0 V, and reads the net
current into it, the other held nodes and the gain at each. It reads the node's capacitance at
10 kHz and again at 100 MHz, where the gate behind Rb drops out. Each node is charged by that
current, and its gate lags by the difference of the two nodes' Elmore delays from the reference.
On the model bench at the five corners (extracted leaves) it gives 318, 416, 462, 245 and 244 ns
in high gain at tt, ss_hot, ss_cold, ff_hot and ff_cold, against the transistors' worst wakes of
403, 336, 491, 355 and 349 ns (sign-off run of commit 5167f38), so it is still 30 to 31 % short
at the fast corners. There the coupled variant below, which follows the VB1 overshoot, comes
within 4 and 8 %.

**VB1 overshoots while the cascode leg is low.** In the same probe VB1 rose to 1.06 V at 150 ns
after EN and fell back to 0.83 V by 200 ns, because Mcr in VB1's mirror leg conducts only once
VCASM has risen. A coupled version of the model shifts VB1 by what the held-VCASH DC points give
it. It overshoots later and higher than the transistors and reads 635 ns (high gain) and 660 ns
(low gain) at ss_cold, because VCASM runs ahead of VCASH through the hold gate's dead zone (1.16 V
against 0.66 V at 200 ns), which the DC points cannot show. The bench prints it as
model_wake_hg_coupled_ns and model_wake_lg_coupled_ns, and the record judges the uncoupled figures.

**Power-up wake at ss_cold set by VB3 from above.** At ss_cold the power-up wake (491 ns in high
gain) is longer than the long-sleep wake (398 ns). The probe shows the same trajectories for every
node but VB3, which the supply ramp lifts through Cc3 to 1.01 V against its 0.89 V operating point.
Above the operating point VB3's net current is only 0.67 uA at 100 mV, because both halves of its
hold gate sit near threshold at 0.89 V and 1.62 V, so VB3 falls back with about 190 ns. Started
from the probe's voltages at EN, the model gives 512 ns. The model bench starts from 0 V only,
because the power-up state comes from the supply ramp, which no DC or AC run gives.

**Wake-up model still 30 % short at the fast corners after three tries.** The target is the
transistors' worst wake within 25 % at every corner in both ranges. We tried three forms on the
same block runs (model bench at the five corners, extracted leaves, before the tanks were re-centred;
the third form was evaluated on that run's raw files by a script that is not kept):

| form | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| each node charged alone (judged) | -21, -22 % | +24, +24 % | -6, +21 % | -31, -31 % | -30, -30 % |
| VB1 shifted by the held-VCASH points | +13, +12 % | +57, +56 % | +29, +58 % | +4, +3 % | +8, +7 % |
| the same, with VCASM taken 0.2 V ahead of VCASH | -7, -8 % | +16, +17 % | -4, +25 % | -16, -17 % | -11, -12 % |

Each cell gives high gain, then low gain, against the sign-off run of commit 5167f38. The third
form lands inside 25 % everywhere, but its 0.2 V lead is chosen to fit the transistors and is not
measured by any block run (VCASM leads by 0.5 V at 200 ns in the ss_cold probe, and the lead
changes along the wake), so it is not used. The bench prints the first form as model_wake_hg_ns
and model_wake_lg_ns and the second as the coupled figures. A model that follows VCASM through the
hold gate needs a block run of the gate's dead zone, which the model bench does not have yet.

**Model NF 0.15 dB above the transistors at the ff crossing.** The Friis split took the input
network's noise factor as a lossy line from the real part of Lg's measured impedance, which is
V(RFIN) less V(G1) over the input current. That difference also holds what the G1 bond picks up
from the S1 and VSSI bonds beside it (k = 0.4), which carry stage one's own current. At ff, 1.98 V
and -40 C with res and cap high it read 15.0 ohm against 11.4 ohm for Lg's loss and the G1 bond,
and the model gave 2.10 dB against the transistors' 1.95 dB. The bond resistors sat in no block
and were added to stage one, so the G1 bond was counted twice. Each Friis block now takes its own
devices' noise from the noise run, the input network being Lg and the G1 bond, and each bond wire
goes with the stage whose pads it serves. The straps are inductors and add no noise. On the raw
files of the model bench at the five corners (extracted leaves, before the linear-range cell) the
model now lies 0.002 to 0.013 dB under the transistors, against -0.10 to +0.13 dB before. The bench
prints the difference as nf_err_db, which the model_nf row holds to 0.05 dB.

**The linear range's cut, chosen on the model.** We sized the D1 shunt of lna_lin_switch before
it was drawn. A small ngspice deck of the candidate devices (res_high_po units of 5.73 by 0.9 um
in parallel, a pfet_01v8 of L = 0.15 um with its gate from a two-transistor inverter, not kept)
gave the shunt's impedance at 2.44 GHz at each corner, on and off. We put it across the D1 tank
that the model bench fitted in high gain, took the off capacitance out of that tank as Ct11's
re-centring will, and rescaled the incident gains at D1 and D2 by the change in D1's impedance
for S21 and the cascaded IIP3. The stage intercepts are the high-gain ones, because the shunt
does not move stage one's drain-shorted transconductance or the later stages' bias. The block
runs are the model bench at the five corners (signoff/dapwing.toml) and at the two crossings
(runs/crossings.toml), on commit 7271845's extracted leaves.

The choice is six resistor units (20.6 ohm at tt) in series with a PMOS of W = 140 um, nf = 28
(26.9 ohm at tt), 46.4 ohm in all. The PMOS is the larger part on purpose. Its on-resistance falls
by 16 % at ff and 1.98 V and rises by 22 % at ss and 1.62 V, against +12 and -15 % for the resistor
at the crossings, so the cut comes out larger at ff_cold_rchigh, where the high-gain S21 is
highest, than at ss_cold_rclow. A shunt of four units and W = 200 um, with the PMOS at 40 %, kept
2.8 dB of margin against 3.4 dB, and an all-resistor shunt cannot cancel at all. Off, the PMOS
puts 58 fF (53 to 72 fF) and about 37 kohm on D1, which costs 0.06 to 0.13 dB of high-gain S21.

| corner | S21 high gain (dB) | switch off (dB) | cut (dB) | S21 linear (dB) | IIP3 linear (dBm) | stage one, two, three (dBm) |
|---|---|---|---|---|---|---|
| tt | 21.56 | 21.47 | 18.70 | 2.78 | -3.37 | 0.5, 2.0, 1.9 |
| ss_hot | 18.61 | 18.48 | 17.92 | 0.56 | -1.38 | 3.9, 3.3, 3.0 |
| ss_cold | 22.32 | 22.23 | 17.57 | 4.66 | -4.96 | 0.0, 0.2, -0.7 |
| ff_hot | 19.91 | 19.85 | 19.02 | 0.83 | -2.23 | 1.7, 2.0, 4.4 |
| ff_cold | 24.88 | 24.82 | 19.25 | 5.56 | -5.65 | -1.4, -0.2, -0.9 |
| ff_cold_rchigh | 27.18 | 27.11 | 18.51 | 8.60 | -5.64 | 1.1, 0.8, -3.1 |
| ss_cold_rclow | 18.66 | 18.58 | 17.41 | 1.17 | -4.97 | -1.8, -0.1, 2.2 |

S21 and IIP3 are from the model, the switch-off column keeps the tank's centre and adds only the
off loss, and the last column gives each stage's intercept referred to the input. S21 in the
linear range spans 0.56 to 8.60 dB and IIP3 is -5.6 dBm or better, so the -3 to 12 dB window and
the -10 dBm row keep at least 3.4 dB, more than the model's -0.7 to +1.0 dB spread against two
tones. The upper end of the window binds at ff_cold_rchigh before IIP3 does. The PMOS's own
triode distortion is not in the model, which measures each transconductance with its drain
shorted, so the two-tone runs in the linear range must confirm the IIP3 margin.

**The drawn cut came out up to 1.8 dB larger than the estimate.** The model bench now fits the
linear range from its own block runs (mode `lin`, LIN and HG high). On the drawn cell at the sizes
above, with the new stage three (`signoff sim` of the model bench at the five corners and
`runs/crossings.toml` at the two crossings, commit 8f908a4, extracted leaves), it gives:

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | ff_cold_rchigh | ss_cold_rclow |
|---|---|---|---|---|---|---|---|
| S21 high gain, whole chain (dB) | 20.98 | 18.00 | 21.78 | 20.11 | 24.71 | 26.76 | 18.81 |
| S21 linear, whole chain (dB) | 1.30 | -1.67 | 3.41 | 0.26 | 5.44 | 8.19 | 0.30 |
| S21 linear, model (dB) | 1.34 | -1.72 | 3.39 | 0.34 | 5.51 | 8.23 | 0.39 |
| s21_err_db, all three ranges (dB) | 0.046 | 0.044 | 0.036 | 0.085 | 0.068 | 0.061 | 0.088 |
| IIP3 linear, model (dBm) | -3.84 | -1.98 | -5.81 | -2.39 | -5.86 | -6.80 | -5.28 |
| stage one, two, three terms (dBm) | 0.6, 0.5, 1.9 | 3.4, 2.0, 3.1 | -0.6, -1.4, -1.0 | 2.3, 1.2, 4.2 | -0.6, -1.5, -1.1 | 0.2, -1.4, -3.9 | -1.4, -1.4, 2.0 |
| nf_err_db (dB) | 0.021 | 0.017 | 0.015 | 0.021 | 0.025 | 0.022 | 0.017 |

Every limit of the linear range holds, but the S21 floor keeps only 1.3 dB at ss_hot, where the
estimate gave 3.6 dB. The cut matched the estimate within 0.1 dB at ff_cold and ff_cold_rchigh
and was 0.8 to 1.8 dB larger at the other five. Two things were missing from the estimate. The new stage three
took 0.6 dB of high-gain S21 at ss_hot. In the linear range the measured transconductances of
stages two and three also fall by 0.5 to 1 dB (at ss_cold_rclow 3.94 to 3.52 mS and 9.47 to
8.49 mS), and the input gain moves by -0.2 to +0.8 dB. We think the fall is what stage one's
current feeds forward through the shared supply and grounds, which the drain-shorted run counts
against a D1 swing about 18 dB smaller than in high gain. It was not probed further. Scaled from
these linear-range fits by the change of D1's impedance, a shunt of seven units with a PMOS of
W = 100 um, nf = 20 would give -0.3 dB at ss_hot, 9.3 dB at ff_cold_rchigh and IIP3 of -7.7 dBm
there, at least 2.3 dB inside every limit, with about 42 fF off instead of 58 fF. That shunt has
not been drawn or run. Two tones in the linear range later gave -4.7 to -7.0 dBm at the five corners
(`make iip3`, runs/iip3.csv), 0.8 to 3.2 dB under the model, so the drawn cut still keeps 3 dB
to the -10 dBm row.

## Two-tone runs

These entries come from `signoff sim runs/iip3.toml iip3_hg iip3_lg --corner tt` on the extracted
leaves, with the step limit or the options changed by hand for the comparison (copies of the deck,
not kept).

**IM3 misread by 0.5 dB.** The first reader resampled the nonuniform transient linearly before the
FFT, which read a -52 dBc IM3 0.5 dB off in the tests' known cubic. The reader now resamples with a
cubic spline.

**Tighter tolerance made IM3 worse.** With reltol of 1e-5 the steps stopped being uniform and IM3
at -55 dBm read 18 dB high (-83.7 against -102 dBm). With reltol of 1e-5 and trtol of 1000 the
steps stay uniform and the result matches the default within 0.02 dB, so the default stays. The
step limit is 20 ps. Halving it moves the high-gain fit from -19.07 to -19.33 dBm and leaves the
low-gain fit at -21.45 dBm.

**Odd-order ladder in high gain at ss_hot and ff_hot, cause not found.** The IM3 slope over the
three levels is 2.32 at ss_hot and 2.25 at ff_hot, because a ladder of products at every odd order,
from the fifth on, decays by only about 4 dB per order and hardly follows the drive. At ss_hot the
fifth-order product reads -92.3, -92.9 and -95.5 dBm at -40, -45 and -50 dBm per tone, where a
fifth-order term would fall by 50 dB. We probed a copy of the high-gain deck that also writes the
held and switched nodes (`signoff sim` at ss_hot and ff_hot, -45 dBm per tone, extracted leaves, not
kept). No bias node holds the beat: VB1 to VB3, VCAS and VCASH carry at most 16 uV at 1 MHz and
under 1 uV at 2 to 4 MHz, and none moves by more than 1 uV between the two beat periods. S2 and S3
carry 49 to 108 uV at 1 MHz (the stage currents' envelope across the footers) and under 1 uV at its
harmonics, which cannot make a ladder. The ladder is already on G1 (IM5 -86 dBc and IM7 -90 dBc at
ff_hot) and grows by about 13 dB against the tone through stage one and again through stage two, not
through stage three. A run with reltol of 1e-5 and trtol of 1000 at ff_hot reads it within 0.5 dB.
No circuit change was made.

**Probe file lost to a port name.** The first probe deck saved xdut.xcore.en and xdut.xcore.d1,
which do not exist: a port of lna_core carries the name of the net above it (en, xdut.d1). One
missing name makes ngspice refuse the whole write, so the node file of the first runs was empty.

**Linear-range runs timed out beside a sign-off.** The first `make iip3` of the linear range ran
three runs at a time while a whole sign-off and the crossings kept the machine's load near 14 on
8 cores. Its ss_cold runs reached the bench's 30-minute limit and were stopped. The bench now
allows an hour, and ss_cold, ff_hot and ff_cold were run again with fewer runs beside them; the
record names both commands.

## Faults

**Second circuit fault not caught by the row it was aimed at.** The first slip we tried set the
side of Ct21, stage two's tank capacitor, to 9.81 um in place of 19.81 um. On the sparam bench
(extracted leaves, tt, ss_hot and ff_cold) S21 in high gain fell only to 14.4 dB at ss_hot, above
the 14 dB minimum, and only the gain step failed (7.82 dB at tt), a row the first fault already
covers. Ct11 at 4.84 um in place of 14.84 um dropped S21 to 9.19 dB at ss_hot, but it took stage
one's gain and so failed the noise-figure row too (7.11 dB at ss_hot). The fault now slips Ct31,
16.85 um in place of 6.85 um. On the sparam and noise benches at the five corners, only the S21 row
fails (10.09 dB at ss_hot), NF at ss_hot stays at 3.91 dB, and LVS of lna_stage3 and lna_core still
matches.

**The D3 fault went uncaught with the de-Q resistor in.** With Ct31 gone the fault first slipped
L3 to 30 nH in place of 10 nH. Rq3 keeps D3 loaded even off tune, so S21 in high gain fell only to
15.08 dB at ss_hot (sparam bench at ss_hot and ff_hot on a patched copy, extracted leaves). The
fault now enters L3 as 100n. On the sparam bench at the five corners S21 falls to 13.42 dB at
ss_hot and 14.16 dB at ff_hot, and the gain step, S11, K and Delta rows are still met. The
ls_return fault now takes K in high gain under 1 at ss_cold (0.99) and ff_cold (0.46) only, and at
1.01 and 1.03 at tt and ff_hot.

**The slow-HG fault is visible to the standby row but does not fail it.** hg_slow puts 10 Mohm in
series with HG, so HG moves with a time constant of microseconds. The standby bench moves HG while
EN is low, and on a patched copy of commit f190fc3 its worst window at ff_hot read 0.2425 uA
against 0.1623 uA without the fault, under the 2 uA limit. The sparam and power rows at tt and
ff_hot were met on the same copy (`signoff sim signoff/dapwing.toml standby power sparam --corner
tt,ff_hot`, extracted leaves). The fault names switch_hg_tt, the switch row's HG edges at tt,
which read 1199 ns on both edges under the fault in CI's run of commit b84f6aa.

