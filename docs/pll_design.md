# Master-slave tuning PLL: design notes

Code: `filtertune/pll/design.py` (PLLDesign), `pll/vco.py`, `pll/top.py`, benches in
`pll/loop_bench.py`, tests in `tests/test_pll_loop.py`. Blocks (PFD, charge pump, loop filter,
comparator, V-to-I) are the measured ones of `pll/blocks.py`.

## Quadrature VCO

Two generated CM sections (`filter.netlist`, instantiated, never copied) in a ring:
IN1 -> S1 -> AP1 -> IN2 -> S2 -> AP2 -> OUT -> inverting stage -> IN1.

**Why one inversion.** The AP pin sinks the current that enters IN at DC (AP = -(sC-gm)/(sC+gm),
+1 at DC in the current-into-the-pin convention), so a direct AP -> IN connection inverts at DC
and gives -j at f0 (AP is -90 deg there). Two direct connections: +1 at DC (a latch) and
(-j)(-j) = -1 at f0. One inversion makes the loop -k at DC (stable DC point) and +k at f0: the
ring oscillates where each section is at -90 deg, the point that defines the slave's f0. The
two sections' capacitor voltages are 90 deg apart (quadrature).

**Inverting stage** (kit devices only): AP2's current i flows into an xhigh_po resistor R to
VCM (V(OUT) = VCM + iR; the AP pin stays within ~+-0.2 V of VCM, no bias current, no mirror
pole). An NMOS pair (gates OUT and VCM, tail 2 Ilim, Ilim = inv_bias x IB from the same bias
splitter, so the amplitude tracks the tuning current) sinks Ilim(1+tanh) from IN1 on the OUT
side, and a PMOS 1:1 mirror of the other side sources Ilim(1-tanh) into IN1. Small-signal gain
gm R > 1 starts the ring; the +-2 Ilim bound sets the amplitude.

**Trade-off measured (tt, IB = 100 uA, section f0 10.86 MHz):** the ring runs below the
section's f0 because of (a) R against the AP pin's capacitance (excess loop lag phi moves the
oscillation by about phi/2 in relative frequency, two AP slopes) and (b) gm compression of the
sections' OTAs at the ring's amplitude:

| R, Ilim | ring f | OTA swing (peak) | AP2 current (peak) |
|---|---|---|---|
| 2 kohm, IB/4 ; 3 kohm, IB/8 ; 2 kohm, IB/8 | no oscillation (gain < 1) | | |
| 3 kohm, IB/4 | 10.40 MHz (-4.2 %) | 47 .. 53 mV | 53 uA |
| 4 kohm, IB/4 | 10.18 MHz (-6.3 %) | 56 mV | 65 uA |
| 5 kohm, IB/4 | 10.02 MHz (-7.7 %) | 59 .. 71 mV | 71 uA |
| 8 kohm, IB/8 | 10.30 MHz (-5.2 %) | 28 .. 33 mV | 32 uA |

A first version (NMOS diode + mirror, clipping on one side only) ran at 8.73 MHz (-20 %) with
100 mV OTA swing: the amplitude limit is what keeps the master on the slave.
Chosen (session 1): R = 3.5 kohm, Ilim = IB/4 (gain margin for the hot corner, where 2 kohm did not start at
tt). The remaining systematic offset (master about 4-5 % slow at equal bias) is taken out by the
splitter: master copies 16 PMOS units, slave 15 (slave bias 6.25 % lower, about -4.4 % in f0
with f0 ~ IB^0.7). This is a trim of a known systematic term, not of mismatch; its residue over
corners is what `slave_master_error` measures.

## Loop

No divider; reference 8 MHz (not the 11 MHz of the hand analysis): at ss_hot the sections need
about 115 uA for 8 MHz but about 180 uA for 11 MHz, and the PLL's supply (two sections at
~1.5 mA per 100 uA of IB plus ~1 mA of loop) would exceed the 5 mA limit.

Measured Kvco (tt, VC 1.2 .. 1.5 V, bias block + VCO): 12.8 MHz/V (57 kHz/uA of IB), a third
of the hand value (38 MHz/V assumed a 0.5 mS V-to-I; the block's is about 0.22 mS there). With
the hand loop (R = 10 kohm, C1 = 20 pF) the crossover fell below the zero: the first closed-loop
run (tt) hunted with 0.9 V of VC ripple and never locked in 20 us. Re-sized for the measured
Kvco: Icp = 20 uA, R = 12 kohm puts the crossover near Icp R Kvco / 2pi = 0.5 MHz (1/16 of the
reference), C1 = 80 pF (zero at 0.17 MHz, omega_n = 1.75e6 /s, zeta = 0.87), C2 = 8 pF
(pole at 1.7 MHz). Acquisition: 20 uA into 88 pF to VC ~ 1.2 V is about 5 us; phase settling
4.6/(zeta omega_n) = 3 us. The VCO's bias comes from the V-to-I converter through a PMOS
splitter (`<sec>_bias`), which also biases the slave.

## The linear V-to-I's degeneration resistor (ff_cold failure, fixed; block replaced in issue 16)

Symptom (ff_cold, before the fix): the loop hunted around VC ~ 1.05 V, then at 10.13 us the bias
line of both sections and the limiter jumped from 1.05 V to 2.78 V, idd_pll went to 64-66 mA,
the ring swung rail to rail (OUT 0.2 .. 2.8 V), ran at ~4.7 MHz and the loop pushed VC to 2.1 V.
It was not the limiter: the event starts inside the V-to-I while VC is steady at 1.07 V.
Probed nodes (one transient step, 0.56 ns): the degeneration resistor's internal body nodes went
from 0.12 / 0.00 V to -6.95 / +4.51 V, its source node to -2.47 V, the PMOS diode node to -0.9 V;
the state then held for the rest of the run.

Cause: blocks.v2i draws its 2.5 kohm as a w = 1 um xhigh_po only l = 1.16 um long. The kit's
fit of that resistor, R = Rbody (1.1228 - 0.1228 sqrt(1 + (1.304 |V| Efac)^2)) with
Efac ~ 0.65/leff, goes negative for |V| > 10.7 V across the body at that length. Together with
the 80 ohm heads this allows a spurious (non-physical) self-consistent solution with ~60 mA
through the resistor, and the transient solver fell into it at a charge-pump edge. The
V-to-I alone, started from that state with an ideal PR, recovers within ~10 ns; inside the
PLL it stays.

Fix (top.py, `v2i_subckt`): the same 2.5 kohm drawn 4 um wide, l = 4.85 um (Efac 0.20/um, negative-R
branch beyond 35 V). DC transfer at ff_cold is unchanged within 0.1 % for VC <= 1.4 V and within
5 % at VC = 3.6 V (the old short resistor's voltage coefficient).
Note: the VCO's inverting-stage resistor (3.5 kohm, w = 1, l = 1.64 um) has the same model
branch at about 15 V; it was not seen to trigger and was left as is (it sets the ring's lag).
Note: that V-to-I could reach ~680 uA at VC = 3.6 V (ff_cold), more than the sections' 400 uA
range. Since issue 16 it is replaced by the constant-gm V-to-I (below), whose output is clamped;
`tests/test_pll_loop.py` holds every xhigh_po of the PLL to a negative-resistance branch past
30 V across it.

## Measurements

See the report of the session that built this (figures change with the design; rerun
`loop_bench.measure`). The lock transient runs until VC has settled (under 10 mV of ripple and
3 mV of drift over a microsecond, twice running) and 2 us more, at most 30 us (issue 14: the
nine sign-off corners settled by 15 us; the runs took a third less). Lock time = end of the
last VCO period outside +-1 % of the reference period (spec gate lock_band); slave error = AC of the slave at the locked VC (averaged over the last 2 us) against the
reference; idd_pll = mean VDD current over the last 2 us (the slave runs from VDDS, its bias copy
is in VDD); cp_mismatch = worst |I_UP - I_DN| / mean over OUT 0.8 V .. VDD - 0.8 V
(`pll/benches.charge_pump`).

## Session 3: the cascoded sections

The sections were redesigned (cascoded mirrors, like-with-like X stage; docs/hand_analysis.md).
Their AP gain is 1.0 instead of the old 1.1 (the old mirrors gained 4 .. 8 % from channel-length
modulation), which took the ring's margin at low bias: open loop at ff_cold, VC = 1.05 V
(IB = 37 uA, 8 MHz), the OTA swing was 6 mV with R = 3.5 kohm and 35 mV with R = 5 kohm
(`loop_bench.vco_tuning`, 6 us). R = 5 kohm lags more (the ring runs 3.6 % slower), so the slave's
share of the splitter went from 15 to 14 units of 16.

Lock transient, measured (20 us, Gear, 160 steps per reference period): tt lock 11.2 us,
slave -1.2 %, PLL supply 2.6 mA; ss_hot 10.4 us, +0.8 %, 4.3 mA. ff_cold does not lock: VC
rises to about 1.0 V, the ring starts at 4 .. 8 MHz, and the loop then hunts there with
0.3 .. 0.4 V of ripple. The PFD trace (4.5 .. 5.2 us) shows DN set and UP reset without a clean
FB edge while the ring runs at half the reference: at the bottom of the V-to-I the ring's
amplitude at OUT is 0.1 .. 0.3 V, its waveform has flat steps at the reference edges (each
charge-pump pulse puts 20 uA x 12 kohm = 0.24 V on VC through the loop filter's R), and VC
ripples by 0.3 .. 0.4 V.
Tried without success: R = 4.2 / 5 kohm; Ilim = 3/8, 1/2 IB; C2 = 20 pF; Icp = 10 uA; a Schmitt
trigger in the comparator (it also broke tt); f_ref = 9 MHz (ff_cold still hunted). Left open
(a regression of this session, held as a known failure in tests/test_filter_benches.py): the remedies are a V-to-I that does not start at the loop's lock point (an offset or
a lower Kvco at the bottom), or a lock point higher in the range (which the 5 mA supply row
limits at ss_hot).

The trapezoidal integrator also produced a numerical state at ff_cold: at an FB edge FB and DN
alternated in sign every step and VC walked from 0.9 V to 5.3 V in 3 ns. The lock bench now runs
Gear (`.options method=gear`), about 40 % slower, which keeps that state out; the slave is no
longer in the lock transient (its f0 is the AC bench at the locked VC), which saves a third.

## Session 4: ff_cold locks (R = 12 kohm, splitter 20/16)

What held ff_cold: the lock trace (20 us, R = 6 kohm in the loop filter) shows clean FB edges,
but the ring nearly stops between them: OUT moves by 0.1 .. 0.3 V, with whole periods of a few
mV, so FB comes at 4 .. 5 MHz against the 8 MHz reference while VC sits at 1.0 V. The PFD, charge
pump and loop filter alone at ff_cold (ideal REF 8 MHz, FB 5 / 7 / 9 MHz from VC = 1.0 V, 4 us)
pull VC to 1.73 / 1.63 / 0.45 V: they work; the ring's start-up margin at the bottom of its bias
range (IB about 25 .. 37 uA) is what is missing. Its small-signal loop gain is gm R of the
limiter pair (weak inversion, gm about Ilim/(n Vt)) times |AP|^2 = 1: R sets it.

Open loop at ff_cold (`vco_tuning`, VC = 0.98 / 1.03 / 1.1 V, IB 24 / 33 / 47 uA), OTA swing:
R = 5 kohm 4.5 / 31 / 42 mV; 7.5 kohm 33 / 40 / 46 mV; Ilim = IB/2 raises the swing but
compresses the sections and drops f (5.8 instead of 7.3 MHz at 1.03 V), so Ilim stays IB/4.
Loop-filter R alone (5, 6, 8 kohm with the 5 kohm ring) did not lock ff_cold.

Lock transients at ff_cold (20 us, Gear), ring R and splitter master/slave:
| ring R | split | loop filter | ff_cold |
|---|---|---|---|
| 7.5 k | 32/27 | nominal | hunts, VC 1.02 V |
| 10 k | 32/26 | nominal | locks 9.8 us |
| 10 k | 21/17 | nominal / R 6 k / C2 20 p / Icp 10 uA | hunts / locks 16.8 us / hunts / hunts |
| 10 k | 32/26 | R 6 k / R 8 k | hunts / hunts |
| 10 k | 16/13 | nominal | locks 10.8 us |
| 12 k | 20/16 | nominal / C2 12 p / R 11 k / R 10 k | locks 12.3 / 12.9 / 17.4 us / hunts |
| 12 k | 29/23 | nominal / C2 12 p / R 11 k / R 13 k | locks 15.1 us / hunts / hunts / hunts |
| 15 k | 21/17, 19/15 | nominal | locks 12.9, 12.1 us |

Chosen: R = 12 kohm, splitter 20/16 (the ring lags more with R, so the master runs at a higher
bias than the slave for the same f0). Measured: tt lock 7.1 us, slave -0.17 %, 2.88 mA;
ss_hot 10.7 us, +2.84 %, 4.83 mA; ff_cold 12.3 us, -1.80 %, 1.92 mA. Left open: the acquisition at
ff_cold is marginal (of the neighbouring loops above, about half hunt), the slave error spreads
4.6 % over the corners against +-3 % (ss_hot sits 0.16 % inside), and ss_hot's supply is
4.83 mA against 5 mA.

## Issue 16: a V-to-I on a constant-gm reference (built, measured, not in the PLL)

Why the lock bias cannot stay at 100 uA: the slave locks where its gm equals 2 pi C f (the
reference's share), and at a fixed current the OTA pair's gm moves with mu(T) and the FET corner
(untuned f0 at IB = 100 uA: 7.46 .. 15.50 MHz over the nine sign-off corners, schematic, after the
issue 16 cascode bias). Whatever biases the section, the tail current at lock stays 39 .. 112 uA;
what a constant-gm reference can hold near its design value is the *control* the loop has to
supply, not the current.

Built (not in the tree; sized here so it can be rebuilt): a beta multiplier sets the unit I_c:
M1 15/1 nf 2 (a quarter of an OTA input device), M2 60/1 nf 8 on a 7.6 kohm xhigh_po (w = 4),
NMOS cascodes 20/0.5 and 80/0.5 on VCN (an I_c copy into a 0.42/4 diode), PMOS mirror 20/2 with
20/0.5 cascodes on VCP (an I_c copy into a 2/8 diode), start-up SU (pull-up 0.42/20, killed by a
20/1 on the M1 gate) pulling PG and VCP down and VCN up through 0.42/2 devices; the output is a floor of FLOOR x I_c (M1 copies) plus the
VC side of an NMOS pair 40/1 nf 4 (VC against VR, an I_c copy into a 0.8/1 diode, about
1.25 V; tail SPAN x I_c; 1.5 kohm degeneration each side), FLOOR + SPAN = 19.
Measured (DC sweeps at the nine sign-off corners): I_c 5.9 .. 13.7 uA (tt 7.8); the output at
VC = VCM moves 2.1 .. 4.2 % from 3.0 to 3.6 V (tt, fs/125 C, sf/-40 C); window (10 .. 90 % of
the span, FLOOR 3) from 0.88 .. 1.10 V to 1.46 .. 2.01 V. Start-up: after a 0.1 us and a 10 us
supply ramp the floor settles to the same value at every corner (0.24 % from the DC floor at
sf/-40 C/3.0 V, where the bench compared them); without its start-up the cell stays at zero
there, and a start-up on PG alone left it off there too (each cascode's gate is biased by the
cell's own current). The gate's lock biases over the window's centre (FLOOR 3, VC = VCM):
0.70 .. 1.22 over the corners, the MIM corner (+-10 % of C) most of it; the same lock biases
over 100 uA: 0.39 .. 1.12. The untuned f0 (the slave's AP f0 at the V-to-I's output at VC = VCM, read
off the AC sweeps of the nine corners): 7.04 .. 9.93 MHz (x1.41), against 7.46 .. 15.50 MHz (x2.08)
at a fixed 100 uA; the four low-MIM corners give 8.96 .. 9.93 MHz, the four high-MIM ones
7.04 .. 7.46: what is left is 1/C, as f0 = gm/(2 pi C) with gm = k/R predicts.

Lock transients (tt, ff_125_3v6_cl_rn, fs_125_3v0_ch_rn, fs_m40_3v6_cl_rn, sf_m40_3v0_cl_rn,
ff_27_3v6_cl_rn; the sections then had the OTA sinks that copy the pair's current, since dropped): with the window around VCM, tt 10.5 us, ff_125 11.3 us, fs_125_3v0 14.0 us,
fs_m40_3v6 hunting at 30 us (VC 1.45 V, ripple 0.34 V). With the window at 0.9 .. 1.9 V: tt
8.3 .. 8.8 us, ff_125 7.2 .. 9.4 us, fs_125_3v0 15.2 us, ff_27 10.4 us, sf_m40_cl 21.7 us, and
fs_m40_3v6 never: with a floor of 3, 5 or 6 I_c the ring runs from the start (4.7 .. 7.4 MHz
against 8 MHz) and VC is pulled down to 0 .. 0.5 V. The trace shows DN set with no rising FB
edge at the 1.8 V level (DN up 0.3 ns before FB falls, FB high since the last REF-FB pair),
while the PFD alone at that corner with clean 8 / 6.5 MHz squares sets DN only on FB's rising
edges. A comparator with 23 .. 52 mV of hysteresis (a small sink switched onto either side of
its first stage by the output) did not change it: same corner, same floor, VC 0.06 V, the ring at
6.46 MHz after 30 us; ff_27_3v6_cl_rn locked with it in 7.9 us. Probing the PFD's FB flip-flop in
the loop (3.3 us at that corner, hysteresis in, the bench's 160 steps per reference period):
4 of 19 DN pulses come without a rising FB edge, each the same way: with FB high and steady
since the last REF-FB pair and the clear released, the flip-flop's four internal nodes and Q
flip within one 1 ns solver step, 0.4 ns before FB falls. The same 3.3 us at a 0.1 ns step: no
such pulse, VC 0.53 V at the end and rising (0.06 V at 160 steps). The whole lock at 400 steps
per reference period: locked in 8.3 us (7.8 us with the hysteresis), VC 1.125 V, ripple 3.4 mV,
idd_pll 1.9 mA. So the failure is the lock bench's: at 160 steps per period the solver steps
the PFD's bistable flip-flop across (issue 15 saw a phase slip at 160 steps that 400 did not
show, at ff/-40 C/3.0 V). The gate's lock runs at 160 steps with its cross-check at 320; at 400
the nine lock transients would cost about 2.5 times their time, which the 60-minute budget on 2
cores does not hold today (issue 17, item 4: a step fine enough that a slip is not the step's).
The landed V-to-I never shows the state at 160 steps: it leaves the ring unbiased below
VC ~ 0.7 V, so the loop slews up on UP pulses alone before the ring starts. With VC held near 0 the lock
bench also fell into a numerical state (VC 4.3 V in 1 ns with DN on), as session 3 saw at
ff_cold.

So the floored V-to-I waits for a lock bench whose step is not what decides the lock (issue
17); with it, the study's V-to-I is to be re-run at the nine corners and put in the PLL.
