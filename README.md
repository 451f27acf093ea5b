# scalable-filtertune

A Python generator of tunable first-order universal filter sections (LP, HP and AP at once)
around one EXCCTA on SKY130A at 3.3 V. A master-slave charge-pump PLL tunes them (planned).
From one typed design it writes the SPICE netlist, the ngspice benches and a check that holds
every measured figure against the fixed specification table `spec/datasheet.yaml`.

```sh
make run     # set-up, generate the default design into build/default, run its benches at tt, print the spec table
make test    # set-up, then every test: generator unit tests, benches at tt/ss_hot/ff_cold, planted faults
```

`make run` takes about 6 minutes (the PLL's lock transient dominates); `make test` about 15
minutes on 8 cores. On 2 cores the three PLL lock transients of the gate take most of the time
(not yet shown to fit 60 minutes there; see Known open points). Both need Python 3.11 (`python3`), ngspice, magic, netgen, klayout and
xschem on PATH and the sky130A kit under `$PDK_ROOT`
(default `/opt/pdk`). `make setup` installs the Python packages with pip (PyYAML, NumPy,
matplotlib, klayout, gdstk, pytest). `.ci/run` calls `make test`.

## Use

```sh
filtertune generate configs/default.yaml --out build/default     # netlist, benches, design.yaml
filtertune check build/default --corners tt,ss_hot,ff_cold       # short benches vs spec, results.json
filtertune check build/default --mc 30 --seed 7                   # master-slave Monte Carlo samples/seed
filtertune check build/default --full                             # full bench forms
filtertune datasheet build/default                                # datasheet.md + PNG plots
filtertune signoff build/default                                  # DRC x2, LVS, RC extraction, post-layout
filtertune generate configs/default.yaml --out build/many --f0 4e6,10e6,20e6   # C and IB per target
filtertune sweep configs/default.yaml --f0 4e6,10e6,20e6 --out build/many [--scheduler tcp://HOST:8786]
```

`generate` writes the SPICE netlist, the full-form benches, xschem symbols and schematics
(`xschem/`), the GDS (klayout.db, own device drawing) and the LEF (Magic) into a temporary folder
and moves it into place only when every view is complete. `views/` holds the default design's
netlist and LEF (`make views` refreshes them; a test fails when they are stale).

`check` runs every (corner, mode) bench and the Monte Carlo in parallel processes, one ngspice
each (the model library loads once per deck; a sweep or Monte Carlo loops inside one deck), prints
progress and one table, writes `results.json` (parameter, corner, value, unit, min, max, hand,
brief, status) and `figures.json`, and exits 1 when any measured figure fails its limit, 2 on a bad
input or a missing tool. A design file may carry a `slave:` section of field overrides for the
slave section of the master-slave pair (used by the planted fault below).

A design is a YAML file of the `FilterDesign` dataclass (`filtertune/design.py`): `c_pf`,
`ib_ua`, `mode`, `mirrors` (X-to-Z copies, OTA output mirror, bias ratios) and `sizes` (one
`{w, l, nf}` per device group). Every field is validated: a bad one stops the run with its
name, value and allowed range, and nothing is written.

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

Each check is shown to fail on a fault planted in a copy of a design; the tests run them.

| fault | test case | check that must catch it |
|---|---|---|
| OTA input pair at half width | `tests/cases/fault_ota_half.yaml` | `filtertune check`: tuning range `f0_max` at ss_hot |
| slave OTA input pair mis-sized (40 %) | `tests/cases/fault_slave_ota.yaml` | `filtertune check`: Monte Carlo row `slave_master_mc` |
| charge-pump mirror 20 % off | `tests/test_pll_blocks.py` (`mirror_error=0.2`) | charge-pump mismatch bench |
| device drawn mis-sized, net shorted, net opened | `tests/test_layout_devices.py` | netgen LVS |
| spacing cut below a rule (MV diff 0.28 um, met1 0.13 um) | `tests/test_layout_devices.py` | Magic DRC (both), KLayout DRC (met1) |
| ngspice missing, PDK_ROOT unset, failed measurement, non-convergence | `tests/test_errors.py` | clear error, exit 2 |
| whole-layout faults: MI1 10 % narrow, two trunks shorted, a trunk cut, met2 gap 0.12 um | `tests/test_block_signoff.py` | LVS property error, LVS mismatch (x2), Magic and KLayout DRC |
| schematic device edited in xschem | `tests/test_xschem.py` | netgen compare of xschem's netlist |
| a limit exceeded, a figure missing | `tests/test_spec.py` | every row of `spec/datasheet.yaml` |
| invalid design fields | `tests/test_design.py` | design validation (nothing written) |

## Packages

The brief names gdstk and klayout.db; both are served by PyPI. The layout is drawn with
klayout.db; gdstk is not used. Dask (`dask[distributed]`, PyPI) is imported only for
`sweep --scheduler` and its test.

## Known open points

- The PLL lock transient (20 us at 8 MHz) costs 5 CPU-minutes per corner on a free core and far
  more when three share two cores: the 2-core, 60-minute budget of the landing gate is not shown.

- Post-layout, two rows of the default design are out of spec (AP flatness at ff_cold 2.2 dB
  against 2.0; bias-sweep tracking at ss_hot -26 % against -25 %); the test is a strict xfail.
- The TAM/TIM/VM modes are generated and benched, but their gain rows are not in the spec table:
  the active resistors' small overdrive at 3.3 V and the Z-copy offsets give 15-35 % gain error
  (docs/hand_analysis.md, Active resistors).
