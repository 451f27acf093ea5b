# Sign-off instance, low end: IB 40 uA, C 15 pF (hand f0 about 3.6 MHz at tt). With the default
# (IB 100 uA, 10 pF, 10.9 MHz) and instance_high it spans the bias and the capacitor.
filter:
  name: eff1_low
  c_pf: 15.0
  ib_ua: 40.0
