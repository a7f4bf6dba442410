# A project row on top of the locked rows
include = "tests/cases/results/locked.toml"

[[spec]]
name = "error"
figure = "model.error_pct"
min = -10
max = 10
unit = "%"
about = "error against the transistors"
