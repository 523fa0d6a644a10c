# ---------------------------------------------------------------------------
# crossings.toml    Two crossing corners for the summary tests
# ---------------------------------------------------------------------------

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.14
temp    = -40
res     = "wcs"

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 1.14
temp    = 125
res     = "bcs"
