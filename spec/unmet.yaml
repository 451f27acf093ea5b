# The one list of unmet figures (issues 13 and 29).
#
# spec: every spec row that fails in the landing gate's run, schematic or post-layout, of every
#       design the gate signs off (tests/conftest.py gate_designs). tests/test_unmet.py derives
#       the run's failing rows and fails unless they equal these: no failure outside the list,
#       no row here that passes. `measured` is the figure of the last gate run, in the row's unit;
#       `cause` names the cause below; `best` and `best_run`, when written, a better figure of
#       the row from another run. A row with `section: blocks` is a block acceptance limit of
#       the default design's loop, schematic, at a sign-off corner: tests/test_pll_blocks.py
#       holds the block benches' failing rows to these the same way.
# open: every block, view, size, mode, variant, corner, operating point, check or fault of the
#       project's scope that is not built, or not shown, yet; `rows`: the rows of the spec
#       table it leaves not measured (each row marked pending or not measured is named by one).
# CI prints the whole list as the last thing of every run (`filtertune unmet`). The list is
# empty only when everything is built and met; while it holds a row that is not shown out of
# reach (below) the package version stays a pre-release (.dev) and no release is cut.

spec:
- parameter: f0_tracking
  corner: fs_m40_3v6_cl_rn
  design: eff1
  stage: post-layout
  measured: -10.31
  cause: layout_c_cold
- parameter: f0_tracking
  corner: sf_m40_3v0_cl_rn
  design: eff1
  stage: post-layout
  measured: -12.83
  cause: layout_c_cold
- parameter: f0_tracking
  corner: sf_m40_3v0_cl_rn@lock
  design: eff1
  stage: post-layout
  measured: -10.38
  cause: layout_c_cold
- parameter: slave_master_error
  corner: ff_125_3v6_cl_rn
  design: eff1
  stage: schematic
  measured: -3.088
  cause: ring_lag
- parameter: slave_master_error
  corner: ff_27_3v6_cl_rn
  design: eff1
  stage: schematic
  measured: -4.082
  cause: ring_lag
- parameter: slave_master_error
  corner: fs_m40_3v6_cl_rn
  design: eff1
  stage: schematic
  measured: -4.908
  cause: ring_lag
- parameter: slave_master_error
  corner: sf_m40_3v0_cl_rn
  design: eff1
  stage: schematic
  measured: -4.9
  cause: ring_lag
- parameter: slave_master_mc
  corner: ff_125_3v6_cl_rn@lock
  design: eff1
  stage: schematic
  measured: 6.938
  cause: ring_lag
- parameter: slave_master_mc
  corner: ff_27_3v6_cl_rn@lock
  design: eff1
  stage: schematic
  measured: 10.11
  cause: ring_lag
- parameter: slave_master_mc
  corner: fs_m40_3v6_cl_rn@lock
  design: eff1
  stage: schematic
  measured: 13.73
  cause: mismatch_cold_lock
- parameter: slave_master_mc
  corner: sf_m40_3v0_ch_rn@lock
  design: eff1
  stage: schematic
  measured: 10.33
  cause: mismatch_cold_lock
- parameter: slave_master_mc
  corner: sf_m40_3v0_cl_rn@lock
  design: eff1
  stage: schematic
  measured: 14.32
  cause: mismatch_cold_lock
- parameter: slave_master_mc
  corner: tt@lock
  design: eff1
  stage: schematic
  measured: 8.307
  cause: ring_lag
- parameter: f0_tracking
  corner: sf_m40_3v0_cl_rn
  design: eff1_high
  stage: post-layout
  measured: -10.51
  cause: layout_c_cold
- parameter: tam_ap_flatness
  corner: ff_27_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 2.432
  cause: tam_xp_zero
- parameter: tam_ap_flatness
  corner: fs_m40_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 3.724
  cause: tam_xp_zero
- parameter: tam_ap_flatness
  corner: sf_m40_3v0_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 2.461
  cause: tam_xp_zero
- parameter: tam_hp_f0
  corner: ff_125_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 58.42
  cause: tam_xp_zero
- parameter: tam_hp_f0
  corner: ff_125_3v6_cl_rn@lock
  design: eff1_tam
  stage: post-layout
  measured: 27.32
  cause: tam_xp_zero
- parameter: tam_hp_f0
  corner: ff_27_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 106.1
  cause: tam_xp_zero
- parameter: tam_hp_f0
  corner: fs_125_3v0_ch_rn
  design: eff1_tam
  stage: post-layout
  measured: 53.22
  cause: tam_xp_zero
- parameter: tam_hp_f0
  corner: fs_125_3v0_ch_rn@lock
  design: eff1_tam
  stage: post-layout
  measured: 92.59
  cause: tam_xp_zero
- parameter: tam_hp_f0
  corner: fs_125_3v6_ch_rn
  design: eff1_tam
  stage: post-layout
  measured: 29.5
  cause: tam_xp_zero
- parameter: tam_hp_f0
  corner: fs_125_3v6_ch_rn@lock
  design: eff1_tam
  stage: post-layout
  measured: 30.11
  cause: tam_xp_zero
- parameter: tam_hp_f0
  corner: fs_m40_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 235.6
  cause: tam_xp_zero
- parameter: tam_hp_f0
  corner: fs_m40_3v6_cl_rn@lock
  design: eff1_tam
  stage: post-layout
  measured: 27.25
  cause: tam_xp_zero
- parameter: tam_hp_f0
  corner: sf_125_3v6_ch_rl
  design: eff1_tam
  stage: post-layout
  measured: 30.31
  cause: tam_xp_zero
- parameter: tam_hp_f0
  corner: sf_125_3v6_ch_rl@lock
  design: eff1_tam
  stage: post-layout
  measured: 30.89
  cause: tam_xp_zero
- parameter: tam_hp_f0
  corner: sf_m40_3v0_ch_rn
  design: eff1_tam
  stage: post-layout
  measured: 39.8
  cause: tam_xp_zero
- parameter: tam_hp_f0
  corner: sf_m40_3v0_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 84.62
  cause: tam_xp_zero
- parameter: tam_hp_f0
  corner: tt
  design: eff1_tam
  stage: post-layout
  measured: 75.01
  cause: tam_xp_zero
- parameter: tam_hp_gain
  corner: ff_125_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 1.314
  cause: tam_xp_zero
- parameter: tam_hp_gain
  corner: ff_27_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 2.183
  cause: tam_xp_zero
- parameter: tam_hp_gain
  corner: fs_125_3v0_ch_rn@lock
  design: eff1_tam
  stage: post-layout
  measured: 1.08
  cause: hp_peaking_high_f0
- parameter: tam_hp_gain
  corner: fs_m40_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 3.054
  cause: tam_xp_zero
- parameter: tam_hp_gain
  corner: sf_m40_3v0_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 1.058
  cause: hp_peaking_high_f0
- parameter: tam_hp_gain
  corner: tt
  design: eff1_tam
  stage: post-layout
  measured: 1.534
  cause: tam_xp_zero
- parameter: tam_lp_gain
  corner: sf_m40_3v0_ch_rn
  design: eff1_tam
  stage: post-layout
  measured: -1.173
  cause: x_headroom_cold
- parameter: tam_lp_gain
  corner: sf_m40_3v0_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: -1.173
  cause: x_headroom_cold
- parameter: tim_ap_flatness
  corner: fs_m40_3v6_cl_rn
  design: eff1_tim
  stage: post-layout
  measured: 2.078
  cause: tim_layout_c_cold
- parameter: tim_ap_flatness
  corner: sf_m40_3v0_cl_rn
  design: eff1_tim
  stage: post-layout
  measured: 2.219
  cause: tim_layout_c_cold
- parameter: tim_f0_tracking
  corner: fs_m40_3v6_cl_rn
  design: eff1_tim
  stage: post-layout
  measured: -16.14
  cause: tim_layout_c_cold
- parameter: tim_f0_tracking
  corner: sf_m40_3v0_cl_rn
  design: eff1_tim
  stage: post-layout
  measured: -17.99
  cause: tim_layout_c_cold
- parameter: tim_hp_gain
  corner: fs_m40_3v6_cl_rn@lock
  design: eff1_tim
  stage: post-layout
  measured: 1.108
  cause: tim_lock_cascodes
- parameter: vm_hp_f0
  corner: ff_27_3v6_cl_rn
  design: eff1_vm
  stage: post-layout
  measured: 33.83
  cause: vm_layout_c
- parameter: vm_hp_f0
  corner: fs_125_3v0_ch_rn@lock
  design: eff1_vm
  stage: post-layout
  measured: 44.36
  cause: vm_layout_c
- parameter: vm_hp_f0
  corner: fs_m40_3v6_cl_rn
  design: eff1_vm
  stage: post-layout
  measured: 68.1
  cause: vm_layout_c
- parameter: vm_hp_f0
  corner: tt
  design: eff1_vm
  stage: post-layout
  measured: 28.61
  cause: vm_layout_c
- parameter: vm_hp_gain
  corner: fs_m40_3v6_cl_rn
  design: eff1_vm
  stage: post-layout
  measured: 1.671
  cause: vm_layout_c
- parameter: vm_thd_amp
  corner: sf_m40_3v0_cl_rn
  design: eff1_vm
  stage: post-layout
  measured: 32.94
  cause: x_headroom_cold
- parameter: vm_hp_gain
  corner: sf_m40_3v0_ch_rn
  design: eff1_vm
  stage: schematic
  measured: -1.205
  cause: x_headroom_cold
- parameter: vm_hp_gain
  corner: sf_m40_3v0_cl_rn
  design: eff1_vm
  stage: schematic
  measured: -1.009
  cause: x_headroom_cold
- parameter: v2i_compliance
  section: blocks
  corner: tt
  design: eff1
  stage: schematic
  measured: 1.056
  cause: v2i_pair_compliance
- parameter: v2i_compliance
  section: blocks
  corner: ff_125_3v6_cl_rn
  design: eff1
  stage: schematic
  measured: 1.275
  cause: v2i_pair_compliance
- parameter: v2i_compliance
  section: blocks
  corner: fs_125_3v0_ch_rn
  design: eff1
  stage: schematic
  measured: 1.082
  cause: v2i_pair_compliance
- parameter: v2i_compliance
  section: blocks
  corner: fs_125_3v6_ch_rn
  design: eff1
  stage: schematic
  measured: 1.222
  cause: v2i_pair_compliance
- parameter: v2i_compliance
  section: blocks
  corner: fs_m40_3v6_cl_rn
  design: eff1
  stage: schematic
  measured: 1.252
  cause: v2i_pair_compliance
- parameter: v2i_compliance
  section: blocks
  corner: ff_27_3v6_cl_rn
  design: eff1
  stage: schematic
  measured: 1.283
  cause: v2i_pair_compliance
- parameter: v2i_compliance
  section: blocks
  corner: sf_125_3v6_ch_rl
  design: eff1
  stage: schematic
  measured: 1.267
  cause: v2i_pair_compliance

# causes: why the rows fail, and what was tried against each cause: each attempt with the
#       figure it gave and the run that gave it (the commit whose tree and records hold the
#       figure; where the record names no command, the attempt says so). `out_of_reach` is the
#       analysis that no design reaches the limit (null: not shown). A failing row may stand at
#       a release only when its cause has that analysis and at least three recorded attempts
#       (filtertune/unmet.py release_blockers); it stays printed with its best figure.
- parameter: tam_lp_gain
  corner: fs_125_3v0_ch_rn@lock
  design: eff1_tam
  stage: post-layout
  measured: -1.006
  cause: x_headroom_cold
- parameter: tam_hp_f0
  corner: tt@lock
  design: eff1_tam
  stage: post-layout
  measured: 25.55
  cause: tam_xp_zero
- parameter: vm_lp_gain
  corner: sf_m40_3v0_cl_rn
  design: eff1_vm
  stage: post-layout
  measured: -1.002
  cause: x_headroom_cold
- parameter: vm_lp_gain
  corner: sf_m40_3v0_ch_rn
  design: eff1_vm
  stage: post-layout
  measured: -1.002
  cause: x_headroom_cold
- parameter: vm_ap_flatness
  corner: fs_m40_3v6_cl_rn
  design: eff1_vm
  stage: post-layout
  measured: 2.34
  cause: vm_layout_c

causes:
- id: layout_c_cold
  issue: 16
  why: extracted capacitance on the capacitor node and the X terminals lowers f0 against
    gm/(2 pi C) at the cold corners (hrhc extraction), at the lock bias as at 100 uA
  out_of_reach: null
  attempts:
  - tried: the MIM top plates contacted along one edge (extracted capacitor node 320 -> 167 fF)
    figure: f0_tracking +1.3 points at tt, +1.4 at ff_cold (ff, low MIM, -40 C, 3.6 V); -9.28 %
      at ff_cold after all three layout changes of be216c8, against -10.12 % before them
    run: post-layout AC bench at IB = 100 uA on the layout of be216c8, three corners of then
      (docs/hand_analysis.md, "Post-layout at be216c8"); command not recorded
  - tried: one cut list for the N and P rows at functional-group boundaries (an X terminal
      with its mirrors, or the OTA, in one row pair)
    figure: f0_tracking +0.24 points
    run: as the attempt above (be216c8); command not recorded
  - tried: met3 trunks 0.6 um apart instead of 0.3 um
    figure: f0_tracking +0.6 points
    run: as the attempt above (be216c8); command not recorded
  - tried: the capacitor node's cells moved next to the MIM array (not kept)
    figure: f0_tracking -9.00 % against -9.28 % at ff_cold, hp_gain +1.002 dB (past +1 dB)
    run: as the attempt above (be216c8); command not recorded
  - tried: the OTA's loads at L = 0.5 um (not kept)
    figure: f0_tracking +0.9 points, HP peaking -0.12 dB, slave_master_mc 5.24 % against
      4.51 % on the same samples (limit 5 %)
    run: be216c8 (README, "Known open points"); command not recorded
  - tried: narrower OTA cascodes (not kept)
    figure: f0_tracking +0.7 points, slave_master_mc 5.25 %, PLL slave error +3.74 % at ss_hot
    run: be216c8 (README, "Known open points"); command not recorded
- id: ring_lag
  issue: 17
  why: the slave runs slow against the reference (read at the absolute AP phase since issue 15;
    the phase normalised at 100 kHz had read it 2.4 % high) - the ring's inverting stage lags,
    and the 20/16 splitter trims that lag on the old reading at one f0 and corner; the lag
    grows at -40 C and 3.6 V. ff_125_3v6_cl_rn read -3.00 % (in) before issue 16, which moved
    every corner by -0.1 % (the limiter's bias through a 10-unit copy). In the Monte Carlo rows
    this systematic error (-2.9 .. -4.1 % at those corners) plus 3 sigma of mismatch (1.25 ..
    1.95 %) exceeds 5 %; at tt four seeds give sigma 1.75 .. 1.87 % (docs/pll_design.md, Issue 16)
  out_of_reach: null
  attempts:
  - tried: ring resistor 5 kohm, splitter 14/16 (master 16, slave 14 units)
    figure: slave error -1.2 % at tt, +0.8 % at ss_hot; ff_cold did not lock
    run: lock transients (20 us, Gear, 160 steps per reference period) of 5ce23d5, three
      corners of then, AP phase normalised at 100 kHz (docs/pll_design.md, "The cascoded
      sections"); command not recorded
  - tried: ring resistor 12 kohm, splitter 20/16
    figure: slave error -0.17 % at tt, +2.84 % at ss_hot, -1.80 % at ff_cold
    run: lock transients of 04402be, three corners of then, AP phase normalised at 100 kHz
      (docs/pll_design.md, "ff_cold locks"); command not recorded
- id: mismatch_cold_lock
  issue: 32
  why: the lock bias at -40 C (38 .. 55 uA) - the sections' own mismatch at low current (sigma
    2.5 .. 3.1 %) on top of the systematic error (-2.6 .. -4.9 %, read at the absolute AP phase
    since issue 15); a constant-gm reference narrows the control the loop supplies, not the
    current the slave needs at -40 C (docs/pll_design.md, Issue 16)
  out_of_reach: null
  attempts: []
- id: tam_xp_zero
  issue: 30
  why: TAM after layout - the XP node carries extracted wiring and straps (about 95 fF), and with
    R1 = 10 kohm its zero near 1/(2 pi R1 C) lifts the HP response inside the f0 .. 10 f0 band
    and moves its -3 dB point; since issue 16's bias devices the floorplan has two row pairs
    instead of one (extracted XN 161 against 124 fF, IB 273 against 184 fF), more of it
  out_of_reach: null
  attempts: []
- id: hp_peaking_high_f0
  issue: 30
  why: the highest f0 against the loop's parasitic poles; the layout's capacitance adds HP
    peaking (hrhc extraction)
  out_of_reach: null
  attempts: []
- id: x_headroom_cold
  issue: 30
  why: sf, -40 C, 3.0 V - the least headroom under the X stage's diodes; V(X)/V(Y) and rx
    against R1 take the gain below -1 dB, and after layout the VM input's usable amplitude
    falls under 40 mV (VM's schematic rows were tagged to issue 16, which left them). Since the
    post-layout netlists carry the supply wiring (issue 44) the VM LP gain at the two sf, -40 C
    corners is -1.002 dB, -0.998 dB with the supplies lumped (layout of 78ed0f3,
    docs/hand_analysis.md, "Supply wiring"); TAM's LP gain at fs_125_3v0_ch_rn@lock -1.006 dB
  out_of_reach: null
  attempts: []
- id: tim_layout_c_cold
  issue: 30
  why: the cold corners - the X terminals' and the AP node's extracted capacitance against R2
    (TIM)
  out_of_reach: null
  attempts:
  - tried: the resistor signal nodes placed nearest the ports in the order XP, AP, others (the
      AP output node's wiring had cost 2.75 points of tim_f0_tracking)
    figure: tim_f0_tracking -14.48 % at ff_cold against -15 % (in spec at the three corners of
      then)
    run: post-layout benches of 2143049, three corners of then (README, "Known open points");
      command not recorded
- id: tim_lock_cascodes
  issue: 30
  why: at the lock bias (39 .. 71 uA here) the mirrors' cascodes lose Vds and the HP peaks 0.3 dB
    more than at 100 uA; the extracted AP and R2 nodes add 0.39 .. 0.47 dB more (hrhc)
  out_of_reach: null
  attempts: []
- id: v2i_pair_compliance
  issue: 48
  why: the constant-gm V-to-I (issue 16) sinks its output through the drain of its pair's VC-side
    device, whose source follows VC - at the top of the loop's control range (VC = VDD - 0.8 V,
    2.2 .. 2.8 V) its current falls 2 % with the output at 1.06 .. 1.28 V, past the 1 V the row
    was fixed at on the linear V-to-I's 400 uA copy (705ffd1); only the two sf, -40 C, 3.0 V
    corners meet it (0.912 V). 6320d9e eased the limit to 1.5 V instead (the splitter's PMOS
    diode holds the output at 1.7 V or more); issue 48 restored it. Figures - benches.v2i, short
    form, the nine sign-off corners, tree of 9c9954d (the V-to-I as issue 48 leaves it); a second
    reading (OUT swept up in 1 mV steps, the 98 % point interpolated) within 0.5 mV of each
  out_of_reach: null
  attempts: []
- id: vm_layout_c
  issue: 30
  why: VM after layout - since issue 16's bias devices the floorplan is two row pairs instead of
    one (extracted XN 175 against 140 fF, the capacitor node 191 against 163 fF); the HP response
    peaks and its -3 dB point moves off the predicted f0; at the cold fs corner the X terminals'
    and the AP node's extracted capacitance against R1 and R2 lift the HP gain (hrhc). There the
    AP flatness is 2.34 dB with the supply wiring, 2.04 dB with the supplies lumped (layout of
    78ed0f3, docs/hand_analysis.md, "Supply wiring"), past the 2 dB limit either way
  out_of_reach: null
  attempts: []

open:
  - item: f0 targets above 11 MHz (the project's scope asks for corner frequencies into the tens of MHz)
    kind: size
    why: targets.F0_MAX_HZ caps `generate --f0` at 11 MHz at the default bias; the 12 MHz
      target signed off with HP gain +1.043 dB and tracking -10.02 % at ff_cold (an earlier sign-off of that target, not re-run since)
    issue: 18
  - item: sections planned for f0 targets (`generate --f0`) below the default section's f0 that
      meet tam_hp_gain and vm_hp_gain at the 3.0 V sign-off corners
    kind: size
    why: a larger C loses the loop's peaking that lifts the default section's HP gain at 11 MHz,
      and at sf_m40_3v0_cl_rn, sf_m40_3v0_ch_rn and fs_125_3v0_ch_rn the X stage's gain
      (cause x_headroom_cold) and rx against R1 leave less than -1 dB - on the schematic, nine
      sign-off corners without the PLL, eleven targets from the floor (0.741 MHz, 60 uA, 100 pF)
      to 11 MHz (tree of 462d79b, docs/hand_analysis.md "f0 targets") - tam_hp_gain fails at
      sf_m40_3v0_ch_rn under 11 MHz, at sf_m40_3v0_cl_rn at 7 MHz and under, at fs_125_3v0_ch_rn
      at 2 MHz and under (-1.035 .. -1.374 dB); vm_hp_gain at fs_125_3v0_ch_rn at 7 MHz and under,
      at the two sf cold corners at every target (-1.005 .. -1.389 dB). No bias at 100 pF passes
      them (40 .. 100 uA -1.07 dB at best, 150 and 200 uA -2.5 and -3.9 dB; tree of 9c9954d). The
      planned sections' PLL rows, lock bias and post-layout rows are not run; the gate checks the
      floor section at tt, ff_125_3v6_cl_rn and sf_125_3v6_ch_rl only
    issue: 46
  - item: the PLL laid out (PFD, charge pump, loop filter, comparator, V-to-I, VCO and the top
      level with its slave), DRC and LVS clean, post-layout lock in spec
    kind: view
    why: only the filter section has a GDS, LEF and sign-off; the loop exists as a netlist
  - item: the PLL generated and verified per instance
    kind: block
    why: generate writes each instance's PLL with a scaled reference, but `check` measures
      the default PLL whatever design it is given; loop filter, splitter and Icp are fixed
    issue: 18
  - item: the two instances (eff1_low, eff1_high) at the bias their own PLL locks them at, on
      the schematic and after layout
    kind: operating point
    why: the loop is the default section's (`check` measures the default PLL whatever design it
      is given), so only the default section and its TAM, TIM and VM modes are benched at a lock
      bias, before and after layout
    issue: 18
  - item: the 5 V variant
    kind: variant
    why: not built; every design and corner is at 3.3 V (3.0 .. 3.6 V)
  - item: TIM and VM output resistors (R2) as options
    kind: mode
    why: R2 is always the active MOS resistor inside the section; the scope's later release
      makes it an option
  - item: about 0.3 V of Vds on every mirror's main device over the whole bias range and every
      sign-off corner
    kind: operating point
    why: at IB = 10 uA the cascode bias leaves 0.18 .. 0.24 V over the nine sign-off corners (the
      least on MRXNND, the crossed path's PMOS reference); the gain rows pass there. A
      diode-derived cascode gate buys low-bias margin only at the cost of the 400 uA end or the
      Monte Carlo sigma (docs/hand_analysis.md, Sizing). Tried, each with its figure - the old
      diodes (MCP 2.5/1, MCN 1/1) left 0.14 .. 0.20 V, LP +2.35 dB at ff/125 C/3.6 V; an NMOS diode
      4x the old density put VCN at 3.2 V at 400 uA, every reference cascode in triode, LP -1.3 dB;
      the landed MCN 0.42/1.2 (3x) with MCP 10/4 leave 0.18 .. 0.24 V; MCP 20/8 on top bought 0.01 dB
      at 10 uA for Monte Carlo sigma 1.26 against 1.22 %. A cascode gate that tracks the
      bias over 40:1 (a replica-biased or self-cascode gate) is not tried yet
    issue: 16
  - item: a VCM source inside the IP
    kind: block
    why: not built; benches drive VCM from an ideal source
  - item: R1/R2 control voltages generated inside the IP
    kind: block
    why: benches drive VC1N/VC1P/VC2N/VC2P from ideal sources computed by active_r.control
  - item: the gate within 60 minutes on 2 cores, on a slow day too
    kind: check
    why: a clean clone of 40b3b63 on 2 cores (`taskset -c 4,5`, empty HOME, CI=true, nothing
      else on those cores) passed in 64 min 7 s (6740 CPU s of tool runs), over the 60; a038afe
      the same day in 65 min 40 s (6832 CPU s), fd7f96e (the same code) later that day in 51
      min 42 s (5359 CPU s, the lock transients 1192); c7b9ed3 (issues 52-57) on a slower day
      in 93 min 23 s (9778 CPU s, the lock transients 2525, 3.2 times bcbbec0's). A slow day - the lock transients, unchanged
      since bcbbec0, took 1490 CPU s against 800 there (1.86 times); bcbbec0 passed in 29 min
      28 s (3099 CPU s) on its day, and 40b3b63 would take about 35 minutes on such a one
      (scaled, not run). The supply wiring in the post-layout netlists (issue 44) doubled their
      AC work and more than doubled the cross-checks'; a038afe prunes the reduced supply
      network (the six designs' tt benches 192 -> 126 CPU s), 4af8068 runs the cross-checks'
      transients on merged units (1652 -> 1119 CPU s in the gate), 40b3b63 starts them as soon
      as their corner is done. Three rounds of savings before, every row still measured
      (docs/gate_time.md) - each deck saving only the vectors it reads, the extracted sections'
      and the Monte Carlo's operating points started from the schematic's and the nominal one,
      the PFD bench at 10 ps, the THD and cascade benches after layout on merged units, the lock
      transient stopped 2 us after the first settled check, the cross-check decks without the
      planted test's doubled-edge points; tried and not kept, with their figures there -
      capacitance-only extraction, THD over two periods, the lock transient at 250 steps a
      period, ngspice bypass, the AC benches on merged units, TAM merged, the supplies' bulk
      terminals joined to their neighbours. What remains - the lock transients (22 % of
      40b3b63's profile), the post-layout AC, THD and cascade benches (26 %), the cross-checks
      (17 %); the tests outside the sign-offs use 1.35 of the 2 cores
    issue: 23
  - item: the tuning PLL of a TAM, TIM or VM section
    kind: mode
    why: the PLL's VCO and slave are CM sections (pll/design.py refuses another mode); for a
      section in another mode generate writes pll/NOT_GENERATED.txt and exits 1, and no loop
      biases it
    issue: 18
  - item: LVS that compares each unit of a matched group (parallel units unmerged)
    kind: check
    why: netgen merges parallel devices before its 1 % property check, so one unit of a group
      of N can be off by about N times the tolerance and pass. Measured on the default section
      (commit of issue 25, netgen 1.5.321, the kit's setup) one of XMB0's four units written
      4.0 % wide in a copy of the schematic passes ("Circuits match uniquely", no property
      error), 4.025 % is caught; the whole device just past 1 % is caught (tests/test_damages.py).
      Unmerged comparison was not tried (the layout's units are drawn as fingers that netgen
      also merges, so the schematic and the layout would have to be unmerged alike)
    issue: 25
  - item: the ablation of the gate's checks run in the gate
    kind: check
    why: tests/ablation/run.sh (a copy per check with that check removed, then the planted-fault
      test it must catch) is not part of the gate and was not run for this list. It now fails
      on a removal that does not apply and runs each test with CI=true (a skip is "not run",
      never "let through"); its spec-row cases still write a row without limits, which the
      specification table's reader refuses at load (spec.load), so those cases would stop
      every test of the copy, not remove only their check
    issue: 24
  - item: the cross-checks at the eight sign-off corners other than tt
    kind: check
    why: every figure's second measurement (crosscheck.py; the lock transient at twice the
      steps, the transient phase and amplitude fits, the FFT) runs in the gate at tt only, on
      the schematic and after layout, for its 60-minute budget on 2 cores
    issue: 15
  - item: the sign-off set re-chosen from the corner sweep of the current design (eight more
      corners)
    kind: corner
    why: the re-run of the sweep on issue 16's design, with the AP phase and gm read as issue 15
      reads them (docs/corners_rerun.md, `filtertune corners --styles`, 405 points, 14 min on 8
      cores, tree of 6320d9e) puts eight rows' worst points outside the nine sign-off corners,
      chosen on issue 14's sweep (docs/corners.md) - ff_m40_3v6_cl_rn (hp_gain 0.637 dB, lp_f0
      and lp_gain at the lock bias), fs_125_3v6_cl_rn (cp_mismatch 1.04 %, hp_f0),
      sf_m40_3v6_cl_rn (f0_min 2.27 MHz, ap_flatness at the lock bias), ss_m40_3v0_cl_rn
      (ap_flatness 1.24 dB, tim_ap_flatness; after layout its style study gives tim_ap_flatness
      2.17 dB hrhc, past 2 dB), ff_27_3v6_cn_rn (lp_gain), sf_125_3v0_ch_rn (tim_lp_gain),
      ss_125_3v0_ch_rn (f0_max 12.02 MHz), ss_125_3v3_ch_rh (idd_pll 5.61 mA by the operating-point
      estimate, which read 0.35 mA high against the lock transient at fs_125_3v6_ch_rn). Over
      all 405 points the loop's lock bias lies inside the V-to-I's control range (at least 1.67
      times its floor, at most 1/1.31 of its top). Adding them makes 17 sign-off corners, the
      gate's corner-bound work about twice today's, which the 2-core budget does not hold (issue
      23 first); the nine of issue 14 stay, as post-layout rows fail at some of them
    issue: 23
  - item: acquisition that cannot hunt, with a robustness run (loop values and ring element
      +-20 %, resistor corners)
    kind: operating point
    why: the robustness run of today's loop (`filtertune robustness`, 24f63b0) locked in all 90
      runs - loop-filter R, C1, C2, Icp and the ring's gain resistor each at -20 % and +20 %
      at the nine sign-off corners, lock 5.68 .. 17.80 us, the phase's walk after the lock at
      most 0.136 cycles (docs/pll_design.md, "Acquisition robustness of today's loop"). Not
      run - the resistor corners (rl, rh) at every corner, and the loop with issue 17's new
      VCO; before issue 16, at the old ff_cold corner (not a sign-off corner), about half of
      the neighbouring loops tried hunted at VC = 1.0 V (docs/pll_design.md, "ff_cold locks")
    issue: 17
  - item: a VCO without a trimmed splitter (master and slave at equal bias)
    kind: block
    why: the ring's inverting stage lags; a 20/16 splitter trims it at one f0 and corner, and
      the slave error spreads -4.91 .. -0.33 % over the nine sign-off corners (limit +-3 %;
      -2.12 .. +2.47 % before issue 15 read the slave's f0 at its absolute AP phase)
    issue: 17
  - item: the linear V-to-I's rows (v2i_vc_10u, v2i_vc_headroom at 400 uA, v2i_copy_error) on a
      block that has their quantities
    kind: block
    why: the constant-gm V-to-I replaced the linear one at 6320d9e (issue 16) and its rows were
      dropped from the table then; they are back with the limits fixed at 705ffd1 (issue 48),
      marked not measured - the new block's floor is 18 .. 44 uA and its clamp 112 .. 272 uA over
      the nine sign-off corners, so no control voltage gives 10 uA or 400 uA, and it has one
      output (the splitter after it makes the master's and the slave's copies, trimmed 20/16), so
      there is no copy error between outputs to read. Its own window rows (v2i_vc_low,
      v2i_vc_high_headroom) are measured
    issue: 48
    rows: [v2i_vc_10u, v2i_vc_headroom, v2i_copy_error]
  - item: xschem views of the PLL blocks
    kind: view
    why: xschem symbols and schematics are written for the filter section only
  - item: a behavioural model of the tuning PLL and of its blocks (PFD, charge pump, loop
      filter, comparator, V-to-I, the VCO of two sections)
    kind: view
    why: generate writes a Verilog-A model of the filter section only (<name>.va, behav.py,
      checked against the section's AC bench at tt over the tuning sweep by tests/test_behav.py); the loop is handed
      over as its transistor-level netlist alone
    issue: 47
  - item: the section's behavioural model beyond tt small signal - at the sign-off corners,
      over temperature and supply, after layout, with its distortion, noise and output
      resistance
    kind: view
    why: the model is the hand law at tt, 27 C, 3.3 V (f0 = gm_hand(IB)/(2 pi C), each output's
      H0 and sign, the supply current, the IB pin's level), checked against the schematic's AC
      bench at tt only; it has no corner, temperature, supply or post-layout dependence, no
      THD or amplitude limit, no noise, no output resistance, parasitic poles or offsets
    issue: 47
  - item: the VCO's open-loop range at every point of the corner sweep, by transient
    kind: check
    why: docs/corners.md gives the slave section's f0 at the bias the V-to-I sets at the ends
      of the charge pump's range, not the ring's frequency (an open-loop transient costs 4 min
      a point); the lock transient measures the ring at the sign-off corners only
    issue: 17
