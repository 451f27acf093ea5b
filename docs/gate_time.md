# The gate's work: where it goes and what was cut (issue 23)

The gate measures every row of every design at every sign-off corner and operating point, on the
schematic and after layout, with each row's cross-check at tt. This page says where the gate's
CPU goes (the profile `filtertune/profile.py` prints at the end of every gate), what was changed
to do the same measurements for less, how each change was held against the full computation,
and what was tried and not kept. CPU seconds are those of the tool processes (the kernel's count
per child); they grow when the machine is loaded (the same 3 us lock deck: 28 s alone, 54 s
beside a 6-core gate), so figures of runs that shared the machine are said so.

## Profile before and after

Totals per kind of two gates on this machine, clean clones, fresh venv, empty HOME, CI=true:
ca21f2b (before: 8 cores, nothing else running) and PROFILE_AFTER.

PROFILE_TABLE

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
instances' UP, DN and reset widths moved by 0.10 .. 0.26 ps (the limits: 15 ps of tracking,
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

FIGURE_COMPARISON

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

GATE_BOUND
