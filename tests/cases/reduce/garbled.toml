# ----------------------------------------------------------------------------
# garbled.toml : a spec table whose header is never closed
# ----------------------------------------------------------------------------
[[spec]
name   = "vmax"
figure = "stress.vmax_v"
max    = 1.98
