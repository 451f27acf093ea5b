# The limits of spec/datasheet.yaml as first fixed (issue 48), and what decides what each
# applies to. tests/test_fixed_limits.py holds the table to this record and fails on any
# difference: a limit eased, tightened, dropped or added to a row; a fail flag turned off; a
# row dropped, renamed or not recorded; a row's unit, scale, figure, conditions, bias,
# scales_with or status changed (a pending or not-measured row may become measured, nothing
# else); a default condition, an operating point or a sign-off corner changed or dropped. The
# table's rule: a limit never changes once written; a new quantity, or a new limit on a
# quantity, is a new row, recorded here when it is added (its `fixed`: the commit that adds it).
#
# How it was produced: `git log --reverse --format=%h -- spec/datasheet.yaml` up to 9c9954d
# (13 commits, 6e0db1f .. 5371632), each commit's table read with `git show
# <commit>:spec/datasheet.yaml` and yaml.safe_load. A row's `fixed` is the first commit whose
# table holds it, and its `spec` (minimum and maximum, value and fail flag; typical is no limit)
# the one that commit wrote. unit, scale, figure, conditions, bias, scales_with and status, the
# default conditions (less their display text), each operating point's default flag and the
# sign-off corners are the table's after issue 48; each change of them in the history is below.
# v2i_vc_high_headroom's limit was first written at 6320d9e, under v2i_vc_headroom's name.
#
# What the history holds, by commit (every limit of every row compared commit to commit):
#   6e0db1f  milestone 1 (issue 2): the table fixed; 15 rows, the PLL's pending; corners tt,
#            ss_hot (ss, high MIM, 125 C, 3.0 V), ff_cold (ff, low MIM, -40 C, 3.6 V).
#   d3329bf  each figure named per mode (f0_min -> cm_f0_min ...): the same bench figures.
#   6b9abb9  slave_master_mc measured: |mean| + 3 sigma (was 3 sigma), stricter.
#   4f2006a  f0_min, f0_max scale for an instance by its hand f0 over the default's;
#   a8eb480  by 10 pF / C only (stricter: a mis-sized OTA no longer excused).
#   dbf3171  the PLL rows measured (pending dropped).
#   6142d1c  the mode rows added (issue 3); no other limit changed.
#   ee2f86e  idd_filter and thd_amp scale with IB for an instance at another bias (issue 4;
#            `scales_with`); the default section's limits unchanged.
#   705ffd1  gates and blocks added, the linear V-to-I's four rows among them (v2i_vc_10u
#            >= 0.5 V, v2i_vc_headroom >= 0.4 V at 400 uA, v2i_copy_error <= 1 %,
#            v2i_compliance <= 1 V); the THD rows' conditions written (`at:`); the default
#            conditions' temperature and supply ranges (the supply's from pins).
#   73505eb  issue 14: the nine sign-off corners of the corner sweep replace ss_hot and ff_cold
#            (ss_hot is the sweep's ss_125_3v0_ch_rn, which the sweep's re-run names the worst
#            point of f0_max: an open item of spec/unmet.yaml); the operating points and
#            `bias:`; `at:` renamed `conditions:`; f0_min and f0_max read at the ends of the bias
#            range where the gain and flatness rows pass (was IB = 10 and 400 uA: the ends move
#            inward or stay, never a better figure); slave_master_mc at every corner at the lock
#            bias (was tt at 100 uA). No limit changed.
#   6320d9e  issue 16, the constant-gm V-to-I replaces the linear one: v2i_compliance 1 -> 1.5 V
#            (EASED); v2i_vc_headroom 0.4 -> 0.8 V with its quantity changed (VDD - VC at 400 uA
#            -> at 90 % of the span); v2i_vc_10u and v2i_copy_error REMOVED; v2i_floor,
#            v2i_clamp, v2i_vc_low, v2i_supply added.
#   98d98d9  words only: the column naming the figure each row answers renamed `requirement`.
#   5371632  gate lock_phase added.
# Issue 48 restored them: v2i_compliance <= 1 V on the new block (a failing row of
# spec/unmet.yaml at seven corners); v2i_vc_10u, v2i_vc_headroom (0.4 V, at 400 uA) and
# v2i_copy_error back with their limits, `status: not measured` (an open item of
# spec/unmet.yaml); the 90 % quantity a row of its own, v2i_vc_high_headroom >= 0.8 V.
# After issue 48 (not in the history above, which ends at 9c9954d):
#   4903412  issue 45: each THD row's amplitude condition carries its unit (thd: amplitude 10,
#            amplitude_unit uA; vm_thd: 25, mV): the peak input the rows were always read at,
#            now written with its unit; no limit and no quantity changed.

parameters:
  f0_min: {fixed: 6e0db1f, spec: {maximum: {value: 3.0, fail: true}}, unit: MHz, scale: 1.0e-06, figure: cm_f0_min, bias: [design], scales_with: f0}
  f0_max: {fixed: 6e0db1f, spec: {minimum: {value: 10.0, fail: true}}, unit: MHz, scale: 1.0e-06, figure: cm_f0_max, bias: [design], scales_with: f0}
  ap_flatness: {fixed: 6e0db1f, spec: {maximum: {value: 2.0, fail: true}}, unit: dB, figure: cm_ap_flatness}
  ap_phase_f0: {fixed: 6e0db1f, spec: {minimum: {value: -100, fail: true}, maximum: {value: -80, fail: true}}, unit: deg, figure: cm_ap_phase_f0}
  f0_tracking: {fixed: 6e0db1f, spec: {minimum: {value: -10, fail: true}, maximum: {value: 10, fail: true}}, unit: '%', figure: cm_f0_tracking}
  f0_tracking_sweep: {fixed: 6e0db1f, spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}, unit: '%', figure: cm_f0_tracking_worst, bias: [design]}
  ap2_phase_f0: {fixed: 6e0db1f, spec: {minimum: {value: -200, fail: true}, maximum: {value: -160, fail: true}}, unit: deg, figure: cm_ap2_phase_f0}
  idd_filter: {fixed: 6e0db1f, spec: {maximum: {value: 2.0, fail: true}}, unit: mA, scale: 1.0e3, figure: cm_idd_filter, scales_with: ib}
  thd: {fixed: 6e0db1f, spec: {maximum: {value: 1.0, fail: true}}, unit: '%', figure: cm_thd, conditions: {amplitude: 10, amplitude_unit: uA}}
  thd_amp: {fixed: 6e0db1f, spec: {minimum: {value: 30, fail: true}}, unit: uA, figure: cm_thd_amp, conditions: {thd: 1.0}, scales_with: ib}
  lp_gain: {fixed: 6142d1c, spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}, unit: dB, figure: cm_lp_gain_db}
  hp_gain: {fixed: 6142d1c, spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}, unit: dB, figure: cm_hp_gain_db}
  lp_f0: {fixed: 6142d1c, spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}, unit: '%', figure: cm_f0_lp_tracking}
  hp_f0: {fixed: 6142d1c, spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}, unit: '%', figure: cm_f0_hp_tracking}
  tam_lp_gain: {fixed: 6142d1c, spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}, unit: dB, figure: tam_lp_gain_db}
  tam_hp_gain: {fixed: 6142d1c, spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}, unit: dB, figure: tam_hp_gain_db}
  tam_lp_f0: {fixed: 6142d1c, spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}, unit: '%', figure: tam_f0_lp_tracking}
  tam_hp_f0: {fixed: 6142d1c, spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}, unit: '%', figure: tam_f0_hp_tracking}
  tam_f0_tracking: {fixed: 6142d1c, spec: {minimum: {value: -10, fail: true}, maximum: {value: 10, fail: true}}, unit: '%', figure: tam_f0_tracking}
  tam_ap_flatness: {fixed: 6142d1c, spec: {maximum: {value: 2.0, fail: true}}, unit: dB, figure: tam_ap_flatness}
  tim_lp_gain: {fixed: 6142d1c, spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}, unit: dB, figure: tim_lp_gain_db}
  tim_hp_gain: {fixed: 6142d1c, spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}, unit: dB, figure: tim_hp_gain_db}
  tim_lp_f0: {fixed: 6142d1c, spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}, unit: '%', figure: tim_f0_lp_tracking}
  tim_hp_f0: {fixed: 6142d1c, spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}, unit: '%', figure: tim_f0_hp_tracking}
  tim_f0_tracking: {fixed: 6142d1c, spec: {minimum: {value: -15, fail: true}, maximum: {value: 15, fail: true}}, unit: '%', figure: tim_f0_tracking}
  tim_ap_flatness: {fixed: 6142d1c, spec: {maximum: {value: 2.0, fail: true}}, unit: dB, figure: tim_ap_flatness}
  vm_lp_gain: {fixed: 6142d1c, spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}, unit: dB, figure: vm_lp_gain_db}
  vm_hp_gain: {fixed: 6142d1c, spec: {minimum: {value: -1.0, fail: true}, maximum: {value: 1.0, fail: true}}, unit: dB, figure: vm_hp_gain_db}
  vm_lp_f0: {fixed: 6142d1c, spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}, unit: '%', figure: vm_f0_lp_tracking}
  vm_hp_f0: {fixed: 6142d1c, spec: {minimum: {value: -25, fail: true}, maximum: {value: 25, fail: true}}, unit: '%', figure: vm_f0_hp_tracking}
  vm_f0_tracking: {fixed: 6142d1c, spec: {minimum: {value: -15, fail: true}, maximum: {value: 15, fail: true}}, unit: '%', figure: vm_f0_tracking}
  vm_ap_flatness: {fixed: 6142d1c, spec: {maximum: {value: 2.0, fail: true}}, unit: dB, figure: vm_ap_flatness}
  tam_ap2_phase_f0: {fixed: 6142d1c, spec: {minimum: {value: -200, fail: true}, maximum: {value: -160, fail: true}}, unit: deg, figure: tam_ap2_phase_f0}
  vm_thd: {fixed: 6142d1c, spec: {maximum: {value: 1.0, fail: true}}, unit: '%', figure: vm_thd, conditions: {amplitude: 25, amplitude_unit: mV}}
  vm_thd_amp: {fixed: 6142d1c, spec: {minimum: {value: 40, fail: true}}, unit: mV, figure: vm_thd_amp, conditions: {thd: 1.0}}
  slave_master_error: {fixed: 6e0db1f, spec: {minimum: {value: -3, fail: true}, maximum: {value: 3, fail: true}}, unit: '%', figure: slave_master_error, bias: [design]}
  slave_master_mc: {fixed: 6e0db1f, spec: {maximum: {value: 5, fail: true}}, unit: '%', figure: slave_master_mc, bias: [lock]}
  lock_time: {fixed: 6e0db1f, spec: {maximum: {value: 50, fail: true}}, unit: us, figure: lock_time, bias: [design]}
  cp_mismatch: {fixed: 6e0db1f, spec: {maximum: {value: 2, fail: true}}, unit: '%', figure: cp_mismatch, bias: [design]}
  idd_pll: {fixed: 6e0db1f, spec: {maximum: {value: 5, fail: true}}, unit: mA, scale: 1.0e3, figure: idd_pll, bias: [design]}

gates:
  drc_magic: {fixed: 705ffd1, spec: {maximum: {value: 0, fail: true}}, unit: count}
  drc_klayout: {fixed: 705ffd1, spec: {maximum: {value: 0, fail: true}}, unit: count}
  lvs_mismatches: {fixed: 705ffd1, spec: {maximum: {value: 0, fail: true}}, unit: count}
  cz_cap: {fixed: 705ffd1, spec: {minimum: {value: 100, fail: true}}, unit: fF}
  lock_band: {fixed: 705ffd1, spec: {maximum: {value: 1, fail: true}}, unit: '%'}
  lock_phase: {fixed: '5371632', spec: {maximum: {value: 0.5, fail: true}}, unit: cycle}

blocks:
  cp_mid_mismatch: {fixed: 705ffd1, spec: {maximum: {value: 0.5, fail: true}}, unit: '%'}
  cp_current_error: {fixed: 705ffd1, spec: {maximum: {value: 5, fail: true}}, unit: '%'}
  cp_range_margin: {fixed: 705ffd1, spec: {maximum: {value: 0.8, fail: true}}, unit: V}
  cp_mc_sigma: {fixed: 705ffd1, spec: {maximum: {value: 0.8, fail: true}}, unit: '%'}
  pfd_pulse_width: {fixed: 705ffd1, spec: {minimum: {value: 200, fail: true}}, unit: ps}
  pfd_rail: {fixed: 705ffd1, spec: {maximum: {value: 5, fail: true}}, unit: '% VDD'}
  pfd_tracking: {fixed: 705ffd1, spec: {maximum: {value: 15, fail: true}}, unit: ps}
  pfd_reset_width: {fixed: 705ffd1, spec: {minimum: {value: 0.2, fail: true}, maximum: {value: 3, fail: true}}, unit: ns}
  cmp_rail: {fixed: 705ffd1, spec: {maximum: {value: 5, fail: true}}, unit: '% VDD'}
  cmp_freq_error: {fixed: 705ffd1, spec: {maximum: {value: 1, fail: true}}, unit: '%'}
  cmp_duty: {fixed: 705ffd1, spec: {minimum: {value: 40, fail: true}, maximum: {value: 60, fail: true}}, unit: '%'}
  cmp_delay: {fixed: 705ffd1, spec: {maximum: {value: 0.25, fail: true}}, unit: input periods}
  v2i_vc_10u: {fixed: 705ffd1, spec: {minimum: {value: 0.5, fail: true}}, unit: V, status: not measured}
  v2i_vc_headroom: {fixed: 705ffd1, spec: {minimum: {value: 0.4, fail: true}}, unit: V, status: not measured}
  v2i_copy_error: {fixed: 705ffd1, spec: {maximum: {value: 1, fail: true}}, unit: '%', status: not measured}
  v2i_floor: {fixed: 6320d9e, spec: {minimum: {value: 10, fail: true}}, unit: uA}
  v2i_clamp: {fixed: 6320d9e, spec: {maximum: {value: 400, fail: true}}, unit: uA}
  v2i_vc_low: {fixed: 6320d9e, spec: {minimum: {value: 0.8, fail: true}}, unit: V}
  v2i_vc_high_headroom: {fixed: 6320d9e, spec: {minimum: {value: 0.8, fail: true}}, unit: V}
  v2i_supply: {fixed: 6320d9e, spec: {maximum: {value: 5, fail: true}}, unit: '%'}
  v2i_compliance: {fixed: 705ffd1, spec: {maximum: {value: 1, fail: true}}, unit: V}
  lf_r_error: {fixed: 705ffd1, spec: {maximum: {value: 3, fail: true}}, unit: '%'}
  lf_c1_error: {fixed: 705ffd1, spec: {maximum: {value: 3, fail: true}}, unit: '%'}
  lf_c2_error: {fixed: 705ffd1, spec: {maximum: {value: 5, fail: true}}, unit: '%'}
  active_r_error: {fixed: 705ffd1, spec: {maximum: {value: 3, fail: true}}, unit: '%'}
  active_r_fit: {fixed: 705ffd1, spec: {maximum: {value: 1, fail: true}}, unit: '%'}

default_conditions:
  vdd: {unit: V, minimum: 3.0, typical: 3.3, maximum: 3.6}
  temperature: {unit: °C, minimum: -40, typical: 27, maximum: 125}
  corner: {typical: tt}
  c: {unit: pF, typical: 10}
  ib: {unit: uA, typical: 100}

operating_points:
  design: {default: true}
  lock: {default: true}

corners:
  tt: {fet: tt, cap: nom, res: nom, temperature: 27, vdd: 3.3, extraction: ngspice()}
  ff_125_3v6_cl_rn: {fet: ff, cap: low, res: nom, temperature: 125, vdd: 3.6, extraction: ngspice(hrhc)}
  sf_m40_3v0_cl_rn: {fet: sf, cap: low, res: nom, temperature: -40, vdd: 3.0, extraction: ngspice(hrhc)}
  sf_m40_3v0_ch_rn: {fet: sf, cap: high, res: nom, temperature: -40, vdd: 3.0, extraction: ngspice(hrlc)}
  fs_125_3v0_ch_rn: {fet: fs, cap: high, res: nom, temperature: 125, vdd: 3.0, extraction: ngspice(hrhc)}
  fs_125_3v6_ch_rn: {fet: fs, cap: high, res: nom, temperature: 125, vdd: 3.6, extraction: ngspice(lrlc)}
  fs_m40_3v6_cl_rn: {fet: fs, cap: low, res: nom, temperature: -40, vdd: 3.6, extraction: ngspice(hrhc)}
  ff_27_3v6_cl_rn: {fet: ff, cap: low, res: nom, temperature: 27, vdd: 3.6, extraction: ngspice(hrhc)}
  sf_125_3v6_ch_rl: {fet: sf, cap: high, res: low, temperature: 125, vdd: 3.6, extraction: ngspice()}
