# The gate's work: where it goes and what was cut (issue 23)

The gate measures every row of every design at every sign-off corner and operating point, on the
schematic and after layout, with each row's cross-check at tt. This page says where the gate's
CPU goes (the profile `filtertune/profile.py` prints at the end of every gate), what was changed
to do the same measurements for less, how each change was held against the full computation,
and what was tried and not kept. CPU seconds are those of the tool processes (the kernel's count
per child); they grow when the machine is loaded (the same 3 us lock deck: 28 s with one other run on the machine, 54 s
beside a 6-core gate), so figures of runs that shared the machine are said so.

## Profile before and after

Totals per kind of two gates on this machine (8 cores, nothing else running; clean clones, empty
HOME, CI=true, `bash .ci/run`): ca21f2b before, e1e2b9f after (items 1 to 5 below), each cell
"before / after". The runs whose decks did not change (extraction, DRC, LEF, the lock
transients: only their saved vectors changed) took 10 .. 35 % more CPU in the second run than in
the first: CPU seconds of one run against another carry that much noise on this machine, so
each change below was also measured deck by deck. Since e1e2b9f the lock transients report the
points they kept (535 834 in ten runs; before, ngspice printed no count for a transient that
stops and resumes), and the cross-check row gains the 800-step lock's.

| kind | runs | CPU s | points |
|---|---|---|---|
| THD transient, after layout | 54 / 54 | 4084 / 2611 | 142182 / 142182 |
| cross-check | 152 / 163 | 3358 / 2862 | 253280 / 350144 |
| lock transient | 10 / 10 | 3247 / 4085 | 202 / 535834 |
| AC + tuning sweep, after layout | 27 / 27 | 2229 / 590 | 49086 / 49086 |
| cascade (second-order AP), after layout | 54 / 54 | 1202 / 601 | 10908 / 10908 |
| Monte Carlo | 9 / 18 | 987 / 678 | 30132 / 30141 |
| AC, after layout | 63 / 63 | 829 / 224 | 12726 / 12726 |
| loop block benches | 41 / 41 | 701 / 629 | 144330 / 86730 |
| extraction (RC) | 25 / 25 | 297 / 341 | 0 / 0 |
| THD transient | 60 / 60 | 277 / 242 | 157980 / 157980 |
| DRC (KLayout) | 23 / 23 | 228 / 303 | 0 / 0 |
| AC + tuning sweep | 31 / 31 | 137 / 131 | 56358 / 56358 |
| DRC (Magic) | 25 / 25 | 133 / 155 | 0 / 0 |
| other | 27 / 29 | 106 / 59 | 3979 / 3981 |
| cascade (second-order AP) | 60 / 60 | 92 / 99 | 12120 / 12120 |
| AC | 77 / 77 | 62 / 70 | 15554 / 15554 |
| LEF (Magic) | 18 / 18 | 47 / 62 | 0 / 0 |
| extraction (LVS) | 25 / 25 | 45 / 54 | 0 / 0 |
| PLL other (slave AC, charge pump, supply) | 22 / 22 | 38 / 52 | 5198 / 5198 |
| LVS (netgen) | 28 / 28 | 2 / 3 | 0 / 0 |
| operating point (nodesets), after layout | 0 / 90 | 0 / 58 | 0 / 90 |
| operating point (nodesets) | 0 / 4 | 0 / 34 | 0 / 4 |
| all | 831 / 947 | 18102 / 13942 | 894035 / 1469036 |

Wall time of the two runs: 57 min 18 s (ca21f2b) and 53 min 59 s (e1e2b9f); on 8 cores the
check's lock transients, nine at once and the 800-step one beside them, set most of it.
`tests/test_budget.py` holds the gate to the work of e1e2b9f by count: 803 ngspice runs and
1 469 036 points (+5 % for the adaptive steps of another host). (In that run the budget test
itself failed, its budget still at zero; the other 305 tests passed. The budget was set from its
profile in 999f86c.)

## What was changed

### 1. Each deck saves only the vectors its control block reads (exact)

`ngspice.with_saves` adds to every deck a `.save` of the node voltages and branch currents its
`.control` block reads, unless the deck names its own; `filter_bench` no longer sets
`savecurrents`. ngspice otherwise keeps every node (about 4 000 in an extracted section) and
every device current at every point. What is kept is output only: the solution is the same, and
a vector the block reads but the deck does not save fails the run (`Error: RHS ... invalid` and
`vector ... is not available` are failures of `ngspice.run_log`; tests/test_solver_setup.py).

Held against the full computation: 16 decks of the ca21f2b gate run twice each, as written and
with the `.save` line (script outside the repository, 4 runs at a time beside nothing else);
every printed value and every waveform file (`wrdata`) identical, to the last digit:

| deck (ca21f2b gate) | CPU s as written | with `.save` |
|---|---|---|
| eff1 post-layout tt, AC + tuning sweep | 62.5 | 51.8 |
| eff1 post-layout tt, THD | 50.2 | 49.6 |
| eff1 post-layout tt, cascade | 17.4 | 13.2 |
| eff1_vm post-layout tt, THD | 84.7 | 68.7 |
| eff1_tam post-layout tt, AC | 13.5 | 9.1 |
| eff1_tim post-layout sf_m40_3v0_cl_rn, AC | 13.6 | 10.4 |
| eff1 post-layout cross-check tt, transient points (tran_0) | 54.1 | 34.4 |
| eff1 post-layout cross-check tt, THD at half the step | 35.0 | 18.9 |
| Monte Carlo tt@lock (30 samples) | 130.6 | 126.9 |
| schematic tt: CM AC, CM THD, VM THD, TAM cascade, OTA gm | 3.3, 3.2, 4.7, 1.5, 0.4 | 2.4, 3.4, 2.9, 1.3, 0.5 |
| PLL slave AC, charge-pump DC | 1.1, 2.9 | 1.1, 3.7 |

### 2. The extracted section's operating points start from the schematic's (nodesets)

Every operating point of an extracted section (each AC bias point, each transient's start)
failed Newton's method from zero and went through ngspice's gmin stepping: 712 iterations at
tt and the design's bias (840 at 10 uA, 375 at 400 uA), three quarters of the post-layout AC
bench's time. `signoff_flow.schematic_op` now solves the flat schematic (the layout's net
names) at the corner and the bias of the bench, and `with_nodeset` writes a `.nodeset` at each
labelled internal net of the extracted cell: Newton then converges in 8 (tt), 14 (10 uA) and
11 (400 uA) iterations, from a nodeset taken at 100 uA for the two ends.

A nodeset is a starting point only, but Newton from it stops as soon as its step is within
reltol (1e-3). At fs_m40_3v6_cl_rn the VM section's extracted OTA tail then sat 0.27 mV from
the solution gmin stepping ends at, every node within 0.3 mV, and the AP f0 read 0.44 % high
(f0_tracking -5.096 against -5.509). With reltol 1e-6 (`ngspice.RELTOL_FROM_NODESET`, carried by
the nodeset netlist) the same deck gives f0 1.487275e7 Hz, the cold start's to 7 digits; 1e-4
gives 1.487289e7. The AC analyses take no longer for it; the THD transients do (47 s against
35 s at tt, the step control tighter), and their figure is a ratio of harmonics the last 0.3 mV
does not move: THD deck transients run at the default reltol (`filter_bench.RELTOL_THD`), THD
0.0859409 % at tt against 0.0859411 % from the cold start (0.0858745 % at 1e-6).

In the gates: the eff1 sign-off waited 357 s for its post-layout benches at ca21f2b (8 cores)
and 152 s at 93bfd62 (6 cores, the machine shared with the runs of items 3 and 4).

### 3. The Monte Carlo's samples start from the nominal operating point

`mc.nominal_nodes` solves the three sections and the bias block without mismatch at the locked
control voltage (a deck of its own, `run/<corner>@lock/mc/op`); the Monte Carlo deck sets a
nodeset at each of its 172 circuit nodes (device-internal nodes left out) and carries the same
reltol. Per sample, the `reset` that draws the mismatch costs 0.8 s; the operating point and the
AC 2.8 s before (6 samples beside a 6-core gate). Against the ca21f2b gate's samples, same seed:

| lock point | slave_master_mc before / after (%) | mean, sigma (%) | samples, largest relative change | CPU s before (8-core gate) / after (2 runs beside a 6-core gate) |
|---|---|---|---|---|
| tt@lock | 8.30734 / 8.30734 | -3.06114, 1.74873 / the same to 2e-6 | 1.0e-6 | 123 / 74 |
| sf_m40_3v0_cl_rn@lock | 14.3152 / 14.3152 | -5.11224, 3.06765 / the same to 6e-6 | 1.2e-6 | 167 / 74 |

The cross-check (three samples re-run in decks of their own, tolerance 1e-4 of f0) uses the
same nominal start.

### 4. The PFD bench at a 10 ps step

`benches.PFD_STEP_PS` = 10 (was 5): 10 points on each 100 ps edge of REF and FB. At tt the three
instances' UP, DN and reset widths moved by 0.13 .. 0.26 ps (the limits: 15 ps of tracking,
200 ps of pulse, 0.2 .. 3 ns of reset), in 6508 points against 12908 and 37 s against 69 s.

| width at tt (ps) | 5 ps step | 10 ps step |
|---|---|---|
| UP, DN at dt = -100 ps | 961.44, 1061.07 | 961.62, 1061.31 |
| UP, DN at dt = 0 | 985.38, 981.44 | 985.59, 981.65 |
| UP, DN at dt = +20 ps | 995.80, 970.69 | 995.93, 970.95 |
| reset | 938.90 | 939.13 |

### 5. Worker pools

`crosscheck.filter_second` started 8 ngspice processes and `pll_second` 4 whatever the cores;
both are sized to `os.sched_getaffinity` now (the check and the sign-off already were).

## Figures before and after

Every figure of the two gates (ca21f2b before, e1e2b9f after) compared by a script outside
the repository that reads each run's `figures.json` of the check and `signoff.json` of each
sign-off (schematic and post-layout figures at every results key): the pass or fail of every
spec row is the same in both, at every design and corner (648 rows of the check, 855 post-layout
rows of the six sign-offs); the cross-checks agree in both (167 of 167); DRC and LVS the same.

| figures of | compared | changed | largest relative change (figure, at: before -> after) |
|---|---|---|---|
| check (schematic, PLL, Monte Carlo) | 1387 | 29 | 2.9e-04 (mc_mean, fs_125_3v0_ch_rn@lock: -0.405907 -> -0.406025 %) |
| check, Monte Carlo samples (f1, f2, fs) | 810 | 14 | 1.3e-06 (sample 26 fs, ff_125_3v6_cl_rn@lock) |
| eff1 after layout | 369 | 74 | 1.8e-03 (f0_hp_tracking, fs_m40_3v6_cl_rn@lock: -0.43235 -> -0.431592 %) |
| eff1_high after layout | 207 | 44 | 1.5e-03 (lp_gain_db, ff_27_3v6_cl_rn: -0.000582843 -> -0.000581974 dB) |
| eff1_low after layout | 207 | 40 | 1.4e-03 (f0_hp_tracking, fs_m40_3v6_cl_rn: -0.454465 -> -0.453806 %) |
| eff1_tam after layout | 270 | 30 | 1.0e-04 (f0_tracking, fs_125_3v6_ch_rn@lock: -0.248949 -> -0.248923 %) |
| eff1_tim after layout | 216 | 45 | 3.6e-04 (f0_hp_tracking, fs_m40_3v6_cl_rn@lock: -1.83717 -> -1.8365 %) |
| eff1_vm after layout | 270 | 75 | 3.6e-05 (f0_tracking, fs_125_3v0_ch_rn@lock: -4.70677 -> -4.7066 %) |
| schematic figures of the six sign-offs | 1575 | 0 | - |

The largest relative changes are of figures near zero. In the rows' units (percent, dB,
degrees; f0 in Hz moved by at most 1.0e-5 of itself) the largest change is 0.0014 percentage points (eff1_tim f0_lp_tracking at fs_m40_3v6_cl_rn, 7.80545 -> 7.80679 %),
against cross-check tolerances of 1 % of f0 (f0_tracking) and 0.1 dB at the -3 dB edges; THD
within 1e-5 of itself; the Monte Carlo bound within 1.6e-4 of a percent (its cross-check: 1e-4
of each sample's f0).

## Tried and not kept

- Magic's `extresist tolerance` at 0.01, 0.1, 1, 10 (the flow's), 100 and 1000: the same
  netlist each time (3779 resistors, 3384 capacitors, 354 devices for eff1).
- Capacitance-only extraction (no wire resistance): 45 s against 148 s at tt, but f0_tracking
  -6.81 % against -8.65 % and f0_max 22.3 against 17.1 MHz: the wire resistance in series with
  the capacitor and the X terminals matters, past the 1 % cross-check tolerance.
- THD over 2 periods instead of 3: at the lowest amplitude 0.0798 % against 0.0859 % (eff1 tt
  after layout), 7 % off: the section has not settled after one period at every amplitude.
- The lock transient at 250 steps per reference period against 400: 294 .. 345 s of CPU at six
  corners, 8 runs beside each other, against 280 .. 330 s at 400 in a 6-core gate: fewer steps
  took more iterations each and more rejected steps. 160 steps with trtol 1 over 3 us: 33.6 s
  against 28.2 s at 400.
- ngspice's `bypass=1` on the lock deck: 130 s against 28 s over 3 us, and VC 17 mV off.

## What bounds the gate now

The gate of e1e2b9f spent 13 942 CPU s (8 cores); on 2 cores that is close to two hours, and
the 60 minutes of the brief (45 asked by issue 23) need about a third of today's work. Where it
is (shares of the e1e2b9f profile):

- The lock transients, 29 %: nine closed-loop cold starts and the 800-step cross-check, each 12
  .. 21 us of simulated time at 400 steps per reference period (0.31 ns) on about 300 BSIM4
  instances once units are merged (PFD 80, the two VCO sections' EXCCTAs 150, V-to-I 24, charge
  pump 20, comparator 15); 2.6 Newton iterations per step, two thirds of the time in device
  evaluation. 280 .. 470 s of CPU each in the 8-core gates, 339 .. 551 s (the 800-step one 635 s) in the
  2-core run of 999f86c. Fewer steps per period did not cost less (above); the operating point is not part of
  it (the run starts from `uic`).
- The cross-checks, 21 %: after layout, three transient decks of four sines each per results
  key at tt (about 40 s each on the extracted netlists), and the 800-step lock (480 .. 635 s).
- The THD transients after layout, 19 %: 54 decks of four amplitudes, three periods at 200
  steps each on the extracted netlist: 354 unmerged BSIM4 instances in eff1's extracted cell
  (their unit terminals sit on different nodes of the wire resistance), and device evaluation
  is most of a post-layout transient's time.

Not done, and where the next saving would have to come from: the extracted netlist's parallel
unit devices merged where the wire resistance between their terminals does not move a figure
(held against the full netlist at every corner; the capacitance-only extraction above shows
that the resistance as a whole does move them), and a cheaper way to the lock transient's
cold-start acquisition that still measures the lock time at every corner.
