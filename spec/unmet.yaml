# The one list of unmet figures (issue 13).
#
# spec: every spec row that fails in the landing gate's run, schematic or post-layout, of every
#       design the gate signs off (tests/conftest.py GATE_DESIGNS). tests/test_unmet.py derives
#       the run's failing rows and fails unless they equal these: no failure outside the list,
#       no row here that passes. `measured` is the figure of the last gate run, in the row's unit.
# open: every block, view, size, mode, variant, corner, operating point, check or fault of the
#       brief that is not built, or not shown, yet.
# CI prints the whole list as the last thing of every run (`filtertune unmet`). The list is
# empty only when everything is built and met; while it holds a row the package version stays
# a pre-release (.dev) and no release is cut.

spec:
  - parameter: tam_hp_gain
    corner: tt
    design: eff1_tam
    stage: post-layout
    measured: 1.157
    why: the XP node carries 95 fF of extracted wiring and straps; with R1 = 10 kohm its zero
      at 1/(2 pi R1 C) = 170 MHz (16 f0) lifts the HP response inside the f0 .. 10 f0 band
  - parameter: tam_hp_gain
    corner: ff_cold
    design: eff1_tam
    stage: post-layout
    measured: 2.518
    why: as at tt; f0 is highest at ff_cold, so the XP zero sits nearer the band
  - parameter: tam_hp_f0
    corner: tt
    design: eff1_tam
    stage: post-layout
    measured: 40.81
    why: the HP -3 dB point is read against the lifted passband gain above
  - parameter: tam_hp_f0
    corner: ff_cold
    design: eff1_tam
    stage: post-layout
    measured: 92.69
    why: the HP -3 dB point is read against the lifted passband gain above

open:
  - item: f0 targets above 11 MHz (the brief asks for corner frequencies into the tens of MHz)
    kind: size
    why: targets.F0_MAX_HZ caps `generate --f0` at 11 MHz at the default bias; the 12 MHz
      target signed off with HP gain +1.043 dB and tracking -10.02 % at ff_cold (session 5)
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
  - item: the 5 V variant
    kind: variant
    why: not built; every design and corner is at 3.3 V (3.0 .. 3.6 V)
  - item: TIM and VM output resistors (R2) as options
    kind: mode
    why: R2 is always the active MOS resistor inside the section; the brief's later release
      makes it an option
  - item: resistor corners at the sign-off corners
    kind: corner
    why: every sign-off corner loads parameters_res_nom.spice; the active R1/R2, the loop
      filter R, the V-to-I and the VCO's inverting-stage resistor are never at their corners
    issue: 14
  - item: RC-extraction corners paired with the sign-off corners
    kind: corner
    why: every sign-off corner is extracted in Magic's nominal style ngspice(); the hrhc,
      lrlc, hrlc and lrhc variants are not used
    issue: 14
  - item: corner sweep beyond the three sign-off corners (FET sf and fs, temperature and
      supply crossings, MIM and resistor corners), with the sign-off set chosen from it
    kind: corner
    why: only tt, ss_hot and ff_cold are run; a reviewer measured hp_gain +0.99 dB at
      ff / 125 C / 3.6 V and idd_pll 5.04 mA at ss / 125 C / 3.6 V on the schematic
    issue: 14
  - item: a bias reference inside the IP (benches drive IB and ICP from ideal current sources)
    kind: block
    why: not built; the untuned f0 spreads 7.4 .. 15.7 MHz over the corners at IB = 100 uA
    issue: 16
  - item: a VCM source inside the IP
    kind: block
    why: not built; benches drive VCM from an ideal source
  - item: R1/R2 control voltages generated inside the IP
    kind: block
    why: benches drive VC1N/VC1P/VC2N/VC2P from ideal sources computed by active_r.control
  - item: the filter rows at the bias the PLL locks the slave at, at every corner
    kind: operating point
    why: the filter rows are held at IB = 100 uA only; the loop locks the slave near 64 uA
      at tt (40 and 115 uA at ff_cold and ss_hot, reviewer's schematic run)
    issue: 14
  - item: the tuning-range rows read where the section meets its other rows
    kind: operating point
    why: f0_max is read at IB = 400 uA, where at ss_hot the OTA tail is in triode and the
      section fails its gain and flatness rows (reviewer's schematic run)
    issue: 14
  - item: the Monte Carlo at every sign-off corner, at the locked bias, with the PLL's splitter
    kind: operating point
    why: the gate's 30-run Monte Carlo runs at tt and IB = 100 uA on a 16/16 splitter; the
      PLL runs the slave through a 20/16 splitter near 64 uA
    issue: 14
  - item: an independent cross-check of every reported figure
    kind: check
    why: every figure comes from one bench and one method (AP f0 normalised at 10 kHz, THD at
      the predicted rather than the measured f0, AP phase normalised to low frequency)
    issue: 15
  - item: a lock criterion that sees a phase slip after lock, at a step shown fine enough
    kind: check
    why: the lock bench runs 160 steps per reference period; a reviewer saw a slip at
      ff / -40 C / 3.0 V that the criterion reported as lock
    issue: 15
  - item: acquisition that cannot hunt, with a robustness run (loop values and ring element
      +-20 %, resistor corners)
    kind: operating point
    why: at ff_cold about half of the neighbouring loops tried (loop-filter R +-1 kohm, C2
      12 pF, other splitters) hunt at VC = 1.0 V (docs/pll_design.md, session 4)
    issue: 17
  - item: a VCO without a trimmed splitter (master and slave at equal bias)
    kind: block
    why: the ring's inverting stage lags; a 20/16 splitter trims it at one f0 and corner, and
      the slave error spreads 4.6 % over the corners (+2.84 % at ss_hot against 3 %)
    issue: 17
  - item: xschem views of the PLL blocks
    kind: view
    why: xschem symbols and schematics are written for the filter section only
