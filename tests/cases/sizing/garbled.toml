# ----------------------------------------------------------------------------
# garbled.toml : a corner table cut off inside its first entry
# ----------------------------------------------------------------------------
[[corner]]
name    = "tt"
process = "tt
