# ==============================================================================
# bad_pin_off_grid.toml  pin between two site tracks
# ==============================================================================
# expect: cell.crt_ce2_x1.pins.B 0.5

kit = "ihp-sg13g2"

[macro]
name          = "crt_hitcnt_4x4"
columns       = 4
rows          = 4
counter_width = 8

[inject]
charge_long_fc  = 150
charge_short_fc = 60

[cell.crt_ce2_x1]
sites = 6
pins  = { A = 0.48, B = 0.50, Y = 2.40 }
