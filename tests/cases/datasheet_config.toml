# Test configuration of the datasheet table
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "gain"
about = "Op-amp gain"
figure = "loop.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "failures"
about = "Logic bench failures"
figure = "logic.failures"
max = 0
