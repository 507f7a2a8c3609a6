# ----------------------------------------------------------------------------
# twice.toml : one row name given to two spec tables
# ----------------------------------------------------------------------------
[[spec]]
name   = "idd"
figure = "fft.idd_ua"
max    = 200

[[spec]]
name   = "idd"
figure = "fft.idd_ua"
min    = 50
