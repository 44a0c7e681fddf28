# Locked part of the datasheet test configuration
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27
params  = {vdd18 = 1.80, pcorner = 0}

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.08
temp    = -20
res     = "wcs"
cap     = "wcs"
params  = {vdd18 = 1.62, pcorner = 1}

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.32
temp    = 85
res     = "bcs"
cap     = "bcs"
params  = {vdd18 = 1.98, pcorner = 2}

[[spec]]
name   = "pout"
about  = "Output power at 8 MHz offset"
figure = "tx.pout8_dbm"
min    = -2
unit   = "dBm"

[[spec]]
name    = "power"
about   = "Both rails together, typical"
figure  = "tx.power_mw"
max     = 60
unit    = "mW"
corners = ["tt"]
reason  = "typical only"

[[spec]]
name      = "yield"
about     = "Share of mismatch samples kept"
figure    = "mc.keeps"
min       = 0.95
samples   = 20
statistic = "mean"
corners   = ["ss_cold"]
reason    = "slow and cold only"

[[spec]]
name    = "noise"
about   = "Output noise 48 MHz out"
figure  = "noise.dbc_hz"
max     = -150
unit    = "dBc/Hz"
stretch = true
