# Specification table of the EXCCTA first-order universal filter and its tuning PLL.
# CACE datasheet format (cace_format 5.x) plus three keys per parameter that every check reads:
#   figure: the name of the measured figure the bench returns
#   hand:   the hand-analysis value (docs/hand_analysis.md, section named in `derivation`)
#   brief:  the figure the product brief gives, where it gives one
# Rows whose block does not exist yet carry `status: pending`.
# Mode rows (gains, LP/HP f0, TAM/TIM/VM tracking and flatness, VM THD, TAM second-order AP)
# added by issue 3; the milestone-1 rows keep their limits.
# FIXED after milestone 1 (issue 2). A limit changes only with a `reason:` written beside it.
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
  VDD: {type: power, direction: inout, Vmin: 3.0, Vmax: 3.6}
  VSS: {type: ground, direction: inout}
default_conditions:
  vdd: {display: Supply, unit: V, typical: 3.3}
  temperature: {display: Temperature, unit: °C, typical: 27}
  corner: {display: Process, typical: tt}
  c: {display: Capacitor, unit: pF, typical: 10}
  ib: {display: Bias current, unit: uA, typical: 100}
corners:
  tt: {fet: tt, cap: nom, temperature: 27, vdd: 3.3}
  ss_hot: {fet: ss, cap: high, temperature: 125, vdd: 3.0}
  ff_cold: {fet: ff, cap: low, temperature: -40, vdd: 3.6}

parameters:
  f0_min:
    display: Tuning range, lowest f0
    description: AP -90 deg frequency at IB = 10 uA (bottom of the bias range), C = 10 pF
    unit: MHz
    figure: cm_f0_min
    scale: 1.0e-6
    spec: {maximum: {value: 3.0, fail: true}}
    hand: 1.5
    derivation: Tuning range
    # Limits hold for the default section (10 pF). An instance generated with another C scales
    # them by 10 pF / C: the range is measured at the fixed IB ends, where f0 goes as 1/C.
    scales_with: f0
    brief: tuning range over the bias range at the default C
  f0_max:
    display: Tuning range, highest f0
    description: AP -90 deg frequency at IB = 400 uA (top of the bias range), C = 10 pF
    unit: MHz
    figure: cm_f0_max
    scale: 1.0e-6
    spec: {minimum: {value: 10.0, fail: true}}
    hand: 20.5
    derivation: Tuning range
    # Limits hold for the default section (10 pF). An instance generated with another C scales
    # them by 10 pF / C: the range is measured at the fixed IB ends, where f0 goes as 1/C.
    scales_with: f0
    brief: into the tens of MHz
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
    brief: -90 deg at f0 (paper Eq. 7)
  f0_tracking:
    display: f0 tracking
    description: measured AP f0 against gm/(2 pi C), gm and C read from the operating point, IB = 100 uA
    unit: '%'
    figure: cm_f0_tracking
    spec: {minimum: {value: -10, fail: true}, maximum: {value: 10, fail: true}}
    hand: -4
    derivation: f0 tracking
    brief: f0 = gm/(2 pi C) (paper Eq. 11)
  f0_tracking_sweep:
    display: f0 tracking over the bias range
    description: worst tracking error over the tuning sweep (IB 10 .. 400 uA)
    unit: '%'
    figure: cm_f0_tracking_worst
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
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
    hand: 0.1
    derivation: Linearity
  thd_amp:
    display: Input amplitude at 1 % THD
    description: CM input amplitude at which THD of AP at f0 reaches 1 % (the largest amplitude tried if never)
    unit: uA
    figure: cm_thd_amp
    spec: {minimum: {value: 30, fail: true}}
    hand: 50
    derivation: Linearity
    # Limit holds at IB = 100 uA. reason (issue 4, instances differing in bias): the signal
    # current the X stage and the Z copies carry before they cut off is a fraction of IB, so an
    # instance at another bias scales it by IB / 100 uA (measured post-layout: 15.6 uA at 40 uA, tt).
    scales_with: ib
    brief: paper reports acceptable THD up to 80 uA (180 nm, +-1.25 V)
  lp_gain:
    display: CM LP passband gain
    description: LP gain at low frequency against H0 = 1 (Eq. 5-7), R1 = R2 = 10 kohm
    unit: 'dB'
    figure: cm_lp_gain_db
    spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}
    hand: 0.0
    derivation: Mode gains
    brief: H0 = 1 (Eq. 5-7)
  hp_gain:
    display: CM HP passband gain
    description: largest HP gain from f0 to 10 f0 against H0 = 1 (Eq. 5-7)
    unit: 'dB'
    figure: cm_hp_gain_db
    spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}
    hand: 0.4
    derivation: Mode gains
    brief: H0 = 1 (Eq. 5-7)
  lp_f0:
    display: CM LP -3 dB frequency
    description: LP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: cm_f0_lp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    brief: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  hp_f0:
    display: CM HP -3 dB frequency
    description: HP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: cm_f0_hp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    brief: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  tam_lp_gain:
    display: TAM LP passband gain
    description: LP gain at low frequency against H0 = 1/R1 (Eq. 8-10), R1 = R2 = 10 kohm
    unit: 'dB'
    figure: tam_lp_gain_db
    spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}
    hand: -0.2
    derivation: Mode gains
    brief: H0 = 1/R1 (Eq. 8-10)
  tam_hp_gain:
    display: TAM HP passband gain
    description: largest HP gain from f0 to 10 f0 against H0 = 1/R1 (Eq. 8-10)
    unit: 'dB'
    figure: tam_hp_gain_db
    spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}
    hand: -0.2
    derivation: Mode gains
    brief: H0 = 1/R1 (Eq. 8-10)
  tam_lp_f0:
    display: TAM LP -3 dB frequency
    description: LP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: tam_f0_lp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    brief: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  tam_hp_f0:
    display: TAM HP -3 dB frequency
    description: HP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: tam_f0_hp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    brief: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  tam_f0_tracking:
    display: TAM f0 tracking
    description: AP -90 deg frequency against gm/(2 pi C) from the operating point (gm x R1/(R1 + rx))
    unit: '%'
    figure: tam_f0_tracking
    spec: {minimum: {value: -10, fail: true}, maximum: {value: 10, fail: true}}
    hand: -4
    derivation: f0 tracking
    brief: f0 = gm/(2 pi C) (paper Eq. 11)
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
    brief: H0 = R2 (Eq. 15-17)
  tim_hp_gain:
    display: TIM HP passband gain
    description: largest HP gain from f0 to 10 f0 against H0 = R2 (Eq. 15-17)
    unit: 'dB'
    figure: tim_hp_gain_db
    spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}
    hand: 0.4
    derivation: Mode gains
    brief: H0 = R2 (Eq. 15-17)
  tim_lp_f0:
    display: TIM LP -3 dB frequency
    description: LP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: tim_f0_lp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    brief: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  tim_hp_f0:
    display: TIM HP -3 dB frequency
    description: HP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: tim_f0_hp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    brief: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  tim_f0_tracking:
    display: TIM f0 tracking
    description: AP -90 deg frequency against gm/(2 pi C) from the operating point
    unit: '%'
    figure: tim_f0_tracking
    spec: {minimum: {value: -15, fail: true}, maximum: {value: 15, fail: true}}
    hand: -8
    derivation: f0 tracking
    brief: f0 = gm/(2 pi C) (paper Eq. 11)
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
    brief: H0 = R2/R1 (Eq. 12-14)
  vm_hp_gain:
    display: VM HP passband gain
    description: largest HP gain from f0 to 10 f0 against H0 = R2/R1 (Eq. 12-14)
    unit: 'dB'
    figure: vm_hp_gain_db
    spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}
    hand: -0.2
    derivation: Mode gains
    brief: H0 = R2/R1 (Eq. 12-14)
  vm_lp_f0:
    display: VM LP -3 dB frequency
    description: LP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: vm_f0_lp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    brief: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  vm_hp_f0:
    display: VM HP -3 dB frequency
    description: HP -3 dB frequency against the predicted f0 = gm/(2 pi C) from the operating point
    unit: '%'
    figure: vm_f0_hp_tracking
    spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}
    hand: -4
    derivation: Mode gains
    brief: f0 = gm/(2 pi C) for LP, HP and AP (paper Eq. 11)
  vm_f0_tracking:
    display: VM f0 tracking
    description: AP -90 deg frequency against gm/(2 pi C) from the operating point (gm x R1/(R1 + rx))
    unit: '%'
    figure: vm_f0_tracking
    spec: {minimum: {value: -15, fail: true}, maximum: {value: 15, fail: true}}
    hand: -8
    derivation: f0 tracking
    brief: f0 = gm/(2 pi C) (paper Eq. 11)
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
    brief: cascaded second-order AP in CM and TAM (paper Fig. 19)
  vm_thd:
    display: VM THD of AP at f0, 25 mV
    description: THD of the VM AP output voltage, 25 mV peak sine input at f0
    unit: '%'
    figure: vm_thd
    spec: {maximum: {value: 1.0, fail: true}}
    hand: 0.5
    derivation: Linearity
  vm_thd_amp:
    display: VM input amplitude at 1 % THD
    description: VM input amplitude at which THD of AP at f0 reaches 1 % (the largest amplitude tried if never)
    unit: 'mV'
    figure: vm_thd_amp
    spec: {minimum: {value: 40, fail: true}}
    hand: 50
    derivation: Linearity
    brief: THD of the VM AP against input voltage amplitude
  slave_master_error:
    display: Slave-to-master f0 error over corners
    description: slave filter f0 (AC, locked control current) against the PLL reference
    unit: '%'
    figure: slave_master_error
    spec: {minimum: {value: -3, fail: true}, maximum: {value: 3, fail: true}}
    hand: 1.5
    derivation: Master-slave error
  slave_master_mc:
    display: Slave-to-master f0 error, Monte Carlo bound
    description: "|mean| + 3 sigma of the slave's AP f0 against the master's (same bias, one bias splitter), 30 mismatch samples (tt_mm)"
    unit: '%'
    figure: slave_master_mc
    spec: {maximum: {value: 5, fail: true}}
    hand: 5.4
    derivation: Master-slave error
    brief: 30-run Monte Carlo bounds the slave f0 error
    corners: [tt]
  lock_time:
    display: PLL lock time
    description: cold start to VCO frequency within +-1 % of the reference, staying there
    unit: us
    figure: lock_time
    spec: {maximum: {value: 50, fail: true}}
    hand: 20
    derivation: PLL loop
  cp_mismatch:
    display: Charge-pump up/down current mismatch
    description: worst |Iup - Idn| / mean over the usable output range
    unit: '%'
    figure: cp_mismatch
    spec: {maximum: {value: 2, fail: true}}
    hand: 1
    derivation: PLL loop
    brief: matched up/down currents
  idd_pll:
    display: PLL supply current
    description: VDD current of the PLL (VCO of two sections, comparator, PFD, CP, V-to-I) at lock
    unit: mA
    figure: idd_pll
    scale: 1.0e3
    spec: {maximum: {value: 5, fail: true}}
    hand: 3.5
    derivation: Supply current
