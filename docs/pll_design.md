# Master-slave tuning PLL: design notes

Code: `filtertune/pll/design.py` (PLLDesign), `pll/vco.py`, `pll/top.py`, benches in
`pll/loop_bench.py`, tests in `tests/test_pll_loop.py`. Blocks (PFD, charge pump, loop filter,
comparator, V-to-I) are the measured ones of `pll/blocks.py`. Each measured figure below names
the commit that recorded it (its design, its corners); where no command is named, none was
recorded.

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

**Trade-off measured (tt, IB = 100 uA, section f0 10.86 MHz; d17c66c, the sections before
their cascoded redesign):** the ring runs below the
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
100 mV OTA swing (d17c66c): the amplitude limit is what keeps the master on the slave.
Chosen first: R = 3.5 kohm, Ilim = IB/4 (gain margin for the hot corner, where 2 kohm did not start at
tt). The remaining systematic offset (master about 4-5 % slow at equal bias) is taken out by the
splitter: master copies 16 PMOS units, slave 15 (slave bias 6.25 % lower, about -4.4 % in f0
with f0 ~ IB^0.7). This is a trim of a known systematic term, not of mismatch; its residue over
corners is what `slave_master_error` measures.

## Loop

No divider; reference 8 MHz (not the 11 MHz of the hand analysis): at ss_hot the sections need
about 115 uA for 8 MHz but about 180 uA for 11 MHz (d17c66c), and the PLL's supply (two sections at
~1.5 mA per 100 uA of IB plus ~1 mA of loop) would exceed the 5 mA limit.

Measured Kvco (d17c66c; tt, VC 1.2 .. 1.5 V, bias block + VCO): 12.8 MHz/V (57 kHz/uA of IB), a third
of the hand value (38 MHz/V assumed a 0.5 mS V-to-I; the block's is about 0.22 mS there). With
the hand loop (R = 10 kohm, C1 = 20 pF) the crossover fell below the zero: the first closed-loop
run (tt) hunted with 0.9 V of VC ripple and never locked in 20 us. Re-sized for the measured
Kvco: Icp = 20 uA, R = 12 kohm puts the crossover near Icp R Kvco / 2pi = 0.5 MHz (1/16 of the
reference), C1 = 80 pF (zero at 0.17 MHz, omega_n = 1.75e6 /s, zeta = 0.87), C2 = 8 pF
(pole at 1.7 MHz). Acquisition: 20 uA into 88 pF to VC ~ 1.2 V is about 5 us; phase settling
4.6/(zeta omega_n) = 3 us. The VCO's bias comes from the V-to-I converter through a PMOS
splitter (`<sec>_bias`), which also biases the slave.

## The linear V-to-I's degeneration resistor (ff_cold failure, fixed; block replaced in issue 16)

Symptom (ff_cold, before the fix; the figures of this section: dbf3171): the loop hunted around VC ~ 1.05 V, then at 10.13 us the bias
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

Fix (dbf3171, top.py's `v2i_subckt` of then): the same 2.5 kohm drawn 4 um wide, l = 4.85 um (Efac 0.20/um, negative-R
branch beyond 35 V). DC transfer at ff_cold is unchanged within 0.1 % for VC <= 1.4 V and within
5 % at VC = 3.6 V (the old short resistor's voltage coefficient).
Note: the VCO's inverting-stage resistor (3.5 kohm, w = 1, l = 1.64 um) has the same model
branch at about 15 V; it was not seen to trigger and was left as is (it sets the ring's lag).
Note: that V-to-I could reach ~680 uA at VC = 3.6 V (ff_cold), more than the sections' 400 uA
range. Since issue 16 it is replaced by the constant-gm V-to-I (below), whose output is clamped;
`tests/test_pll_loop.py` holds every xhigh_po of the PLL to a negative-resistance branch past
30 V across it.

## Measurements

Figures change with the design: rerun `loop_bench.measure`. The lock transient runs until VC
has settled (under 10 mV of ripple over the last microsecond and under 3 mV per microsecond of
drift since the previous check, checked every 0.5 us since issue 23) and 2 us more, at most
30 us (issue 14: the nine sign-off corners settled by 15 us; the runs took a third less,
73505eb). Lock time = end of the
last VCO period outside +-1 % of the reference period (spec gate lock_band); slave error = AC of the slave at the locked VC (averaged over the last 2 us) against the
reference; idd_pll = mean VDD current over the last 2 us (the slave runs from VDDS, its bias copy
is in VDD); cp_mismatch = worst |I_UP - I_DN| / mean over OUT 0.8 V .. VDD - 0.8 V
(`pll/benches.charge_pump`).

A slip after the lock is no lock (`loop_bench.lock_time`): a period outside lock_band once
locked, or the VCO's phase walking more than half a cycle against the reference from the lock
to the run's end (spec gate lock_phase; issue 17, item 4: a slip through periods each inside
the band, which the period band alone let through). The walk is the span of (t_k - t_lock) /
T_ref - k over the FB edges after the lock. Measured on the default PLL at the nine sign-off
corners (`loop_bench.lock(PLLDesign(), corner, dir, short=True)`, each on one core, the tree
of the commit that added the gate): 0.031 (tt), 0.050 (ff_125_3v6_cl_rn), 0.055
(sf_m40_3v0_cl_rn), 0.062 (sf_m40_3v0_ch_rn), 0.065 (fs_125_3v0_ch_rn), 0.098
(fs_125_3v6_ch_rn), 0.052 (fs_m40_3v6_cl_rn), 0.038 (ff_27_3v6_cl_rn), 0.046
(sf_125_3v6_ch_rl) cycles over 27 .. 50 edges after the lock, lock times 6.93 .. 14.42 us;
the check of the clean-clone gate of 19cb194 gave the same figures to the last digit. Held
against the same transient at twice the steps (800 a reference period, each on one core, the
tree of 19cb194): tt 0.0311 against 0.0312 cycles, lock 9.0539 us both; fs_125_3v6_ch_rn (the
largest walk) 0.1012 against 0.0977 cycles, lock 11.791 us both.

## Acquisition robustness of today's loop (issue 17, item 3)

`filtertune robustness` on the tree of 24f63b0 (the loop of issue
16: ring resistor 12 kohm, splitter 20/16; eight runs at a time, one core each): the lock
transient from a cold start (`loop_bench.lock`, 400 steps a reference period, at most 30 us)
at each of the nine sign-off corners, with each of loop-filter R (12 kohm), C1 (80 pF), C2
(8 pF), the charge-pump current (20 uA) and the ring's gain resistor (12 kohm) at -20 % and
+20 %, one at a time: 90 runs, every one locked, lock times 5.68 .. 17.80 us, the phase's walk
after the lock at most 0.136 cycles (the gate lock_phase: 0.5), locked VC 1.09 .. 1.60 V.
Lock time in us (the phase's walk after the lock, cycles):

| variant | tt | ff_125_3v6_cl_rn | sf_m40_3v0_cl_rn | sf_m40_3v0_ch_rn | fs_125_3v0_ch_rn | fs_125_3v6_ch_rn | fs_m40_3v6_cl_rn | ff_27_3v6_cl_rn | sf_125_3v6_ch_rl |
|---|---|---|---|---|---|---|---|---|---|
| lf_r_ohm -20 % | 9.05 (0.038) | 9.67 (0.037) | 6.55 (0.018) | 9.30 (0.021) | 15.18 (0.069) | 14.30 (0.046) | 7.68 (0.023) | 7.55 (0.029) | 13.43 (0.042) |
| lf_r_ohm +20 % | 8.81 (0.074) | 7.68 (0.035) | 6.93 (0.076) | 9.06 (0.087) | 12.55 (0.061) | 11.80 (0.029) | 7.68 (0.068) | 7.56 (0.073) | 10.79 (0.062) |
| lf_c1_pf -20 % | 7.17 (0.035) | 7.67 (0.045) | 5.68 (0.044) | 7.05 (0.016) | 12.80 (0.048) | 11.92 (0.052) | 5.93 (0.045) | 6.05 (0.015) | 11.18 (0.035) |
| lf_c1_pf +20 % | 9.81 (0.055) | 9.18 (0.023) | 8.06 (0.073) | 10.44 (0.081) | 15.30 (0.064) | 13.92 (0.063) | 8.81 (0.070) | 8.56 (0.064) | 12.54 (0.091) |
| lf_c2_pf -20 % | 8.80 (0.036) | 8.17 (0.026) | 6.68 (0.059) | 8.81 (0.060) | 12.66 (0.136) | 11.79 (0.088) | 7.31 (0.060) | 7.43 (0.041) | 12.29 (0.062) |
| lf_c2_pf +20 % | 9.05 (0.026) | 8.30 (0.052) | 6.93 (0.053) | 9.43 (0.058) | 14.67 (0.051) | 12.04 (0.115) | 7.93 (0.053) | 7.56 (0.043) | 12.92 (0.054) |
| icp_ua -20 % | 10.80 (0.027) | 10.04 (0.075) | 8.31 (0.049) | 10.93 (0.044) | 17.80 (0.065) | 15.29 (0.113) | 9.06 (0.045) | 8.93 (0.019) | 13.91 (0.134) |
| icp_ua +20 % | 7.31 (0.053) | 6.80 (0.019) | 6.18 (0.056) | 7.31 (0.077) | 10.79 (0.089) | 10.80 (0.043) | 6.43 (0.061) | 6.43 (0.049) | 9.04 (0.101) |
| inv_r_ohm -20 % | 8.93 (0.033) | 7.80 (0.043) | 7.31 (0.052) | 9.06 (0.064) | 13.54 (0.093) | 12.04 (0.095) | 7.43 (0.055) | 7.05 (0.041) | 12.04 (0.072) |
| inv_r_ohm +20 % | 8.18 (0.029) | 7.92 (0.045) | 6.93 (0.053) | 9.06 (0.061) | 15.05 (0.056) | 12.17 (0.106) | 7.56 (0.054) | 6.93 (0.038) | 11.42 (0.103) |

The longest lock, Icp -20 % at fs_125_3v0_ch_rn, again at twice the steps (800 a reference
period, the tree of 19cb194): 17.7965 us against 17.7965 us, the walk 0.0663 against 0.0652
cycles. The other 89 runs were not repeated at twice the steps.

Not run: the resistor corners (rl, rh) beyond the one sign-off corner that has rl, and the
ring's limit current (it steps in eighths of IB, so not by 20 %). The old ff_cold corner (ff,
-40 C, 3.6 V) at which neighbouring loops hunted before issue 16 (below, "ff_cold locks") is
not a sign-off corner; the nearest, fs_m40_3v6_cl_rn and ff_27_3v6_cl_rn, lock in every run.
Item 1 of issue 17 replaces the ring's inverting stage; the run is to be repeated on it.

## The cascoded sections

The sections were redesigned (cascoded mirrors, like-with-like X stage; docs/hand_analysis.md).
The figures of this section: 5ce23d5.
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
at the time (the V-to-I was replaced in issue 16, below): the remedies are a V-to-I that does not start at the loop's lock point (an offset or
a lower Kvco at the bottom), or a lock point higher in the range (which the 5 mA supply row
limits at ss_hot).

The trapezoidal integrator also produced a numerical state at ff_cold: at an FB edge FB and DN
alternated in sign every step and VC walked from 0.9 V to 5.3 V in 3 ns. The lock bench now runs
Gear (`.options method=gear`), about 40 % slower, which keeps that state out; the slave is no
longer in the lock transient (its f0 is the AC bench at the locked VC), which saves a third.

## ff_cold locks (R = 12 kohm, splitter 20/16)

The figures of this section: 04402be, at the three corners of then (tt, ss_hot, ff_cold), the
slave's f0 read at the AP phase normalised at 100 kHz.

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

## Issue 16: the V-to-I on a constant-gm reference (in the PLL)

Why the lock bias cannot stay at 100 uA: the slave locks where its gm equals 2 pi C f (the
reference's share), and at a fixed current the OTA pair's gm moves with mu(T) and the FET corner
(untuned f0 at IB = 100 uA: 7.46 .. 15.50 MHz over the nine sign-off corners, schematic, after the
issue 16 cascode bias; cef4570). Whatever biases the section, the tail current at lock stays 38 .. 111 uA (the loop below);
what a constant-gm reference holds near its design value is the *control* the loop has to
supply, in units of the reference's current, not the current itself.

**Circuit** (`pll/blocks.v2i`, kit devices only, no external reference: the chip provides only
the charge pump's ICP). A beta multiplier sets the unit current I_c: M1 15/1 nf 2 (a quarter of
an OTA input device) and M2 = 4 M1 on a 7.6 kohm xhigh_po (w = 4 um), with NMOS cascodes
(20/0.5, 80/0.5) on VCN and a PMOS 20/2 mirror with 20/0.5 cascodes on VCP; VCN is an I_c copy
into a 0.42/4 NMOS diode, VCP an I_c copy into a 2/8 PMOS diode. Start-up: SU is pulled up by
a 0.42/20 PMOS and held low by a 20/1 NMOS on M1's gate once the cell runs; while SU is high it
pulls the PMOS gate and VCP down and VCN up (0.42/2 devices). The output sinks a floor of
3 I_c (M1 copies) plus the VC side of an NMOS pair 16/2 (VC against VR, an I_c copy into a 0.8/1
diode, about 1.25 V) whose tail is 16 I_c: the output runs from 3 I_c (VC = 0) to 19 I_c, the
clamp. It sinks from the splitter's PMOS diode, which copies it to the sections.

Hand: with K = 4, M1's gm is 1/R in strong inversion (I_c = 1/(2 mu Cox (W/L)_1 R^2)). An OTA
input device is 4 M1 and runs at IB/2; at the window's centre (11 I_c from the V-to-I, about
1.1 x that through the splitter's copies, 0.8 x for the slave) it sits at about 1.2 times M1's
current density, so gm = 4 sqrt(1.2)/R = 0.58 mS and f0 = gm/(2 pi C) = 9.2 MHz at 10 pF,
whatever the FET corner and temperature (moderate inversion and the mirrors' alpha_P gamma'
move it a little). Measured (f975e82; the slave's AP f0 at the window's centre, AC, each sign-off
corner): 8.02 .. 11.46 MHz (x1.43; tt 9.32 MHz), against 7.46 .. 15.50 MHz (x2.08) at a fixed
100 uA; the low-MIM corners give 10.07 .. 11.46 MHz, the high-MIM ones 8.02 .. 9.70: what is
left is mostly 1/C (+-11 %) and the xhigh_po's temperature coefficient (-1.47e-3/K).

**Why no degeneration resistor in the pair.** A 3 kohm xhigh_po between the pair's sources (two
half tails) gave the same window (f975e82), but a DC sweep at fs/-40 C/3.6 V fell into the kit fit's
negative-resistance branch at VC = 1.28 V (45 V across the resistor, 6.9 mA out of the block);
with one resistor from each source to a common tail it did at four points of the sweep (91 kV on
a source node). Between two current-source nodes nothing holds the resistor's voltage, so the
solver can find the fit's spurious solution however wide the resistor is drawn. The pair's own
W/L = 8 sets the window instead; the 7.6 kohm of the beta multiplier has M2's source on one side
and VSS on the other.

**The block's rows** (f975e82; `benches.v2i`, OUT held at VDD - 1.2 V, DC sweep of VC in 10 mV steps;
spec `blocks`, v2i_*; tests/test_pll_blocks.py):

| corner | I_c uA | floor uA | clamp uA | VC at 10 % | VC at 90 % | floor 3.0 -> 3.6 V | compliance V |
|---|---|---|---|---|---|---|---|
| tt | 8.15 | 24.4 | 151.7 | 1.024 | 1.795 | 0.52 % | 1.056 |
| ff_125_3v6_cl_rn | 12.06 | 36.2 | 223.8 | 0.979 | 2.035 | 1.14 % | 1.275 |
| sf_m40_3v0_cl_rn, _ch_rn | 6.00 | 18.0 | 111.9 | 0.974 | 1.621 | 0.18 % | 0.912 |
| fs_125_3v0_ch_rn | 11.82 | 35.5 | 218.2 | 1.080 | 2.115 | 1.20 % | 1.082 |
| fs_125_3v6_ch_rn | 12.19 | 36.6 | 225.8 | 1.088 | 2.179 | 1.20 % | 1.222 |
| fs_m40_3v6_cl_rn | 6.40 | 19.2 | 119.0 | 1.122 | 1.870 | 0.11 % | 1.252 |
| ff_27_3v6_cl_rn | 8.25 | 24.7 | 153.5 | 0.991 | 1.832 | 0.56 % | 1.283 |
| sf_125_3v6_ch_rl | 14.69 | 44.1 | 272.4 | 0.984 | 2.123 | 2.79 % | 1.267 |

The window (10 .. 90 % of the span) lies inside the charge pump's usable range (0.8 V from
either rail) at every corner; the clamp stays below the sections' top bias of 400 uA. The
compliance misses its row's 1 V at seven corners (the same figures on the tree of 9c9954d, the
bench's short form): the limit was fixed at 1 V on the linear V-to-I's 400 uA copy (705ffd1);
6320d9e had eased it to 1.5 V with this block, and issue 48 restored it, so those seven are rows
of the unmet list. The linear V-to-I's rows for VC at 10 uA, VDD less VC at 400 uA and the copy
error between its outputs stay in the spec table with their limits, not measured (this block
never sinks 10 or 400 uA and has one output): an open item of the unmet list. The table's
window-end row at 90 % of the span is v2i_vc_high_headroom.

**In the loop** (`filtertune check` of the default design at all nine corners, 30-run Monte
Carlo, seed 1, on the tree of commit 6320d9e; lock transient at 400 steps per reference period,
below). The master's bias at lock in units of the reference's I_c (from the block bench; the
splitter's copies run about 10 % above the diode they copy):

| corner | slave lock bias uA | master / I_c | lock VC V | in the window | lock us | slave error % | idd_pll mA | MC bound % (sigma) |
|---|---|---|---|---|---|---|---|---|
| tt | 61.78 | 9.5 | 1.251 | 29 % | 9.05 | -2.92 | 2.778 | 8.31 (1.75) |
| ff_125_3v6_cl_rn | 71.36 | 7.4 | 1.168 | 18 % | 7.92 | -3.09 | 3.658 | 6.94 (1.25) |
| sf_m40_3v0_cl_rn | 39.63 | 8.3 | 1.100 | 19 % | 6.93 | -4.90 | 1.647 | 14.32 (3.07) |
| sf_m40_3v0_ch_rn | 54.68 | 11.4 | 1.198 | 35 % | 9.06 | -2.60 | 2.158 | 10.33 (2.51) |
| fs_125_3v0_ch_rn | 110.59 | 11.7 | 1.582 | 49 % | 14.42 | -0.33 | 4.642 | 3.37 (0.99) |
| fs_125_3v6_ch_rn | 104.84 | 10.8 | 1.517 | 39 % | 11.79 | -0.59 | 4.938 | 3.49 (0.94) |
| fs_m40_3v6_cl_rn | 38.36 | 7.5 | 1.219 | 13 % | 7.56 | -4.91 | 1.856 | 13.73 (2.87) |
| ff_27_3v6_cl_rn | 50.53 | 7.7 | 1.127 | 16 % | 7.68 | -4.08 | 2.531 | 10.11 (1.95) |
| sf_125_3v6_ch_rl | 102.68 | 8.7 | 1.301 | 28 % | 12.55 | -1.45 | 4.899 | 4.22 (0.89) |

The lock bias band: the slave at 38 .. 111 uA (x2.9; 0.38 .. 1.11 of the design's 100 uA) is
the master at 7.4 .. 11.7 I_c (x1.6), the V-to-I's output at 6.7 .. 10.6 I_c: inside its 3 .. 19
I_c with at least 2.2 times the floor below it and 1.8 times above it to the clamp at every
sign-off corner. The supply row is in spec at every corner now (the hot 3.6 V corners 4.94
and 4.90 mA, were 5.12 and 5.06 with the linear V-to-I: run not recorded): the V-to-I draws about 6 I_c for its reference and the pair's
unused share (the linear one drew twice its output), and the limiter's bias IBI is half a
master's current (its diode needs only the density; the VCO's limiter current is unchanged).
The slave error moved by -0.1 % at every corner (the limiter's bias now comes through a
10-unit copy; the ring's amplitude sets part of its frequency, docs/hand_analysis.md (b)),
which takes ff_125_3v6_cl_rn past -3 % (-3.09 against -3.00 before; the -3.00: run not recorded): the ring's lag and its
trim are issue 17's.

The Monte Carlo bound rose at every corner with seed 1 (tt 6.77 -> 8.31 %; the 6.77 % is the
figure of the unmet list of d4d0ca7). The same 30
samples are not the same draws: the kit draws mismatch per instance in netlist order, and the
V-to-I has 30 devices where the old one had 6, so every section device gets another number.
Four seeds at tt@lock (slave 61.78 uA, VC from the block's curve): the old V-to-I gives sigma
1.22 / 1.65 / 1.70 / 2.04 % and bounds 6.70 / 7.36 / 7.40 / 9.05 %, the new one 1.75 / 1.79 /
1.87 / 1.86 % and 8.14 / 8.52 / 8.39 / 7.98 % (one run each, `mc.run`, seeds 1 .. 4; f975e82): within
the 30-sample spread of each other; seed 1 of the old block was a low draw. The bound fails at
the six corners where the lock bias is low or the systematic error large: issue 17 (the
systematic error) and issue 32 (the sections' own mismatch at the cold lock bias).

**The lock transient at 400 steps per reference period.** With the floored V-to-I the ring runs
from the start, and at fs/-40 C/3.6 V and 160 steps per period (0.78 ns) the loop pulled VC to
0.90 V and never locked in 30 us (ring 4.8 MHz; the figures of this paragraph f975e82 but where
named): the solver stepped the PFD's FB flip-flop across
within one step (4 of 19 DN pulses without a rising FB edge, found in the study before this
block was in the loop, 80f3013). Three runs of that corner, same netlist: 400 steps per period locks in
7.1826 us (VC 1.17988 V); 160 steps with ngspice's truncation-error tolerance trtol = 1 (7 times
tighter) locks in 7.1826 us (VC 1.17985 V); trtol = 2, 7.1826 us. The lock bench now runs at 400
steps (a count); the tt lock took 249 s against 192 s at 160 steps (one run each, 8 cores
shared), not the 2.5 times the study had estimated, as the run stops once VC has settled. Its
cross-check runs at twice that, 800.

## The Monte Carlo at five seeds (issue 37)

Until issue 37 the Monte Carlo deck computed each sample's ngspice seed as a vector
(`let s = seed * 1000 + k`) and handed it to `setseed $&s`. ngspice prints a vector of 1e6 or
more with six significant digits (`1.218E+06`) and `setseed` reads that as seed 1, so from
seed 1000 on every sample drew with seed 1: 30 copies of one draw, sigma 0 (on c22d831,
`mc.run` at tt with seed 1000 and three samples: one distinct sample, sigma 0.0; with seed 999
three, sigma 1.40 %). `setseed 0` is ignored outright. Since commit 73326b8 each sample's seed
is written whole by Python (`foreach` over the words), every sample echoes the seed ngspice
then holds, and the reader (`mc.parse`, `ngspice.check_draws`) fails on a seed other than the
one written, on a repeated draw and on a sigma of zero; the seeds run 1 .. 1 000 000.

`filtertune check DIR --corners tt,sf_m40_3v0_cl_rn --mc 30 --seed S` on the default design
(`filtertune generate configs/default.yaml`), commit 73326b8, one run per seed, 2 cores each:

| seed | tt@lock: mean, sigma, bound (%) | sf_m40_3v0_cl_rn@lock: mean, sigma, bound (%) | distinct samples (each point) |
|---|---|---|---|
| 1 | -3.061, 1.749, 8.307 | -5.092, 3.068, 14.295 | 30, 30 |
| 999 | -2.858, 1.579, 7.595 | -4.722, 2.871, 13.336 | 30, 30 |
| 1000 | -2.878, 1.806, 8.297 | -4.804, 3.188, 14.370 | 30, 30 |
| 1218 | -2.943, 1.882, 8.589 | -4.622, 3.377, 14.753 | 30, 30 |
| 1 000 000 (the top) | -2.663, 1.643, 7.592 | -4.459, 2.883, 13.107 | 30, 30 |

The bound is |mean| + 3 sigma (limit 5 %); VC at the two lock points 1.2513 and 1.1003 V, the
same in every run (the lock transient does not depend on the seed). Seed 1's figures are those
of the gate before the change (its samples are seeds 1000 .. 1029, written whole now as
before): c22d831 read 3.51 % at tt@lock with seed 1218 and 6.00 % at sf_m40_3v0_cl_rn@lock,
each a single draw; the five seeds above span 7.59 .. 8.59 % and 13.11 .. 14.75 %. The gate
keeps seed 1.
