# The gate's work: where it goes and what was cut (issue 23)

The gate measures every row of every design at every sign-off corner and operating point, on the
schematic and after layout, with each row's cross-check at tt. This page says where the gate's
CPU goes (the profile `filtertune/profile.py` prints at the end of every gate), what was changed
to do the same measurements for less, how each change was held against the full computation,
and what was tried and not kept. CPU seconds are those of the tool processes (the kernel's count
per child); they grow when the machine is loaded (the same 3 us lock deck: 28 s with one other run on the machine, 54 s
beside a 6-core gate; 999f86c and 3586bc6), so figures of runs that shared the machine are said so.
Each figure names the gate or commit that made it (a gate is a run of `.ci/run`); where no
command is named, none was recorded.

## The gate of c7b9ed3 (issues 52-57), a slow day

A clean clone of c7b9ed3 (`git clone`, empty HOME, CI=true, `taskset -c 4,5 bash .ci/run` under
`/usr/bin/time -v`, nothing else on those two cores): 1538 passed, 1 failed (test_budget: 936
ngspice runs counted against 925, of which 11 were OpenROAD's LEF reads of issue 54, a kind
profile.work did not know; it now counts a run by its program), exit 2, real 93 min 23 s, user
10030 s, system 181 s; 9778 CPU s of tool runs, 1233 tool runs, 925 ngspice runs, 1 566 263
points; planted faults and just-past cases caught 306 of 306. The lock transients, the same
decks as bcbbec0's (800 CPU s) and 40b3b63's (1490), took 2525 CPU s: the machine ran at about a
third of bcbbec0's speed. Stages: test_block_signoff 2554 s, test_crosscheck 1793 s,
test_damages 291 s, test_pll_blocks 204 s, test_layout_devices 145 s, test_targets 114 s,
test_mc 110 s, test_thd_drive 46 s, test_datasheet 45 s; the work this change added: the
model's check over the sweep (17 runs, 29 088 points, 21 CPU s), case c-05's decks (4 runs,
22 019 points, 3 CPU s), case c-06 (4 runs, 712 points, 3 CPU s), the LEF reads (11 OpenROAD
runs, 2 CPU s), the datasheet cells (no simulation; the stage 45 s).

## The gate on 2 cores now (40b3b63)

A clean clone of 40b3b63 (`git clone`, empty HOME, CI=true, `taskset -c 4,5 bash .ci/run` under
`/usr/bin/time -v`, nothing else on those two cores of the 8-core machine): 1432 passed, exit 0,
pytest 63 min 56 s, real 64 min 7 s, user 6844 s and system 165 s; 6740 CPU s of tool runs,
1209 tool runs of which 916 ngspice runs, 1 517 474 points; planted faults and just-past cases
caught 251 of 251. Stages: test_block_signoff 1668 s (the check of the default design, 2512 CPU
s, and the eff1 sign-off, 562), test_crosscheck 1328 s (the other five sign-offs: eff1_high
541, eff1_low 460, eff1_tam 719, eff1_tim 216, eff1_vm 585 CPU s), test_damages 185 s,
test_pll_blocks 137 s, test_mc 116 s, test_layout_devices 105 s, test_targets 75 s. The same
day, a clean clone of a038afe (the pruned supply network, cross-checks on the unmerged
netlist, submitted after every corner) took 65 min 40 s and 6832 CPU s, its cross-checks 1652
CPU s against 1119.

| kind | runs | CPU s | points |
|---|---|---|---|
| lock transient | 10 | 1490 | 482450 |
| cross-check | 191 | 1119 | 362751 |
| AC + tuning sweep, after layout | 27 | 622 | 49086 |
| THD transient, after layout | 54 | 594 | 142182 |
| Monte Carlo | 18 | 464 | 30141 |
| cascade (second-order AP), after layout | 54 | 390 | 10908 |
| extraction (RC) | 25 | 358 | 0 |
| DRC (KLayout) / DRC (Magic) | 45 / 47 | 339 / 217 | 0 |
| loop block benches | 43 | 275 | 87132 |
| AC, after layout | 63 | 177 | 12726 |
| THD transient / AC + tuning sweep / cascade / AC, schematic | 70 / 34 / 66 / 91 | 152 / 78 / 62 / 53 | 184310 / 61812 / 13332 / 18382 |
| other (test decks, c-04's deck), extraction (LVS), LEF, PLL other, operating points, netgen, model check, OpenVAF | 371 | 348 | 62262 |
| all | 1209 | 6740 | 1517474 |

It was a slow day: the ten lock transients, whose decks have not changed since bcbbec0, took
1490 CPU s against 800 there (1.86 times), the Monte Carlo 464 against 244 (1.90). Scaled by
1.86 the gate would take about 35 minutes on bcbbec0's day (not run); today it is over the
project's 60 minutes, an item of the unmet list. Between a038afe's run and this one the
machine slowed further (the lock transients 1385 -> 1490 CPU s, the Monte Carlo 340 -> 464 for
the same decks), so the two runs' difference understates 4af8068's and 40b3b63's saving.

fd7f96e (40b3b63's code; README, docs and the unmet list's text since) ran in the same way
later that day: 1432 passed, exit 0, 51 min 42 s, user 5452 s and system 146 s, 5359 CPU s of
tool runs, the same 916 ngspice runs and 1 517 474 points, 251 of 251 planted cases caught.
The machine had sped up: lock transients 1192 CPU s (1490 in 40b3b63's run), cross-checks 846
(1119), AC and tuning sweep after layout 498 (622), THD after layout 462 (594), Monte Carlo 342
(464). Stages: test_block_signoff 1295 s, test_crosscheck 1040 s, test_damages 179 s.

## The gate on 2 cores at bcbbec0

A clean clone of bcbbec0 (`git clone`, a venv with the system's packages, empty HOME,
CI=true, `taskset -c 0,1 bash .ci/run` under `/usr/bin/time`, nothing else running on the
machine): 1198 passed, exit 0, pytest 29 min 23 s, real 29 min 28 s, user 3097 s and system
99 s (180 % of one core); 3099 CPU s of tool runs, 836 ngspice runs and 1 401 684 points;
planted faults and just-past cases caught 171 of 171. 3ff05a9, run in the same way earlier,
took 31 min 29 s and 3298 CPU s for 1178 tests. Stages: test_block_signoff 827 s (the check of
the default design and the eff1 sign-off), test_crosscheck 502 s (the other five sign-offs),
test_damages 106 s, test_pll_blocks 85 s, test_mc 73 s, test_layout_devices 57 s.

| kind | runs | CPU s | points |
|---|---|---|---|
| lock transient | 10 | 800 | 482450 |
| cross-check | 163 | 561 | 316711 |
| Monte Carlo | 18 | 244 | 30141 |
| THD transient, after layout | 54 | 209 | 142182 |
| DRC (KLayout) / DRC (Magic) | 45 / 47 | 179 / 106 | 0 |
| loop block benches | 43 | 167 | 87132 |
| AC + tuning sweep, after layout | 27 | 156 | 49086 |
| extraction (RC) / extraction (LVS) / LVS (netgen) | 25 / 42 / 101 | 129 / 34 / 7 | 0 |
| cascade (second-order AP), after layout | 54 | 117 | 10908 |
| THD transient / AC + tuning sweep / cascade / AC, schematic | 60 / 31 / 60 / 77 | 75 / 42 / 32 / 24 | 157980 / 56358 / 12120 / 15554 |
| AC, after layout | 63 | 71 | 12726 |
| operating points (nodesets; schematic, and the VM section's cold and nodeset starts) / after layout | 17 / 90 | 30 / 20 | 17 / 90 |
| other (test decks, LEF, PLL slave AC, charge pump and supply) | 87 | 95 | 28229 |
| all | 1114 | 3099 | 1401684 |

The failing rows are the list's (tests/test_unmet.py passed in this gate: 54 spec rows), and
every cross-check agreed. Issue 23 asked for 45 minutes on 2 cores with nothing else running:
this run is within it. On a day as slow as 5715838's (7082 CPU s for decks that took 3855 on
a faster day, a factor of 1.84; the speed has moved by up to 1.9 between days) it would take
54 to 57 minutes (scaled, not run): within the project's 60, with little room. That stays an
item of the unmet list until a gate on such a day shows it.

## Supply wiring in the post-layout netlists (issue 44)

Since 1014c5c every post-layout netlist carries the supplies' wire resistance, reduced to the
device terminals (`signoff_flow.reduce_supply`). A full gate of 798bad8 (7 cores, not 2) took
5914 CPU s against 3917 at a0cdd12: post-layout cross-checks 852 -> 1468, AC and tuning sweep
after layout 198 -> 565, THD after layout 247 -> 435, cascade after layout 155 -> 371 CPU s. One
post-layout AC point of eff1 at tt (`rusage all` after the deck's first `ac`, one core): 2.43 s
of analysis with the reduced wiring, 0.74 s with the supplies lumped, the factor time 0.98 s
against 0.15 s, 54 610 non-zeroes after fill-in against 18 115: the elimination leaves a
near-dense mesh among the 705 terminal nodes (11 711 wires, their median 46 kohm).

a038afe drops the reduced wires under 1e-3 of the total conductance at both their ends, except
those of a maximum spanning tree (`SUPPLY_PRUNE`). Held against the unpruned reduction, the
post-layout short benches at tt (bias sweep, THD, cascade where the mode has them) of each gate
design, on extractions of the layout of 78ed0f3 (`python3 bench.py NAME tt 0 ref|p`, a script
outside the repository around `signoff_flow._bench`, one core each, cores not shared):

| design | wires, unpruned / pruned | CPU s, unpruned / pruned | the figures that moved most |
|---|---|---|---|
| eff1 | 11 711 / 5 629 | 39 / 25 | f0 +0.025 %, THD +0.13 %, LP gain -0.0009 dB |
| eff1_low | 11 707 / 5 625 | 48 / 26 | f0_tracking +0.017 points, flatness -0.0008 dB |
| eff1_high | 11 707 / 5 625 | 46 / 31 | f0_lp_tracking +0.024 points, THD +0.35 % |
| eff1_tam | 12 329 / 5 164 | 28 / 20 | cascade flatness -0.009 dB |
| eff1_tim | 9 523 / 4 992 | 5 / 3 | flatness -0.003 dB, LP gain +0.0013 dB |
| eff1_vm | 10 510 / 5 312 | 26 / 21 | LP gain +0.0056 dB, flatness +0.002 dB |

Every other figure moved less; the range ends (f0_min, f0_max) by 0.04 % at most, the valid
bias range not at all. The VM section's THD bench (17 .. 19 CPU s of its benches, pruned or
not) barely shrinks; in the last transient of its pruned deck (`rusage all`): 2 432 time points,
7 148 Newton iterations, 4.7 s of load and 4.8 s of factor of 12.2 s, 27 902 non-zeroes. Tried and not kept: joining each
device's bulk-only supply terminal (338 of eff1's 510) to the nearest current-carrying one
along the wiring (22 CPU s for eff1's benches, but f0_max -20 %, flatness +5 %, THD +6.6 %:
not the same circuit).

The post-layout cross-checks' transients run on the merged units since 4af8068, where the mode's THD and cascade benches do (`signoff_flow._xc`; CM, TIM, VM; TAM's
stay unmerged): against the first measurement's unmerged AC they are then a second netlist as
well as a second method. At tt, on the layout of 78ed0f3 (`python3 xcm.py NAME u|m`, a script
outside the repository around `crosscheck.filter_second`, two processes to a core): eff1's
cross-checks 54 CPU s merged against 151 unmerged, the VM section's 52 against 127. How much of
each pair's tolerance the second measurement used, unmerged -> merged: eff1 f0_max 6 -> 27 %,
f0_min 19 -> 19 %, AP flatness 14 -> 18 %, f0_tracking_worst 2 -> 11 %, the others 5 % or
less both ways; VM AP flatness 30 -> 28 %, HP gain 24 -> 1 %, LP edge 4 -> 8 %, the others
6 % or less. THD, its amplitude and the cascade ran on the merged units before too.

40b3b63 hands each cross-checked key's second measurements to the pool as soon as that key's
post-layout benches are done (they had waited for every corner's, and one of the two workers
idled while the slowest corner finished). Its saving was not measured apart: the gates of
a038afe and 40b3b63, both changes between them, spent 1477 and 1328 s in test_crosscheck (the
five other sign-offs) on a day that was slowing (above).

## Work added since: the behavioural model's check (issue 47)

`tests/test_behav.py` runs filter_bench's AC deck at tt on the behavioural model and on the
schematic of five designs (the default section in its four modes, the low instance), the model
decks of four planted faults, the unedited model once more through the faults' path, and one
deck that must not run: 16 ngspice runs, 3 030 points (15 decks of one operating point and 201
AC points; the sixteenth stops at loading its model), 2 CPU s; and 12 OpenVAF compiles, 1 .. 2
CPU s, a tool kind of the profile that `profile.work` does not count as simulations. The file
alone on one core (`taskset -c 7 python3 -m pytest tests/test_behav.py`, tree of 9a23182):
10 s. tests/test_budget.py holds 852 runs and 1 474 784 points (the AC grids are fixed: the
3 030 points are added without the 5 % of the adaptive steps). Not run: the whole gate with it.

## Added after bcbbec0: the floor of the f0 targets (issue 46)

tests/test_targets.py runs the case c-02-target-range (its 0.2 MHz target is refused: no
simulation), the floor target and 0.1 % under it through the solver and `generate` (no
simulation; one Magic LEF run), and `filtertune check` of the floor section (60 uA, 100 pF) at
tt, ff_125_3v6_cl_rn and sf_125_3v6_ch_rl with the tt cross-checks, `--no-pll`. Its profile
(`python3 -m pytest tests/test_targets.py -k "not dask"` on 2 cores, `taskset -c 3,4`, fef52b0;
no gate beside it): 50 tool runs, 48 of them ngspice, 56 871 points, 45 CPU s - cross-check 24
runs / 22 CPU s / 32 589 points, THD transient 6 / 9 / 15 798, AC + tuning sweep 3 / 4 / 5 454,
cascade 6 / 4 / 1 212, AC 9 / 3 / 1 818, LEF (Magic) 2 / 2 / 0 (39 CPU s and 24 s of pytest in
the same run on its tree before the commit). tests/test_budget.py holds 884 runs and 1 531 468 points
((1 401 670 + 56 871) x 1.05). The floor section's nine-corner check (96 ngspice runs, 105 435
points, 80 CPU s; docs/hand_analysis.md, "f0 targets") is not in the gate. No gate was run for
this change.

## Added since: the THD rows' cross-check and case c-04 (issue 45, 4903412)

Counted from the decks themselves, not from a gate: the session profile of `taskset -c 6
python3 -m pytest tests/test_crosscheck.py tests/test_filter_benches.py tests/test_thd_drive.py
-k "not post_layout_rows_at_tt"` on 4903412 (one core), and for the half-step run it replaces,
its deck (`crosscheck._thd_half_step`) run alone on 9c9954d at tt: 13 runs and 53 345 points
more, about 20 CPU s of ngspice. `tests/test_budget.py` holds 849 runs and 1 527 766
points (the points + 5 %).

| what | runs | points | CPU s |
|---|---|---|---|
| case c-04's deck (tests/test_thd_drive.py: an AC and three transients of 40 x 256 steps, 10, 45, 50 uA) | 1 | 30 895 | 9.6 |
| the four planted THD drive faults, each the AC, THD and cross-check decks of a copy of the package (CM or VM at tt) | 12 | 18 540 | 10.8 |
| the THD rows' own transient in place of the half-step run: 1 800 points for 1 409, in the ten THD cross-check decks (schematic CM and VM at tt and tt@lock: 3.5 s for the four; after layout eff1 and eff1_vm at tt and tt@lock, eff1_low and eff1_high at tt) | 0 | 3 910 | the new deck after layout 2.0 s (eff1 at tt, its merged netlist, `signoff_flow.signoff` at tt on the tree of 4903412) |

## Third round: the planted readings out, the damages in (c22d831 -> a0cdd12)

Issues 24, 25, 29 and 37 changed the gate's work both ways. Out: the two points of every tt
cross-check deck that read each edge at twice its frequency for the planted-error test (now
measured in eight schematic decks of tests/test_crosscheck.py's own), and the LVS damages of
the default section drawn into GDS copies, each extracted and checked on both DRC decks (now
patches to a copy of the schematic, held against one extraction). In: one fixed list of damages
on the six signed-off designs (tests/test_damages.py: 36 schematic damages, netgen only, and
18 layout damages, each DRC on both decks, LVS extraction and netgen), the Monte Carlo at
seeds 999, 1000, 1218 and 1 000 000 (three samples each), and pure tests (test_both_orders,
test_single_item: no tool run).

Two gates side by side on the same machine at the same time, clean clones, empty HOME,
CI=true: a0cdd12 on `taskset -c 0,1`, c22d831 on `taskset -c 2,3` (pure tests on cores 4-7
beside them). a0cdd12: 528 passed, pytest 37 min 42 s, real 37 min 51 s, 3917 CPU s of tool
runs. c22d831: 355 passed, pytest 35 min 21 s, real 35 min 31 s, 3855 CPU s. The same commit
c22d831 took 47 min 38 s (5122 CPU s) on cores 0,1 earlier the same day, with check runs on
the other cores: the machine's speed moved by a third within the day.

| kind | runs | CPU s | points |
|---|---|---|---|
| lock transient | 10 / 10 | 1094 / 1056 | 482450 / 482450 |
| cross-check | 163 / 163 | 931 / 852 | 343127 / 316711 |
| Monte Carlo | 18 / 18 | 262 / 273 | 30141 / 30141 |
| THD transient, after layout | 54 / 54 | 259 / 247 | 142182 / 142182 |
| AC + tuning sweep, after layout | 27 / 27 | 195 / 198 | 49086 / 49086 |
| loop block benches | 41 / 41 | 188 / 172 | 86730 / 86730 |
| extraction (RC) | 25 / 25 | 172 / 175 | 0 / 0 |
| cascade (second-order AP), after layout | 54 / 54 | 156 / 155 | 10908 / 10908 |
| DRC (KLayout) | 23 / 37 | 108 / 182 | 0 / 0 |
| AC, after layout | 63 / 63 | 91 / 91 | 12726 / 12726 |
| THD transient | 60 / 60 | 84 / 83 | 157980 / 157980 |
| DRC (Magic) | 27 / 41 | 71 / 125 | 0 / 0 |
| other (the cross-check test's edge decks, the seed tests, test decks) | 29 / 42 | 26 / 57 | 3981 / 21966 |
| extraction (LVS) / LVS (netgen) | 25 / 39, 28 / 98 | 22 / 38, 1 / 7 | 0 |
| operating point (nodesets) | 4 / 8 | 12 / 25 | 4 / 8 |
| the rest (AC, cascade, AC + sweep on the schematic; LEF; PLL other; operating points after layout) | 298 / 298 | 183 / 183 | 89320 / 89320 |
| all | 949 / 1078 | 3855 / 3917 | 1408635 / 1400208 |

ngspice runs 803 -> 820, points 1 408 635 -> 1 400 208. Issue 40's planted cases then ran
their good circuits beside the faulty ones (six more runs: bfbe72b, 826 runs and 1 401 670
points, on 8 cores; tests/test_budget.py held 826 and 1 471 754, the points + 5 %, and has
added the runs of later tests since: 836 at 2c8ebbe). The cross-check's points fell by 7.7 % (its CPU by 8.5 % here);
the damages on six designs cost 128 CPU s of DRC and 22 of LVS more; the gate as a whole took
1.6 % more tool CPU and 2 min 20 s more real time than c22d831 beside it. Every figure of the
check and the sign-offs is computed by the same decks as before except the tt cross-check
decks, which lost two frequencies and keep the others as they were; both gates give 636 rows in
spec and 12 failing in the check, and the same post-layout counts per design (222/3, 125/1,
126/0, 101/25, 103/5, 136/8).

Not changed, with the reason:
- The lock transient's tail (2 us after VC settles): it is also the lock criterion's hold
  (LOCK_HOLD, 16 reference periods = 2 us). A shorter tail could end a run before 16 in-band
  periods follow the lock.
- The PFD bench over two cycles (0.01 ps from three cycles at tt, measured in the second
  round, 19faaf7): about 60 CPU s at today's speed (560ec11), not tried at the other eight
  corners.

On 2 cores the gate was within the project's 60 minutes that day (a0cdd12, 37 min 51 s) and over
it on a slow day: the same decks took 7082 CPU s and 66 min 32 s for 5715838 on another day,
1.84 times today's 3855 CPU s, which puts a0cdd12 near 68 minutes there (66.5 x 3917 / 3855,
by scaling, not run). The item stays in the unmet list.

## Second round: merged units after layout, the lock's settle check (ec82c2e -> 5715838)

Two gates of the same day on this machine, clean clones, empty HOME, CI=true, `taskset -c 2-7
bash .ci/run` (6 cores, nothing else running beside them): ec82c2e (the first round's work,
below) 306 passed, pytest 30 min 41 s; 5715838 308 passed, pytest 25 min 12 s. The CPU seconds
of ec82c2e are 8102 against the 13 942 of e1e2b9f the day before for the same decks (the same
runs and points to the point): the machine's speed changes from day to day by that much, so
only runs of the same day are compared here.

| kind | runs | CPU s | points |
|---|---|---|---|
| lock transient | 10 / 10 | 2225 / 1791 | 535834 / 482450 |
| cross-check | 163 / 163 | 1719 / 1389 | 350144 / 343127 |
| THD transient, after layout | 54 / 54 | 1397 / 481 | 142182 / 142182 |
| Monte Carlo | 18 / 18 | 454 / 415 | 30141 / 30141 |
| cascade (second-order AP), after layout | 54 / 54 | 403 / 231 | 10908 / 10908 |
| loop block benches | 41 / 41 | 400 / 368 | 86730 / 86730 |
| AC + tuning sweep, after layout | 27 / 27 | 332 / 335 | 49086 / 49086 |
| extraction (RC) | 25 / 25 | 230 / 229 | 0 / 0 |
| DRC (KLayout) | 23 / 23 | 166 / 185 | 0 / 0 |
| THD transient | 60 / 60 | 148 / 137 | 157980 / 157980 |
| AC, after layout | 63 / 63 | 135 / 117 | 12726 / 12726 |
| DRC (Magic) | 25 / 25 | 98 / 98 | 0 / 0 |
| AC + tuning sweep | 31 / 31 | 87 / 79 | 56358 / 56358 |
| cascade (second-order AP) | 60 / 60 | 65 / 59 | 12120 / 12120 |
| AC | 77 / 77 | 47 / 42 | 15554 / 15554 |
| other (LEF, LVS extraction and netgen, PLL slave AC and supply, operating points, test decks) | 216 / 216 | 195 / 206 | 9273 / 9273 |
| all | 947 / 947 | 8102 / 6162 | 1469036 / 1408635 |

### 6. The THD and cascade benches after layout on the merged units

Figures of this item not otherwise named: 19faaf7.

Magic writes every unit of a device as a device of its own, its terminals on nodes of their
own (eff1: 348 FETs; 75 devices once the units alike in model, W, L and the nets of all four
pins are one), and ngspice's time on an extracted section is the evaluation of its BSIM4
instances. `signoff_flow.merge_units` writes each device's units as one `m=N` instance and joins
the units' terminal nodes of each pin into one node; every resistor and capacitor stays, less
those between two nodes it joined (none in eff1: 3779 R, 3384 C before and after), and the
drain and source areas are the units' mean. What it leaves out is the wire resistance from one
unit's terminal to another's of the same pin: each unit's own path into the net stays, the
paths in parallel as drawn. (The first form tried put all N units at the first unit's
terminals, one unit's path carrying N units' current: the eff1 tt f0 moved by 4 %, far past
the 1 % of its cross-check.)

Held against the full extraction, every post-layout bench of the five designs in CM, TIM and VM
merged (a gate of f021fba, beside ec82c2e's on the same day; script outside the repository that
reads both runs' `signoff.json`):

| figures | changed verdicts | largest change against the cross-check tolerance |
|---|---|---|
| THD at the row's amplitude (thd, vm_thd) | none | 1.6 % of itself (eff1_high ff_27_3v6_cl_rn: 0.01430 -> 0.01407 %); tolerance 10 % |
| usable amplitude (thd_amp, vm_thd_amp) | none | 1.1 % (eff1_vm fs_125_3v0_ch_rn@lock: 188.4 -> 190.5 mV); tolerance 5 % |
| cascade phase at f0 (ap2_phase_f0) | none | 0.40 deg (eff1_high sf_m40_3v0_cl_rn: -194.06 -> -193.65 deg); tolerance 2 deg |
| AC rows: f0_max | none (a range end) | eff1 tt 17.14 -> 21.55 MHz: the flatness at 400 uA, 2.010 dB, read 1.989 dB against its 2 dB limit, and the range's top moved a whole bias point; tolerance 1 % |
| AC rows: vm_hp_gain | ff_27_3v6_cl_rn fail -> pass | 1.039 -> 0.995 dB against its 1 dB limit; tolerance 0.2 dB |
| AC rows: the other f0 and edge figures | none | 0.55 points of f0 (eff1_low f0_tracking_sweep sf_m40_3v0_cl_rn: -17.37 -> -16.82 %) |

So only the THD and cascade benches, and the cross-checks of their rows (THD at half the step
then; since issue 45 the THD rows' own transient, crosscheck.thd_tran; the cascade's transient
phase), run on the merged netlist (`filter_bench.measure(dut_tran=)`,
`signoff_flow.transient_netlist`); the AC benches and their cross-checks keep the full
extraction. TAM's sections stay unmerged altogether: at tt its f0 tracking moved from -1.3 % to
-16.5 % merged, and 18 of its 75 devices each moved it by more than a point when only that
device's units were joined (up to 14 points); its post-layout rows are the failing ones of
issue 30. Per deck at tt (eff1, one core each, beside a gate): AC 6.6 s -> 3.0 s, THD 13.4 s ->
5.8 s, cascade 3.2 s -> 1.3 s.

### 7. The lock transient checks VC every 0.5 us and stops after one settled check

The lock transient stops 2 us after VC has settled (`loop_bench._lock_control`). It checked
every microsecond and wanted two settled checks running; it now checks every 0.5 us (the same
1 us window, the drift limit scaled to the interval) and stops 2 us after the first settled
check. Read again on the nine lock waveforms of the ec82c2e gate with both rules (script outside
the repository): the runs end 1 .. 2 us sooner (tt 14.0 -> 13.0 us, fs_125_3v0_ch_rn 21.0 ->
19.5 us), the lock times identical, the locked VC within 0.94 mV (fs_125_3v0_ch_rn, the corner
still settling; 0.13 % of f0 at the VCO's gain), within 0.6 mV at the other eight.
In the gate (5715838's against ec82c2e's) the stops at other instants also move ngspice's steps, so the acquisition itself
differs slightly: lock_time moved by up to 0.124 us (fs_m40_3v6_cl_rn 7.558 -> 7.681 us;
tolerance 0.25 us), slave_master_error by up to 0.075 points (fs_125_3v0_ch_rn -0.334 ->
-0.259 %; tolerance 0.3), and with the locked bias the Monte Carlo bound by up to 0.075 points
(fs_125_3v0_ch_rn@lock 3.372 -> 3.297 %; its cross-check holds re-run samples to 1e-4 at the
same bias and says nothing of a change of bias).

### Figures of 5715838 against ec82c2e

Every spec row of the check (648) and of the six sign-offs (855 after layout): no verdict
changed; the cross-checks agree in both (72 of the check, 95 of the sign-offs); DRC 0 on both
decks and LVS clean on all six in both.

| figures of | compared | changed | largest relative change (figure, at: before -> after) |
|---|---|---|---|
| check (schematic, PLL, Monte Carlo) | 5228 | 2270 | the PLL's figures at each corner and every figure at the lock biases, with the locked VC (above); the filter figures at the nine corners' own bias unchanged |
| eff1 after layout | 369 | 195 | 2.1e-02 (ap2_f180_err, sf_m40_3v0_ch_rn: -9.629 -> -9.428 %) |
| eff1_low after layout | 207 | 55 | 1.8e-02 (ap2_f180_err, sf_m40_3v0_ch_rn: -5.715 -> -5.612 %) |
| eff1_high after layout | 207 | 50 | 3.6e-02 (ap2_f180_err, fs_m40_3v6_cl_rn: -8.069 -> -7.777 %) |
| eff1_tam after layout | 270 | 114 | 1.5e-02 (f0_tracking, fs_125_3v0_ch_rn@lock: -0.752 -> -0.740 %: the lock bias) |
| eff1_tim after layout | 216 | 87 | 4.0e-02 (lp_gain_db, sf_125_3v6_ch_rl@lock: -0.0089 -> -0.0092 dB) |
| eff1_vm after layout | 270 | 141 | 1.0e-02 (hp_gain_db, fs_125_3v0_ch_rn@lock: 0.4003 -> 0.4044 dB) |

In the rows' units the largest changes: ap2_phase_f0 0.40 deg (eff1_high sf_m40_3v0_cl_rn),
vm_thd_amp 0.83 mV (eff1_vm fs_125_3v0_ch_rn@lock), tam_hp_f0 0.43 points (eff1_tam
fs_125_3v0_ch_rn@lock, the lock bias moved; TAM is not merged).

## First round (ca21f2b -> e1e2b9f)

### Profile before and after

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

### What was changed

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

Figures of this item not otherwise named: 999f86c.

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

Figures of this item not otherwise named (the "after" runs of the table too): 999f86c.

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

Figures of this item: 999f86c.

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

### Figures before and after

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

Figures of this list not otherwise named: 999f86c.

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
- Every post-layout bench on the merged units, the AC benches too (a gate of f021fba): f0_max
  moved a whole bias point and vm_hp_gain crossed its limit (item 6).
- The merged units placed at the first unit's terminals: eff1's tt f0 4 % off (item 6).
- TAM's sections merged: f0 tracking 15 points off at tt (item 6).
- The transient cross-checks at 50 steps per period instead of 100 (one core each, the nine
  tt decks of eff1, eff1_vm and eff1_tim of the 5715838 2-core gate): half the points, the
  fitted gains within 0.032 dB and the AP phase within 0.1 deg of the 100-step fit. Not made:
  with the PFD bench over two cycles instead of three (its widths the same to 0.01 ps at tt)
  it would take about 700 CPU s, 6 minutes, off the 2-core gate: not enough for 60 minutes.

## What bounded the gate at 5715838

A clean clone of 5715838 on 2 cores (`taskset -c 0,1 bash .ci/run`, empty HOME, CI=true,
nothing else running on the machine): 308 passed in 1 h 6 min 11 s (real 66 min 32 s; user
119 min 17 s, so the two cores were busy 90 % of the time); the tool runs took 7082 CPU s
(the same decks took 6162 on 6 cores the same day). The stages: test_block_signoff 1913 s (the check of the default design and the
eff1 sign-off), test_crosscheck 1425 s (the other five sign-offs), test_pll_blocks 209 s,
test_layout_devices 104 s. That is over the project's 60 minutes and issue 23's 45. Where the
CPU is (the 2-core profile):

- The lock transients, 25 % (1737 s): nine closed-loop cold starts, each 10.5 .. 19.5 us of
  simulated time at 400 steps per reference period (0.31 ns) on about 300 BSIM4 instances once
  units are merged (PFD 80, the two VCO sections' EXCCTAs 150, V-to-I 24, charge pump 20,
  comparator 15); 2.6 Newton iterations per step, two thirds of the time in device evaluation
  (these counts: 3586bc6).
  Fewer steps per period did not cost less (above); the operating point is not part of it (the
  run starts from `uic`).
- The cross-checks, 25 % (1754 s): after layout, three transient decks of four sines each per
  results key at tt on the full extraction (1012 s in 30 decks), and the 800-step lock (256 s).
- The THD transients after layout, 11 % (761 s), now on the merged units; the AC and cascade
  benches after layout, 12 %.

What is left to cut is each a few per cent (the transient cross-checks' steps, the PFD bench's
cycles, above); 45 minutes would need a third of the work off again. The remaining large item
is the lock transient's cold start, which measures the lock time and the locked control voltage
at every corner: a cheaper way to it that still measures both has not been found.
