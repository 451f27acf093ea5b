# scalable-filtertune

A Python generator of tunable first-order universal filter sections (LP, HP and AP at once)
around one EXCCTA on SKY130A at 3.3 V. A master-slave charge-pump PLL, whose VCO is two generated sections, tunes them.
From one typed design it writes the SPICE netlist, the ngspice benches and a check that holds
every measured figure against the fixed specification table `spec/datasheet.yaml`.

```sh
make run     # set-up, generate the default design into build/default, run its benches at tt, print the spec table
make test    # set-up, then the landing gate: every test, every design it signs off, every corner (see below)
```

`make test` (`.ci/run`, a clean clone, empty HOME, CI=true) passed on 2 cores (`taskset -c
0,1`, nothing else running) in 29 min 28 s for commit bcbbec0 (1198 tests, 3099 CPU s of tool
runs); 3ff05a9 took 31 min 29 s (3298 CPU s) earlier, in the same way. The machine's speed
moves from day to day and within a day (c22d831 took 47 min 38 s on 2 cores one morning with
other runs beside it, 35 min 31 s that afternoon; 5715838, the same decks, 66 min 32 s and
7082 CPU s on another day, 1.84 times c22d831's 3855): on a day as slow as that one the 2-core
time would be 54 to 57 minutes (scaled by 1.84 to 1.9, not run), close to the project's 60.
That is an item of the
unmet list, with what was cut and what remains in docs/gate_time.md.
`make run` was last timed at 11 min 42 s
for 4fff342 (a fresh venv), before issue 14's corners and the 400-step lock bench (the tt lock transient 11 min of it, two
gates beside it). Both need Python 3.11 (`python3`), ngspice, magic, netgen, klayout and xschem
on PATH and the sky130A kit under `$PDK_ROOT` (default
`/opt/pdk`). `make setup` installs the Python packages with pip (PyYAML, NumPy, matplotlib,
klayout; pytest and dask[distributed] for the tests). `.ci/run` sets `CI=true`, calls
`make test` and prints the one list of unmet figures (below) as the last thing, pass or fail.

## The gate and the one list of unmet figures

`make test` runs every test; nothing is left to a second target. Under `CI=true` a missing tool,
kit or fixture fails its test, naming it, and a skipped, xfailed or deselected test fails the
run (`tests/test_gate.py` shows both). It checks the default design (`filtertune check` at every
sign-off corner: every mode, the PLL, the 30-run Monte Carlo) and signs off six designs
(`tests/conftest.py` `gate_designs`): the default section, the two instances apart from it in C
and bias, and the default section in TAM, TIM and VM.

`spec/unmet.yaml` is the one list of what is not met: every spec row that fails in the gate's
runs (design, schematic or post-layout, parameter, corner, measured figure, cause), every
cause with what was tried against it (each attempt with its figure and the run that made it),
and every block, view, size, mode, variant, corner, operating point or check of the project's
scope not built yet. `filtertune unmet` prints it. `tests/test_unmet.py` derives every failing
row of the gate's runs and fails unless they are exactly the list's spec rows (no failure
outside the list, no listed row that passes). The package version stays a pre-release (`.dev`)
while the list holds a row or an item that blocks a release (`unmet.release_blockers`): every
open item, and every failing row whose cause has not both an analysis that shows it out of
reach and three recorded attempts. No cause has that analysis today.

The gate's summary ends with a profile (`filtertune/profile.py`): every ngspice, Magic,
netgen and KLayout run records the CPU seconds of its own process (the kernel's count for that
child, so parallel runs are each counted once) and, for ngspice, the points it computed (data
rows: time steps, frequency and sweep points), summed per bench kind x design x corner.
`tests/test_budget.py`, the last test of the gate, holds the gate's work by count: 849 ngspice
runs and 1 455 015 points (+5 %), the work of bfbe72b (its gate on 8 cores) and the runs added
after it: the two device mismatch decks (8d89d01), eight operating points of the VM section
(2c8ebbe) and issue 45's 13 runs and 53 345 points (case c-04's deck, the planted THD drive
faults, the THD rows' own transient: counted from their decks, not from a gate)
(a0cdd12: 820 and 1 400 208). docs/gate_time.md gives
the profiles of ca21f2b and e1e2b9f (first round), of ec82c2e and 5715838 (second round) and of
c22d831 and a0cdd12 (third round) side by side, what was changed for the same rows at less
work, each change held against the full computation, and what was tried and not kept. The
totals per kind of a0cdd12 on 2 cores (the run above):

| kind | runs | CPU s | points |
|---|---|---|---|
| lock transient (nine corners) | 10 | 1056 | 482450 |
| cross-check (schematic and after layout, tt; the 800-step lock) | 163 | 852 | 316711 |
| Monte Carlo (nine lock points, 30 samples, and their nominal operating points) | 18 | 273 | 30141 |
| THD transient / AC + tuning sweep / cascade / AC, after layout | 54 / 27 / 54 / 63 | 247 / 198 / 155 / 91 | 142182 / 49086 / 10908 / 12726 |
| DRC (KLayout) / DRC (Magic) / extraction (RC) / extraction (LVS) / LVS (netgen) | 37 / 41 / 25 / 39 / 98 | 182 / 125 / 175 / 38 / 7 | 0 |
| loop block benches | 41 | 172 | 86730 |
| THD transient / AC + tuning sweep / cascade / AC, schematic | 60 / 31 / 60 / 77 | 83 / 47 / 36 / 27 | 157980 / 56358 / 12120 / 15554 |
| other (LEF, PLL slave AC and supply, the sections' operating points, test decks) | 180 | 155 | 27262 |
| all | 1078 | 3917 | 1400208 |

Every limit is in `spec/datasheet.yaml`: the spec rows (`parameters`), the sign-off gates
(`gates`: DRC counts, LVS, the extracted capacitance on CZ, the lock criterion's band and its
phase walk) and the
loop blocks' acceptance limits (`blocks`). Each has a case just past it on each side it has that
must fail, and the limit itself passes (`tests/test_spec.py`, with the instance scales; the DRC
decks on one violation, `tests/test_layout_devices.py`; netgen's property tolerance and a pin
swap on the block, `tests/test_block_signoff.py`; the lock criterion, `tests/test_pll_loop.py`).
The sign-off corners (FET, MIM and resistor corner, temperature, supply, Magic extraction style)
are the table's too, and `tests/test_corners.py` holds every deck any bench writes to them.

## Corners and operating points

`filtertune corners` sweeps the default section in every mode and the loop's blocks over FET
tt/ss/ff/sf/fs x -40/27/125 C x 3.0/3.3/3.6 V x MIM and resistor low/nom/high (405 points, 16 min
on 6 cores, the sweep committed in 73505eb) and writes `docs/corners.md`; `--styles` also extracts the sign-off set's layouts in
every Magic RC style. The sign-off corners of `spec/datasheet.yaml` are the typical point and
every row's worst point of that sweep (nine corners; `tests/test_corners.py` holds the set to the
committed sweep), each paired with the extraction style that moves its rows the wrong way.
That sweep was run on issue 14's design. Its re-run on issue 16's design
(`docs/corners_rerun.md`, `filtertune corners --styles` on the tree of 6320d9e) puts eight rows' worst points at eight other corners; they are not
sign-off corners yet (an item of the unmet list, with the rows and figures).
Every filter row is held at the design's bias and at the bias the PLL locks the slave at, at
each corner (`<corner>@lock` in the results; the spec table's `operating_points` and each row's
`bias:`), on the schematic and, for the default section in every mode, after layout (the two
instances have no loop of their own yet: a row of the unmet list); the Monte Carlo runs there, through the PLL's own V-to-I and splitter. The tuning
range (f0_min, f0_max) is read at the ends of the bias range in which the gain and flatness rows
pass.

## Use

```sh
filtertune generate configs/default.yaml --out build/default     # netlist, benches, design.yaml
filtertune check build/default                                   # every sign-off corner: short benches vs spec
filtertune check build/default --corners tt --no-pll             # one corner, the filter alone
filtertune check build/default --mc 30 --seed 7                   # master-slave Monte Carlo samples/seed
filtertune check build/default --full                             # full bench forms
filtertune datasheet build/default                                # datasheet.md + PNG plots
filtertune signoff build/default                                  # DRC x2, LVS, RC extraction, post-layout
                                                                  #   (also at the lock biases of a check of the folder)
filtertune generate configs/default.yaml --out build/many --f0 4e6,7e6,11e6   # C and IB per target
filtertune sweep configs/default.yaml --f0 4e6,7e6,11e6 --out build/many [--scheduler tcp://HOST:8786]
filtertune corners [--styles]                                     # corner sweep -> docs/corners.md
filtertune robustness [--run build/robustness]                    # lock at each loop element +-20 %, every corner
filtertune unmet                                                  # the one list of unmet figures
```

`generate` writes the SPICE netlist, the full-form benches, xschem symbols and schematics
(`xschem/`), the GDS (klayout.db, own device drawing) and the LEF (Magic) into a temporary folder
and moves it into place only when every view is complete. A view it cannot write is named in a
note in the folder (`NO_LAYOUT.txt`: a device the layout generator cannot draw;
`pll/NOT_GENERATED.txt`: no tuning PLL, which takes CM sections only, for a TAM, TIM or VM
section) and on stderr, and generate exits 1. `views/` holds the default design's
netlist and LEF (`make views` refreshes them; a test fails when they are stale).

`check` runs every (corner, mode) bench, the PLL and the Monte Carlo in parallel processes, one ngspice
each (the model library loads once per deck; a sweep or Monte Carlo loops inside one deck; a
deck without mismatch gets the netlist's unit FETs merged into `m=N` instances, `kit.merged`:
exact there, and the tt lock transient took 233 s against 1071 s (bb3568c); the Monte Carlo keeps them
apart, as each unit draws its own mismatch; every deck saves only the vectors its control
block reads, and the Monte Carlo's samples and the extracted sections start their operating
points from the nominal or the schematic's one; after layout the THD and cascade benches of
the CM, TIM and VM sections run on the extracted netlist with each device's units merged,
`signoff_flow.merge_units`, not exact: THD within 1.6 % of the full extraction's, the cascade's
phase within 0.4 deg in the gate of f021fba against ec82c2e's, docs/gate_time.md), prints
progress and one table, writes `results.json` (per row: parameter, corner, value, unit, min, max, hand value, the
row's description, status) and `figures.json`, and exits 1 when any measured figure fails its limit or its
cross-check disagrees, 3 when every measured row passes but a row was not measured (pending, or
not run: `--no-pll`, or `filtertune sweep`, which runs no PLL per instance), 2 on a bad
input or a missing tool. The loop's slave is the section itself (a replica): a design file
with a section beside `filter:` (such as the `slave:` overrides read until issue 24) is refused.

A design is a YAML file of the `FilterDesign` dataclass (`filtertune/design.py`): `c_pf`,
`ib_ua`, `mode`, `mirrors` (X-to-Z copies, OTA output mirror, bias ratios) and `sizes` (one
`{w, l, nf}` per device group). Every field is validated: a bad one stops the run with its
name, value and allowed range, and nothing is written.

## Cross-checks

Every row's figure has a second measurement from another deck and another method
(`filtertune/crosscheck.py`, the table `FILTER_PAIRS` / `PLL_PAIRS` with each tolerance and the
reason it catches a factor of 2, a swapped sign or edge, and a min reported for a max): AP f0,
phase, gains and flatness from small sines fitted over whole periods in a transient; the
OTA's gm from an AC bench of the EXCCTA alone; the THD rows from readings that share nothing
of the THD bench's drive (issue 45): THD at the row's amplitude from a transient deck of the cross-check's own
(its sine written from the spec table's amplitude and unit, at the AC bench's f0, an FFT over
whole periods), the usable amplitude from the THD bench's waveforms against the drive their
fundamentals imply over the AC bench's gain, and both rows hold the THD bench's fundamental at
the row's amplitude against that amplitude times the AC gain, so a drive halved, doubled, in
another unit or of the other sign disagrees (until issue 45 they were held against the bench's
own waveform and a run of the same deck at half the step, which share its drive: a THD bench
driving at half the amplitude passed both); the supply as a transient average; the slave's f0 from its
transient phase; the lock at twice the steps per reference period and by VC's settling; the
charge pump's currents from pulses; the PLL's supply with VC held by a source; three Monte
Carlo samples re-run one by one. `filtertune check` runs them at tt and tt@lock (`results.json`
rows name the cross-check and the agreement; a disagreement fails the check), `filtertune
signoff` for the post-layout rows there; the other eight sign-off corners are a row of the
unmet list (the 60-minute budget). `tests/test_crosscheck.py` plants each pair's error into a
copy of the figures. `tests/test_thd_drive.py` runs case c-04 (`tests/fixtures/c-04-thd-drive`):
a deck of the test's own (a sine current into IN at the AP -90 deg frequency, 40 periods at 256
fixed steps, the FFT of the last 10) gives 0.05886 % at 10 uA and 1 % THD at 47.33 uA, against
which the check's tt figures hold (`thd` within 10 %, `thd_amp` within 5 %), and the THD bench's
drive halved and doubled, patched into a copy of the package, fails the THD rows' cross-checks.
The usable amplitude is read on THD's power law between the amplitudes tried (straight in log
THD against log amplitude, `filter_bench.amp_at_thd`): `filtertune check D --corners tt
--no-pll` gave 45.12 uA on 9c9954d (linear), 4.7 % under that deck, and 47.15 uA on 4903412,
0.4 % under it (the deck's figures: `python3 -m pytest tests/test_thd_drive.py` on 4903412).
What the first comparison found and changed (issue 15; figures of 5e29ba2, command not recorded): the AP phase is read
absolute, against the mode's DC phase (`filter_bench.DC_PHASE`), so an inverted all-pass shows
and f0 is no longer high by the phase at the lowest frequency (0.2 % at 10 kHz for the filter
benches; 2.5 % at 100 kHz for the slave's f0, which moved the slave error at tt from -0.17 % to
-2.58 %); THD is taken at the section's measured f0, not at gm/(2 pi C); gm is the pair's
harmonic mean (the pair's small-signal current with the tail an AC open); the lock criterion
fails on a slip after lock.

## Sign-off instances

The gate signs off the default section (IB 100 uA, 10 pF), the two instances that differ from
it in both C and bias, `tests/cases/instance_low.yaml` (IB 40 uA, 15 pF) and
`tests/cases/instance_high.yaml` (IB 200 uA, 20 pF), and the default section in the TAM, TIM and
VM modes (`tests/test_block_signoff.py`, `tests/test_designs_signoff.py`). The spec table's
limits are written for the default section; rows marked `scales_with: f0` (tuning range, times
10 pF / C) or `scales_with: ib` (supply current and THD amplitude, times IB / 100 uA) are scaled
for an instance by `design.limit_scales`, with the engineering reason beside each row.

## Layout of the code

| module | what |
|---|---|
| `filtertune/kit.py` | kit facts: model files, PVT corners (read from the spec table), device instance lines |
| `filtertune/design.py` | typed design dataclasses and their validation |
| `filtertune/exccta.py` | the EXCCTA at transistor level (X stage, Z mirrors, OTA, bias) |
| `filtertune/filter.py` | the single-EXCCTA first-order universal filter (paper Fig. 2) |
| `filtertune/active_r.py` | the MOS active resistor R1/R2 of the TAM/TIM/VM modes and its hand model |
| `filtertune/filter_bench.py` | its ngspice benches: AC/f0/tracking/tuning, second-order AP, THD, all modes |
| `filtertune/mc.py` | master-slave mismatch Monte Carlo and the bias splitter |
| `filtertune/pll/` | PLL: blocks (PFD, charge pump, loop filter, comparator, V-to-I), quadrature VCO of two generated sections, top level, lock/slave/supply benches (docs/pll_design.md) |
| `filtertune/layout/`, `signoff.py` | own device drawing (klayout.db) and the DRC/LVS/extraction runners |
| `filtertune/datasheet.py` | `filtertune datasheet`: tables and plots |
| `filtertune/layout/block.py`, `signoff_flow.py` | whole-filter place and route, `filtertune signoff` |
| `filtertune/xschem.py` | xschem symbol/schematic views, netlisted back by xschem |
| `filtertune/targets.py` | f0 targets to C and IB, parallel sweeps (threads or a Dask cluster) |
| `filtertune/spec.py` | the spec table reader and the pass/fail judge every check uses |
| `filtertune/check.py`, `cli.py`, `generate.py` | the `filtertune` command |
| `filtertune/devchar.py` | kit device characterisation behind `docs/device_data.md` |

Hand analysis and the reasons behind every limit: `docs/hand_analysis.md`. Measured device
data: `docs/device_data.md`. Generated files (netlists of runs, logs, GDS) go to `build/`,
which git ignores.

## Planted faults

Each check is shown to fail on a fault planted in a copy of a design: a patch under
`tests/faults/` (its first line says it is a deliberate test bug and what it breaks) that
`tests/conftest.py` `apply_fault` applies to a copy of a generated netlist (or, for a bench's
fault, of the package's source, run from that copy in a process of its own), asserting every hunk
applied; a layout fault edits a copy of the GDS in the test. No fault is a switch of the
product (`tests/test_readers.py` greps the package). `tests/planted.txt` is the gate's one
fixed list of these cases: the summary counts them ("caught N of M"), and the whole gate
fails when one of them is missed or not run. The layout faults that LVS must catch are
DRC-clean; the netlist-side damages leave the layout as drawn. `tests/ablation/run.sh` (not in
CI, and not run for this commit: an item of the unmet list) removes each check in a git
worktree and runs its fault test: every line must read "fault let through"; a removal that
does not apply or a test that does not run fails it.

| fault | test | check that must catch it | removed in the ablation |
|---|---|---|---|
| slave OTA input pair at 40 % width, a patch to the slave's part of a copy of the Monte Carlo's netlist (`tests/faults/slave_ota_narrow.patch`) | `tests/test_mc.py` | spec row `slave_master_mc` (Monte Carlo) at fs_125_3v6_ch_rn's lock, where the good pair passes | row limit |
| the same patch to a copy of the slave bench's netlist, slave biased at the locked VC | `tests/test_pll_loop.py` | spec row `slave_master_error` | row limit |
| charge-pump UP mirror 20 % wide, a patch to a copy of the generated netlist (`tests/faults/cp_up_mirror_wide.patch`) | `tests/test_pll_loop.py`, `tests/test_pll_blocks.py` | spec row `cp_mismatch`, block limit `cp_mid_mismatch` | row limit |
| key device (ZP+ copy MZPPP, sets alpha_P) 10 % narrow in a copy of the LVS schematic (`tests/faults/lvs_mzppp_narrow.patch`) | `tests/test_block_signoff.py` | netgen LVS property comparison | property errors ignored |
| two trunks shorted by a met3 bar, on each of the six signed-off designs | `tests/test_damages.py` (`test_planted_short`) | netgen LVS; the copy DRC-clean on both decks | LVS verdict forced clean |
| an internal trunk cut, on each of the six designs | `tests/test_damages.py` (`test_planted_open`) | netgen LVS; the copy DRC-clean on both decks | LVS verdict forced clean |
| a met2 gap one grid step under m2.2 (0.135 um), on each of the six designs | `tests/test_damages.py` (`test_planted_spacing_cut`) | both DRC decks, LVS clean (DRC alone) | |
| W of MZPPP one grid step past netgen's tolerance, narrower and wider (one step inside passes whole), and L of MCP likewise, in a copy of each of the six designs' schematics | `tests/test_damages.py` (`test_planted_w_just_past`, `test_planted_l_just_past`) | netgen property tolerance (LVS alone) | property errors ignored |
| HP and LP swapped in the .subckt line of a copy of each design's schematic (`tests/faults/subckt_port_swap.edit`) | `tests/test_damages.py` (`test_planted_subckt_port_swap`) | LVS port order, `signoff.port_order` (netgen alone matches it) | |
| the diode MCP dropped from a copy of the layout's device source (`block.flat_netlist`) | `tests/test_block_signoff.py` | LVS against the netlist the benches simulate (against the flattened list it passes) | |
| internal-net labels deleted (Magic then drops the nets' lumped capacitance) | `tests/test_block_signoff.py` | gate `cz_cap`: capacitor node carries >= 100 fF after R+C extraction (49 fF unlabelled, 160 fF labelled, on the layout of ceffe11) | limit set to 0 |
| two pin labels swapped on a copy of the layout, one pair alone: HP and LP, IN and VCM, AP and IB, VDD and VSS | `tests/test_block_signoff.py` | netgen LVS (pin matching, naming the two pins; the copy DRC-clean) | LVS verdict forced clean |
| met2 bars 0.135 um apart in a test cell (one grid step under m2.2; 0.14 passes) | `tests/test_layout_devices.py` | gates `drc_magic`, `drc_klayout` (one violation each) | each gate forced to pass |
| one DRC error on a deck, an LVS mismatch, CZ 0.1 % under its minimum | `tests/test_block_signoff.py` | `signoff_flow.gates` | |
| the last VCO period 0.1 % of the band outside it, on each side | `tests/test_pll_loop.py` | lock criterion `loop_bench.lock_time` (gate `lock_band`) | last period not checked |
| one period slips just out of the band after the loop has held it | `tests/test_pll_loop.py` | lock criterion: no lock | |
| every period 0.78 % long, in the band, the phase walking 0.1 % past half a cycle after the lock | `tests/test_pll_loop.py` (`test_lock_criterion_just_past_its_phase`) | lock criterion on the phase (gate `lock_phase`): no lock | |
| each figure doubled, its sign or edge swapped, the band's minimum for its maximum, another Monte Carlo sample, planted into a copy of the tt figures (the edge rows' second measurements at the doubled and swapped edges from transient decks of the test's own) | `tests/test_crosscheck.py` | the figure's cross-check (`crosscheck.agree`) | |
| the THD bench's drive at half and at twice the listed amplitude, for the current input (half: issue 45's bug) and the voltage input, a patch to `filter_bench.py` in a copy of the package run in a process of its own (`tests/faults/thd_drive_half.patch`, `thd_drive_double.patch`, `thd_drive_half_vin.patch`, `thd_drive_double_vin.patch`) | `tests/test_thd_drive.py` | the THD rows' cross-checks (`crosscheck.thd_readings`, `thd_tran`), where the good package's agree (the gate's check at tt) | |
| every limit of `parameters` (at each instance scale), `gates`, `blocks`: 0.1 % past it | `tests/test_spec.py` | `spec.judge`, `spec.passes` | |
| a corner field edited in a copy of the spec against the decks written; a deck without its corner.lib or with it cut short | `tests/test_corners.py` | deck-to-spec comparison | |
| a failing row left out of the unmet list, a listed row that passes | `tests/test_unmet.py` | unmet-list comparison | |
| tools off PATH, tests deselected, under CI=true | `tests/test_gate.py` | the gate fails (error, never a skip) | |
| OTA input pair at half width | `tests/test_filter_benches.py` (`tests/cases/fault_ota_half.yaml`) | spec row `f0_max` at fs_125_3v6_ch_rn (the good section passes there; no other row fails that the good section passes) | row limit |
| TAM layout with the deep n-well omitted (NMOS body shorted to the substrate) | `tests/test_modes_layout.py` | netgen LVS (DRC clean on both decks) | LVS verdict forced clean |
| a body the generator cannot draw (neither row supply nor source) | `tests/test_design.py` | `Unsupported`: generate writes no GDS (NO_LAYOUT.txt) and exits 1, signoff exits 2 | |
| a GDS that is not there, a top cell the GDS does not hold, a DRC count missing or not a number, a KLayout report missing, empty, cut short, of another cell or without items, a netgen report without a verdict, an extracted net without capacitance, an extracted netlist of another cell or other ports, a THD or Monte Carlo log missing or garbled (a seed other than written, a draw repeated), a spec table or unmet list empty or mis-keyed, a waveform (the lock's, the VCO's, the bias curve's) cut short, garbled, not finite or of its header alone, a fault patch or edit that does not apply once | `tests/test_readers.py` | each reader fails naming its input (on 7ed7101 Magic read a missing GDS as 0 errors) | |
| device mis-sized, net shorted or opened, MV diff and met1 spacing (device cells) | `tests/test_layout_devices.py` | LVS; Magic DRC, KLayout DRC | |
| ngspice missing, PDK_ROOT unset, kit `nokit`, failed measurement, non-convergence | `tests/test_errors.py` | clear error, exit 2 | |
| schematic device edited in xschem | `tests/test_xschem.py` | netgen compare of xschem's netlist | |
| a limit exceeded, a figure missing | `tests/test_spec.py` | every row of `spec/datasheet.yaml` | |
| invalid design fields | `tests/test_design.py` | design validation (nothing written) | |

## Packages

The project's requirements name gdstk and klayout.db; both are served by PyPI. The layout is drawn with
klayout.db; gdstk is not used. Dask (`dask[distributed]`, PyPI) is imported only for
`sweep --scheduler` and its test.

## Known open points

The open items are the rows of `spec/unmet.yaml` (`filtertune unmet`); the notes below are the
findings behind some of them, each with the commit that recorded its figures (no command was
recorded with them where none is named).

- The tuning PLL locks at the nine sign-off corners of issue 14 (VCO inverting-stage R 12 kohm,
  splitter 20/16; slave error -4.91 .. -0.33 %, `filtertune check` on the tree of 6320d9e, read at
  the slave's absolute AP phase since issue 15: -2.12 .. +2.47 % before (73505eb), when the phase
  normalised at 100 kHz read every slave f0 2.4 % high (5e29ba2) and the splitter was trimmed on that reading); its acquisition was marginal at
  the old ff_cold corner (ff, -40 C, 3.6 V): about half of the neighbouring loops tried hunted at
  VC = 1.0 V (lock transients of 04402be, docs/pll_design.md, "ff_cold locks"), a robustness run of
  issue 17.
- Issue 16: the cascode gates come from a longer PMOS diode (10/4, its |Vth| 0.1 V above
  the old 2.5/1's) and a denser NMOS one (0.42/1.2): on the schematic LP, HP and AP flatness
  hold over 10 .. 400 uA at all nine sign-off corners but at fs/125 C/3.0 V, 400 uA (29 of those
  81 points failed before); OTA sinks that copied the pair's own current fixed that point too
  but doubled the Monte Carlo sigma (docs/hand_analysis.md, Sizing; the bias sweeps,
  `filter_bench.ac_points`, of 80f3013 and cef4570). The PLL biases the
  sections from a V-to-I on a constant-gm reference with a floor and a clamp (3 and 19 times its
  unit current): the untuned f0 spreads x1.43 over the sign-off corners instead of x2.08, the
  loop locks the slave at 38 .. 111 uA, 6.7 .. 10.6 unit currents, at every corner, and the
  PLL's supply is within 5 mA everywhere (`filtertune check` on the tree of 6320d9e; the untuned
  f0 of f975e82 and cef4570). The lock bench runs at 400 steps per reference period
  (at 160 the solver stepped the PFD's flip-flop across at fs/-40 C/3.6 V). The lock bias
  cannot stay near 100 uA whatever sets it, since the gm it needs costs 38 .. 111 uA over the
  corners (docs/pll_design.md, "Issue 16").
- f0 targets (`--f0`) are capped at 11 MHz at the default bias: above it the loop's parasitic
  poles peak the HP response past +1 dB after layout at ff_cold. Signed off on the three corners before issue 14 (4fff342): the
  11 MHz target (9.94 pF) +0.981 dB and -9.32 % tracking at ff_cold, in spec; 12 MHz (9.11 pF)
  +1.043 dB and -10.02 %, out (the cap was 12 MHz until then).
- Before issue 14 (three corners: tt, ss_hot = ss/high MIM/125 C/3.0 V, ff_cold = ff/low MIM/-40 C/3.6 V;
  the figures of this note recorded in be216c8):
  post-layout, the default section and the two instances were in spec on every row the filter
  benches measure, with thin margins at ff_cold: `f0_tracking` -9.28 % against -10 %, `hp_gain`
  +0.977 dB against +1 dB. At the nine corners of issue 14 the default section (three rows) and
  the high instance (one) fail `f0_tracking` at the cold corners, the low instance none
  (spec/unmet.yaml).
  The two rows pull against each other on some nets (TAIL, TRXP and D1 capacitance move them in
  opposite directions; CZ, IN, TXP, BTXP and D2 capacitance hurts both: docs/hand_analysis.md,
  "Post-layout at be216c8"). What bought the margin: the MIM top plates contacted along one edge
  (the capacitor node from 320 to 160 fF extracted), one cut list for the N and P rows at
  functional-group boundaries (an X terminal or the OTA in one row pair: its mirror gates need
  no spine), met3 trunks 0.6 um apart instead of 0.3. Circuit fixes that would add margin cost
  Monte Carlo margin, which has little (`slave_master_mc` 2.83 .. 4.35 % over seeds 1 .. 5
  against 5 %): OTA loads at L = 0.5 um (+0.9 % tracking, -0.12 dB HP peaking, MC 5.24 % against
  4.51 % on the same samples); narrower OTA cascodes (+0.7 %, MC 5.25 %, PLL slave error +3.74 %
  at ss_hot); narrower cascode-bias diodes (-0.2 dB HP peaking, MC 5.58 %).
- Monte Carlo seeds draw disjoint sample sets since be216c8 (sample k of seed S uses ngspice
  seed 1000 S + k; before, S + k made seeds 1 and 2 share 29 of 30 samples). Since issue 14 it
  runs at every sign-off corner at the locked bias through the PLL's own splitter and bounds
  the slave's total error against the reference (docs/hand_analysis.md, "Master-slave error").
- TAM, TIM and VM are laid out (the resistors' NMOS in an isolated p-well over deep n-well,
  `layout/devices.isolate`), DRC 0 on both decks and LVS clean (held by the gate, which passed for 3ff05a9). At the three
  corners before issue 14,
  post-layout VM (24 rows) and TIM (18 rows) were in spec, TIM with a thin margin (`tim_f0_tracking` -14.48 % at
  ff_cold against -15 %: the AP output node's wiring cost 2.75 % of it until AP's cells were
  placed next to the ports; 2143049). TAM failed `tam_hp_gain` (+1.16 dB tt, +2.52 dB ff_cold,
  be216c8) and `tam_hp_f0`, and fails both at the nine corners (rows of `spec/unmet.yaml`): its
  XP node carries 95 fF of extracted wiring and straps (be216c8), a zero at 1/(2 pi R1 C) = 170 MHz (16 f0 at tt) with R1 = 10
  kohm, whose rise (+1.4 dB at 10 f0 by hand) the HP row's f0 .. 10 f0 band takes in.
- Magic issue #550 (coupling of unnamed nets) is moot now that every net is named; the kit's MIM
  plane order (IHP-Open-PDK #853 describes the same effect) is the remaining caveat.
