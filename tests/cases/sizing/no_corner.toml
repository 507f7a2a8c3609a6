# ----------------------------------------------------------------------------
# no_corner.toml : a specification with rows and no corner
# ----------------------------------------------------------------------------
kind = "analog"
kit  = "nokit"

[[spec]]
name   = "idd"
figure = "fft.idd_ua"
max    = 200
unit   = "uA"
