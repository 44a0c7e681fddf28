# Datasheet test configuration, own rows
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name   = "balance"
about  = "Upper over lower sideband"
figure = "tx.balance_db"
min    = -1
max    = 1
unit   = "dB"

[[spec]]
name   = "flat"
about  = "10 MHz against 5 MHz, model"
figure = "model.flat_db"
min    = -3
max    = 3
unit   = "dB"
