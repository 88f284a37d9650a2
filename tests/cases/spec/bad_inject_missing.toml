# ==============================================================================
# bad_inject_missing.toml  spec without the injection charges
# ==============================================================================
# expect: inject

kit = "ihp-sg13g2"

[macro]
name          = "crt_hitcnt_4x4"
columns       = 4
rows          = 4
counter_width = 8

[cell.crt_ce2_x1]
sites = 6
pins  = { A = 0.48, B = 1.44, Y = 2.40 }
