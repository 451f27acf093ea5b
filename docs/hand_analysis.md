# Hand analysis of the EXCCTA first-order universal filter on SKY130A (3.3 V)

Every limit of `spec/datasheet.yaml` follows from a section below (its `derivation` key names
the section). Device numbers are those measured on the kit's models in `docs/device_data.md`
(regenerate with `python3 -m filtertune.devchar`). Paper = ../shared/references/000_b6dbb8af13a7e8e2.txt;
equations are cited by its numbers. Simulated figures quoted for comparison come from
`filtertune check build/default` (short benches), and are marked "sim".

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

Supply 3.3 V (3.0 .. 3.6 V), all devices g5v0d10v5 (Vth: NMOS 0.77 V, PMOS 1.03 V at tt, L = 1).

**OTA.** gm of the OTA = gm of one input device at half the tail (the two outputs are the
difference of the pair currents, copied 1:1). IB = 100 uA and ota_tail = 1 give 50 uA per side.
The pair is 60/1 (nf = 6): 50 uA / 60 = 0.83 uA/sq, where gm/Id = 13.8 /V (device data, nfet tt L = 1,
between 0.3 and 1 uA/sq), so gm = 0.69 mS and f0 = 0.69 mS / (2 pi 10 pF) = 11.0 MHz
(sim: gm 0.72 mS from the operating point, f0 predicted 11.5 MHz). L = 1 um keeps gm/gds = 250 so
the pair's drain-voltage difference does not unbalance gm; the reference case of the brief
(10 pF, gm 1 mS, 15.9 MHz) needs IB = 200 uA with this pair.

**X stage (translinear, class AB).** Y drives an NMOS follower (MFN, source B = Y - Vgs,n) and a
PMOS follower (MFP, source A = Y + Vsg,p), each biased with x_bias * IB. A drives the NMOS output
device and B the PMOS output device of each X terminal, so the loop
Vgs(MFN) + Vsg(MFP) = Vgs(MO_N) + Vsg(MO_P) sets the quiescent current Iq and forces V(X) = V(Y).
The output NMOS has its source at X (Vsb = 1.65 V) while MFN has its source at B (Vsb = 0.5 V); the
body effect raises its Vth by about 0.2 V. Two measures return the loop: the PMOS output and the
PMOS follower sit in their own n-wells with body = source (no body effect on the PMOS side), and the
NMOS output is 8x the follower width (80/0.5 against 10/0.5), which at moderate inversion buys back
about 0.15 V. Result (sim, tt): Iq = 62 uA for 100 uA of follower bias. Headroom at 3.0 V: node A =
1.5 + 1.1 = 2.6 V leaves 0.4 V across the PMOS bias source (Vdsat 0.25 V), node B = 0.45 V above VSS.

**Z mirrors.** Each X terminal has a PMOS diode on its top current, an NMOS diode on its bottom
current, and a reflected reference of each, so a Z copy sinks (ZP+, ZN+) or sources (ZP-, ZN-)
I_X. Units are 5/1 (PMOS) and 2/1 (NMOS), four units per reference: at Iq = 60 uA the PMOS diode
runs at 3 uA/sq (gm/Id = 5, Vsg = 1.3 V) and the NMOS at 7.5 uA/sq.

## Mirror gain and f0 tracking

Mirror gain error = dVds / VA between copy and diode. The diodes sit at Vds = 1.0 .. 1.1 V, the
Z outputs at VCM = 1.65 V: dVds = 0.6 V. With VA = 10 V (PMOS, L = 1) and 19 V (NMOS, L = 1),
the copies are 6 % and 3 % high. The reflected references add another 0.3 .. 0.5 V. alpha_P and
gamma' are each about 1.04, so by Eq. 22 f0 is about 8 % above gm/(2 pi C). Against that, every
mirror node is a pole: a PMOS diode node carries 5 devices of 20 um^2 at 1.8 fF/um^2 (180 fF with
junctions 220 fF) and gm = 5 x 60 uA = 0.3 mS, so fp = 0.3 mS / (2 pi 220 fF) = 220 MHz. The loop
XP -> ZP+ -> C -> OTA -> O+ holds four such poles (X mirror, OTA load diode, its reflection, the
output node); each lags by f0/fp = 11/220 rad = 2.9 deg at f0, 0.2 rad in all. An excess loop
lag phi moves the AP -90 deg point down by about phi/(2 x 0.57 deg per %) at first order, here
-10 %. Net: +8 % - 10 % = -2 %, and -4 % with the junction capacitance of the Z outputs on the
capacitor node (0.2 pF, 2 % of C) (hand); sim -6 % at tt, -7 % at ss_hot, -6 % at ff_cold.

Limit f0_tracking: +-10 %, from the two terms above with 50 % margin on the pole term.

Over the bias range the pole term grows: f0 rises as gm (close to linear in IB at low current)
while the mirror poles rise as the square root of Iq in strong inversion, so at IB = 400 uA
f0/fp is about 2x the nominal ratio, about -24 % from the poles plus +8 % from the gains = -16 %
(hand, `f0_tracking_sweep`); sim -17 % tt, -22 % ss_hot. Limit +-25 %.

AP phase at the predicted f0: -90 deg minus the tracking error expressed in phase
(d phi = 2 arctan(f/f0) slope: 1 % of f0 = 0.57 deg), so -6 % is about -93.5 deg. Limit
-90 +- 10 deg. The second-order AP doubles it: -180 +- 20 deg.

## AP flatness

|AP| at low frequency is the LP path gain (alpha_N of ZN+, gamma' of O-), at high frequency the HP
path gain (alpha_P of ZPMA); their mirror gains differ by up to 3 % (0.25 dB). Near f0 the LP path
carries two more poles than the HP path (O- reflection, XN stage), so the two vectors do not
cancel exactly: with an excess lag of 2 x 2.9 deg = 0.1 rad at f0, growing to 0.3 rad at 3 f0, the
|AP| bump is 20 log10(1 + 0.3 x 0.3 ...) ~ +0.8 dB at 2 .. 3 f0, plus the 0.25 dB gain step: about
1 dB peak-to-peak (hand). Sim: 1.5 dB tt, 1.9 dB ff_cold (highest f0 against the same poles).
Limit: 2 dB peak-to-peak over 0.1 .. 10 f0 (+-1 dB), the flatness a phase equaliser or the PLL's
VCO needs for its amplitude to stay within its limiter's range.

## Tuning range

At IB = 10 uA (bottom of the supported range: below it the X stage's Iq falls under 6 uA and
its poles approach f0): 5 uA per side, 0.08 uA/sq, weak inversion, gm/Id = 18.7 /V (tt), gm = 94 uS,
f0 = 1.5 MHz (hand; sim 1.6 MHz). At IB = 400 uA (top: above it the PMOS bias source at node A
leaves saturation at 3.0 V): 200 uA per side, 3.3 uA/sq, gm/Id = 8.0, gm = 1.6 mS, 25 MHz, less
16 % tracking = 21 MHz (hand; sim 20.7 MHz at tt, 12.4 MHz at ss_hot where gm/Id = 6.3 and C is 12 %
high). Limits: the lowest f0 at most 3 MHz and the highest at least 10 MHz at every corner, so the
PLL can pull the default section (11 MHz) onto its reference wherever the corner puts it.

## Corners

f0 = gm/(2 pi C) with gm = (gm/Id) Id at a fixed bias current. gm/Id falls with temperature
(n kT/q in weak inversion, mobility in strong inversion) and with the ss FET corner; C moves
+-11 % with the MIM corner. The kit's FET corner names shift Vth against their names at
temperature extremes (device data: ss at 125 C has the lowest |Vth|), so the corners are chosen by
what they do to gm and C, not by name:

- ss_hot: ss FETs, high MIM, 125 C, 3.0 V: lowest gm/Id and k', largest C, least headroom:
  lowest f0 (sim 7.2 MHz at IB = 100 uA).
- ff_cold: ff FETs, low MIM, -40 C, 3.6 V: highest gm/Id, smallest C: highest f0 (sim 15.6 MHz),
  and the highest f0 against the same parasitic poles, so the worst AP flatness.

The two corners are composed from the kit's continuous model files (`kit.Corner.lib_text()`);
the kit's own `.lib` sections pair a FET corner only with nominal caps.

## Supply current

From VDD at IB = 100 uA: IB itself 100, PMOS bias reference 100, follower sources 2 x 100,
X outputs and mirrors 11 x Iq (XP: top diode, reflection, reflected diode, ZP+, ZP-, ZP-(AP);
XN: five) = 11 x 62 = 680, OTA tail 100 plus reflections 100 and four output copies 200.
Total 1.48 mA (hand); sim 1.40 mA tt, 1.52 mA ss_hot. Limit 2.0 mA.

## Linearity

At f0 the OTA input swing is |V(ZP+)| = Iin / |j omega C + gm| = Iin / (sqrt 2 gm): 10 uA gives
9.8 mV. The pair's transfer is tanh(v / (2 n Ut)) with n Ut = 1/(gm/Id) = 72 mV, x = 0.068,
HD3 = x^2/12 = 0.04 %; the class-AB X stage and the Z mirrors add the even-order terms of the
mirror mismatch (about the same). THD(10 uA) = 0.1 % (hand; sim 0.09 % tt). THD reaches 1 % at
x^2/12 = 0.01, x = 0.35, v = 50 mV, Iin = 50 uA (hand). Limits: THD at 10 uA at most 1 %, and
the 1 % amplitude at least 30 uA.

## Master-slave error

The master VCO is two AP sections in a loop: it oscillates where each section gives -90 deg,
the same point that defines the slave's f0 (AP -90 deg), so systematic tracking errors cancel and
what remains is (a) mismatch between master and slave and (b) large-signal gm compression in the
oscillating master.

(a) Mismatch (kit model: a random threshold shift per instance, sigma = 8.2 mV um / sqrt(WL)
for NMOS and 12 mV um / sqrt(WL) for PMOS; placement does not enter it, so common-centroid
layout guards against gradients but does not shrink this term). The relative current error of a
mirror device is sigma(Vth) x gm/Id. Per section, as first sized (bias units 5/1 and 10/1):

| contributor | devices | sigma(Vth) | gm/Id | effect on f0 |
|---|---|---|---|---|
| tail mirror (reference, copy), NMOS 4 x 5/1 | 2 | 1.8 mV | 5.5 | 1.4 % of Itail, 1.0 % of gm |
| X-stage and A-node bias, NMOS/PMOS 4 x 5/1, 4 x 10/1 | 4 | 1.8 / 1.9 mV | 5.5 | 0.7 % (through Iq and alpha) |
| OTA pair, 60/1 | 2 | 1.1 mV | 13.8 | 0.5 % of gm |
| ZP+ and OTA output mirrors, 4 x 5/1 PMOS, 4 x 2/1 NMOS | 4 | 2.7 / 2.9 mV | 5 | 0.9 % (alpha_P gamma') |
| MIM, 6 plates of 28.7 um | 6 | - | - | 0.01 % |

sigma per section = 1.7 %, master against slave sqrt 2 x 1.7 = 2.4 %, 3 sigma 7 %: the bias mirrors
dominate. They are not in the signal path, so they take the area: bias units 10/2 and 20/2 (4x
the gate area at the same W/L and headroom) halve their terms (tail 0.5 %, X bias 0.35 %), and
the master/slave bias splitter uses 16 units per copy (0.4 %). Then sigma per section =
sqrt(0.5^2 + 0.35^2 + 0.5^2 + 0.9^2) = 1.2 %, master against slave sqrt 2 x 1.2 = 1.7 %, with the
splitter's two copies 1.8 %: |mean| + 3 sigma = 5.4 % (hand). This is an upper estimate: it takes
gm/Id of every mirror at 5, while the op-point values of the diode-connected units are 3.5 .. 4.
Limit 5 %. Sim (30 samples, seed 1): sigma 1.19 %, |mean| + 3 sigma 3.8 %; with the first bias
sizes it was sigma 1.86 %, 5.9 %.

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

## Active resistors (TAM, TIM, VM)

R1 and R2 are an NMOS and a PMOS g5v0d10v5 in parallel, in triode between a signal node and VCM
(`active_r.py`). The PMOS is 2.5x wider (k'n/k'p = 104/44, device data) so the Vds^2 terms of the
two cancel to first order. Both bodies sit at the VCM terminal (PMOS in its own n-well, NMOS in an
isolated p-well over deep n-well): with the bodies at the rails, VSB = VCM raised the NMOS
threshold from 0.77 to about 1.3 V and left 0.13 .. 0.27 V of overdrive at 10 kOhm. The NMOS gate
is at VCN = VCM + u, the PMOS gate at VCP = VCM - u - 0.26 V (|Vtp| - Vtn at tt), so both
overdrives move together; VCN <= VDD and VCP >= 0 bound u by VCM - 0.26 V (1.24 V at ss_hot,
3.0 V). Hand model 1/R = k (W/L) (u - Vt), least-squares fitted per corner for R from 5 to
20 kOhm (fit error under 0.5 %): tt 221 uA/V^2, 0.773 V; ss_hot 142.6 uA/V^2, 0.655 V; ff_cold
327 uA/V^2, 0.839 V. The NMOS is 1.3/1: at 10 kOhm the overdrive is 0.35 V (tt), 0.54 V (ss_hot,
close to the headroom bound) and 0.24 V (ff_cold). The generator inverts the model for the
control voltages at each corner and refuses an R it cannot reach. Measured with those controls
(`tests/test_filter_benches.py`): 9.98, 10.07 and 9.95 kOhm at tt, ss_hot, ff_cold.

Gain errors that remain, measured (`filtertune check`, table in the datasheet):

- TIM: the Z copies' output resistance (PMOS VA 10 V, NMOS 19 V at Iq = 60 uA: about 110 kOhm
  together) sits across R2: -8 % (hand); LP gain -9 % (tt), -12 % (ss_hot), -9 % (ff_cold); HP
  gain -1.5 / -6.7 / +3.3 %, where the HP copy's own +7 % mirror gain error (CM) offsets it.
  With the bodies at the rails it was -18 / -28 / -32 %.
- VM THD at 50 mV input: 0.37 % (tt), 1.7 % (ss_hot), 0.38 % (ff_cold); with the bodies at the
  rails it was 1.1 / 2.1 / 5.0 %.
- TAM: rx of the class-AB X output, 1/(gm_n + gm_p) = 0.54 kOhm (tt) and 0.66 kOhm (ss_hot) at the
  operating point, in series with R1, explains -5 .. -6 %. The rest (gain -12 % tt, -27 % ss_hot,
  -6 % ff_cold) comes from the voltage input: Y, and so XP and XN, follow Vin, and the OTA's
  uncascoded outputs (O+ at XP, O- at XN) turn that swing into error currents through their
  output resistance, lowest at 125 C. The AC bench includes the rx factor in the predicted f0 of
  TAM and VM (tracking -3 .. -4 % for TAM).

These are not yet in the specification table: a gain row within +-10 % needs cascoded Z copies
and OTA outputs, which a PMOS at Vsg = 1.3 V leaves no room for at 3.0 V (VDD - Vsg - 2 Vdsat is
below VCM), so the copies would have to run at lower current density (wider, slower).

As built (docs/pll_design.md): the measured Kvco is 12.8 MHz/V, a third of the 38 MHz/V above
(the V-to-I's transconductance at its operating point is lower than assumed), so the loop filter
was resized to R = 12 kOhm, C1 = 80 pF, C2 = 8 pF to keep the crossover above the zero, and the
reference is 8 MHz so that ss_hot stays inside the supply-current row. Measured at tt/ss_hot:
lock 9.3/11.2 us, slave-to-master error +0.6/+2.6 %, PLL supply 2.4/4.6 mA; ff_cold does not
lock yet (issue 5 open).
