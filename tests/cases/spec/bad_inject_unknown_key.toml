# ==============================================================================
# bad_inject_unknown_key.toml  inject table with an unknown key
# ==============================================================================
# expect: inject.charge_fc 100

kit = "ihp-sg13g2"

[macro]
name          = "crt_hitcnt_4x4"
columns       = 4
rows          = 4
counter_width = 8

[inject]
charge_long_fc  = 150
charge_short_fc = 60
charge_fc       = 100

[cell.crt_ce2_x1]
sites = 6
pins  = { A = 0.48, B = 1.44, Y = 2.40 }
