# ----------------------------------------------------------------------------
# both.toml : a spec row with both bounds
# ----------------------------------------------------------------------------
[[spec]]
name   = "vmax"
figure = "stress.vmax_v"
min    = 0.0
max    = 1.98
unit   = "V"
