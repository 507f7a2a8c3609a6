# ----------------------------------------------------------------------------
# neither.toml : a spec row with no bound
# ----------------------------------------------------------------------------
[[spec]]
name   = "vmax"
figure = "stress.vmax_v"
unit   = "V"
