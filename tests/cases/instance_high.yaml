# Sign-off instance, high bias: IB 200 uA, C 20 pF (hand f0 about 8.7 MHz at tt).
filter:
  name: eff1_high
  c_pf: 20.0
  ib_ua: 200.0
