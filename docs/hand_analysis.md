# Hand analysis of the EXCCTA first-order universal filter on SKY130A (3.3 V)

Every limit of `spec/datasheet.yaml` follows from a section below (its `derivation` key names
the section). Device numbers are those measured on the kit's models in `docs/device_data.md`
(regenerate with `python3 -m filtertune.devchar`). The paper is "Minimum Component Truly Mixed
Mode First Order Universal Filter Employing EXCCTA"; equations are cited by its numbers. Simulated figures quoted for comparison are marked "sim";
unless another bench is named beside them they come from `filtertune check build/default`
(short benches). Each paragraph names the commit that recorded its measured figures, whose
design they are of (before issue 14 at the three corners of then: tt, ss_hot, ff_cold); a
command other than these was not recorded where none is named.

## Topology and signs

The EXCCTA obeys Eq. 1-4. In the current-mode filter the input current enters XP, Y and the
OTA reference sit at signal ground VCM = VDD/2, ZP+ drives the grounded capacitor C, O+ is tied
to XP and O- to XN. With the paper's convention (a current entering X leaves the load of Z+):

- ZP+ puts -I_XP into C, so V(ZP+) = -I_XP/(sC);
- O+ feeds gm V(ZP+) back into XP: I_XP = Iin - gm I_XP/(sC), so I_XP = Iin sC/(sC+gm);
- O- feeds -gm V(ZP+) into XN: I_XN = Iin gm/(sC+gm);
- HP = I(ZP-) = -I_XP (Eq. 5), LP = I(ZN-) = -I_XN (Eq. 6), AP = I(ZP-) + I(ZN+) = -(sC-gm)/(sC+gm) (Eq. 7);
- f0 = gm/(2 pi C) (Eq. 11). LP and HP are -3 dB at f0 and AP is -90 deg there.

One ZP- copy cannot feed both the HP pin and the AP sum, so the X stage carries two ZP- copies
(pins ZPM, ZPMA); each X terminal has one mirror reference per polarity, and the extra copy costs
one PMOS and one NMOS unit.

With the non-ideal gains of section 3 of the paper, f0 = alpha_P gamma' gm/(2 pi C) (Eq. 22):
alpha_P is the XP-to-ZP+ current gain and gamma' the OTA's output-mirror gain; both are
mirror gains set by channel-length modulation below.

## Sizing

Supply 3.3 V (3.0 .. 3.6 V), all devices g5v0d10v5 (Vth: NMOS 0.77 V, PMOS 1.03 V at tt, L = 1;
0.72 / 0.93 V at L = 0.5).

**OTA.** gm of the OTA = gm of one input device at half the tail (each output is a 2:1 PMOS copy
of one side, `k = 2 x ota_out`, less a fixed NMOS sink of the copy's DC: the small-signal output is
2 x gm1 v/2 = gm1 v). IB = 100 uA and ota_tail = 1 give 50 uA per side. The pair is 60/1
(nf = 8): 50 uA / 60 = 0.83 uA/sq, where gm/Id = 13.8 /V (device data, nfet tt L = 1, between
0.3 and 1 uA/sq), so gm = 0.69 mS and f0 = 0.69 mS / (2 pi 10 pF) = 11.0 MHz (sim: gm 0.70 mS
from the operating point, f0 predicted 11.5 MHz with the MIM's corner value; 6142d1c). L = 1 um keeps
gm/gds = 250. The pair is drawn as one common-centroid row (ABBAABBA, 7.5 um fingers) on a
shared source rail with an end dummy each side (`exccta.MATCHED`); the dummies are in the
netlist. With the two halves as separate cells joined by a routed TAIL, 40 ohm of source
resistance per half degenerated gm by 2 % after extraction (measured by zeroing the extracted R
of that one net); on a shared rail the post-layout f0 shift fell from -3.9 % to -2.3 % (extractions of
6142d1c, before the net labels of ee2f86e).
The reference case of the project's scope (10 pF, gm 1 mS, 15.9 MHz) needs IB = 200 uA with this pair.

**X stage (translinear, class AB).** Y sits between two diodes carried by the same current
I0 = x_bias IB = 75 uA (MBP from VDD into A, MBN from B to VSS): an NMOS diode MYN from Y up to A
and a PMOS diode MYP from B up to Y. A drives the NMOS output MOxN and B the PMOS output MOxP of
each X terminal. The loop pairs like with like: V(X) - V(Y) = Vgs(MYN, I0) - Vgs(MOxN, Iq) =
Vsg(MOxP, Iq) - Vsg(MYP, I0), which is zero when the output pair is the input pair scaled by
Iq/I0 (60/40: 1.5). MYN's source is Y and MOxN's is X, at the same potential, so their body
effect (bodies at VSS) cancels too, and so does the PMOS pair's (bodies at source). Offset by
construction: mismatch only (sim -3 .. -9 mV over the corners; the first X stage, followers
of Y with the NMOS bodies at VSS, had +26 .. +42 mV and a follower gain of 0.75 .. 0.83,
which was the TAM/VM gain error). V(X)/V(Y) = 1 - (gds_n + gds_p)/(gm_n + gm_p) = 0.96 at
L = 0.5 (sim 0.96 tt, 0.95 ss_hot). Iq: 1.5 x 75 = 112 uA in the square law, less the
channel-length modulation between the diodes (Vds = Vgs = 1.1 V) and the outputs (Vds 0.4 ..
0.5 V) at L = 0.5 (VA about 2.5 V): -30 %, 78 uA (hand); sim 78 uA (tt). rx = 1/(gm_n + gm_p) =
0.5 kOhm (sim gm_n + gm_p 1.9 mS tt). Measured figures: 6142d1c.

Headroom is what sets the mirrors below: MOxN's drain is the PMOS mirror node T at VDD - Vsg,
its source X at VCM, so Vds(MOxN) = VDD/2 - Vsg(T); at 3.0 V the PMOS mirror must run at
Vsg <= 1.25 V to leave MOxN 0.25 V. The NMOS side: Vsd(MOxP) = VCM - Vgs(BT).

**Z mirrors (wide-swing cascode).** Each X terminal has a PMOS reference on its top current (T),
an NMOS reference on its bottom current (BT), and a reflected reference of each (TR, BR), so a
Z copy sinks (ZP+, ZN+) or sources (ZP-, ZN-) I_X. Every branch is a main device and a cascode:
the cascode gates sit at VCP and VCN, each a diode at IB/4. The first design's diodes (MCP 2.5/1,
MCN 1/1, one overdrive step beyond the cascodes) left the main devices 0.39 .. 0.40 V of Vds at
IB = 100 uA but only 0.14 .. 0.20 V at IB = 10 uA, where the BSIM Vdsat of these HV devices is
0.10 .. 0.17 V: gds/gm of the main devices 0.1 .. 0.3, copies 3 .. 14 % apart along the crossed
ZN- path, LP +2.35 dB and HP +2.74 dB at ff/125 C/3.6 V (issue 16). A diode-generated gate
gives the main devices Vds = Vgs(diode) - Vgs(cascode): n Vt ln(k) in weak inversion and
(sqrt(k) - 1) Vov in strong inversion for a density ratio k, so a denser diode alone buys
margin at low bias only by starving the cascodes at 400 uA (k = 4x the old: VCN 3.2 V at
IB = 400 uA, every reference cascode in triode, LP -1.3 dB). What does not scale with the
current is a threshold difference: the PMOS |Vth| rises by 0.2 V from L = 0.5 to L = 4 .. 8 um
(1.017 / 1.125 / 1.229 / 1.251 V at L = 0.5 / 1 / 4 / 8, 1 uA/sq, tt), the NMOS's by 0.07 V
from 0.5 to 1 um and no further. So VCP comes from a longer PMOS diode at the old density (MCP
10/4: 0.1 V over the old 2.5/1 at any current) and VCN from a narrow NMOS one at 3x the old
density (MCN 0.42/1.2). At IB = 10 uA the main devices now keep 0.18 .. 0.24 V of Vds over
the nine sign-off corners (the least on MRXNND, the crossed path's PMOS reference), short of
the 0.3 V issue 16 asks for. Over the bias sweep of every sign-off corner (10 .. 400 uA, 9 points)
LP stays within -0.79 .. +0.47 dB, HP within +0.03 .. +0.76 dB and AP flatness at or below
1.89 dB on the schematic but for one point, where the old bias left 29 of the 81 points out of
spec (sim, `filter_bench.ac_points`). The point left is fs/125 C/3.0 V at 400 uA (LP -2.48 dB,
flatness 2.76 dB): every device of the stack has 0.4 .. 0.6 V of Vdsat there and the OTA's tail
is in triode (360 of 400 uA), which the IB-copied output sinks do not follow (1 .. 2.5 uA of
DC on the outputs); the tuning range ends one point lower there (231 uA, 11.96 MHz). A longer
VCP diode (20/8) buys 0.01 dB at 10 uA and costs Monte Carlo sigma (1.26 against 1.22 % at tt,
62 uA: the reference cascodes lose Vds); the old 2.5/1 gives 0.99 % but LP +1.38 dB at 10 uA,
ff/125 C/3.6 V. Sinks that copy the pair's own current (half-size copies of both loads summed
into an NMOS reference) fixed that point (LP -0.67 dB) but doubled the Monte Carlo sigma at tt
(2.09 against 1.26 %): a mismatch between the two load copies leaks the differential current
into the sinks of both outputs. They are not in the design. (Measured figures: the first
design's margins, the denser diode and the PMOS thresholds 80f3013; the Vds at 10 uA 7ed7101;
the bias sweep, the point left and the trials with their Monte Carlo sigma cef4570.)

**Bias reference (issue 16).** The PLL biases the sections from a V-to-I on a constant-gm
reference (a beta multiplier, K = 4, on a 7.6 kohm xhigh_po: its M1, a quarter of an OTA input
device, has gm = 1/R in strong inversion), whose output runs from a floor of 3 I_c to a clamp of
19 I_c. An OTA device at about 1.2 times M1's current density has gm = 4 sqrt(1.2)/R, so the
untuned f0 at the control window's centre goes as 1/(R C): 9.2 MHz by hand at 10 pF, measured
8.02 .. 11.46 MHz (x1.43) over the sign-off corners against 7.46 .. 15.50 MHz (x2.08) at a fixed
100 uA, the rest mostly C's corner and R's temperature coefficient. The tail current at lock
still moves as mu(T) does (a fixed gm/(2 pi C) needs 38 .. 111 uA over the sign-off corners,
whatever sets it); in units of I_c it needs 6.7 .. 10.6 (x1.6), which the floor and clamp
bracket with 2.2 and 1.8 times margin (measured: the untuned f0 f975e82, at a fixed 100 uA
cef4570; the lock biases `filtertune check` on the tree of 6320d9e). Circuit, measured rows and the lock per corner:
docs/pll_design.md, "Issue 16".

**OTA mirrors.** Loads ML1/ML2 and output copies 4.5/0.75 (cascodes 4/0.5), on the same VCP;
the output sinks are four bias_n units per output with 10/0.5 cascodes on VCN. bias_n is 20/2
since issue 16 (was 10/2): the tail's Vov at 400 uA drops by 1/sqrt(2).

## Mirror gain and f0 tracking

With cascoded mirrors the gains are 1 within the Vds difference of the main devices (the
cascodes' drain-induced shift, 10 .. 30 mV against VA of 2.5 V at L = 0.5: < 1 %), so
alpha_P gamma' of Eq. 22 is 1 and f0 = gm/(2 pi C) up to the loop's parasitic poles. Every
mirror node is a pole: T carries 12 units of 4/0.5 PMOS (24 um^2 at about 2.9 fF/um^2 with the
junctions, 100 fF) and gm = 4 x 20 uA x 6 /V = 0.47 mS: 750 MHz; BT (NMOS, 2.4/0.75) about
1.5 GHz; the OTA's D1 (12 units of 4.5/0.75, 80 fF; gm of ML1 0.27 mS): 500 MHz; the cascode
nodes about 3 GHz each (three in the loop). The excess lag at f0 = 11 MHz is
11/750 + 11/1500 + 11/500 + 3 x 11/3000 = 0.055 rad = 3.2 deg. An excess loop lag phi moves
the AP -90 deg point down by about phi/(2 x 0.57 deg per %) at first order: -2.8 %; the
capacitor node also carries the pair's gate and the ZP+ cascodes' drains (0.15 pF, 1.5 % of C):
-4.3 % (hand); sim -4.7 % tt, -4.3 % ss_hot, -5.1 % ff_cold (6142d1c; post-layout: below).

Limit f0_tracking: +-10 %, from the pole term above with 50 % margin and the layout's share.

Over the bias range the pole term grows: f0 rises as gm (close to linear in IB at low current)
while the mirror poles rise as the square root of Iq in strong inversion, so at IB = 400 uA
f0/fp is about 2x the nominal ratio: about -9 % (hand, `f0_tracking_sweep`); sim -8.8 % tt,
-11.4 % ss_hot (6142d1c). Limit +-25 %.

AP phase at the predicted f0: -90 deg minus the tracking error expressed in phase
(d phi = 2 arctan(f/f0) slope: 1 % of f0 = 0.57 deg), so -4.7 % is about -92.7 deg. Limit
-90 +- 10 deg. The second-order AP doubles it: -180 +- 20 deg.

Post-layout at be216c8: -3.9 / -3.4 / -4.4 % f0 shift, tracking -8.34 / -7.46 / -9.28 %
(tt / ss_hot / ff_cold), from -10.3 / -9.3 / -11.5 % on the layout before it (ee2f86e). Where the shift came from,
measured by deleting one net's extracted capacitors at a time (AC bench at IB = 100 uA): on
that earlier layout's extraction at tt (-10.34 %), all capacitors gone -4.84 % (the schematic's
-4.66 %), all resistors shorted -9.92 %, the junctions (ad/as/pd/ps zeroed) -10.14 %, CZ's
capacitors gone -7.80 %; on the extraction with the edge-contacted MIM at ff_cold (-10.12 %):
CZ 1.46 %, D2 0.76 %, TAIL 0.59 %, BTXN 0.48 %, TXN 0.45 %, TXP, XN, TRXP and MZPMANS 0.3 ..
0.36 % each, IN 0.25 %, the rest under 0.2 % each; D1's capacitance helps (gone: -10.81 %).
The layout answers: the top plates contacted along one edge (CZ 320 -> 167 fF; +1.3 % at tt,
+1.4 % at ff_cold); the row pairs cut at functional-group boundaries with one cut list for the N
and P rows, so an X terminal with its mirrors, or the OTA, lies in one pair and its internal
nets in one channel (+0.24 %); met3 trunks 0.6 um apart instead of 0.3 (+0.6 %). Moving the
capacitor node's cells next to the MIM array gained another 0.3 % and was not kept: it raised
`hp_gain` at ff_cold to +1.002 dB.

The two limits pull against each other on some nets. An excess lag in the loop (OTA mirror
poles, the XP node) raises the loop's own pole (the LP and HP -3 dB points sit +6.3 % and +1.8 %
above gm/(2 pi C) at tt) and peaks |HP| above f0 (+0.62 dB at 7 f0, tt), while the AP -90 deg
point, which carries the output copies' lag as well, falls below it. Deleting one net's
extracted capacitors at a time on the be216c8 layout at ff_cold (tracking -9.28 %, HP gain
+0.977 dB): CZ -7.90 % / +0.954 dB, IN -9.00 / +0.928, TXP -8.95 / +0.949, BTXP -9.15 / +0.957
and D2 -8.51 / +0.970 help both rows; TAIL -8.78 / +1.008 and TRXP -9.02 / +0.998 trade HP
peaking for tracking; D1 -9.91 / +0.813 the other way. Measured post-layout at ff_cold, tracking
against HP gain for the layouts of the paragraph above, in its order: -10.12 / +0.967, -9.88 /
+0.967, -9.28 / +0.977, and -9.00 / +1.002 dB for the cells on CZ moved to the array (CZ 160 ->
137 fF, but TXP 66 -> 78 fF, BTXP 56 -> 66 fF, TRXP 52 -> 47 fF). With an ideal OTA (scratch
bench, not the block) the schematic tracking is -2.8 % instead of -4.7 % and the HP peak +0.27
dB instead of +0.62 dB at tt: the OTA's mirror poles are half of the error. Measured figures:
be216c8.

Extraction of the capacitor node. Until the labels were added the block's internal nets had none, and
Magic's extraction with extresist wrote an unlabelled net's lumped capacitance as 0 F and kept
only the node caps of its resistor network (capacitor node: 49 fF unlabelled against 160 fF
labelled on the be216c8 layout), so the post-layout figures made before the labels missed most of
the internal nets' wiring capacitance. Every routed net now carries a label (a planted fault
deletes them; tests/test_block_signoff.py).
On a lone 28.72 um MIM tile with a full met4 top plate the extraction reports 72 fF from
top to bottom plate and 76 fF from top plate to substrate besides the MIM device (ee2f86e): met4 over
met3 at 84 aF/um^2 (the kit tech file's overlap table), where the capm plate in between
shields the two; the tech file's note says the MiM layers are put out of plane order on
purpose. With met4 strips at 8 um pitch 53 fF per tile remained (the layout of ee2f86e); with the top plate
contacted by one via3 column under a 1 um met4 spine on its edge, 13 fF (6.0 fF to the bottom
plate, 7.4 fF to the substrate, be216c8). What remains is counted, on the conservative side.

## Supply wiring

A mirror copies its reference only as well as their sources sit at one potential: at 0.2 V of
overdrive (gm/Id = 10 /V) 1 mV between the two sources moves the copy by 1 %. The section's
1.5 mA comes in at one VDD pin and leaves at one VSS pin, so the wiring between the pins and
the devices is part of every mirror.

On the layout of 9c9954d each rail was fed from its right end only, through a 0.4 um met2 spine
per supply, and the pins sat at the left end of the first rails, 123 um of 1 um met1 from the
spine: 15 ohm of rail and 41 ohm of spine by hand (0.125 ohm/sq, the kit's Magic tech file), about
60 ohm from the VDD pin to the top row pair. The post-layout netlists left the supplies' wiring
out (`extresist ignore VDD`, `VSS`), so no figure held it. Extracted with it (the case
c-01-supply-rails; tests/test_supply_wiring.py runs it on today's layout), at tt the OTA's load
sources sat 52 mV under the VDD pin and the VSS terminals up to 32 mV over it; the AP output
carried 34 uA of offset current, and:

| figure, eff1 | tt, supplies lumped | tt, wired | sf_m40_3v0_cl_rn (hrhc), lumped | same, wired |
|---|---|---|---|---|
| AP f0 (MHz) | 10.489 | 10.022 | 14.017 | 13.010 |
| f0_tracking (%) | -8.65 | -12.72 | -12.83 | -19.09 |
| idd_filter (mA) | 1.493 | 1.380 | 1.275 | 1.154 |
| LP / HP gain, AP flatness (dB) | 0.054 / 0.581 / 1.30 | 0.140 / 0.418 / 0.97 | -0.012 / 0.669 / 1.69 | 0.198 / 0.452 / 1.16 |
| THD at 10 uA (%), amplitude at 1 % (uA) | 0.085, 43.4 | 0.647, 15.3 | | |

Since 1014c5c every rail is fed from both ends: by a left spine per supply (met2 and met4, 3 um
each, joined to each rail of its net by via arrays; the pin is a met4 box on it at the middle
rail) and by its spine on the right, and a met2 strap doubles each rail over its length. By
hand: the left spine 0.0114 ohm/um (0.125/3 and 0.047/3 ohm/um in parallel), about 1 ohm from
the pin to the farthest rail; each rail 0.0625 ohm/um, fed at both ends. Measured on that layout
at tt, wired: VDD terminals 3.2955 .. 3.2995 V, VSS terminals 0.9 .. 9.5 mV (the 9.5 mV one is
the 0.42 um VCN diode's; the others 0.9 .. 5.4 mV); the devices on one mirror gate net (IB,
PREF, TXP, BTXP, TRXP, D1, D2 ...) sit at most 2.0 mV apart. With only the left spines and no
straps the wiring moved f0 by -0.17 % and the supply current by -1.5 % at tt. With both:

| figure, eff1 | tt, supplies lumped | tt, wired | sf_m40_3v0_cl_rn (hrhc), lumped | same, wired |
|---|---|---|---|---|
| AP f0 (MHz) | 10.488 | 10.493 | 14.015 | 14.009 |
| f0_tracking (%) | -8.66 | -8.62 | -12.84 | -12.88 |
| idd_filter (mA) | 1.493 | 1.472 | 1.275 | 1.253 |
| LP / HP gain, AP flatness (dB) | 0.054 / 0.583 / 1.30 | 0.014 / 0.479 / 1.13 | -0.012 / 0.672 / 1.69 | -0.061 / 0.516 / 1.45 |
| THD at 10 uA (%), amplitude at 1 % (uA) | 0.085, 43.3 | 0.116, 42.3 | 0.105, 41.6 | 0.159, 39.4 |

How these were run: the GDS of each layout (block.build), Magic's R+C extraction as
`signoff.extract_rc` (wired) and the same with `extresist ignore VDD` and `VSS` (lumped), then
the short CM benches at the design's bias (`filter_bench.measure`, no bias sweep, THD on the
merged units as the sign-off's) with the schematic's gm and C for the prediction; one run each,
on the trees of 9c9954d and 1014c5c. The post-layout netlists of the sign-off carry the wiring
since 1014c5c; `signoff_flow.reduce_supply` keeps every device terminal on a supply as a node
of its own and eliminates the wire nodes between them (exact at DC), which took the tt AC
bench with its bias sweep from 38 s unreduced to 11 s (5.1 s with the supplies lumped) and the
THD and cascade benches from 47 s to 8.0 s (5.5 s), every figure the same to five digits.

Since 78ed0f3 each rail is 2.0 um of met1 with straps of met2, met3 and met4 over it, each strap
joined to the rail by cut arrays 1 um long every 10 um (arrays along the whole length made
Magic's extresist take the stack as one contact and leave the straps out: the VM section's VSS
rail came out at 29.8 ohm with the straps and without them). By hand, per um of rail: met1 and
met2 0.0625 ohm each, met3 and met4 0.0235 ohm each (0.047 ohm/sq), 0.0085 ohm in parallel
against 0.0625 ohm for the 1 um met1 rail with its met2 strap. The VM section, whose figures at
the cold corners moved most, is in the second table.

| figure, eff1 (78ed0f3, a038afe's reduction) | tt, lumped | tt, wired | sf_m40_3v0_cl_rn (hrhc), lumped | same, wired |
|---|---|---|---|---|
| AP f0 (MHz) | 10.484 | 10.516 | 14.007 | 14.052 |
| f0_tracking (%) | -8.69 | -8.42 | -12.89 | -12.61 |
| idd_filter (mA) | 1.493 | 1.491 | 1.275 | 1.271 |
| LP / HP gain, AP flatness (dB) | 0.054 / 0.585 / 1.31 | 0.047 / 0.559 / 1.25 | -0.012 / 0.674 / 1.70 | -0.022 / 0.616 / 1.59 |
| THD at 10 uA (%), amplitude at 1 % (uA) | 0.086, 44.7 | 0.096, 44.4 | 0.106, 42.3 | 0.127, 41.4 |

| figure, eff1_vm (VM) | sf_m40_3v0_cl_rn (hrhc), lumped | same, wired | fs_m40_3v6_cl_rn (hrhc), lumped | same, wired |
|---|---|---|---|---|
| AP f0 (MHz) | 13.414 | 13.300 | 14.852 | 14.815 |
| f0_tracking (%) | -12.57 | -13.31 | -5.64 | -5.88 |
| idd_filter (mA) | 1.271 | 1.263 | 1.480 | 1.471 |
| LP / HP gain, AP flatness (dB) | -0.998 / -0.304 / 1.63 | -1.002 / -0.443 / 1.83 | -0.230 / 1.756 / 2.04 | -0.320 / 1.671 / 2.34 |
| THD at its amplitude (%), amplitude at 1 % (uA) | 0.851, 29.9 | 0.787, 32.9 | 0.516, 64.4 | 0.318, 74.7 |

How these were run: `PYTHONPATH=. python3 wl.py DESIGN CORNER wired|lumped` on the tree of
a038afe, a script outside the repository that does what the first tables' runs did (GDS by
block.build, `signoff.extract_rc` in the corner's extraction style, with `extresist ignore VDD`
and `VSS` added for lumped; the wired netlist through `wrap_extracted`, so reduced and pruned as
the sign-off's; short benches at the design's bias, no sweep, THD on the merged units), one run
each. The wiring no longer moves the CM section's figures by more than 0.3 % of f0 and 0.06 dB
of gain and flatness; it still moves the VM section's at the cold corners (flatness +0.2 and
+0.3 dB), whose rows the unmet list gives with the gate's figures.

## AP flatness

|AP| at low frequency is the LP path gain, at high frequency the HP path gain; with cascoded
mirrors both are 1 within 1 % (0.1 dB). Near f0 the LP path carries one pole more than the HP path
(the OTA's O- output), so the two vectors do not cancel exactly: with an excess lag of about
0.06 rad at f0 growing to 0.2 rad at 3 f0, and the HP path's own peaking (Mode gains below),
the |AP| bump is about +0.8 dB at 2 .. 5 f0: about 1 dB peak-to-peak (hand). Sim (6142d1c): 1.12 dB tt,
1.01 dB ss_hot, 1.33 dB ff_cold (highest f0 against the same poles); post-layout 1.45 / 1.27 /
1.74 dB (be216c8). Limit: 2 dB peak-to-peak over 0.1 .. 10 f0 (+-1 dB), the flatness a phase equaliser or
the PLL's VCO needs for its amplitude to stay within its limiter's range.

## Tuning range

At IB = 10 uA (bottom of the supported range: below it the X stage's Iq falls under 8 uA and
its poles approach f0): 5 uA per side, 0.08 uA/sq, weak inversion, gm/Id = 18.7 /V (tt), gm = 94 uS,
f0 = 1.5 MHz (hand; sim 1.59 MHz). At IB = 400 uA (top: above it the I0 source at node A leaves
saturation at 3.0 V): 200 uA per side, 3.3 uA/sq, gm/Id = 8.0, gm = 1.6 mS, 25 MHz, less 9 %
tracking = 23 MHz (hand; sim 22.7 MHz at tt, 14.1 MHz at ss_hot where gm/Id = 6.3 and C is 12 %
high). Sim figures: 6142d1c. Limits: the lowest f0 at most 3 MHz and the highest at least 10 MHz at every corner, so the
PLL can pull the default section (11 MHz) onto its reference wherever the corner puts it.

## f0 targets

`filtertune generate --f0` (`targets.plan`) gives each target f0 a C and a bias from the hand
model f0 = gm_hand(IB)/(2 pi C) (Sizing): C at the base design's bias (100 uA for the default),
so the PLL can pull the section either way; where that C would pass C_MAX_PF = 100 pF (targets
below f0_hand(100 uA, 100 pF) = 1.093 MHz) C sits at 100 pF and the bias is lowered to meet the
target, never under `targets.IB_TARGET_MIN_UA` = 60 uA (issue 46). The accepted range is
therefore f0_hand(60 uA, 100 pF) = 0.741 MHz to 11 MHz (`targets.F0_MAX_HZ`, the top: Known open
points of the README); a target outside is refused (exit 2, the range and the reason, nothing
written). Until issue 46 the solver went down to IB_MIN_UA = 10 uA (0.149 MHz) in steps of 1.1
and left C under 100 pF (0.2 MHz: 99.73 pF, 13.51 uA; 0.5 MHz: 96.7 pF, 35.05 uA), and its
sections failed rows at tt.

**What each row does at the bottom of the range.** Every section is the default one with
another C and IB; the rows move with the bias through the X stage and with f0 through the
loop's peaking.

- TAM/VM HP gain (`tam_hp_gain`, `vm_hp_gain`): from f0 to 10 f0 the input current is
  V(X)/R1 with rx = 1/(gm_n + gm_p) of the class-AB output (Iq = 1.125 IB) in series with R1,
  so the HP gain is the LP gain's error plus 20 log(R1/(R1 + rx)), lifted by the loop's peaking
  near the parasitic poles (Mirror gain, Mode gains). rx read from the operating point at tt:
  458 ohm at 100 uA (-0.39 dB), 653 at 60 (-0.55 dB), 892 at 40 (-0.74 dB), 2220 at 13.5 uA
  (-1.74 dB). The peaking is about +0.46 dB at 11 MHz (10 pF, tt: tam_hp_gain -0.20 dB against
  -0.27 - 0.39 = -0.66 dB without it) and nil at 100 pF (-0.69 dB against -0.66). So the HP gain
  falls both with the bias (rx) and with C (no peaking): at 100 pF and 60 uA, tt, the LP error
  -0.22 dB and rx's -0.55 dB sum to -0.77 dB, -0.774 dB measured.
- THD at 10 uA (`thd`): the row's drive is a fixed 10 uA, while the amplitude at 1 % THD
  (`thd_amp`, whose limit `scales_with: ib`) goes with the bias; THD(10 uA) goes as
  (10 uA/IB)^2: 0.04 % at 100 uA, 0.125 % at 60, 0.31 % at 40, 3.08 % at 13.5 uA (tt; 0.125 %
  x (60/13.5)^2 = 2.5 % by the square law). The two rows agree only for IB >= 33 uA, where the
  scaled thd_amp limit (30 uA x IB/100 uA) is at least the thd row's 10 uA.
- `tam_f0_tracking` (and `tam_ap2_phase_f0`, read at the predicted f0): the prediction
  gm R1/(R1 + rx) reads the measured f0 higher as rx grows: +2.1 % at 100 uA, +3.2 % at 60,
  +4.5 % at 40, +11.2 % at 13.5 uA (tt). Not analysed further; at 60 uA it has 5.8 % of its 10 %.
- `idd_filter` (limit 2 mA x IB/100 uA): a part of the supply that does not follow IB (about
  0.08 mA at ff, 125 C, 3.6 V: 1.740 mA at 100 uA, 0.745 mA at 40) eats the scaled limit's
  margin: 13 % at 100 uA, 10 % at 60, 7 % at 40; out under about 24 uA (0.273 mA against 0.270
  at 13.5 uA).
- `vm_thd_amp`: at the sf, -40 C, 3.0 V corners the X stage's headroom sets it at 100 uA (44 mV
  against 40) and less bias helps (125 mV at 60 uA); at 13.5 uA the input current (4 uA at
  40 mV) is a large part of the X stage's I0 (10 uA): 36.8 mV.

**The floor, 60 uA.** Sections at C = 100 pF and IB 40 .. 200 uA (and the two targets of the
issue), every row at the nine sign-off corners on the schematic: `filtertune generate X.yaml
--out X` with X.yaml a `filter:` of c_pf and ib_ua, then `filtertune check X --corners
tt,ff_125_3v6_cl_rn,sf_m40_3v0_cl_rn,sf_m40_3v0_ch_rn,fs_125_3v0_ch_rn,fs_125_3v6_ch_rn,fs_m40_3v6_cl_rn,ff_27_3v6_cl_rn,sf_125_3v6_ch_rl
--no-pll`, on the tree of 9c9954d (the 0.2 and 0.5 MHz sections as that tree's `generate
--f0 0.2e6,0.5e6` wrote them). The least margin is that of any row that passes, as a share of
its limit (of the half-span for a two-sided row):

| section | C pF | IB uA | rows that fail | least margin of a passing row |
|---|---|---|---|---|
| 100 pF, 200 uA | 100 | 200 | 24: tam/vm_hp_gain, tam/vm_lp_gain, tim_lp_gain, vm_thd, vm_thd_amp (the 3.0 V and cold corners; vm_hp_gain at tt too, -1.218 dB) | vm_lp_gain, fs_125_3v6_ch_rn, -0.962 dB (4 %) |
| 100 pF, 150 uA | 100 | 150 | 17: tam/vm_hp_gain, tam/vm_lp_gain, vm_thd, vm_thd_amp | vm_hp_gain, fs_125_3v6_ch_rn, -0.993 dB (1 %) |
| 100 pF, 100 uA | 100 | 100 | the six below | vm_thd_amp, sf_m40_3v0_ch_rn, 44.09 mV (10 %) |
| 100 pF, 80 uA | 100 | 80 | the six below | idd_filter, ff_125_3v6_cl_rn, 1.415 mA (12 %) |
| 100 pF, 70 uA | 100 | 70 | the six below | idd_filter, ff_125_3v6_cl_rn, 1.251 mA (11 %) |
| 100 pF, 60 uA | 100 | 60 | the six below | idd_filter, ff_125_3v6_cl_rn, 1.084 mA (10 %); vm_hp_gain, tt, -0.854 dB (15 %) |
| 100 pF, 55 uA | 100 | 55 | the six below | idd_filter, ff_125_3v6_cl_rn, 1.000 mA (9 %) |
| 100 pF, 50 uA | 100 | 50 | the six below | idd_filter, ff_125_3v6_cl_rn, 0.916 mA (8 %); vm_hp_gain, tt, -0.902 dB (10 %) |
| 100 pF, 40 uA | 100 | 40 | the six below | vm_hp_gain, tt, -0.978 dB (2 %) |
| 0.5 MHz of 9c9954d | 96.695 | 35.05 | the six below and vm_hp_gain at tt, -1.033 dB | tam_hp_gain, fs_m40_3v6_cl_rn, -0.985 dB (2 %) |
| 0.2 MHz of 9c9954d | 99.73 | 13.51 | 38: thd at every corner (3.02 .. 3.13 %), tam_hp_gain and vm_hp_gain at every corner, tam_f0_tracking at seven (+11.2 .. +13.3 %), tam_ap2_phase_f0 (-159.6 deg, fs_125_3v0_ch_rn), vm_thd_amp (36.8 mV, sf_m40_3v0_*), idd_filter (ff_125_3v6_cl_rn) | |

"The six": tam_hp_gain and vm_hp_gain at sf_m40_3v0_cl_rn, sf_m40_3v0_ch_rn and
fs_125_3v0_ch_rn (below). tam_hp_gain / vm_hp_gain at 100 pF, dB:

| IB uA | tt | ff_125_3v6_cl_rn | sf_m40_3v0_cl_rn | sf_m40_3v0_ch_rn | fs_125_3v0_ch_rn | fs_125_3v6_ch_rn | fs_m40_3v6_cl_rn | ff_27_3v6_cl_rn | sf_125_3v6_ch_rl |
|---|---|---|---|---|---|---|---|---|---|
| 200 | -0.852 / -1.218 | -0.578 / -1.256 | -3.924 / -4.076 | -3.932 / -4.084 | -2.118 / -2.748 | -0.752 / -1.313 | -0.738 / -0.717 | -0.535 / -0.944 | -0.618 / -1.395 |
| 150 | -0.747 / -0.961 | -0.622 / -0.974 | -2.495 / -2.565 | -2.494 / -2.567 | -1.337 / -1.702 | -0.749 / -0.993 | -0.712 / -0.641 | -0.488 / -0.768 | -0.645 / -1.023 |
| 100 | -0.694 / -0.821 | -0.613 / -0.820 | -1.372 / -1.389 | -1.374 / -1.391 | -1.055 / -1.179 | -0.713 / -0.827 | -0.727 / -0.607 | -0.472 / -0.664 | -0.657 / -0.880 |
| 80 | -0.712 / -0.815 | -0.613 / -0.779 | -1.166 / -1.162 | -1.170 / -1.167 | -1.021 / -1.109 | -0.711 / -0.803 | -0.756 / -0.617 | -0.499 / -0.663 | -0.670 / -0.857 |
| 60 | -0.774 / -0.854 | -0.635 / -0.767 | -1.094 / -1.070 | -1.099 / -1.076 | -1.052 / -1.110 | -0.748 / -0.815 | -0.813 / -0.653 | -0.555 / -0.694 | -0.695 / -0.843 |
| 50 | -0.833 / -0.902 | -0.674 / -0.790 | -1.114 / -1.080 | -1.121 / -1.087 | -1.106 / -1.150 | -0.799 / -0.851 | -0.859 / -0.689 | -0.601 / -0.727 | -0.723 / -0.856 |
| 40 | -0.920 / -0.978 | -0.740 / -0.842 | -1.180 / -1.136 | -1.187 / -1.143 | -1.196 / -1.225 | -0.876 / -0.915 | -0.936 / -0.755 | -0.672 / -0.787 | -0.780 / -0.900 |

At 60 uA every row that passes keeps at least 10 % of its limit, as much as the 100 pF
section at the design's 100 uA keeps (which the range accepted before issue 46), and the gain
rows at least 0.146 dB; under it the least margin shrinks (9 % at 55 uA, 8 % at 50, 2 % at 40),
and at 35 uA vm_hp_gain fails at tt. So the solver picks no bias under 60 uA, and the range's
floor is the hand f0 at 60 uA and 100 pF, 0.741 MHz.

**The 3.0 V corners: not in the solver's reach.** At sf_m40_3v0_cl_rn, sf_m40_3v0_ch_rn and
fs_125_3v0_ch_rn the TAM and VM HP gain rows fail for every bias at 100 pF: at the cold sf
corners the LP gain's error (V(X)/V(Y), the X stage's headroom: -0.87 dB at 100 uA, -0.50 dB at
60, the cause `x_headroom_cold` of the unmet list) and rx pull against each other, and the
best, about 60 uA, leaves -1.07 .. -1.10 dB; at 150 and 200 uA the X stage runs out of headroom (-2.5,
-3.9 dB). The default section (10 pF, 11 MHz) passes tam_hp_gain there only through its
peaking, and fails vm_hp_gain at both sf cold corners itself (-1.009, -1.205 dB, rows of the
unmet list). No choice of C and IB the solver has meets these rows below the default's f0; it
is the section's, and stated as the range in which planned sections meet the table (README,
Known open points; an item of the unmet list).

**Sections across the range**, as the solver of 462d79b plans them: `filtertune generate
configs/default.yaml --out T --f0 740930.3946872562,0.75e6,0.8e6,1e6,1.5e6,2e6,4e6,7e6,9e6,10e6,11e6`
(the first the floor itself, `repr` of `targets.tuning_range`'s low end), then `filtertune check
T/<name> --corners <the nine sign-off corners> --no-pll` each, on the tree of 462d79b (about 26 s
a section on 3 cores; the floor's: 96 ngspice runs, 105 435 points, 80 CPU s); the cross-checks
at tt agreed in every run. Every row not named passes at every corner:

| target | C pF | IB uA | rows that fail (schematic) | least margin of a passing row |
|---|---|---|---|---|
| 0.741 MHz (floor) | 100.0 | 60.0 | tam_hp_gain, vm_hp_gain at sf_m40_3v0_cl_rn, sf_m40_3v0_ch_rn, fs_125_3v0_ch_rn | idd_filter, ff_125_3v6_cl_rn, 1.084 mA (10 %) |
| 0.75 MHz | 99.988 | 60.94 | the same six | idd_filter, ff_125_3v6_cl_rn, 1.100 mA (10 %) |
| 0.8 MHz | 99.997 | 66.26 | the same six | idd_filter, ff_125_3v6_cl_rn, 1.189 mA (10 %) |
| 1 MHz | 99.993 | 88.8 | the same six | idd_filter, ff_125_3v6_cl_rn, 1.559 mA (12 %) |
| 1.5 MHz | 72.872 | 100 | the same six | vm_thd_amp, sf_m40_3v0_ch_rn, 44.09 mV (10 %) |
| 2 MHz | 54.654 | 100 | the same six | vm_thd_amp, sf_m40_3v0_cl_rn, 44.09 mV (10 %) |
| 4 MHz | 27.327 | 100 | tam_hp_gain at the two sf cold corners, vm_hp_gain at the three | tam_hp_gain, fs_125_3v0_ch_rn, -0.993 dB (1 %) |
| 7 MHz | 15.615 | 100 | as 4 MHz | vm_thd_amp, sf_m40_3v0_cl_rn, 44.00 mV (10 %) |
| 9 MHz | 12.145 | 100 | tam_hp_gain at sf_m40_3v0_ch_rn, vm_hp_gain at the two sf cold corners | vm_hp_gain, fs_125_3v0_ch_rn, -0.964 dB (4 %) |
| 10 MHz | 10.931 | 100 | as 9 MHz | vm_hp_gain, fs_125_3v0_ch_rn, -0.930 dB (7 %) |
| 11 MHz | 9.937 | 100 | vm_hp_gain at the two sf cold corners (as the default section) | tam_hp_gain, sf_m40_3v0_ch_rn, -0.964 dB (4 %) |

tam_hp_gain / vm_hp_gain, dB (failing figures in bold):

| target | tt | ff_125_3v6_cl_rn | sf_m40_3v0_cl_rn | sf_m40_3v0_ch_rn | fs_125_3v0_ch_rn | fs_125_3v6_ch_rn | fs_m40_3v6_cl_rn | ff_27_3v6_cl_rn | sf_125_3v6_ch_rl |
|---|---|---|---|---|---|---|---|---|---|
| 0.741 MHz | -0.774 / -0.854 | -0.635 / -0.767 | **-1.094** / **-1.070** | **-1.099** / **-1.076** | **-1.052** / **-1.110** | -0.748 / -0.815 | -0.813 / -0.653 | -0.555 / -0.694 | -0.695 / -0.843 |
| 0.75 MHz | -0.771 / -0.852 | -0.634 / -0.767 | **-1.095** / **-1.072** | **-1.100** / **-1.078** | **-1.050** / **-1.109** | -0.746 / -0.813 | -0.810 / -0.652 | -0.548 / -0.688 | -0.695 / -0.844 |
| 1 MHz | -0.700 / -0.813 | -0.614 / -0.798 | **-1.238** / **-1.243** | **-1.240** / **-1.246** | **-1.032** / **-1.135** | -0.706 / -0.808 | -0.742 / -0.612 | -0.482 / -0.658 | -0.663 / -0.863 |
| 2 MHz | -0.670 / -0.794 | -0.591 / -0.795 | **-1.374** / **-1.388** | **-1.373** / **-1.388** | **-1.035** / **-1.157** | -0.691 / -0.802 | -0.709 / -0.584 | -0.449 / -0.639 | -0.631 / -0.852 |
| 4 MHz | -0.627 / -0.751 | -0.541 / -0.746 | **-1.364** / **-1.376** | **-1.371** / **-1.384** | -0.993 / **-1.112** | -0.655 / -0.762 | -0.643 / -0.528 | -0.401 / -0.591 | -0.588 / -0.807 |
| 7 MHz | -0.498 / -0.668 | -0.420 / -0.660 | **-1.193** / **-1.313** | **-1.319** / **-1.352** | -0.892 / **-1.035** | -0.568 / -0.689 | -0.355 / -0.384 | -0.239 / -0.498 | -0.507 / -0.742 |
| 9 MHz | -0.352 / -0.601 | -0.301 / -0.595 | -0.895 / **-1.170** | **-1.162** / **-1.310** | -0.794 / -0.964 | -0.483 / -0.632 | -0.094 / -0.265 | -0.089 / -0.425 | -0.434 / -0.693 |
| 10 MHz | -0.293 / -0.566 | -0.250 / -0.561 | -0.783 / **-1.081** | **-1.088** / **-1.255** | -0.730 / -0.930 | -0.431 / -0.602 | 0.068 / -0.200 | 0.001 / -0.387 | -0.390 / -0.667 |
| 11 MHz | -0.202 / -0.530 | -0.181 / -0.527 | -0.595 / **-1.005** | -0.964 / **-1.202** | -0.680 / -0.888 | -0.371 / -0.572 | 0.181 / -0.132 | 0.072 / -0.348 | -0.342 / -0.640 |

The floor section's other rows nearest their limits, at the nine corners in the order above:
thd 0.122 .. 0.161 % (limit 1 %), thd_amp 26.4 .. 26.9 uA (limit 18 uA at 60 uA), idd_filter
0.782 .. 1.084 mA (limit 1.2 mA), vm_thd_amp 64.1 mV at fs_m40_3v6_cl_rn and 125.5 .. 200 mV
elsewhere (limit 40 mV), tam_f0_tracking +2.3 .. +4.2 % (10 %), tam_ap2_phase_f0 -173.5 ..
-175.9 deg (-160 .. -200).

So: over 0.741 .. 11 MHz every planned section meets every schematic row the check measures
without the PLL at tt, ff_125_3v6_cl_rn, fs_125_3v6_ch_rn, fs_m40_3v6_cl_rn, ff_27_3v6_cl_rn
and sf_125_3v6_ch_rl; at the three 3.0 V corners the TAM and VM HP gain rows fail as the table
shows (vm_hp_gain at the two sf cold corners at every target, as the default section's). Not
run for planned sections: the PLL's rows and the lock bias (one fixed loop, an item of the
unmet list; below about 1.37 MHz generate writes no PLL view at all, as the reference would
fall under the loop's 1 MHz), the layout sign-off and the post-layout rows. The gate runs the
floor section at tt, ff_125_3v6_cl_rn and sf_125_3v6_ch_rl, where its passing rows are
tightest (tests/test_targets.py; 48 ngspice runs, 56 871 points, 39 .. 45 CPU s with its tt
cross-checks and the LEF); the nine-corner runs above are not in the gate.

## Corners

f0 = gm/(2 pi C) with gm = (gm/Id) Id at a fixed bias current. gm/Id falls with temperature
(n kT/q in weak inversion, mobility in strong inversion) and with the slow FET corners; C moves
+-11 % with the MIM corner. The kit's FET corner names shift Vth against their names at
temperature extremes (device data: ss at 125 C has the lowest |Vth|), and sf / fs move NMOS and
PMOS apart, which the translinear X stage (NMOS against PMOS diodes) and the PMOS-mirror OTA
feel more than either does alone. So the corners are not chosen by name but by the sweep of
docs/corners.md (`filtertune corners`): the default section in every mode and the loop's blocks
at FET tt/ss/ff/sf/fs x -40/27/125 C x 3.0/3.3/3.6 V x MIM and resistor low/nom/high, with cheap
figures per point, at the design's bias and at the bias the loop would lock the slave at. The
sign-off set of spec/datasheet.yaml is the typical point and the points that are the worst of
at least one row (`corner_sweep.choose`), each with the Magic extraction style that moves those
rows the wrong way post-layout. What the sweep found (schematic; the sweep of 73505eb,
`filtertune corners --styles`, docs/corners.md):

- the highest f0 (ff, 125 C, 3.6 V, low MIM) sets the HP peaking, the AP flatness and the gains:
  hp_gain +0.99 dB at 100 uA and +1.18 dB at the lock bias (the slave runs lower, where the
  mirrors' cascodes lose Vds);
- sf at -40 C and 3.0 V gives the most negative f0 tracking (-7.1 % CM, -10.5 % TIM) and the
  lowest TAM/VM gains (vm_hp_gain -1.33 dB): the least headroom under the X stage's diodes;
- the tuning range read where the gain and flatness rows pass closes at some corners: at ff,
  27 C, 3.6 V the gains fail below 100 uA (f0_min 11.1 MHz against 3), at fs, 125 C, 3.0 V
  above it (f0_max 9.2 MHz against 10): the cascode bias (issue 16);
- the PLL's supply at its lock is highest at sf, 125 C, 3.6 V with low resistors (7.1 mA by the
  operating point at the lock bias): the loop locks the slave at 104 uA there.

The corners are composed from the kit's continuous model files (`kit.Corner.lib_text()`):
the kit's own `.lib` sections pair a FET corner only with nominal caps and resistors. The
active R1/R2 are MOS devices and follow the FET corner; the loop filter, the V-to-I and the
VCO's inverting-stage resistors are xhigh_po and follow the resistor corner.

## Supply current

From VDD at IB = 100 uA: IB itself 100, the PMOS bias reference (PREF) 100, I0 75, the two
cascode-gate diodes 25 each, the X outputs and mirrors 11 x Iq (XP: top reference, reflection,
reflected diode, ZP+, ZP-, ZP-(AP); XN: five) = 11 x 78 = 858, the OTA tail 100 and its two
output copies 2 x 100. Total 1.48 mA (hand); sim 1.485 mA tt, 1.476 mA ss_hot, 1.521 mA ff_cold (6142d1c).
Limit 2.0 mA.

## Linearity

At f0 the OTA input swing is |V(ZP+)| = Iin / |j omega C + gm| = Iin / (sqrt 2 gm): 10 uA gives
10 mV. The pair's transfer is tanh(v / (2 n Ut)) with n Ut = 1/(gm/Id) = 72 mV, x = 0.07,
HD3 = x^2/12 = 0.04 %; the class-AB X stage and the Z mirrors add the even-order terms of the
mirror mismatch (about the same). THD(10 uA) = 0.1 % (hand; sim 0.06 % tt). THD reaches 1 % at
x^2/12 = 0.01, x = 0.35, v = 50 mV, Iin = 50 uA (hand; sim 46 uA; the sim figures of this paragraph 6142d1c). Limits: THD at 10 uA at most
1 %, and the 1 % amplitude at least 30 uA.

VM (rows `vm_thd`, `vm_thd_amp`): the EXCCTA alone (R1 and R2 replaced by ideal 10 kOhm in a
scratch run) gives 0.05 % at 50 mV; the MOS resistors set the VM figure. In triode each device's
current has a Vds^2 term, of opposite signs for the NMOS and the PMOS; they cancel when
k_n (W/L)_n = k_p (W/L)_p. The ratio that cancels best over the three corners was measured at
P_RATIO = 3.5 (PMOS 3.5x the NMOS width: THD at 50 mV 0.34 / 0.09 / 0.59 % tt / ss_hot / ff_cold,
against 0.84 / 0.46 / 1.33 % at 2.5). The residue is a corner-dependent mismatch of the two
coefficients, delta = 10 .. 30 %, giving HD2 = delta V/(4 Vov): with Vov = 0.2 V at ff_cold (the
highest k'), 1 % is reached at V = 27 .. 80 mV, about 50 mV (hand). Limits: THD at 25 mV at most
1 % (hand 0.5 %), and the 1 % amplitude at least 40 mV (hand 50 mV). Measured figures: 6142d1c.

## Master-slave error

The master VCO is two AP sections in a loop: it oscillates where each section gives -90 deg,
the same point that defines the slave's f0 (AP -90 deg), so systematic tracking errors cancel and
what remains is (a) mismatch between master and slave and (b) large-signal gm compression in the
oscillating master.

(a) Mismatch (kit model: a random threshold shift per instance, sigma = 8.2 mV um / sqrt(WL)
for NMOS and 12 mV um / sqrt(WL) for PMOS; placement does not enter it, so common-centroid
layout guards against gradients but does not shrink this term). The relative current error of a
mirror device is sigma(Vth) x gm/Id, and f0 = alpha_P gamma' gm/(2 pi C) (Eq. 22) moves with the
ZP+ copy against its references (T, BT), with O+'s copy against the OTA load (gamma'), with gm
(pair, tail) and with the bias that master and slave share through the splitter. The cascoded
mirrors trade here against speed: at a given current the mismatch of a mirror in strong
inversion goes as 1/L, its pole as 1/L^2 (Sizing and f0 tracking). The split below is measured,
not estimated (6142d1c): one 30-sample Monte Carlo (seed 1) per group with that group's gate area four
times larger at the same W/L; the variance each removes, times 4/3, is its share.

| group | devices | sigma of the slave-master f0 error it carries |
|---|---|---|
| Z mirrors (ZP+ against T and BT) | 4/0.5 PMOS, 2.4/0.75 NMOS units | 0.80 % |
| bias: tail, I0 sources, splitter | bias_n 10/2 (20/2 since issue 16), x_src_p 40/1 units | 0.68 % |
| OTA mirrors (O+ against the load) | 4.5/0.75 PMOS units | 0.64 % |
| OTA pair | 60/1, ABBA | 0.42 % |
| all (sim, 30 samples) | | 1.33 %, mean 0.51 %: |mean| + 3 sigma = 4.5 % |

Each group at four times its area would bring the bound to 3.8 .. 4.3 %; the Z mirrors' area is
what the f0 tracking pays for (their L = 0.5 PMOS: with 10/1 units the bound was 3.5 % and the
tracking -8 % before layout; 6142d1c). Limit 5 %.

Seeds (be216c8). Before it sample k of seed S drew with ngspice seed S + k, so seeds 1
and 2 shared 29 of their 30 samples (the table above is seed 1 of that scheme). Sample k now
draws with S x 1000 + k (`mc.SEED_STRIDE`): seeds 1 .. 5 give sigma 0.93 / 1.42 / 1.31 / 1.40 /
1.30 % and bounds 2.83 / 4.35 / 4.00 / 4.23 / 4.31 %. A 30-sample sigma sits within -18 .. +28 %
of the true one (chi-square, 90 %), which is the spread seen; the gate reports seed 1.

How the Monte Carlo is run (issue 14, `mc.py`). The gate's Monte Carlo runs at every
sign-off corner at the control voltage the loop locked at, through the PLL's own V-to-I and
splitter (split_master units per master section, split_slave for the slave), with the two
master sections and the slave in one deck. The master ring's frequency goes as sqrt(f1 f2):
two first-order all-passes give -180 deg where atan(f/f1) + atan(f/f2) = 90 deg, i.e.
(f/f1)(f/f2) = 1. A sample that moves sqrt(f1 f2) by a factor m is pulled back to the
reference by the loop, which moves every splitter copy alike; the slave's f0 moves by its own
mismatch and by 1/m. With e0 the slave's error without mismatch at that VC (the AC figure of
slave_master_error, measured in the same deck), the sample's error is
e = (1 + e0) (fs / sqrt(f1 f2)) / (fs_0 / sqrt(f1_0 f2_0)) - 1, and the row bounds |mean| + 3
sigma of e: the slave's total error against the reference, not its mismatch alone. The table
above (the earlier 16/16 splitter at 100 uA, master one section) keeps its use as a split of the
random part by device group. Approximations: the ring's inverting stage and its lag are taken
as free of mismatch, and every copy's f0 as moving alike with its bias (d ln f0 / d ln IB is
the same for master and slave sections at equal bias within the splitter's 20/16).

(b) Large-signal: an OTA swing of 50 mV (limited by the VCO's amplitude control) compresses the
pair's effective gm by x^2/8 = 1.5 % (x = 0.35). Systematic slave-to-master error over corners:
1.5 % (hand). Limit +-3 %.

## PLL loop

Reference 11 MHz, no divider. Charge pump 20 uA, Kvco from the tuning curve: f0 ~ IB^0.7 around
IB = 100 uA gives 0.7 x 11 MHz / 100 uA = 77 kHz/uA, and the V-to-I converter's 0.5 mS gives
Kvco = 38 MHz/V. A second-order loop with R = 10 kOhm and C1 = 20 pF (zero at 800 kHz) has its
crossover near 1 MHz, a tenth of the reference, and about 60 deg of phase margin with C2 = C1/10.
Lock from a cold start is frequency acquisition across the tuning range at the charge pump's slew
(20 uA / 22 pF = 0.9 V/us) followed by about 4 / (2 pi 1 MHz) x 5 = 3 us of phase settling:
20 us (hand). Limit 50 us. Charge-pump mismatch: cascoded mirrors, 16 units, current error
8.2 mV um/sqrt(40) x gm/Id 5 = 0.6 % per device, about 1 % up/down (hand); limit 2 %, which keeps
the static phase offset below 2 % of the period. PLL supply: two VCO sections 2 x 1.4 mA, comparator,
PFD, CP and V-to-I 0.7 mA: 3.5 mA (hand); limit 5 mA.

As built (docs/pll_design.md): the measured Kvco was a third of the hand value, so the loop
filter is R = 12 kOhm, C1 = 80 pF, C2 = 8 pF and the reference 8 MHz (ss_hot inside the supply
row). With the cascoded sections the VCO's inverting-stage resistor is 12 kOhm (the ring's
start-up gain at ff_cold's lock bias, IB = 25 .. 37 uA: 3.5 and 5 kOhm left it hunting) and the
splitter 20/16 (the master runs slow by the inverting stage's lag). Measured (lock transients of 04402be, the slave's
f0 at the AP phase normalised at 100 kHz): tt lock 7.1 us,
slave -0.17 %; ss_hot 10.7 us, +2.84 %; ff_cold 12.3 us, -1.80 % (docs/pll_design.md,
"ff_cold locks", with the acquisition margins).

## Active resistors (TAM, TIM, VM)

R1 and R2 are an NMOS and a PMOS g5v0d10v5 in parallel, in triode between a signal node and VCM
(`active_r.py`). The PMOS is 3.5x wider (P_RATIO, chosen for the VM THD: Linearity above). Both
bodies sit at the VCM terminal (PMOS in its own n-well, NMOS in an isolated p-well over deep
n-well): with the bodies at the rails, VSB = VCM raised the NMOS threshold from 0.77 to about
1.3 V and left 0.13 .. 0.27 V of overdrive at 10 kOhm. The NMOS gate is at VCN = VCM + u, the
PMOS gate at VCP = VCM - u - 0.26 V (|Vtp| - Vtn at tt), so both overdrives move together;
VCN <= VDD and VCP >= 0 bound u by VCM - 0.26 V (1.24 V at ss_hot, 3.0 V). Hand model
1/R = k (W/L) (u - Vt), least-squares fitted per corner for R from 5 to 20 kOhm by
`active_r.fit` (a test holds the table to it within 1 %): tt 263.9 uA/V^2, 0.770 V; ss_hot
172.3 uA/V^2, 0.648 V; ff_cold 386.9 uA/V^2, 0.839 V. The NMOS is 1.3/1: at 10 kOhm the
overdrive is 0.29 V (tt), 0.45 V (ss_hot) and 0.20 V (ff_cold). The generator inverts the model
for the control voltages at each corner and refuses an R it cannot reach. Measured with those
controls (`tests/test_filter_benches.py`): 9.93, 9.98 and 9.91 kOhm at tt, ss_hot, ff_cold.
Measured figures: 6142d1c, the threshold with the bodies at the rails ecdaad7.

## Mode gains

Rows `*_lp_gain`, `*_hp_gain` (dB against H0 = 1, 1/R1, R2, R2/R1 of Eq. 5-17), `*_lp_f0`,
`*_hp_f0` (the -3 dB frequencies against gm/(2 pi C)), and the TAM/TIM/VM tracking and flatness.
Sim figures of this section: 6142d1c; post-layout figures as named.

- CM: LP is exact at DC (the loop forces I_XP to 0; O- copies O+): 0 dB (hand), sim +0.16 dB
  tt. HP: the closed loop's excess phase lifts |HP| above 1 between f0 and 10 f0: with the
  loop gain f0/f at an excess angle of 3 deg x f/f0, |1 + L| falls to 0.96 at 5 f0: +0.4 dB
  (hand); sim +0.62 dB tt, +0.81 dB ff_cold (post-layout +0.74 / +0.977 dB, be216c8).
- TAM: the input voltage sets V(XP) = 0.96 Vin (V(X)/V(Y), Sizing) and R1 sees it: LP -0.35 dB;
  HP also has rx = 0.5 kOhm in series with R1 (-0.4 dB) and the loop's peaking (+0.4 dB):
  -0.2 dB (hand); sim LP -0.13 dB, HP -0.15 dB (tt), -0.55 / -0.74 dB (ss_hot, the lowest gm).
  Above 10 f0 the capacitance of the X node (about 25 fF of junctions and gate overlap, in
  parallel with R1) lifts the HP current: that is why the HP gain is read from f0 to 10 f0.
- TIM: the cascoded Z copies' output resistance (several MOhm) is negligible across
  R2 = 10 kOhm: LP 0 dB, HP +0.4 dB (the loop's peaking) (hand); sim -0.10 / +0.40 dB tt.
- VM: the product of the two: LP -0.35, HP -0.2 dB (hand); sim -0.49 / -0.44 dB tt,
  -0.71 / -0.93 dB ss_hot.

Limits +-1 dB, the same as the AP flatness (+-1 dB about its mean): the gain a cascade of
sections may lose or gain per section before the next one's input range is at risk.

The -3 dB frequencies move with the gain error near f0: a first-order response falls by 4.34 dB
per neper of frequency at its corner, so 1 dB of gain error near f0 moves the -3 dB point by
1/4.34 neper (+26 / -21 %). The LP and HP rows therefore hold +-25 % about the predicted f0,
consistent with the +-1 dB gain rows; hand -4 % (the tracking term). Sim: LP +6.3 % and HP
+1.8 % tt (LP +8.4 % ff_cold, where the loop's peaking is largest).

TIM and VM take f0 from V(AP) = R2 I_AP, and R2 sees the AP node's capacitance: two cascoded
copies' drains and the R2 devices themselves, about 40 fF. At ff_cold (f0 16 MHz) the pole
R2 C = 1/(2 pi 10 kOhm 40 fF) = 400 MHz lags 2.3 deg at f0, -4 % of f0 on top of the CM term:
-8 % (hand). Limit +-15 % (the CM +-10 % plus that term with 25 % margin). TAM's prediction is
gm R1/(R1 + rx) (rx of XP from the operating point); its limit is the CM one, +-10 %.
Sim tracking: TAM -0.8 / -0.2 / -1.4 %, TIM -7.1 / -6.0 / -8.3 %, VM -3.5 / -2.2 / -4.9 %
(tt / ss_hot / ff_cold).
