# Planted fault: OTA input pair at half its width (60 -> 30 um). gm and the top of the
# tuning range fall; `filtertune check` must fail the tuning-range or tracking rows.
filter:
  name: fault_ota_half
  c_pf: 10.0
  ib_ua: 100.0
  sizes:
    ota_in: {w: 30.0, l: 1.0, nf: 4}
