# Planted fault: the slave section's OTA input pair drawn at 40 % of its width (60 -> 24 um).
# Its gm, and so its f0, falls against the master's: the Monte Carlo slave-master row must fail.
filter:
  name: eff1
  c_pf: 10.0
  ib_ua: 100.0
slave:
  sizes:
    ota_in: {w: 24.0, l: 1.0, nf: 4}
