# ==============================================================================
# datasheet_configuration.toml  typed configuration for the datasheet tests
# ==============================================================================

include = "tests/cases/datasheet_limits.toml"

[[spec]]
name   = "return_loss_crossed_passives"
figure = "rl.return_loss_db"
min    = 10
unit   = "dB"
about  = "Input return loss up to 8 GHz, resistors and capacitors crossed (schematic)"
at     = {rscale = [0.85, 1.15], cscale = [0.90, 1.10]}

[[fault]]
name  = "slicer_trim_exchange"
patch = "tests/faults/slicer_trim_exchange.patch"
fails = "spec:dac_monotonic"
