# Two rows for the results tables' tests
kind = "models"
kit = "sky130"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 70
unit = "dBohm"
about = "gain"

[[spec]]
name = "reach"
figure = "ac.gain_db"
min = 72
unit = "dBohm"
stretch = true
about = "gain, stretch"
