# Specification table of the EXCCTA first-order universal filter and its tuning PLL.
# Laid out after the CACE datasheet (cace_format 5.x; cace itself does not load it: it wants a
# tool per parameter) plus three keys per parameter that every check reads:
#   figure: the name of the measured figure the bench returns
#   hand:   the hand-analysis value (docs/hand_analysis.md, section named in `derivation`)
#   requirement: the figure the project's scope asks for, where it names one
# Rows whose block does not exist yet carry `status: pending`; a block row whose block was
# replaced by one that does not have its quantity carries `status: not measured` and stays, with
# its limits, named in an open item of spec/unmet.yaml (spec.passes refuses to judge it).
# conditions: what a row is measured at, where the bench reads it from the table.
# bias: the operating points (below) a row is held at; without it, those marked default.
# Mode rows (gains, LP/HP f0, TAM/TIM/VM tracking and flatness, VM THD, TAM second-order AP)
# added by issue 3; the milestone-1 rows keep their limits.
# FIXED after milestone 1 (issue 2): a limit never changes, is never eased and never dropped
# once written; a row is never removed. A `reason:` beside a row says why its limit, or the way
# it is read, is what it is; it never licenses a change of the limit. A new quantity, or a new
# limit on a quantity, is a new row under a new name; a row whose block misses its limit is a
# failing row of spec/unmet.yaml. Each limit as first fixed, and what decides what it applies
# to (unit, scale, figure, conditions, bias, scales_with, status, the default conditions, the
# operating points, the sign-off corners), is recorded in spec/fixed_limits.yaml, read from the
# table's git history; tests/test_fixed_limits.py fails on any difference (issue 48).
name: eff1
description: Tunable single-EXCCTA first-order universal filter (LP, HP, AP) with master-slave PLL tuning
PDK: sky130A
cace_format: 5.2
authorship:
  designer: scalable-filtertune founding team
  creation_date: 2026-12-16
paths:
  netlist: build/default
pins:
  IN:  {display: XP input, description: CM input current into XP, type: signal, direction: input}
  VCM: {display: Signal ground, description: Y and OTA reference, VDD/2, type: signal, direction: input}
  HP:  {display: ZP- output, description: high-pass output current, type: signal, direction: output}
  LP:  {display: ZN- output, description: low-pass output current, type: signal, direction: output}
  AP:  {display: ZP- + ZN+ output, description: all-pass output current, type: signal, direction: output}
  IB:  {display: Bias, description: reference current sunk into the block (sets gm), type: signal, direction: input}
  VDD: {type: power, direction: inout}   # range: default_conditions.vdd
  VSS: {type: ground, direction: inout}
default_conditions:
  vdd: {display: Supply, unit: V, minimum: 3.0, typical: 3.3, maximum: 3.6}
  temperature: {display: Temperature, unit: °C, minimum: -40, typical: 27, maximum: 125}
  corner: {display: Process, typical: tt}
  c: {display: Capacitor, unit: pF, typical: 10}
  ib: {display: Bias current, unit: uA, typical: 100}
# The sign-off corners, chosen from the corner sweep of docs/corners.md (`filtertune corners`):
# every row's worst point over FET tt/ss/ff/sf/fs x -40/27/125 C x 3.0/3.3/3.6 V x MIM and
# resistor low/nom/high is one of them (tests/test_corners.py holds it). fet, cap, res: the
# kit's continuous parameter files (libs.tech/combined/continuous/parameters_<kind>_<corner>);
# temperature (C); vdd (V); extraction: the Magic `extract style` of the post-layout netlist at
# that corner (sky130A.tech's ngspice() variants), the one that leaves the least margin on the
# rows the corner is the worst point of, measured post-layout on the default section in every
# mode (corner_sweep.style_study; docs/corners.md). Names: FET_temperature_supply_MIM_resistor.
corners:
  # the typical point (the datasheet's typical column, the default `filtertune check`)
  tt: {fet: tt, cap: nom, res: nom, temperature: 27, vdd: 3.3, extraction: ngspice()}
  # worst of the CM gain, flatness, LP/HP f0 and supply rows at the design and the lock bias
  # (highest f0 against the loop's parasitic poles); hrhc: most HP peaking and flatness
  # post-layout (hp_gain 1.23 dB against 1.16 nominal, 1.12 lrlc)
  ff_125_3v6_cl_rn: {fet: ff, cap: low, res: nom, temperature: 125, vdd: 3.6, extraction: ngspice(hrhc)}
  # worst of f0 tracking and AP phase (CM, TAM, TIM, VM) and of the TAM/VM LP rows (lowest gm/Id
  # against the mirrors' poles); hrhc: the most negative tracking post-layout (-12.8 % against
  # -11.5 % nominal, -10.5 % lrlc)
  sf_m40_3v0_cl_rn: {fet: sf, cap: low, res: nom, temperature: -40, vdd: 3.0, extraction: ngspice(hrhc)}
  # worst of the TAM and VM HP gains (lowest); hrlc: the lowest post-layout (vm_hp_gain -1.68 dB
  # against -1.53 nominal)
  sf_m40_3v0_ch_rn: {fet: sf, cap: high, res: nom, temperature: -40, vdd: 3.0, extraction: ngspice(hrlc)}
  # worst of f0_max (the top of the tuning range) and tim_lp_gain; hrhc: tim_lp_gain furthest
  # from 0 post-layout
  fs_125_3v0_ch_rn: {fet: fs, cap: high, res: nom, temperature: 125, vdd: 3.0, extraction: ngspice(hrhc)}
  # worst of the charge pump's mismatch and tim_hp_f0; lrlc: tim_hp_f0 furthest from 0
  # post-layout (a row with 20 % of margin either way)
  fs_125_3v6_ch_rn: {fet: fs, cap: high, res: nom, temperature: 125, vdd: 3.6, extraction: ngspice(lrlc)}
  # worst of tam_hp_f0 and tim_hp_gain; hrhc: both furthest post-layout (tim_hp_gain 1.11 dB
  # against 1.02 nominal)
  fs_m40_3v6_cl_rn: {fet: fs, cap: low, res: nom, temperature: -40, vdd: 3.6, extraction: ngspice(hrhc)}
  # worst of f0_min (the bottom of the tuning range: the gain rows fail first at low bias at the
  # highest f0); hrhc, as at ff_125_3v6_cl_rn: most HP peaking
  ff_27_3v6_cl_rn: {fet: ff, cap: low, res: nom, temperature: 27, vdd: 3.6, extraction: ngspice(hrhc)}
  # worst of the PLL's supply at its lock (highest lock bias at the highest supply; the V-to-I's
  # degeneration resistor low); the filter rows do not set it: nominal extraction
  sf_125_3v6_ch_rl: {fet: sf, cap: high, res: low, temperature: 125, vdd: 3.6, extraction: ngspice()}

# Operating points: where in its bias range a row is held. Results name a corner at an
# operating point <corner>@<point> (tt@lock); the design's bias by the corner alone (tt).
operating_points:
  design:
    description: the design's bias (IB = 100 uA for the default section)
    default: true
  lock:
    description: the bias the PLL locks the slave at, at that corner (the slave's bias
      current, read at the loop's locked control voltage); limits that scale with IB are
      scaled to it
    default: true

parameters:
  f0_min:
    display: Tuning range, lowest f0
    description: AP -90 deg frequency at the lowest bias of the range in which the section meets
      lp_gain, hp_gain and ap_flatness (filter_bench.valid_range; bias points 10 .. 400 uA), C = 10 pF
    unit: MHz
    figure: cm_f0_min
    scale: 1.0e-6
    spec: {maximum: {value: 3.0, fail: true}}
    bias: [design]
    hand: 1.5
    derivation: Tuning range
    # Limits hold for the default section (10 pF). An instance generated with another C scales
    # them by 10 pF / C: the range is read at bias points, where f0 goes as 1/C.
    # reason (issue 14): read where the section meets its gain and flatness rows; until then
    # at IB = 10 and 400 uA, where the section failed them (ss_hot, 400 uA)
    scales_with: f0
    requirement: tuning range over the bias range at the default C
  f0_max:
    display: Tuning range, highest f0
    description: AP -90 deg frequency at the highest bias of the range in which the section meets
      lp_gain, hp_gain and ap_flatness (filter_bench.valid_range; bias points 10 .. 400 uA), C = 10 pF
    unit: MHz
    figure: cm_f0_max
    scale: 1.0e-6
    spec: {minimum: {value: 10.0, fail: true}}
    bias: [design]
    hand: 20.5
    derivation: Tuning range
    # Limits hold for the default section (10 pF). An instance generated with another C scales
    # them by 10 pF / C: the range is read at bias points, where f0 goes as 1/C.
    # reason (issue 14): read where the section meets its gain and flatness rows (see f0_min)
    scales_with: f0
    requirement: into the tens of MHz
  ap_flatness:
    display: AP gain flatness
    description: max - min of |AP| over 0.1 f0 .. 10 f0 at IB = 100 uA
    unit: dB
    figure: cm_ap_flatness
    spec: {maximum: {value: 2.0, fail: true}}
    hand: 1.0
    derivation: AP flatness
  ap_phase_f0:
    display: AP phase at f0
    description: AP phase at the predicted f0 = gm/(2 pi C) from the operating point
    unit: deg
    figure: cm_ap_phase_f0
    spec: {minimum: {value: -100, fail: true}, typical: {value: -90}, maximum: {value: -80, fail: true}}
    hand: -90
    derivation: f0 tracking
    requirement: -90 deg at f0 (paper Eq. 7)
  f0_tracking:
    display: f0 tracking
    description: measured AP f0 against gm/(2 pi C), gm and C read from the operating point, IB = 100 uA
    unit: '%'
    figure: cm_f0_tracking
    spec: {minimum: {value: -10, fail: true}, maximum: {value: 10, fail: true}}
    hand: -4
    derivation: f0 tracking
    requirement: f0 = gm/(2 pi C) (paper Eq. 11)
  f0_tracking_sweep:
    display: f0 tracking over the bias range
    description: worst tracking error over the tuning sweep (IB 10 .. 400 uA)
    unit: '%'
    figure: cm_f0_tracking_worst
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    bias: [design]
    hand: -15
    derivation: f0 tracking
  ap2_phase_f0:
    display: Second-order AP phase at f0
    description: two cascaded sections (paper Fig. 19a), phase at the predicted f0
    unit: deg
    figure: cm_ap2_phase_f0
    spec: {minimum: {value: -200, fail: true}, typical: {value: -180}, maximum: {value: -160, fail: true}}
    hand: -180
    derivation: f0 tracking
  idd_filter:
    display: Filter supply current
    description: VDD current of one section at IB = 100 uA, IB included
    unit: mA
    figure: cm_idd_filter
    scale: 1.0e3
    spec: {maximum: {value: 2.0, fail: true}}
    hand: 1.48
    derivation: Supply current
    # Limit holds at IB = 100 uA. reason (issue 4, instances differing in bias): every current of
    # the section is a mirror copy of IB, so an instance at another bias scales it by IB / 100 uA
    # (measured post-layout: 2.82 mA at IB 200 uA, tt).
    scales_with: ib
  thd:
    display: THD of AP at f0, 10 uA
    description: THD of the AP output current, 10 uA peak sine input at f0
    unit: '%'
    figure: cm_thd
    spec: {maximum: {value: 1.0, fail: true}}
    conditions: {amplitude: 10, amplitude_unit: uA}   # peak: the THD row's input
    hand: 0.1
    derivation: Linearity
  thd_amp:
    display: Input amplitude at 1 % THD
    description: CM input amplitude at which THD of AP at f0 reaches 1 % (the largest amplitude tried if never)
    unit: uA
    figure: cm_thd_amp
    spec: {minimum: {value: 30, fail: true}}
    conditions: {thd: 1.0}            # %: the THD that defines the usable amplitude
    hand: 50
    derivation: Linearity
    # Limit holds at IB = 100 uA. reason (issue 4, instances differing in bias): the signal
    # current the X stage and the Z copies carry before they cut off is a fraction of IB, so an
    # instance at another bias scales it by IB / 100 uA (measured post-layout: 15.6 uA at 40 uA, tt).
    scales_with: ib
    requirement: paper reports acceptable THD up to 80 uA (180 nm, +-1.25 V)
  lp_gain:
    display: CM LP passband gain
    description: LP gain at low frequency against H0 = 1 (Eq. 5-7), R1 = R2 = 10 kohm
    unit: 'dB'
    figure: cm_lp_gain_db
    spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}
    hand: 0.0
    derivation: Mode gains
    requirement: H0 = 1 (Eq. 5-7)
  hp_gain:
    display: CM HP passband gain
    description: largest HP gain from f0 to 10 f0 against H0 = 1 (Eq. 5-7)
    unit: 'dB'
    figure: cm_hp_gain_db
    spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}
    hand: 0.4
    derivation: Mode gains
    requirement: H0 = 1 (Eq. 5-7)
  lp_f0:
    display: CM LP -3 dB frequency
    description: LP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: cm_f0_lp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    requirement: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  hp_f0:
    display: CM HP -3 dB frequency
    description: HP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: cm_f0_hp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    requirement: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  tam_lp_gain:
    display: TAM LP passband gain
    description: LP gain at low frequency against H0 = 1/R1 (Eq. 8-10), R1 = R2 = 10 kohm
    unit: 'dB'
    figure: tam_lp_gain_db
    spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}
    hand: -0.2
    derivation: Mode gains
    requirement: H0 = 1/R1 (Eq. 8-10)
  tam_hp_gain:
    display: TAM HP passband gain
    description: largest HP gain from f0 to 10 f0 against H0 = 1/R1 (Eq. 8-10)
    unit: 'dB'
    figure: tam_hp_gain_db
    spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}
    hand: -0.2
    derivation: Mode gains
    requirement: H0 = 1/R1 (Eq. 8-10)
  tam_lp_f0:
    display: TAM LP -3 dB frequency
    description: LP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: tam_f0_lp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    requirement: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  tam_hp_f0:
    display: TAM HP -3 dB frequency
    description: HP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: tam_f0_hp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    requirement: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  tam_f0_tracking:
    display: TAM f0 tracking
    description: AP -90 deg frequency against gm/(2 pi C) from the operating point (gm x R1/(R1 + rx))
    unit: '%'
    figure: tam_f0_tracking
    spec: {minimum: {value: -10, fail: true}, maximum: {value: 10, fail: true}}
    hand: -4
    derivation: f0 tracking
    requirement: f0 = gm/(2 pi C) (paper Eq. 11)
  tam_ap_flatness:
    display: TAM AP gain flatness
    description: max - min of |AP| over 0.1 f0 .. 10 f0
    unit: 'dB'
    figure: tam_ap_flatness
    spec: {maximum: {value: 2.0, fail: true}}
    hand: 1.0
    derivation: AP flatness
  tim_lp_gain:
    display: TIM LP passband gain
    description: LP gain at low frequency against H0 = R2 (Eq. 15-17), R1 = R2 = 10 kohm
    unit: 'dB'
    figure: tim_lp_gain_db
    spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}
    hand: 0.0
    derivation: Mode gains
    requirement: H0 = R2 (Eq. 15-17)
  tim_hp_gain:
    display: TIM HP passband gain
    description: largest HP gain from f0 to 10 f0 against H0 = R2 (Eq. 15-17)
    unit: 'dB'
    figure: tim_hp_gain_db
    spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}
    hand: 0.4
    derivation: Mode gains
    requirement: H0 = R2 (Eq. 15-17)
  tim_lp_f0:
    display: TIM LP -3 dB frequency
    description: LP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: tim_f0_lp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    requirement: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  tim_hp_f0:
    display: TIM HP -3 dB frequency
    description: HP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: tim_f0_hp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    requirement: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  tim_f0_tracking:
    display: TIM f0 tracking
    description: AP -90 deg frequency against gm/(2 pi C) from the operating point
    unit: '%'
    figure: tim_f0_tracking
    spec: {minimum: {value: -15, fail: true}, maximum: {value: 15, fail: true}}
    hand: -8
    derivation: f0 tracking
    requirement: f0 = gm/(2 pi C) (paper Eq. 11)
  tim_ap_flatness:
    display: TIM AP gain flatness
    description: max - min of |AP| over 0.1 f0 .. 10 f0
    unit: 'dB'
    figure: tim_ap_flatness
    spec: {maximum: {value: 2.0, fail: true}}
    hand: 1.0
    derivation: AP flatness
  vm_lp_gain:
    display: VM LP passband gain
    description: LP gain at low frequency against H0 = R2/R1 (Eq. 12-14), R1 = R2 = 10 kohm
    unit: 'dB'
    figure: vm_lp_gain_db
    spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}
    hand: -0.2
    derivation: Mode gains
    requirement: H0 = R2/R1 (Eq. 12-14)
  vm_hp_gain:
    display: VM HP passband gain
    description: largest HP gain from f0 to 10 f0 against H0 = R2/R1 (Eq. 12-14)
    unit: 'dB'
    figure: vm_hp_gain_db
    spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}
    hand: -0.2
    derivation: Mode gains
    requirement: H0 = R2/R1 (Eq. 12-14)
  vm_lp_f0:
    display: VM LP -3 dB frequency
    description: LP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: vm_f0_lp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    requirement: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  vm_hp_f0:
    display: VM HP -3 dB frequency
    description: HP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: vm_f0_hp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    requirement: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  vm_f0_tracking:
    display: VM f0 tracking
    description: AP -90 deg frequency against gm/(2 pi C) from the operating point (gm x R1/(R1 + rx))
    unit: '%'
    figure: vm_f0_tracking
    spec: {minimum: {value: -15, fail: true}, maximum: {value: 15, fail: true}}
    hand: -8
    derivation: f0 tracking
    requirement: f0 = gm/(2 pi C) (paper Eq. 11)
  vm_ap_flatness:
    display: VM AP gain flatness
    description: max - min of |AP| over 0.1 f0 .. 10 f0
    unit: 'dB'
    figure: vm_ap_flatness
    spec: {maximum: {value: 2.0, fail: true}}
    hand: 1.0
    derivation: AP flatness
  tam_ap2_phase_f0:
    display: TAM second-order AP phase at f0
    description: TAM section driving a CM section (paper Fig. 19b), phase at the predicted f0
    unit: 'deg'
    figure: tam_ap2_phase_f0
    spec: {minimum: {value: -200, fail: true}, typical: {value: -180}, maximum: {value: -160, fail: true}}
    hand: -180
    derivation: f0 tracking
    requirement: cascaded second-order AP in CM and TAM (paper Fig. 19)
  vm_thd:
    display: VM THD of AP at f0, 25 mV
    description: THD of the VM AP output voltage, 25 mV peak sine input at f0
    unit: '%'
    figure: vm_thd
    spec: {maximum: {value: 1.0, fail: true}}
    conditions: {amplitude: 25, amplitude_unit: mV}   # peak: the THD row's input
    hand: 0.5
    derivation: Linearity
  vm_thd_amp:
    display: VM input amplitude at 1 % THD
    description: VM input amplitude at which THD of AP at f0 reaches 1 % (the largest amplitude tried if never)
    unit: 'mV'
    figure: vm_thd_amp
    spec: {minimum: {value: 40, fail: true}}
    conditions: {thd: 1.0}            # %: the THD that defines the usable amplitude
    hand: 50
    derivation: Linearity
    requirement: THD of the VM AP against input voltage amplitude
  slave_master_error:
    display: Slave-to-master f0 error over corners
    description: slave filter f0 (AC, locked control current) against the PLL reference
    unit: '%'
    figure: slave_master_error
    spec: {minimum: {value: -3, fail: true}, maximum: {value: 3, fail: true}}
    bias: [design]
    hand: 1.5
    derivation: Master-slave error
  slave_master_mc:
    display: Slave-to-master f0 error, Monte Carlo bound
    description: "|mean| + 3 sigma of the slave's AP f0 error against the reference over 30
      mismatch samples (the corner's mismatch models): the sections biased by the PLL's own
      V-to-I and splitter at the locked control voltage, each sample's error corrected for the
      loop pulling the master ring (sqrt of its two sections' f0) back to the reference (mc.py)"
    # reason (issue 14): at every sign-off corner at the locked bias, the master as the PLL
    # builds it (split_master/split_slave), instead of tt, IB = 100 uA and a 16/16 splitter
    unit: '%'
    figure: slave_master_mc
    spec: {maximum: {value: 5, fail: true}}
    bias: [lock]
    hand: 5.4
    derivation: Master-slave error
    requirement: 30-run Monte Carlo bounds the slave f0 error
  lock_time:
    display: PLL lock time
    description: cold start to VCO frequency within +-1 % of the reference, staying there
    unit: us
    figure: lock_time
    spec: {maximum: {value: 50, fail: true}}
    bias: [design]
    hand: 20
    derivation: PLL loop
  cp_mismatch:
    display: Charge-pump up/down current mismatch
    description: worst |Iup - Idn| / mean over the usable output range
    unit: '%'
    figure: cp_mismatch
    spec: {maximum: {value: 2, fail: true}}
    bias: [design]
    hand: 1
    derivation: PLL loop
    requirement: matched up/down currents
  idd_pll:
    display: PLL supply current
    description: VDD current of the PLL (VCO of two sections, comparator, PFD, CP, V-to-I) at lock
    unit: mA
    figure: idd_pll
    scale: 1.0e3
    spec: {maximum: {value: 5, fail: true}}
    bias: [design]
    hand: 3.5
    derivation: Supply current

# Sign-off gates: every check of a view that is not a figure of the filter or the loop. Same
# limit format as the parameters; `figure` names what the check measures.
gates:
  drc_magic:
    display: Magic DRC errors
    description: drc(full) with euclidean distances, error count of the whole layout
    unit: count
    spec: {maximum: {value: 0, fail: true}}
  drc_klayout:
    display: KLayout DRC errors
    description: sky130A_mr.drc with feol, beol and offgrid (no density), item count of the report
    unit: count
    spec: {maximum: {value: 0, fail: true}}
  lvs_mismatches:
    display: LVS
    description: netgen against the flat schematic with the kit's setup; 0 when the final result
      reads "Circuits match uniquely." and no property error is reported anywhere (property
      tolerance as the kit sets it, 1 % of W and L); else 1
    unit: count
    spec: {maximum: {value: 0, fail: true}}
  cz_cap:
    display: Capacitance of the capacitor node after R+C extraction
    description: total extracted capacitance on every node of CZ (the MIM top plate)
    unit: fF
    # reason: Magic's extresist writes an unlabelled net's lumped C as 0 F; CZ
    # labelled carries 160 fF (wiring and the plates' fringe), unlabelled 49 fF: the gate
    # sits between them
    spec: {minimum: {value: 100, fail: true}}
  lock_band:
    display: Lock criterion
    description: largest |T / T_ref - 1| of the VCO periods from the lock time to the end of
      the transient; lock_time is the end of the last period outside this band
    unit: '%'
    spec: {maximum: {value: 1, fail: true}}
  lock_phase:
    display: Lock criterion, phase
    description: span (largest less least) of the VCO's phase against the reference, (t_k -
      t_lock) / T_ref - k over the FB edges from the lock time to the end of the transient; a
      cycle slip spans a whole cycle, a loop in lock only its settling and ripple
    unit: cycle
    # reason: half a cycle lies halfway between a loop that holds its phase (0) and one that
    # slips a cycle (1), through one period far out of lock_band or many a little out of tune
    spec: {maximum: {value: 0.5, fail: true}}

# Block acceptance limits of the loop's blocks and of the active resistor: the benches of
# tests/test_pll_blocks.py and tests/test_filter_benches.py hold these (docs/pll_design.md).
blocks:
  cp_mid_mismatch:
    display: Charge pump, |I_UP - I_DN| / mean at OUT = VDD/2
    unit: '%'
    spec: {maximum: {value: 0.5, fail: true}}
  cp_current_error:
    display: Charge pump, |I_UP / ICP - 1| at OUT = VDD/2
    unit: '%'
    spec: {maximum: {value: 5, fail: true}}
  cp_range_margin:
    display: Charge pump, distance of the usable output range's ends from the rails
    description: the range around VDD/2 where mismatch and both-on net current stay within
      the cp_mismatch limit must reach this close to VSS and VDD; cp_mismatch is read over it
    unit: V
    spec: {maximum: {value: 0.8, fail: true}}
  cp_mc_sigma:
    display: Charge pump, sigma of the UP/DN mismatch over mismatch samples
    unit: '%'
    # reason: 3 sigma inside the cp_mismatch limit of 2 % with margin (measured 0.48 %, n = 40)
    spec: {maximum: {value: 0.8, fail: true}}
  pfd_pulse_width:
    display: PFD, narrowest UP or DN pulse (no dead zone)
    unit: ps
    spec: {minimum: {value: 200, fail: true}}
  pfd_rail:
    display: PFD, output swing short of either rail
    unit: '% VDD'
    spec: {maximum: {value: 5, fail: true}}
  pfd_tracking:
    display: PFD, |(UP - DN width) - phase error| beyond 5 % of the phase error
    unit: ps
    spec: {maximum: {value: 15, fail: true}}
  pfd_reset_width:
    display: PFD, internal reset pulse width
    unit: ns
    spec: {minimum: {value: 0.2, fail: true}, maximum: {value: 3, fail: true}}
  cmp_rail:
    display: Comparator, output swing short of either rail (50 mV, 20 MHz input)
    unit: '% VDD'
    spec: {maximum: {value: 5, fail: true}}
  cmp_freq_error:
    display: Comparator, output frequency against the input's
    unit: '%'
    spec: {maximum: {value: 1, fail: true}}
  cmp_duty:
    display: Comparator, output duty cycle
    unit: '%'
    spec: {minimum: {value: 40, fail: true}, maximum: {value: 60, fail: true}}
  cmp_delay:
    display: Comparator, delay from the input's rising zero crossing
    unit: input periods
    spec: {maximum: {value: 0.25, fail: true}}
  # The V-to-I on a constant-gm reference (issue 16, blocks.v2i): its output runs between a
  # floor and a clamp, both multiples of the reference's unit current; it replaced the linear
  # V-to-I at 6320d9e. The linear one's rows keep their limits (fixed at 705ffd1): v2i_vc_10u,
  # v2i_vc_headroom and v2i_copy_error name currents and outputs the new block does not have
  # (it never sinks 10 uA or 400 uA, and it has one output), so they are not measured (an open
  # item of spec/unmet.yaml); v2i_compliance is the same quantity on the new block, read at the
  # top of the loop's control range, and holds its 1 V (6320d9e had eased it to 1.5 V: issue 48).
  v2i_vc_10u:
    display: V-to-I, control voltage at 10 uA
    unit: V
    spec: {minimum: {value: 0.5, fail: true}}
    status: not measured
  v2i_vc_headroom:
    display: V-to-I, VDD minus the control voltage at 400 uA
    unit: V
    spec: {minimum: {value: 0.4, fail: true}}
    status: not measured
  v2i_copy_error:
    display: V-to-I, largest copy error between outputs over 10 .. 400 uA
    unit: '%'
    spec: {maximum: {value: 1, fail: true}}
    status: not measured
  v2i_floor:
    display: V-to-I, output at VC = 0 (the floor)
    description: the sections' bias when the loop filter is empty; at least the bottom of the
      sections' bias range (10 uA), where the ring starts (docs/pll_design.md)
    unit: uA
    spec: {minimum: {value: 10, fail: true}}
  v2i_clamp:
    display: V-to-I, output at VC = VDD (the clamp)
    description: the most the loop can ask of the sections; at most their top bias (400 uA)
    unit: uA
    spec: {maximum: {value: 400, fail: true}}
  v2i_vc_low:
    display: V-to-I, control voltage at 10 % of the span above the floor
    description: the control window starts inside the charge pump's usable range (cp_range_margin)
    unit: V
    spec: {minimum: {value: 0.8, fail: true}}
  v2i_vc_high_headroom:
    display: V-to-I, VDD minus the control voltage at 90 % of the span
    description: the control window ends inside the charge pump's usable range (cp_range_margin)
    # reason (issue 16): the window's end held to the charge pump's range (0.8 V from either
    # rail); written at 6320d9e under v2i_vc_headroom's name, a row of its own since issue 48
    unit: V
    spec: {minimum: {value: 0.8, fail: true}}
  v2i_supply:
    display: V-to-I, floor change from 3.0 to 3.6 V
    description: the unit current's dependence on the supply (the untuned f0 should not follow it)
    unit: '%'
    spec: {maximum: {value: 5, fail: true}}
  v2i_compliance:
    display: V-to-I, output voltage at which the output current at the top of the loop's
      control range falls 2 %
    description: the lowest voltage of the output that still sinks 98 % of its current at the top
      of its range, OUT swept down from VDD; read on the linear V-to-I's 400 uA copy until
      6320d9e, on the constant-gm block at VC = VDD - cp_range_margin since (its output is the
      drain of its pair, which follows VC there); the splitter's PMOS diode holds the output at
      VDD less its source-gate voltage, 1.7 V or more at the 3.0 V corners
    unit: V
    spec: {maximum: {value: 1, fail: true}}
  lf_r_error:
    display: Loop filter, R against the design value
    unit: '%'
    spec: {maximum: {value: 3, fail: true}}
  lf_c1_error:
    display: Loop filter, C1 against the design value
    unit: '%'
    spec: {maximum: {value: 3, fail: true}}
  lf_c2_error:
    display: Loop filter, C2 against the design value (MIM fringe on a small plate)
    unit: '%'
    spec: {maximum: {value: 5, fail: true}}
  active_r_error:
    display: Active resistor R1/R2 against the requested 10 kohm, generator's control voltages
    unit: '%'
    spec: {maximum: {value: 3, fail: true}}
  active_r_fit:
    display: Active resistor hand model (k, Vt) against the fit on the kit's models
    unit: '%'
    spec: {maximum: {value: 1, fail: true}}
