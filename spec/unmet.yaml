# The one list of unmet figures (issue 13).
#
# spec: every spec row that fails in the landing gate's run, schematic or post-layout, of every
#       design the gate signs off (tests/conftest.py gate_designs). tests/test_unmet.py derives
#       the run's failing rows and fails unless they equal these: no failure outside the list,
#       no row here that passes. `measured` is the figure of the last gate run, in the row's unit.
# open: every block, view, size, mode, variant, corner, operating point, check or fault of the
#       project's scope that is not built, or not shown, yet.
# CI prints the whole list as the last thing of every run (`filtertune unmet`). The list is
# empty only when everything is built and met; while it holds a row the package version stays
# a pre-release (.dev) and no release is cut.

spec:
- parameter: f0_tracking
  corner: fs_m40_3v6_cl_rn
  design: eff1
  stage: post-layout
  measured: -10.62
  why: extracted capacitance on the capacitor node and the X terminals lowers f0 against gm/(2 pi C) at
    the cold corners (hrhc extraction)
  issue: 16
- parameter: f0_tracking
  corner: sf_m40_3v0_cl_rn
  design: eff1
  stage: post-layout
  measured: -12.83
  why: extracted capacitance on the capacitor node and the X terminals lowers f0 against gm/(2 pi C) at
    the cold corners (hrhc extraction)
  issue: 16
- parameter: f0_tracking
  corner: sf_m40_3v0_cl_rn@lock
  design: eff1
  stage: post-layout
  measured: -10.38
  why: 'extracted capacitance on the capacitor node and the X terminals lowers f0 against gm/(2 pi C)
    at the cold corners (hrhc extraction): -4.9 % after layout at the lock bias (40 uA) as at 100 uA (-5.6
    %)'
  issue: 16
- parameter: slave_master_error
  corner: ff_125_3v6_cl_rn
  design: eff1
  stage: schematic
  measured: -3.088
  why: 'the slave runs slow against the reference by this much: the ring''s lag, trimmed by the
    20/16 splitter on the old reading of the AP phase; -3.00 % (in) before issue 16, which moved
    every corner by -0.1 % (the limiter''s bias now comes through a 10-unit copy, and the ring''s
    amplitude sets part of its frequency)'
  issue: 17
- parameter: slave_master_error
  corner: ff_27_3v6_cl_rn
  design: eff1
  stage: schematic
  measured: -4.082
  why: 'the slave runs slow against the reference by this much (read at the absolute AP phase since issue
    15; the phase normalised at 100 kHz had read it 2.4 % high): the 20/16 splitter trims the ring''s
    lag on that old reading, and the lag grows at -40 C and 3.6 V'
  issue: 17
- parameter: slave_master_error
  corner: fs_m40_3v6_cl_rn
  design: eff1
  stage: schematic
  measured: -4.908
  why: 'the slave runs slow against the reference by this much (read at the absolute AP phase since issue
    15; the phase normalised at 100 kHz had read it 2.4 % high): the 20/16 splitter trims the ring''s
    lag on that old reading, and the lag grows at -40 C and 3.6 V'
  issue: 17
- parameter: slave_master_error
  corner: sf_m40_3v0_cl_rn
  design: eff1
  stage: schematic
  measured: -4.9
  why: 'the slave runs slow against the reference by this much (read at the absolute AP phase since issue
    15; the phase normalised at 100 kHz had read it 2.4 % high): the 20/16 splitter trims the ring''s
    lag on that old reading, and the lag grows at -40 C and 3.6 V'
  issue: 17
- parameter: slave_master_mc
  corner: ff_125_3v6_cl_rn@lock
  design: eff1
  stage: schematic
  measured: 6.938
  why: 'the systematic slave error (-2.9 .. -4.1 % at these corners, read at the absolute AP phase
    since issue 15) plus 3 sigma of mismatch (1.25 .. 1.95 %) exceeds 5 %: the trimmed splitter''s
    residue takes most of the margin. Seed 1''s samples moved with issue 16''s V-to-I (the kit draws
    mismatch per instance in netlist order); at tt four seeds give sigma 1.75 .. 1.87 % against 1.22 ..
    2.04 % before (docs/pll_design.md, Issue 16)'
  issue: 17
- parameter: slave_master_mc
  corner: ff_27_3v6_cl_rn@lock
  design: eff1
  stage: schematic
  measured: 10.11
  why: 'the systematic slave error (-2.9 .. -4.1 % at these corners, read at the absolute AP phase
    since issue 15) plus 3 sigma of mismatch (1.25 .. 1.95 %) exceeds 5 %: the trimmed splitter''s
    residue takes most of the margin. Seed 1''s samples moved with issue 16''s V-to-I (the kit draws
    mismatch per instance in netlist order); at tt four seeds give sigma 1.75 .. 1.87 % against 1.22 ..
    2.04 % before (docs/pll_design.md, Issue 16)'
  issue: 17
- parameter: slave_master_mc
  corner: fs_m40_3v6_cl_rn@lock
  design: eff1
  stage: schematic
  measured: 13.73
  why: 'the lock bias at -40 C (38 .. 55 uA): the sections'' own mismatch at low current (sigma 2.5 ..
    3.1 %) on top of the systematic error (-2.6 .. -4.9 %, read at the absolute AP phase since issue
    15); a constant-gm reference narrows the control the loop supplies, not the current the slave needs
    at -40 C (docs/pll_design.md, Issue 16)'
  issue: 32
- parameter: slave_master_mc
  corner: sf_m40_3v0_ch_rn@lock
  design: eff1
  stage: schematic
  measured: 10.33
  why: 'the lock bias at -40 C (38 .. 55 uA): the sections'' own mismatch at low current (sigma 2.5 ..
    3.1 %) on top of the systematic error (-2.6 .. -4.9 %, read at the absolute AP phase since issue
    15); a constant-gm reference narrows the control the loop supplies, not the current the slave needs
    at -40 C (docs/pll_design.md, Issue 16)'
  issue: 32
- parameter: slave_master_mc
  corner: sf_m40_3v0_cl_rn@lock
  design: eff1
  stage: schematic
  measured: 14.32
  why: 'the lock bias at -40 C (38 .. 55 uA): the sections'' own mismatch at low current (sigma 2.5 ..
    3.1 %) on top of the systematic error (-2.6 .. -4.9 %, read at the absolute AP phase since issue
    15); a constant-gm reference narrows the control the loop supplies, not the current the slave needs
    at -40 C (docs/pll_design.md, Issue 16)'
  issue: 32
- parameter: slave_master_mc
  corner: tt@lock
  design: eff1
  stage: schematic
  measured: 8.307
  why: 'the systematic slave error (-2.9 .. -4.1 % at these corners, read at the absolute AP phase
    since issue 15) plus 3 sigma of mismatch (1.25 .. 1.95 %) exceeds 5 %: the trimmed splitter''s
    residue takes most of the margin. Seed 1''s samples moved with issue 16''s V-to-I (the kit draws
    mismatch per instance in netlist order); at tt four seeds give sigma 1.75 .. 1.87 % against 1.22 ..
    2.04 % before (docs/pll_design.md, Issue 16)'
  issue: 17
- parameter: f0_tracking
  corner: sf_m40_3v0_cl_rn
  design: eff1_high
  stage: post-layout
  measured: -10.76
  why: extracted capacitance on the capacitor node and the X terminals lowers f0 against gm/(2 pi C) at
    the cold corners (hrhc extraction)
  issue: 16
- parameter: tam_ap_flatness
  corner: ff_27_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 2.366
  why: 'TAM after layout: the extracted capacitance on XP and XN puts a zero near 1/(2 pi R1 C) that peaks
    the HP response and moves its -3 dB point; since issue 16''s bias devices the floorplan has two row
    pairs instead of one (extracted XN 161 against 124 fF, IB 273 against 184 fF), more of it'
  issue: 30
- parameter: tam_ap_flatness
  corner: fs_m40_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 3.624
  why: the XP node carries about 95 fF of extracted wiring and straps; with R1 = 10 kohm its zero lifts
    the HP response inside the f0 .. 10 f0 band
  issue: 30
- parameter: tam_ap_flatness
  corner: sf_m40_3v0_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 2.397
  why: 'TAM after layout: the extracted capacitance on XP and XN puts a zero near 1/(2 pi R1 C) that peaks
    the HP response and moves its -3 dB point; since issue 16''s bias devices the floorplan has two row
    pairs instead of one (extracted XN 161 against 124 fF, IB 273 against 184 fF), more of it'
  issue: 30
- parameter: tam_hp_f0
  corner: ff_125_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 56.45
  why: the XP node carries about 95 fF of extracted wiring and straps; with R1 = 10 kohm its zero lifts
    the HP response inside the f0 .. 10 f0 band
  issue: 30
- parameter: tam_hp_f0
  corner: ff_125_3v6_cl_rn@lock
  design: eff1_tam
  stage: post-layout
  measured: 26.73
  why: 'TAM after layout: the extracted capacitance on XP and XN puts a zero near 1/(2 pi R1 C) that peaks
    the HP response and moves its -3 dB point; since issue 16''s bias devices the floorplan has two row
    pairs instead of one (extracted XN 161 against 124 fF, IB 273 against 184 fF), more of it'
  issue: 30
- parameter: tam_hp_f0
  corner: ff_27_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 101.8
  why: the XP node carries about 95 fF of extracted wiring and straps; with R1 = 10 kohm its zero lifts
    the HP response inside the f0 .. 10 f0 band
  issue: 30
- parameter: tam_hp_f0
  corner: fs_125_3v0_ch_rn
  design: eff1_tam
  stage: post-layout
  measured: 49.48
  why: 'TAM after layout: the extracted capacitance on XP and XN puts a zero near 1/(2 pi R1 C) that peaks
    the HP response and moves its -3 dB point; since issue 16''s bias devices the floorplan has two row
    pairs instead of one (extracted XN 161 against 124 fF, IB 273 against 184 fF), more of it'
  issue: 30
- parameter: tam_hp_f0
  corner: fs_125_3v0_ch_rn@lock
  design: eff1_tam
  stage: post-layout
  measured: 81.16
  why: 'TAM after layout: the extracted capacitance on XP and XN puts a zero near 1/(2 pi R1 C) that peaks
    the HP response and moves its -3 dB point; since issue 16''s bias devices the floorplan has two row
    pairs instead of one (extracted XN 161 against 124 fF, IB 273 against 184 fF), more of it'
  issue: 30
- parameter: tam_hp_f0
  corner: fs_125_3v6_ch_rn
  design: eff1_tam
  stage: post-layout
  measured: 28.87
  why: 'TAM after layout: the extracted capacitance on XP and XN puts a zero near 1/(2 pi R1 C) that peaks
    the HP response and moves its -3 dB point; since issue 16''s bias devices the floorplan has two row
    pairs instead of one (extracted XN 161 against 124 fF, IB 273 against 184 fF), more of it'
  issue: 30
- parameter: tam_hp_f0
  corner: fs_125_3v6_ch_rn@lock
  design: eff1_tam
  stage: post-layout
  measured: 29.41
  why: 'TAM after layout: the extracted capacitance on XP and XN puts a zero near 1/(2 pi R1 C) that peaks
    the HP response and moves its -3 dB point; since issue 16''s bias devices the floorplan has two row
    pairs instead of one (extracted XN 161 against 124 fF, IB 273 against 184 fF), more of it'
  issue: 30
- parameter: tam_hp_f0
  corner: fs_m40_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 226.2
  why: the XP node carries about 95 fF of extracted wiring and straps; with R1 = 10 kohm its zero lifts
    the HP response inside the f0 .. 10 f0 band
  issue: 30
- parameter: tam_hp_f0
  corner: fs_m40_3v6_cl_rn@lock
  design: eff1_tam
  stage: post-layout
  measured: 27.25
  why: 'TAM after layout: the extracted capacitance on XP and XN puts a zero near 1/(2 pi R1 C) that peaks
    the HP response and moves its -3 dB point; since issue 16''s bias devices the floorplan has two row
    pairs instead of one (extracted XN 161 against 124 fF, IB 273 against 184 fF), more of it'
  issue: 30
- parameter: tam_hp_f0
  corner: sf_125_3v6_ch_rl
  design: eff1_tam
  stage: post-layout
  measured: 29.61
  why: 'TAM after layout: the extracted capacitance on XP and XN puts a zero near 1/(2 pi R1 C) that peaks
    the HP response and moves its -3 dB point; since issue 16''s bias devices the floorplan has two row
    pairs instead of one (extracted XN 161 against 124 fF, IB 273 against 184 fF), more of it'
  issue: 30
- parameter: tam_hp_f0
  corner: sf_125_3v6_ch_rl@lock
  design: eff1_tam
  stage: post-layout
  measured: 30.11
  why: 'TAM after layout: the extracted capacitance on XP and XN puts a zero near 1/(2 pi R1 C) that peaks
    the HP response and moves its -3 dB point; since issue 16''s bias devices the floorplan has two row
    pairs instead of one (extracted XN 161 against 124 fF, IB 273 against 184 fF), more of it'
  issue: 30
- parameter: tam_hp_f0
  corner: sf_m40_3v0_ch_rn
  design: eff1_tam
  stage: post-layout
  measured: 39.8
  why: 'TAM after layout: the extracted capacitance on XP and XN puts a zero near 1/(2 pi R1 C) that peaks
    the HP response and moves its -3 dB point; since issue 16''s bias devices the floorplan has two row
    pairs instead of one (extracted XN 161 against 124 fF, IB 273 against 184 fF), more of it'
  issue: 30
- parameter: tam_hp_f0
  corner: sf_m40_3v0_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 81.68
  why: the XP node carries about 95 fF of extracted wiring and straps; with R1 = 10 kohm its zero lifts
    the HP response inside the f0 .. 10 f0 band
  issue: 30
- parameter: tam_hp_f0
  corner: tt
  design: eff1_tam
  stage: post-layout
  measured: 72.91
  why: the XP node carries about 95 fF of extracted wiring and straps; with R1 = 10 kohm its zero lifts
    the HP response inside the f0 .. 10 f0 band
  issue: 30
- parameter: tam_hp_gain
  corner: ff_125_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 1.314
  why: the XP node carries about 95 fF of extracted wiring and straps; with R1 = 10 kohm its zero lifts
    the HP response inside the f0 .. 10 f0 band
  issue: 30
- parameter: tam_hp_gain
  corner: ff_27_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 2.183
  why: the XP node carries about 95 fF of extracted wiring and straps; with R1 = 10 kohm its zero lifts
    the HP response inside the f0 .. 10 f0 band
  issue: 30
- parameter: tam_hp_gain
  corner: fs_125_3v0_ch_rn@lock
  design: eff1_tam
  stage: post-layout
  measured: 1.005
  why: the highest f0 against the loop's parasitic poles; the layout's capacitance adds HP peaking (hrhc
    extraction)
  issue: 30
- parameter: tam_hp_gain
  corner: fs_m40_3v6_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 3.054
  why: the XP node carries about 95 fF of extracted wiring and straps; with R1 = 10 kohm its zero lifts
    the HP response inside the f0 .. 10 f0 band
  issue: 30
- parameter: tam_hp_gain
  corner: sf_m40_3v0_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: 1.106
  why: the highest f0 against the loop's parasitic poles; the layout's capacitance adds HP peaking (hrhc
    extraction)
  issue: 30
- parameter: tam_hp_gain
  corner: tt
  design: eff1_tam
  stage: post-layout
  measured: 1.534
  why: the XP node carries about 95 fF of extracted wiring and straps; with R1 = 10 kohm its zero lifts
    the HP response inside the f0 .. 10 f0 band
  issue: 30
- parameter: tam_lp_gain
  corner: sf_m40_3v0_ch_rn
  design: eff1_tam
  stage: post-layout
  measured: -1.14
  why: 'sf, -40 C, 3.0 V: the least headroom under the X stage''s diodes; V(X)/V(Y) and rx against R1
    take the gain below -1 dB'
  issue: 30
- parameter: tam_lp_gain
  corner: sf_m40_3v0_cl_rn
  design: eff1_tam
  stage: post-layout
  measured: -1.14
  why: 'sf, -40 C, 3.0 V: the least headroom under the X stage''s diodes; V(X)/V(Y) and rx against R1
    take the gain below -1 dB'
  issue: 30
- parameter: tim_ap_flatness
  corner: fs_m40_3v6_cl_rn
  design: eff1_tim
  stage: post-layout
  measured: 2.078
  why: 'the cold corners: the X terminals'' and the AP node''s extracted capacitance against R2 (TIM)'
  issue: 30
- parameter: tim_ap_flatness
  corner: sf_m40_3v0_cl_rn
  design: eff1_tim
  stage: post-layout
  measured: 2.219
  why: 'the cold corners: the X terminals'' and the AP node''s extracted capacitance against R2 (TIM)'
  issue: 30
- parameter: tim_f0_tracking
  corner: fs_m40_3v6_cl_rn
  design: eff1_tim
  stage: post-layout
  measured: -16.14
  why: 'the cold corners: the X terminals'' and the AP node''s extracted capacitance against R2 (TIM)'
  issue: 30
- parameter: tim_f0_tracking
  corner: sf_m40_3v0_cl_rn
  design: eff1_tim
  stage: post-layout
  measured: -17.99
  why: 'the cold corners: the X terminals'' and the AP node''s extracted capacitance against R2 (TIM)'
  issue: 30
- parameter: tim_hp_gain
  corner: fs_m40_3v6_cl_rn@lock
  design: eff1_tim
  stage: post-layout
  measured: 1.173
  why: at the lock bias (39 .. 71 uA here) the mirrors' cascodes lose Vds and the HP peaks 0.3 dB more
    than at 100 uA; the extracted AP and R2 nodes add 0.39 .. 0.47 dB more (hrhc)
  issue: 30
- parameter: vm_hp_f0
  corner: ff_27_3v6_cl_rn
  design: eff1_vm
  stage: post-layout
  measured: 37.76
  why: 'VM after layout: since issue 16''s bias devices the floorplan is two row pairs instead of one
    (extracted XN 175 against 140 fF, the capacitor node 191 against 163 fF); the HP response peaks and
    its -3 dB point moves off the predicted f0'
  issue: 30
- parameter: vm_hp_f0
  corner: fs_125_3v0_ch_rn@lock
  design: eff1_vm
  stage: post-layout
  measured: 42.03
  why: 'VM after layout: since issue 16''s bias devices the floorplan is two row pairs instead of one
    (extracted XN 175 against 140 fF, the capacitor node 191 against 163 fF); the HP response peaks and
    its -3 dB point moves off the predicted f0'
  issue: 30
- parameter: vm_hp_f0
  corner: fs_m40_3v6_cl_rn
  design: eff1_vm
  stage: post-layout
  measured: 70.3
  why: 'VM after layout: since issue 16''s bias devices the floorplan is two row pairs instead of one
    (extracted XN 175 against 140 fF, the capacitor node 191 against 163 fF); the HP response peaks and
    its -3 dB point moves off the predicted f0'
  issue: 30
- parameter: vm_hp_f0
  corner: tt
  design: eff1_vm
  stage: post-layout
  measured: 30.16
  why: 'VM after layout: since issue 16''s bias devices the floorplan is two row pairs instead of one
    (extracted XN 175 against 140 fF, the capacitor node 191 against 163 fF); the HP response peaks and
    its -3 dB point moves off the predicted f0'
  issue: 30
- parameter: vm_hp_gain
  corner: ff_27_3v6_cl_rn
  design: eff1_vm
  stage: post-layout
  measured: 1.039
  why: the highest f0 against the loop's parasitic poles; the layout's capacitance adds HP peaking (hrhc
    extraction)
  issue: 30
- parameter: vm_hp_gain
  corner: fs_m40_3v6_cl_rn
  design: eff1_vm
  stage: post-layout
  measured: 1.809
  why: 'the cold fs corner: the X terminals'' and the AP node''s extracted capacitance against R1 and
    R2 lift the HP gain (hrhc extraction)'
  issue: 30
- parameter: vm_thd_amp
  corner: sf_m40_3v0_ch_rn
  design: eff1_vm
  stage: post-layout
  measured: 34.51
  why: 'sf, -40 C, 3.0 V: the least headroom under the X stage''s diodes; after layout the VM input''s
    usable amplitude falls under 40 mV'
  issue: 30
- parameter: vm_thd_amp
  corner: sf_m40_3v0_cl_rn
  design: eff1_vm
  stage: post-layout
  measured: 29.76
  why: 'sf, -40 C, 3.0 V: the least headroom under the X stage''s diodes; after layout the VM input''s
    usable amplitude falls under 40 mV'
  issue: 30
- parameter: vm_hp_gain
  corner: sf_m40_3v0_ch_rn
  design: eff1_vm
  stage: schematic
  measured: -1.205
  why: 'sf, -40 C, 3.0 V: the least headroom under the X stage''s diodes; V(X)/V(Y) and rx against R1
    take the gain below -1 dB'
  issue: 16
- parameter: vm_hp_gain
  corner: sf_m40_3v0_cl_rn
  design: eff1_vm
  stage: schematic
  measured: -1.009
  why: 'sf, -40 C, 3.0 V: the least headroom under the X stage''s diodes; V(X)/V(Y) and rx against R1
    take the gain below -1 dB'
  issue: 16

open:
  - item: f0 targets above 11 MHz (the project's scope asks for corner frequencies into the tens of MHz)
    kind: size
    why: targets.F0_MAX_HZ caps `generate --f0` at 11 MHz at the default bias; the 12 MHz
      target signed off with HP gain +1.043 dB and tracking -10.02 % at ff_cold (an earlier sign-off of that target, not re-run since)
    issue: 18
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
    why: a clean clone of 3ff05a9 on 2 cores (`taskset -c 0,1`, empty HOME, CI=true, nothing
      else running) passed in 31 min 29 s (3298 CPU s of tool runs); a0cdd12 earlier the same
      day, another gate beside it, 37 min 51 s (3917 CPU s of tool runs); c22d831 beside
      it 35 min 31 s (3855 CPU s), and 47 min 38 s (5122 CPU s) the same morning. On a slow day
      the same decks took 7082 CPU s and 66 min 32 s (5715838), which would put a0cdd12 near 68
      minutes (scaled, not run). Three rounds of savings, every row still measured
      (docs/gate_time.md) - each deck saving only the vectors it reads, the extracted sections'
      and the Monte Carlo's operating points started from the schematic's and the nominal one,
      the PFD bench at 10 ps, the THD and cascade benches after layout on merged units, the lock
      transient stopped 2 us after the first settled check, the cross-check decks without the
      planted test's doubled-edge points (7.7 % of the cross-check's points); tried and not
      kept, with their figures there - capacitance-only extraction, THD over two periods, the
      lock transient at 250 steps a period, ngspice bypass, the AC benches on merged units, TAM
      merged. What remains - the lock transients (27 % of a0cdd12's profile) and the
      cross-checks (22 %), each already cut; the damages of issue 25 added 150 CPU s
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
    why: at ff_cold about half of the neighbouring loops tried (loop-filter R +-1 kohm, C2
      12 pF, other splitters) hunt at VC = 1.0 V (docs/pll_design.md, "ff_cold locks")
    issue: 17
  - item: a VCO without a trimmed splitter (master and slave at equal bias)
    kind: block
    why: the ring's inverting stage lags; a 20/16 splitter trims it at one f0 and corner, and
      the slave error spreads -4.91 .. -0.33 % over the nine sign-off corners (limit +-3 %;
      -2.12 .. +2.47 % before issue 15 read the slave's f0 at its absolute AP phase)
    issue: 17
  - item: xschem views of the PLL blocks
    kind: view
    why: xschem symbols and schematics are written for the filter section only
  - item: the VCO's open-loop range at every point of the corner sweep, by transient
    kind: check
    why: docs/corners.md gives the slave section's f0 at the bias the V-to-I sets at the ends
      of the charge pump's range, not the ring's frequency (an open-loop transient costs 4 min
      a point); the lock transient measures the ring at the sign-off corners only
    issue: 17
