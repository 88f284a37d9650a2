# ==============================================================================
# good_counter_width_32.toml  widest allowed counter
# ==============================================================================

kit = "ihp-sg13g2"

[macro]
name          = "crt_hitcnt_4x4"
columns       = 4
rows          = 4
counter_width = 32

[inject]
charge_long_fc  = 150
charge_short_fc = 60

[cell.crt_ce2_x1]
sites = 6
pins  = { A = 0.48, B = 1.44, Y = 2.40 }
