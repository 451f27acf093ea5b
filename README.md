# scalable-filtertune

A Python generator of tunable first-order universal filter sections (LP, HP and AP at once)
around one EXCCTA on SKY130A at 3.3 V. A master-slave charge-pump PLL, whose VCO is two generated sections, tunes them.
From one typed design it writes the SPICE netlist, the ngspice benches and a check that holds
every measured figure against the fixed specification table `spec/datasheet.yaml`.

```sh
make run     # set-up, generate the default design into build/default, run its benches at tt, print the spec table
make test    # set-up, then the landing gate: every test, every design it signs off, every corner (see below)
```

`make test` (`.ci/run`, a clean clone, empty HOME, CI=true, `taskset -c 4,5`, nothing else
on those cores) passed for commit fd7f96e in 51 min 42 s on 2 cores (1432 tests, 5359 CPU s of
tool runs), and for 40b3b63, the same code earlier that day, in 64 min 7 s (6740 CPU s), over
the project's 60 minutes. The gate of c7b9ed3 (issues 52-57: 1539 tests) took
93 min 23 s (9778 CPU s of tool runs) on a slower one: the same lock transients took 2525 CPU s
against 800 for bcbbec0 (3.2 times), which passed in 29 min 28 s (3099 CPU s); it failed on
the work budget alone (OpenROAD's LEF reads counted as ngspice runs, since mended). The gate
within 60 minutes on a slow day is an item of the unmet list, with what was cut and what
remains in docs/gate_time.md.
`make run` was last timed at 11 min 42 s
for 4fff342 (a fresh venv), before issue 14's corners and the 400-step lock bench (the tt lock transient 11 min of it, two
gates beside it). Both need Python 3.11 (`python3`), ngspice, magic, netgen, klayout and xschem
on PATH (the gate also OpenVAF, `openvaf`, which compiles the behavioural model for its check,
and OpenROAD, `openroad`, which reads the LEF views as a placer would: `tests/test_lef.py`)
and the sky130A kit under `$PDK_ROOT` (default
`/opt/pdk`). `make setup` installs the Python packages with pip (PyYAML, NumPy, matplotlib,
klayout; pytest and dask[distributed] for the tests). `.ci/run` sets `CI=true`, calls
`make test` and prints the one list of unmet figures (below) as the last thing, pass or fail.

## The gate and the one list of unmet figures

`make test` runs every test; nothing is left to a second target. Under `CI=true` a missing tool,
kit or fixture fails its test, naming it, and a skipped, xfailed or deselected test fails the
run (`tests/test_gate.py` shows both). It checks the default design (`filtertune check` at every
sign-off corner: every mode, the PLL, the 30-run Monte Carlo) and signs off six designs
(`tests/conftest.py` `gate_designs`): the default section, the two instances apart from it in C
and bias, and the default section in TAM, TIM and VM. It also runs the case c-02-target-range
(`tests/fixtures/`, the lowest f0 target of issue 46, refused now) and checks the section at the
floor of the f0 targets `generate --f0` accepts at three corners (Known open points).

`spec/unmet.yaml` is the one list of what is not met: every spec row that fails in the gate's
runs (design, schematic or post-layout, parameter, corner, measured figure, cause) and every
block acceptance limit the loop's block benches miss (`section: blocks`;
`tests/test_pll_blocks.py` holds the benches' failing rows to the list's the same way), every
cause with what was tried against it (each attempt with its figure and the run that made it),
and every block, view, size, mode, variant, corner, operating point or check of the project's
scope not built yet, with the spec table's rows it leaves not measured. `filtertune unmet`
prints it. `tests/test_unmet.py` derives every failing
row of the gate's runs and fails unless they are exactly the list's spec rows (no failure
outside the list, no listed row that passes). The package version stays a pre-release (`.dev`)
while the list holds a row or an item that blocks a release (`unmet.release_blockers`): every
open item, and every failing row whose cause has not both an analysis that shows it out of
reach and three recorded attempts. No cause has that analysis today.

The gate's summary ends with a profile (`filtertune/profile.py`): every ngspice, Magic,
netgen and KLayout run records the CPU seconds of its own process (the kernel's count for that
child, so parallel runs are each counted once) and, for ngspice, the points it computed (data
rows: time steps, frequency and sweep points), summed per bench kind x design x corner.
`tests/test_budget.py`, the last test of the gate, holds the gate's work by count: 925 ngspice
runs and 1 644 576 points (its `BUDGET`; `tests/test_readme.py` holds this sentence to it): the
runs of the gate of c7b9ed3 (925: a038afe's 916, the model's planted gm/Id, case c-05's four
decks, case c-06's four) and its 1 566 263 points plus 5 % for adaptive steps on another host.
A run counts as ngspice's by the program it ran (`profile.work`): until then a list of the other
tools' kinds counted c7b9ed3's 11 OpenROAD LEF reads as ngspice runs, and its gate failed on 936; the comment above `BUDGET` gives each step since
bfbe72b (a0cdd12: 820 runs and 1 400 208 points). docs/gate_time.md gives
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

The table is fixed (issue 2): a limit never changes once written, eased or tightened, and no
row is dropped. A new quantity, or a stricter limit on one, is a new row; a block that misses a
limit is a failing row of the unmet list; a row whose block was replaced by one without its
quantity stays with its limits, marked `status: not measured`, and an open item of the unmet
list names it (`spec.passes` refuses to judge it). `spec/fixed_limits.yaml` records every limit
as first fixed, read from the table's git history (its header gives the commands and each
change the history holds), with what each applies to: unit, scale, figure, conditions, bias,
instance scaling, status, the default conditions, the operating points and the sign-off
corners. `tests/test_fixed_limits.py` (no tool run) fails on any difference: each limit one
step (0.1 %, one count at 0) past its record either way fails alone, as does a limit dropped,
added or with its fail flag off, a row dropped, renamed or not recorded, a held field changed,
and a record missing or garbled. It cannot stop an edit of the record itself: that shows as a
change of `spec/fixed_limits.yaml` in review. The history held one eased limit, one quantity
changed under an old row's name with a new limit and two dropped rows, all at 6320d9e (issue 16, the constant-gm V-to-I replacing the linear one); issue 48
restored them: `v2i_compliance` is back at 1 V (the new block misses it at seven of the nine
sign-off corners, 1.06 .. 1.28 V by `benches.v2i`'s short form on the tree of 9c9954d, the
V-to-I unchanged since: rows of the unmet list), `v2i_vc_10u`, `v2i_copy_error` and
`v2i_vc_headroom` (at 400 uA, whose quantity had been changed under its name) are back, not
measured, and the window's end at 90 % of the span is a row of its own, `v2i_vc_high_headroom`.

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

`generate` writes the SPICE netlist, the behavioural model (`<name>.va`, Verilog-A: below), the
full-form benches, xschem symbols and schematics
(`xschem/`), the GDS (klayout.db, own device drawing) and the LEF (Magic; a BLOCK macro, each
pin's DIRECTION and USE from its role, `filter.PIN_TABLE`) into a temporary folder
and moves it into place only when every view is complete. A view it cannot write is named in a
note in the folder (`NO_LAYOUT.txt`: a device the layout generator cannot draw;
`pll/NOT_GENERATED.txt`: no tuning PLL, which takes CM sections only, for a TAM, TIM or VM
section, or a reference under the loop's 1 MHz for a section whose hand f0 is under about
1.37 MHz) and on stderr, and generate exits 1. `views/` holds the default design's
netlist, LEF and behavioural model (`make views` refreshes them; a test fails when they are
stale).

`generate --f0` plans one section per target (`filtertune/targets.py`): C at the base design's
bias; where C would pass 100 pF, C = 100 pF and the bias lowered to meet the target, never under
60 uA. It accepts 0.741 .. 11 MHz for the default section (`generate --help` prints the range);
a target outside is refused with the range and the reason (exit 2, nothing written, no other
target of the list either). Where the planned sections meet the table: Known open points.

`check` runs every (corner, mode) bench, the PLL and the Monte Carlo in parallel processes, one ngspice
each (the model library loads once per deck; a sweep or Monte Carlo loops inside one deck; a
deck without mismatch gets the netlist's unit FETs merged into `m=N` instances, `kit.merged`:
exact there, and the tt lock transient took 233 s against 1071 s (bb3568c); the Monte Carlo keeps them
apart, as each unit draws its own mismatch; every deck saves only the vectors its control
block reads, and the Monte Carlo's samples and the extracted sections start their operating
points from the nominal or the schematic's one; after layout the THD and cascade benches of
the CM, TIM and VM sections run on the extracted netlist with each device's units merged,
`signoff_flow.merge_units`, not exact: THD within 1.6 % of the full extraction's, the cascade's
phase within 0.4 deg in the gate of f021fba against ec82c2e's, docs/gate_time.md, with the
supplies lumped; with their wiring, eff1 at tt on the layout of 1014c5c: THD 0.1160 % merged
against 0.1154 % unmerged, the cascade's phase 0.09 deg apart), prints
progress and one table, writes `results.json` (per row: parameter, corner, value, unit, min, max, hand value, the
row's description, status) and `figures.json`, and exits 1 when any measured figure fails its limit or its
cross-check disagrees, 3 when every measured row passes but a row was not measured (pending, or
not run: `--no-pll`, or `filtertune sweep`, which runs no PLL per instance), 2 on a bad
input or a missing tool. The loop's slave is the section itself (a replica): a design file
with a section beside `filter:` (such as the `slave:` overrides read until issue 24) is refused.

A design is a YAML file of the `FilterDesign` dataclass (`filtertune/design.py`): `c_pf`,
`ib_ua`, `mode`, `mirrors` (X-to-Z copies, OTA output mirror, bias ratios) and `sizes` (one
`{w, l, nf}` per device group), under a `filter:` section (or at the top of the file). Every
field is validated: a bad one stops the run with its name, value and allowed range, and nothing
is written. The default section is built only when asked for, by `filter: {}`: a file that
names nothing (empty, comments only, `null`, `{}`, `filter:` without a value) stops the run
(exit 2) naming the file and the `filter:` section, and so does a path that is not a readable
text file (a folder); an `--f0` or `--corners` list with an empty item (`""`, `" , "`, `4e6,`)
stops it naming the list. A file that gives a key twice in one mapping (a field, a section,
a device size; YAML holds a mapping's keys unique, and PyYAML kept the last without a word until
issue 55) stops the run (exit 2) naming the file, the key and its lines (case c-07,
`tests/test_duplicate_key.py`); the spec table and the unmet list are read the same way
(`filtertune/yamlfile.py`, the package's one YAML reader). Every command that reads a design
file (generate, sweep, check, signoff, datasheet) reads it through `design.load`.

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
Carlo samples re-run one by one. The filter's second measurements are decks wired apart from
the benches' (`crosscheck.wiring`, `source`, `outputs`, `instance`: the supplies, VCM, every bias
current drawn from VDD, the input source, the output holds, the instance lines); they share the
netlist, the corner and the control voltages' values. Until issue 53 both were written on
`filter_bench._header`: a header feeding IB from a source of its own read the supply current
6.7 % low (1.394 mA for 1.494 at tt) and its cross-check, on the same header, agreed.
`tests/test_idd_bias.py` runs case c-06 (`tests/fixtures/c-06-idd-bias`): an operating point of
its own gives 1.4939 mA at tt with IB drawn from VDD and 1.3939 mA with IB fed apart, against
which the check's `idd_filter` holds within the pair's 0.5 %; the planted header
(`tests/faults/idd_ib_own_source.patch`, a copy of the package) reads 1.3939 mA and its
cross-check 1.4939 mA, 6.7 % apart: it disagrees (`python3 -m pytest tests/test_idd_bias.py` on
a86fd55). `filtertune check` runs them at tt and tt@lock (`results.json`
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

## Behavioural model

`filtertune generate` writes `<name>.va` beside the netlist: a Verilog-A model of the section
(`filtertune/behav.py`, one module per design, named as the design, in every mode), whose pins
are the section's `.subckt` line in its order and the LEF's pins (`views/eff1.va` beside
`views/eff1.spice` and `views/eff1.lef`). Inside is the one topology of the paper's sections 2.1
and 2.2 ("Minimum Component Truly Mixed Mode First Order Universal Filter Employing EXCCTA")
with the ideal gains of its section 3: X follows Y, ZP+ sinks I_XP from the capacitor, O+ feeds
gm V(ZP+) back into XP, O- makes I_XN, and HP, LP and AP carry the currents of Eq. 5-7; TAM and
VM add R1 from XP to VCM (the input at Y), TIM and VM R2 from each output to VCM, each following
its control pins by the active resistor's hand model at tt (`active_r.HAND`). So
f0 = gm(IB)/(2 pi C) (Eq. 11) in every mode, and each output's gain and sign (H0) come out of
the topology as the transistor level's do (the current into the pin; the voltage against VCM):

| mode | H0 | LP at DC | HP above f0 | AP at DC (above f0: the opposite) |
|---|---|---|---|---|
| CM | 1 | -1 | -1 | +1 |
| TAM | 1/R1 | +1/R1 | +1/R1 | -1/R1 |
| TIM | R2 | +R2 | +R2 | -R2 |
| VM | R2/R1 | -R2/R1 | -R2/R1 | +R2/R1 |

Each mode's three responses are CM's (Eq. 5-7) times one factor: -1/R1 where the input is a
voltage at Y (TAM, VM), -R2 where the outputs are read across R2 (TIM, VM); the transistor level
agrees (the signs below). The paper's LP of the other modes (Eq. 9, 13, 16) does not follow that
rule against its HP and AP, and TIM and VM read their outputs with the opposite sign to Eq.
12-17 (`filter_bench.DC_PHASE`).
gm(IB) is the hand model `design.gm_hand` read at the current the IB pin sinks: the law the
planner (`--f0`) and the spec table's hand values use, not fitted to the benches the model is
checked against, so the check also holds the planner's law. The supply current is the hand sum
of the mirrors' branches (docs/hand_analysis.md, Supply current: 13.83 IB at the default mirrors,
IB itself entering at its pin). Pin levels: IN sits at VCM in CM and TIM (a current input) and is
a gate in TAM and VM; the IB pin is the bias diode (1.02 V at 100 uA); current outputs (CM, TAM)
must be held near VCM by their load (the model gives each 1 GOhm to VCM as a DC path, not the
block's output resistance); voltage outputs (TIM, VM) sit at VCM through R2; VC1N/VC1P/VC2N/VC2P
are gates, at the levels `filter_bench.controls` gives. To use it in ngspice: `openvaf
eff1.va`, then `pre_osdi eff1.osdi` in the .control block (it loads before the netlist is
read), `.model eff1_behav eff1` and an `N` instance with the pins in order (`behav.bench_dut`
writes this subckt).

`tests/test_behav.py` (in the gate) runs filter_bench's AC deck at tt on the model and on the
transistor-level schematic over the tuning sweep (10 .. 400 uA: the short form's eight points
and the design's bias): the default section in CM, TAM, TIM and VM (100 uA, 10 pF) and
`tests/cases/instance_low.yaml` (40 uA, 15 pF) for the f0(IB, C) law at a second bias and
capacitor. Tolerances (`behav.TOL`, each with its reason there): f0 (AP -90 deg) 20 %, the LP
and HP -3 dB points 30 %, LP and HP gains 1.5 dB, the AP phase at the predicted f0 15 deg, the
supply current 20 %, V(IB) 50 mV, each output's sign the same, and the model's own f0 within
1 % of `design.f0_hand`. Every figure is held at the design's bias; at the sweep's other points
the tuning law's (`behav.SWEEP_KEYS`: f0, the AP phase at the predicted f0, the supply current,
V(IB), the model's own law) and the signs, not the gains and the edges, which the transistor
section itself leaves there (below). Until issue 52 the gate drove each model at its design's
bias alone: a model whose gm/Id stayed at the design's 100 uA passed it, 1.9 times the
transistor's f0 at 400 uA. A factor of 2 in f0 or a gain, a swapped sign, a wrong pin and that
gm/Id each fail it: planted as edits of a copy of the default model (below). A model that does
not compile, an .osdi ngspice cannot load, a figure that is not measured: each fails. Its cost
(the profile of `python3 -m pytest tests/test_behav.py` on 4c0e554, one core): 17 ngspice runs,
29 088 AC points, 21 CPU s, and 13 OpenVAF compiles (3 CPU s).
`tests/test_model_bias.py` runs case c-05 (`tests/fixtures/c-05-model-bias`) with decks of its
own, apart from the project's benches: the model compiled by OpenVAF and the transistor-level
section, each in one deck that sets the bias source (IB drawn from VDD) to 30, 50, 100, 200, 300
and 400 uA in turn and runs `ac dec 200 1k 1G` at each (a 1 A AC current into IN, the outputs
held at VCM; one deck per bias, the case's wording, gave the same f0 to seven digits), f0 where
the AP current's phase is 90 deg from its DC phase. Its table on 69dd125 (f0 in MHz, transistor / model):
4.328 / 4.186 (-3.3 %), 6.601 / 6.428 (-2.6 %), 10.921 / 10.931 (+0.1 %), 16.537 / 17.297
(+4.6 %), 20.187 / 21.717 (+7.6 %), 22.826 / 25.333 (+11.0 %), each within 0.02 % of the case's;
every bias within the 20 %, and the planted model (gm/Id at the design's bias) misses at 30, 200,
300 and 400 uA (-24.2, +32.2, +62.4, +91.5 %). 4 ngspice runs, 22 019 points, 3 CPU s (its profile,
`python3 -m pytest tests/test_model_bias.py` on d56e121).

Model against transistor at the design's bias, tt (`python3 -m filtertune.behav` on the tree of
9a23182, whose rows at these biases are the gate's; the gate's own decks gave the same):

| design | f0 model / transistor (MHz) | LP gain | HP gain | AP phase at f0 (deg) | supply (mA) | V(IB) (V) | LP, HP, AP sign |
|---|---|---|---|---|---|---|---|
| eff1 (CM) | 10.935 / 10.926 (+0.1 %) | -0.06 dB | -0.53 dB | -90.0 / -93.0 | 1.483 / 1.494 | 1.020 / 1.006 | -, -, + both |
| eff1_tam | 10.935 / 10.816 (+1.1 %) | +0.27 dB | +0.16 dB | -90.0 / -90.9 | 1.483 / 1.493 | 1.020 / 1.006 | +, +, - both |
| eff1_tim | 10.935 / 10.620 (+3.0 %) | +0.11 dB | -0.36 dB | -90.0 / -94.8 | 1.483 / 1.494 | 1.020 / 1.006 | +, +, - both |
| eff1_vm | 10.935 / 10.509 (+4.1 %) | +0.40 dB | +0.49 dB | -90.0 / -92.7 | 1.483 / 1.493 | 1.020 / 1.006 | -, -, + both |
| eff1_low (CM, 40 uA, 15 pF) | 3.594 / 3.723 (-3.5 %) | -0.14 dB | -0.42 dB | -90.0 / -91.4 | 0.593 / 0.619 | 0.914 / 0.914 | -, -, + both |

Over the tuning sweep (10 .. 400 uA, `python3 -m filtertune.behav` on 69dd125) the model's f0 is -5.8 .. +19.1 % off
the transistor's (+11.0 % CM, +19.1 % TIM at 400 uA, where the mirror poles pull the section's
f0 under gm/(2 pi C), in TIM with R2 against the AP node's capacitance), the supply -9.5 ..
+15.8 %, V(IB) -25 .. +25 mV, the signs the same everywhere (TIM's +19.1 % sits 0.9 % of f0 inside the check's 20 %); a gain or an edge leaves its tolerance only where the transistor section fails its
own row (TAM and VM HP -2.0 dB at 10 uA, TAM, TIM and VM LP -2.1 .. -3.8 dB at 400 uA, the TAM
HP -3 dB point +45 and +132 % off gm/(2 pi C) at 236 and 400 uA). What it leaves out: the
corners, temperature and supply (it is the tt, 27 C, 3.3 V law), the layout's parasitics, THD and
the signal amplitude, noise, output resistance, the loop's parasitic poles (the model's LP -3 dB
point sits 6.6 .. 11.1 % under the transistor's in CM), offsets and mismatch; and the tuning PLL
has no behavioural model. Both are items of the unmet list.

## Sign-off instances

The gate signs off the default section (IB 100 uA, 10 pF), the two instances that differ from
it in both C and bias, `tests/cases/instance_low.yaml` (IB 40 uA, 15 pF) and
`tests/cases/instance_high.yaml` (IB 200 uA, 20 pF), and the default section in the TAM, TIM and
VM modes (`tests/test_block_signoff.py`, `tests/test_designs_signoff.py`). The spec table's
limits are written for the default section; rows marked `scales_with: f0` (tuning range, times
10 pF / C) or `scales_with: ib` (supply current and THD amplitude, times IB / 100 uA) are scaled
for an instance by `design.limit_scales`, with the engineering reason beside each row.

Every post-layout figure is of the layout as drawn, its supply wiring included. Magic extracts
every net with its wire resistance, VDD and VSS too (`signoff.extract_rc`), and
`signoff_flow.reduce_supply` keeps each device terminal on a supply as a node of its own,
eliminates the wire nodes between them (exact at DC), drops the reduced wires under 1e-3 of
the conductance at both their ends (off a spanning tree; the six gate designs' figures at tt
within 0.5 % or 0.006 dB of the unpruned reduction, docs/gate_time.md, "Supply wiring") and
moves the supply nodes' capacitors to the pins; a netlist whose supplies carry no wiring, or
with a device terminal cut from it, is refused. Until 1014c5c the supplies were lumped, and on
the layout of then (each rail fed from its far end through a 0.4 um spine) their wiring moved
the default section's f0 by -4.4 % and its THD at 10 uA from 0.085 to 0.65 % at tt, unseen by
any figure. The layout now feeds every rail from both ends, by a left spine per supply that
carries its pin, and each rail is 2 um of met1 strapped with met2, met3 and met4 (78ed0f3):
there the wiring moves the default section's f0 by +0.3 % and THD at 10 uA from 0.086 to
0.096 % at tt, and the VM section's AP flatness at sf_m40_3v0_cl_rn from 1.63 to 1.83 dB
(docs/hand_analysis.md, "Supply wiring", with the runs). `tests/test_supply_wiring.py` runs the case c-01-supply-rails (its text
in `tests/fixtures/`): Magic's own full extraction of the signed-off default layout, in the
case's script, unreduced, in the CM AC bench at tt, against the sign-off's post-layout figures
(f0 1 %, supply current 0.5 %, gains and flatness 0.2 dB, each row's verdict the same).

## Layout of the code

| module | what |
|---|---|
| `filtertune/kit.py` | kit facts: model files, PVT corners (read from the spec table), device instance lines |
| `filtertune/design.py` | typed design dataclasses and their validation |
| `filtertune/exccta.py` | the EXCCTA at transistor level (X stage, Z mirrors, OTA, bias) |
| `filtertune/filter.py` | the single-EXCCTA first-order universal filter (paper Fig. 2) |
| `filtertune/active_r.py` | the MOS active resistor R1/R2 of the TAM/TIM/VM modes and its hand model |
| `filtertune/filter_bench.py` | its ngspice benches: AC/f0/tracking/tuning, second-order AP, THD, all modes |
| `filtertune/behav.py` | its behavioural model (Verilog-A, every mode) and the model's check against the AC bench |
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
| the supplies' wiring lumped in a copy of the case c-01's full extraction (VDD alone, VSS alone, both), one VSS terminal's wire resistors removed | `tests/test_supply_wiring.py` | `signoff_flow.reduce_supply`: refused, naming the net (no post-layout figure without the supply wiring) | |
| a post-layout figure 0.1 % of its tolerance past the case c-01's full extraction, on each side (f0, supply current, gains, flatness) | `tests/test_supply_wiring.py` | the case's comparison | |
| internal-net labels deleted (Magic then drops the nets' lumped capacitance) | `tests/test_block_signoff.py` | gate `cz_cap`: capacitor node carries >= 100 fF after R+C extraction (49 fF unlabelled, 160 fF labelled, on the layout of ceffe11) | limit set to 0 |
| two pin labels swapped on a copy of the layout, one pair alone: HP and LP, IN and VCM, AP and IB, VDD and VSS | `tests/test_block_signoff.py` | netgen LVS (pin matching, naming the two pins; the copy DRC-clean) | LVS verdict forced clean |
| a copy of the committed LEF garbled: VDD's USE POWER dropped, HP's DIRECTION OUTPUT dropped, VSS USE POWER for GROUND, CLASS CORE for BLOCK | `tests/test_lef.py` | the tests' LEF parser (`conftest.lef_problems`) and OpenROAD's reading after the kit's tech LEF (`conftest.openroad_problems`), each naming the one fault | |
| met2 bars 0.135 um apart in a test cell (one grid step under m2.2; 0.14 passes) | `tests/test_layout_devices.py` | gates `drc_magic`, `drc_klayout` (one violation each) | each gate forced to pass |
| one DRC error on a deck, an LVS mismatch, CZ 0.1 % under its minimum | `tests/test_block_signoff.py` | `signoff_flow.gates` | |
| the last VCO period 0.1 % of the band outside it, on each side | `tests/test_pll_loop.py` | lock criterion `loop_bench.lock_time` (gate `lock_band`) | last period not checked |
| one period slips just out of the band after the loop has held it | `tests/test_pll_loop.py` | lock criterion: no lock | |
| every period 0.78 % long, in the band, the phase walking 0.1 % past half a cycle after the lock | `tests/test_pll_loop.py` (`test_lock_criterion_just_past_its_phase`) | lock criterion on the phase (gate `lock_phase`): no lock | |
| each figure doubled, its sign or edge swapped, the band's minimum for its maximum, another Monte Carlo sample, planted into a copy of the tt figures (the edge rows' second measurements at the doubled and swapped edges from transient decks of the test's own) | `tests/test_crosscheck.py` | the figure's cross-check (`crosscheck.agree`) | |
| the THD bench's drive at half and at twice the listed amplitude, for the current input (half: issue 45's bug) and the voltage input, a patch to `filter_bench.py` in a copy of the package run in a process of its own (`tests/faults/thd_drive_half.patch`, `thd_drive_double.patch`, `thd_drive_half_vin.patch`, `thd_drive_double_vin.patch`) | `tests/test_thd_drive.py` | the THD rows' cross-checks (`crosscheck.thd_readings`, `thd_tran`), where the good package's agree (the gate's check at tt) | |
| the datasheet's post-layout columns filled from the schematic's rows (issue 56's bug), the PLL's supply current read from the filter's figure, the lock points' post-layout rows dropped: each a patch to `datasheet.py` in a copy of the package run in a process of its own (`tests/faults/datasheet_post_from_schematic.patch`, `datasheet_pll_supply_from_filter.patch`, `datasheet_lock_post_dropped.patch`), on the gate's signed-off default design (its check at every corner and its sign-off in one folder) | `tests/test_datasheet.py` | the check of every datasheet cell against the figure it stands for (results.json, signoff/signoff.json, figures.json), read by the test's own parser of datasheet.md, where the good package's datasheet reads clean | |
| one figure of a crafted signed-off folder (`tests/cases/datasheet_cells`, no simulation) moved 1.01 half units of its cell's last printed digit (a schematic or post-layout value or limit at either bias, a hand figure, a supply current, the area), or changed outright (a status, a unit, a DRC count, the LVS verdict, the post-layout verdict, a post-layout row the datasheet does not print); each kind alone. 0.99 half units passes | `tests/test_datasheet.py` | the same check: that cell alone | |
| every limit of `parameters` (at each instance scale), `gates`, `blocks`: 0.1 % past it | `tests/test_spec.py` | `spec.judge`, `spec.passes` | |
| a corner field edited in a copy of the spec against the decks written; a deck without its corner.lib or with it cut short | `tests/test_corners.py` | deck-to-spec comparison | |
| a failing row left out of the unmet list, a listed row that passes | `tests/test_unmet.py` | unmet-list comparison | |
| tools off PATH, tests deselected, under CI=true | `tests/test_gate.py` | the gate fails (error, never a skip) | |
| the behavioural model's OTA gm at twice the hand law (f0 twice), its LP output at twice I_XN, its AP output's sign swapped, HP and LP swapped in its port list, its gm/Id read at the design's bias instead of the IB pin's current (case c-05): each an edit of a copy of the default model (`tests/faults/behav_*.edit`) | `tests/test_behav.py` | the model against the transistor-level AC bench over the tuning sweep (`behav.check_model`): f0 and the model's own law; the LP gain; the AP sign and its phase at f0; the swapped pins leave LP's -3 dB point unmeasurable, a bench failure naming it; the gm/Id at the design's bias: f0 and the law off it (at 400 uA), nothing at it | |
| the same gm/Id at the design's bias, in case c-05's own decks; a bias's f0 0.1 % past the 20 % on each side, one bias alone; a bias without an f0; an AP phase that never crosses, not finite, of the other sign or cut short | `tests/test_model_bias.py` | the case's comparison (`misses`), its f0 reader | |
| each tolerance of the model's check 0.1 % past it on each side, alone; f0 0.1 % past it at one sweep point of three, at either end, on each side, a gain past its tolerance at the design's bias (held) and off it (not held), sweeps that do not match; an output's sign flipped or zero; a figure missing or not finite; a model that does not compile, an .osdi ngspice cannot load, OpenVAF off PATH | `tests/test_behav.py` | `behav.disagreements`, `behav.compile_va`, the bench | |
| the benches' header feeding IB from a source of its own, not from VDD (`tests/faults/idd_ib_own_source.patch`, a copy of the package run in a process of its own) | `tests/test_idd_bias.py` | the supply row's cross-check, on its own wiring (`crosscheck.wiring`): 6.7 % off, 13 times its tolerance | |
| OTA input pair at half width | `tests/test_filter_benches.py` (`tests/cases/fault_ota_half.yaml`) | spec row `f0_max` at fs_125_3v6_ch_rn (the good section passes there; no other row fails that the good section passes) | row limit |
| TAM layout with the deep n-well omitted (NMOS body shorted to the substrate) | `tests/test_modes_layout.py` | netgen LVS (DRC clean on both decks) | LVS verdict forced clean |
| a body the generator cannot draw (neither row supply nor source) | `tests/test_design.py` | `Unsupported`: generate writes no GDS (NO_LAYOUT.txt) and exits 1, signoff exits 2 | |
| a GDS that is not there, a top cell the GDS does not hold, a DRC count missing or not a number, a KLayout report missing, empty, cut short, of another cell or without items, a netgen report without a verdict, an extracted net without capacitance, an extracted netlist of another cell or other ports, a THD or Monte Carlo log missing or garbled (a seed other than written, a draw repeated), a spec table or unmet list empty or mis-keyed, a waveform (the lock's, the VCO's, the bias curve's) cut short, garbled, not finite or of its header alone, a fault patch or edit that does not apply once | `tests/test_readers.py` | each reader fails naming its input (on 7ed7101 Magic read a missing GDS as 0 errors) | |
| device mis-sized, net shorted or opened, MV diff and met1 spacing (device cells) | `tests/test_layout_devices.py` | LVS; Magic DRC, KLayout DRC | |
| ngspice missing, PDK_ROOT unset, kit `nokit`, failed measurement, non-convergence | `tests/test_errors.py` | clear error, exit 2 | |
| schematic device edited in xschem | `tests/test_xschem.py` | netgen compare of xschem's netlist | |
| a limit exceeded, a figure missing | `tests/test_spec.py` | every row of `spec/datasheet.yaml` | |
| invalid design fields | `tests/test_design.py` | design validation (nothing written) | |
| a design file that names nothing (case c-03, `tests/fixtures/c-03-empty-design`: 0 bytes; comments only; `null`, `{}`, `filter:` without a value) an `--f0` or `--corners` list with an empty item, a folder for the design file, for each command that reads a design | `tests/test_empty_design.py` | `design.load`, the `--f0` parser: exit 2 naming the file and `filter:` (or the list), nothing written | |
| a design file that gives a key twice (case c-07: a field, the `filter:` section; a field at each depth, in flow style, with the same value), for each command that reads a design; the spec table and the unmet list with a key twice | `tests/test_duplicate_key.py` | `filtertune/yamlfile.py`: exit 2 naming the file, the key and its lines, nothing written | |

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
- Supply wiring (issue 44): the post-layout figures carry the supplies' wire resistance since
  1014c5c, on rails of 2 um met1 strapped with met2, met3 and met4 since 78ed0f3. There the
  wiring moves the default section's figures little (f0 +0.3 %, THD at 10 uA 0.086 -> 0.096 %
  at tt) but the VM section's more at the cold corners: its LP gain at the two sf, -40 C corners
  -0.998 -> -1.002 dB (past -1 dB) and its AP flatness at fs_m40_3v6_cl_rn 2.04 -> 2.34 dB
  (past 2 dB either way); rows of the unmet list with their causes (docs/hand_analysis.md,
  "Supply wiring", with the runs). The wiring doubled the post-layout AC work and more than
  doubled the cross-checks' (docs/gate_time.md, "Supply wiring").
- f0 targets (`--f0`): 0.741 .. 11 MHz at the default section. The top is capped at 11 MHz at
  the default bias: above it the loop's parasitic poles peak the HP response past +1 dB after
  layout at ff_cold. Signed off on the three corners before issue 14 (4fff342): the
  11 MHz target (9.94 pF) +0.981 dB and -9.32 % tracking at ff_cold, in spec; 12 MHz (9.11 pF)
  +1.043 dB and -10.02 %, out (the cap was 12 MHz until then).
- The bottom of the f0 targets (issue 46): the solver picks no bias under 60 uA, with C up to
  100 pF, so the floor is the hand f0 at 60 uA and 100 pF, 0.741 MHz; until issue 46 it went down
  to 10 uA (0.149 MHz), and the 0.2 MHz section (13.51 uA) failed 38 rows over the nine sign-off
  corners on the schematic (thd 3.08 %, tam/vm_hp_gain -1.76/-1.79 dB, tam_f0_tracking +11.2 % at
  tt), the 0.5 MHz one (35.05 uA) vm_hp_gain at tt (-1.033 dB). Under 60 uA the X output's rx
  against R1, the THD row's fixed 10 uA drive and the supply's part that does not scale with IB
  eat the rows' margin: at 60 uA every passing row keeps at least 10 % of its limit, as the
  100 pF section at 100 uA does (docs/hand_analysis.md, "f0 targets": sections at 100 pF and
  40 .. 200 uA, the commands, the tree of 9c9954d). Where planned sections meet the table, on the
  schematic without the PLL (`filtertune check T/<name> --corners <nine> --no-pll` on eleven
  targets from the floor to 11 MHz, the tree of 462d79b): every measured row at tt,
  ff_125_3v6_cl_rn, fs_125_3v6_ch_rn, fs_m40_3v6_cl_rn, ff_27_3v6_cl_rn and sf_125_3v6_ch_rl
  over the whole range; at the three 3.0 V corners the TAM and VM HP gain rows fail below the
  default's f0 (the floor section -1.05 .. -1.11 dB, 2 MHz -1.04 .. -1.39 dB): tam_hp_gain at
  sf_m40_3v0_ch_rn under 11 MHz, at sf_m40_3v0_cl_rn at 7 MHz and under, at fs_125_3v0_ch_rn
  at 2 MHz and under; vm_hp_gain at fs_125_3v0_ch_rn at 7 MHz and under, at the two sf cold
  corners at every target (as the default section's, rows of the unmet list). The default
  section passes tam_hp_gain there only by the loop's peaking at 11 MHz, which a larger C loses;
  no bias at 100 pF passes these rows (40 .. 100 uA: -1.07 dB at best; 150 and 200 uA: -2.5 and
  -3.9 dB, the X stage's headroom): an item of the unmet list. Not run for planned sections: the
  PLL's rows and lock bias, the layout and post-layout rows. The gate runs the case c-02, the
  floor and 0.1 % under it through the solver and `generate` (no simulation), and the floor
  section's check at tt, ff_125_3v6_cl_rn and sf_125_3v6_ch_rl, where its passing rows are
  tightest (`tests/test_targets.py`: 48 ngspice runs, 56 871 points, 39 .. 45 CPU s); the nine-corner
  runs and the other targets are in docs/hand_analysis.md only.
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
